# Whole transistor loop is too slow for CI

Twenty nanoseconds of the whole deck at a 2 ps maximum step (R6) took 77 s with the default solver
and about 80 s with the first pump, or 3.9 to 4.6 s of CPU for each simulated nanosecond with KLU.
The oscillator and its buffers take about 0.44 s/ns, the four CML dividers most of the rest of the
HBT half, and the PSP devices of the PFD, pump and preset about half of the total. Settling from
the preset needs about 1 us, so a whole run is 60 to 80 minutes a corner, far over 30.

The loop bench therefore uses the two-run form at every corner, and the whole run at typical is
made by `make loop-full` and recorded in the README. KLU is used in every transient of the loop
bench; it gives the same tank frequency as the default solver to the last printed digit and runs
1.5 times faster.
