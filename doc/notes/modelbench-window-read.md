# Model bench: reading the window cell near its threshold

The model bench bisects the window cell's threshold on both sides at once, one reference cycle
at each fb offset, reading the flag before it pulses window_clear for the next cycle. With 3.2 ns
cycles and the flag read 1.2 ns after the reference edge, the run at slow stopped in its fifth
bisection step with the flag at 0.46 V. Near the threshold the set device only just overcomes the
keeper, and the latch took about 1.2 ns to settle at slow (0.66 V at 1.2 ns, rail at 1.4 ns).

The cycle is now 4.8 ns long, the flag is read 2.4 ns after the reference edge, and the clear
runs from 2.8 to 3.8 ns after it. The clear has then dropped the flag (about 0.6 ns at slow) well
before the next cycle's first edge. At tt the fit did not move (95.63 ps UP and 96.00 to
96.02 ps DN leading), and at slow it reads 142.09 ps UP and 139.57 ps DN leading, against
138.7 ps and 141.2 ps from the window bench's bisection, which holds four cycles at each offset.
A run costs about 10 s of CPU, six runs a corner.
