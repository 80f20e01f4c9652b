# Start point of the phase-step run

The transistor run of the loop bench used to start at the vctrl that the settling run ended on,
which follows the nine-point sweep of the whole deck. At typical the sweep puts 10.000 GHz at 0.5134
V in band 8, but the whole deck left free-running there (pump and preset off, vctrl and the C1 node
held by `.ic`) runs 3.68 MHz fast. That is more than twice the 1.6 MHz that the sweep's 75 mV
spacing alone explains. The sweep only rises and holds each point for 4 ns, and part of the
varactor's tuning settles over tens of nanoseconds (`doc/notes/modelbench-tuning-lag.md`), which
would make every point read low and put the lock point too high, as seen here. Started there, the
feedback would drift 1.2 ps a reference cycle, or 38 ps over the 32 cycles after the step, which is
about the 20% of a 200 ps step that the model comparison must resolve.

The step run now starts at a vctrl refined on the whole deck itself. Two free-running runs 10 mV
apart start from the sweep's lock point, and secant steps on the measured tank frequency follow
until it is within 0.1 MHz of 32 times the reference (five runs at most). Every corner needed three
runs (loop bench, schematic, with the oscillator of release 0.1):

| Corner | Band | Sweep's lock point | Free-running there | Refined start | Free-running there |
|---|---|---|---|---|---|
| tt | 8 | 0.5134 V | +3.68 MHz | 0.5008 V | -0.04 MHz |
| slow | 4 | 0.6714 V | +2.77 MHz | 0.6648 V | -0.02 MHz |
| fast | 15 | 0.8733 V | +0.95 MHz | 0.8700 V | -0.06 MHz |
