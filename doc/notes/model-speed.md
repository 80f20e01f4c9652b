# Model speed

The first complete model took 4.0 s of CPU for 20 us of the model alone (1 us of preset, then the
loop closed on a fixed reference), against the few seconds that the model bench can spend on each
of its many cold starts. Icarus costs about 1 us a statement and more for reads of real arrays, so
the time goes with the statements run on every event, not with the arithmetic.

Profiling showed three causes, fixed in turn.

1. The pump looked up its DC and pulsed tables through the package on every edge, about 250
   statements a pulse with the code interpolation. It now builds the tables of the present code
   once, when the code changes, and keeps the last segment index. This removed half the time.
2. The filter recomputed its step matrix on every step because the elapsed time was never exactly
   the tick in floating point. The eigenvalues are now kept until the preset changes, and the
   matrices of a tick and half a tick are compared with a 10 zs tolerance.
3. The oscillator searched the tuning table on every update. The segment in use is kept in
   scalars.

A fixed 200 ps tick with vctrl held over each step was first used for the oscillator's rate. A
pump edge that cuts a step short then leaves the wrong rate on the part already run, which moved a
200 ps step response by 0.16 ps against a 10 ps tick. The oscillator now takes the phase of each
finished step again from the mean of vctrl over it. The step response against the 10 ps run:

| Tick | Largest difference over 40 cycles |
|---|---|
| 50 ps | 0.001 ps |
| 400 ps | 0.002 ps |
| 800 ps | 0.009 ps |
| 1600 ps | 0.035 ps |

We use 400 ps. A 20 us cold start with the logic now takes 1.1 to 1.5 s of CPU and a 40-cycle
step run 0.1 s.
