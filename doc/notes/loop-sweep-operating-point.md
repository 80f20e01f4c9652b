# Sweep run without an operating point

After `tspc_div2` got its own output stage for the logic (`ql`, loaded with 20 fF in the loop
bench), the control sweep of the loop bench stopped at time zero. Gmin stepping and source stepping
both failed, with singular-matrix warnings at the noise nodes of the pump's PSP devices and NaN in
the HBT self-heating of the bias cell. The sweep was the one whole-deck run that left vctrl to the
sweep source through 200 ohm and gave the filter nodes no starting value.

The sweep now sets both filter nodes to the first set point with `.ic`, as the other whole-deck
runs of the bench already did, and the operating point converges at once (5 s for the first
nanosecond at typical). `benches/loop.sp` (`make loop-full`), where the preset holds both nodes
at the mid tap, still finds its operating point without `.ic`.
