# Jitter bench: edge noise of the CMOS stages

Our first version of the edge sources held each CMOS stage's input at the DC level that puts its
output at mid-supply (a `.dc` search to 0.1 mV) and divided the output noise voltage of that
`.noise` by the edge's slope. At that point a small inverter has a voltage gain of 10 to 30 and an
output resistance of tens of kOhm, so its noise builds up over R_out C, far longer than the 20 to
70 ps that the edge takes. The sampled jitter per edge came out at 0.36 to 1.23 ps a stage (for
example 774 fs for refbuf's first stage, 536 fs for the PFD's u1 and 1231 fs for cml2cmos's an),
about 2.3 ps per edge over the chain. This was at tt, band 8, 0.50 V, code 20, on the schematic
with the extracted pump (run in build/jitter/dev).

The bench now holds each CMOS stage's inputs at the values they have when its output crosses
mid-supply in the edge run, holds the output at mid-supply through a noiseless 10 ohm resistor,
and integrates the output current noise over the ramp (doc/notes/jitter-budget.md). The same
stages then read 110, 180 and 677 fs. The CML stages keep the voltage method, because they have a
real DC point at their crossing and a load time constant close to the edge's.

Two other faults showed on the way:
- With the whole chain in one `.noise` deck, every stage's operating point had to solve the
  four dividers at their balanced points. The third divider's did not converge (gmin and source
  stepping failed) and the second's took minutes. The stages now run in three small decks:
  refbuf, PFD, pump and filter (`refside.cir`), cml2cmos and tspc_div2 with the PFD as fb's load
  (`fbside.cir`), and each CML stage with the stage it drives (`cml.cir`).
- The edge run's operating point failed at the slow corner ("Transient op failed, timestep too
  small", trouble in the bias reference's HBT) while the model bench's divider deck, with the same
  blocks, converged. The difference was the `.ic` on the tank, which the tuning decks use. The
  edge run now starts without it, and the tank starts from its own imbalance well inside the
  5 ns that the bench lets it settle.
- A `.noise` whose input source had no AC value stopped with "Too many iterations without
  convergence". Every noise input source now has `ac 0`.
