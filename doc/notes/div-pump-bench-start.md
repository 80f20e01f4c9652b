# Pump bench: fb high at the operating point

The pump bench now takes fb from a tspc_div2 instance clocked at 625 MHz. Its flip-flop has no reset, so the operating point can leave q either high or low, and which one it is depends on the corner and the mismatch sample. The bench reads fb at the operating point before each run, and when fb starts high it adds one clock pulse at 0.5 ns, so that the divider toggles once before the first measured cycle and its rising edges land on the intended clock edges.

That alone was not enough. In the first version the PFD's down latch still had its initial condition set for a low fb (ad at vdd). With fb high at time zero the latch fired at once, and DN stayed on until the first reference edge reset it, about 2 ns later. That pulled vctrl roughly 100 mV below the C1 node, and the filter takes far longer than the run to settle that difference, so the pump ran off its set point for every measured cycle. In a nominal run at typical (code 20, 0.6 V) the net charge was 17 fC low at zero offset, the currents read from the ±200 ps cycles came out as 252 uA up and 138 uA down, and the static phase error read +37.4 ps. The same point in the previous bench, with fb from a refbuf copy, read +0.7 ps.

The fix is to start the down latch in the state it would hold after a fb edge that has been seen and reset: when the extra pulse is used, ad starts at ground instead of vdd. With that change the same nominal point reads -0.7 ps, with 193 and 192 uA, and the net charge at each offset agrees with the previous bench within 1.3 fC.
