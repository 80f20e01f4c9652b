# Schedule of the loop bench

The loop bench spent most of its 48 to 50 minutes a corner in CI on whole-deck runs that waited
for each other: the osc run, the nine-point sweep, a pair of free-running runs and up to three
secant steps one after another, and only then the phase-step run, which alone takes about 17
minutes of CPU. The bench now keeps its ngspice runs side by side wherever one does not need
another's result, and every figure it prints is measured as before.

## Order of the runs

| Phase | Runs | Needs | Length of each run |
|---|---|---|---|
| Osc run, band choice | 1 | | 363 ns, osc bench deck |
| Sweep of the whole deck | 3 side by side | band | 16 ns (points 1 to 3), 20 ns (4 to 6 and 7 to 9) |
| Free-running bracket | 3 side by side | sweep | 24 ns |
| Confirming round | 3 side by side, skipped when the bracket is already inside 0.1 MHz | bracket | 24 ns |
| Phase step | 1, taken first | free runs | about 130 ns |
| Settling, characterisation, stress | beside the step run | sweep, band, free runs | as before |

The sweep keeps its nine set points, 4 ns slots and 1.5 ns settling. Each piece after the first
starts at the last point of the piece before (a lead-in slot that is not read), so every read
point still follows a 75 mV step, as in the single run. The table pairs each frequency with the
mean vctrl measured in its slot, as before. At tt in band 9 the single 40 ns sweep put the lock
point at 0.8622 V with 325.7 MHz/V there, and the three pieces at 0.8625 V with 327.5 MHz/V. The
first piece is the first 16 ns of the single run, so its three points read the same.

The bracket runs at the sweep's lock point and 10 and 20 mV below it, since the sweep reads the
tuning low and so puts its lock point high (`loop-start-frequency.md`). The bench interpolates
linearly between the runs nearest the target on either side and then runs the interpolated point
and two neighbours 0.05 MHz of tuning either side of it. The run nearest 32 times the reference
is taken and must be within 0.1 MHz. A third round with the same form is allowed, and after three
rounds the bench stops with an error. `tr_free_rounds` prints the rounds used.

Every ngspice run takes one of `DUBCP_RUNS` slots (3 when the variable is unset), which the
model bench shares. Runs on the critical path (sweep, free runs and step) are served before the
others, and the settling run, the model characterisation and the stress run are only queued once
the step run holds its slot. The number of slots changes only the order in which the runs go, not
any deck, so the results are the same with 2 or 3.

## Band from the coarse tuning pass

We tried to take the band from the model bench's coarse tuning pass (16 bands at 0.1, 0.3, 0.6,
0.9 and 1.1 V, three runs side by side), which would have removed the osc run from the critical
path. At tt that pass reads 10 to 12 MHz below the osc bench in band 9 (9.9087 against 9.9183 GHz
at 0.6 V, 9.9983 against 10.0107 GHz at 0.9 V), because it steps vctrl by 0.2 to 0.3 V and
reads 0.6 ns later, so the varactor's slow part lags. The band rule then finds no band: band 8
locks at 0.620 V (closer than 50 mV to the 0.6 V preset), band 9 at 0.906 V (above 0.88 V) and
band 7 at 0.314 V (below 0.32 V). From the osc run the same rule puts band 8 at 0.584 V and band
9 at 0.866 V, and takes band 9. Its margins are small (band 9 is 14 mV inside the window at tt,
and band 15 was about 10 mV inside it at fast in earlier loop runs), so a band source that reads
a few MHz differently would change the band at some corner. The osc run therefore stays, first
on the critical path.

## Length of the free runs

The free runs of the first tt run below were 36 ns long. From their waveforms we measured the tank
frequency over 4 ns to a shorter end and compared it with 4 to 36 ns (loop bench, band 9,
schematic with the extracted pump). One more 36 ns free run was made at slow (band 4, 0.665 V)
and at fast (band 15, 0.870 V) with the bench's `free_run` and signoff's loop header and cells
for the corner. These two are off target (+6.8 and -61.9 MHz), which does not matter for the
length of the window.

| Run | vctrl | 4 to 36 ns against target | 12 ns | 16 ns | 20 ns | 24 ns | 28 ns |
|---|---|---|---|---|---|---|---|
| tt, bracket, low | 0.842480 V | -4.7475 MHz | -71.2 kHz | -44.3 kHz | -29.2 kHz | -16.0 kHz | -11.1 kHz |
| tt, bracket, middle | 0.852480 V | -1.5657 MHz | -65.9 kHz | -35.4 kHz | -27.0 kHz | -14.3 kHz | -7.2 kHz |
| tt, bracket, high | 0.862480 V | +1.6511 MHz | -54.8 kHz | -39.8 kHz | -23.1 kHz | -11.9 kHz | -12.1 kHz |
| tt, confirming, low | 0.857191 V | -0.0522 MHz | -63.8 kHz | -37.9 kHz | -25.5 kHz | -13.9 kHz | -9.9 kHz |
| tt, confirming, middle | 0.857347 V | -0.0022 MHz | -63.9 kHz | -38.0 kHz | -25.5 kHz | -14.0 kHz | -10.0 kHz |
| tt, confirming, high | 0.857502 V | +0.0474 MHz | -64.0 kHz | -38.1 kHz | -25.6 kHz | -14.1 kHz | -9.9 kHz |
| slow | 0.665000 V | +6.8441 MHz | -117.0 kHz | -94.1 kHz | -68.2 kHz | -38.5 kHz | -19.9 kHz |
| fast | 0.870000 V | -61.9393 MHz | -58.4 kHz | -55.4 kHz | -32.7 kHz | -22.9 kHz | -10.6 kHz |

At tt the interpolated point came within 2.2 kHz of the target, and its neighbours landed 50 kHz
either side of it. The whole deck is still speeding up slowly when vctrl is held, by 44 to 57 kHz
(tt), 136 kHz (slow) and 68 kHz (fast) between the windows 4 to 20 ns and 20 to 36 ns, so a
shorter run reads lower. The shift is the same in every run of a corner to within 6 kHz, so it is
a bias and not noise. At 24 ns it is at most 39 kHz (slow), well inside the 0.1 MHz tolerance, and
moves the chosen vctrl by about 0.1 mV. At 20 ns slow would read 68 kHz low, two thirds of the
tolerance. The reference placement read from the first 14, 16 or 20 ns agreed with the full run
to within 0.08 ps at every corner. The free runs are now 24 ns long, a third shorter.

## Times

The runs below are `signoff sim signoff/dubcp.toml loop --corner tt` on the schematic with the
extracted pump, on a machine shared with other runs. The first ran at a load of 9 to 13 on 8
cores (20.95 ms of CPU per step of the step run, against 15.9 in CI), the second at a load of 4 to
7 (12.98 ms). The second ran with 2 slots and 20 ns free runs, before the runs at slow and fast
moved the length to 24 ns.

| Figure | CI, release 1.0 | 36 ns free runs, 3 slots | 20 ns free runs, 2 slots |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| step_error_pct | 10.4 | 10.37 | 10.37 |
| power_mw | 50.6 | 50.55 | 50.55 |
| lock_us (settling run) | 0.59 | 0.5856 | 0.5856 |
| Largest LV MOS voltage, PFD and pump | 1.475, 1.472 V | 1.4753, 1.4717 V | 1.4753, 1.4717 V |
| vctrl_lock_sweep_v | | 0.8625 | 0.8625 |
| tr_free_runs, tr_free_rounds | | 6, 2 | 6, 2 |
| tr_vctrl_start_v | | 0.857347 V | 0.857425 V |
| tr_free_running_error_mhz | | -0.0022 | -0.0027 |
| tr_drift_before_step_ps | | 0.001 | -0.007 |
| CPU: osc, sweep, free runs, step | | 727, 684, 2333, 1089 s | 429, 470, 844, 844 s |
| CPU: settling, characterisation, stress | | 415, 360, 271 s | 197, 208, 146 s |
| wall_min | 49.0 | 57.9 | 35.6 |

The sweep, the settling run and the bracket's start points came out the same to the last printed
digit with 2 and 3 slots. The start vctrl moved by 0.08 mV with the shorter free runs, which moved
the transistors' phase errors by at most 0.16 ps and a stress figure by 0.2 mV, and left
step_error_pct and power_mw as they were.

The critical path is the osc run, the longest sweep piece, two rounds of free runs and the step
run. With the CPU of the second run and 3 slots it is about 430 + 170 + 2 x 170 + 840 = 1780 s (30
minutes) with 24 ns free runs, against about 430 + 340 + 2 x 250 + 840 = 2110 s (35 minutes) for
the old order (one 40 ns sweep, the 36 ns pair and one secant step, as tt needed), before the
waits of the old order, in which the characterisation, settling and stress runs shared the three
slots with the sweep, the free runs and the step run. The osc run and the step run are now three
quarters of the critical path.

## One confirming run

The confirming round first ran the interpolated point with two neighbours 0.05 MHz of tuning
either side. In the CI run of commit d7859a7 the interpolated point itself was the run chosen at
every corner, at -3.0, +1.8 and -11.6 kHz from target at tt, slow and fast, and the neighbours
were never needed. The round now runs the interpolated point alone, which saves two 24 ns runs of
the whole deck a corner and, under a full machine, the wait for two more cores on the critical
path. A third round, interpolated from every run so far, is still allowed when a point misses
0.1 MHz. No whole loop bench has been run with this change yet.
