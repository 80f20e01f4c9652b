# Schedule of the loop bench

The loop bench spent most of its 48 to 50 minutes a corner in CI on whole-deck runs that waited
for each other: the osc run, the nine-point sweep, a pair of free-running runs and up to three
secant steps one after another, and only then the phase-step run, which alone takes about 17
minutes of CPU. The bench now keeps its ngspice runs side by side wherever one does not need
another's result, and every figure it prints is measured as before.

## Order of the runs

| Phase | Runs | Needs | Length of each run |
|---|---|---|---|
| Osc deck, band choice | 3 side by side | | 123 to 128 ns each, the osc bench deck in pieces |
| Sweep of the whole deck | 3 side by side | band | 16 ns (points 1 to 3), 20 ns (4 to 6 and 7 to 9) |
| Free-running bracket | 3 side by side | sweep | 24 ns |
| Confirming round | the interpolated point alone, skipped when the bracket is already inside 0.1 MHz | bracket | 24 ns |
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

## Band table in pieces

The osc run was the first 8 to 10 minutes of the critical path under load, one 363 ns run of the
osc bench's deck. It now runs as three pieces side by side (points 0 to 23, 24 to 47 and 48 to 71
of the deck's 72), and `tools/osc_pieces.py` builds each piece from `benches/osc.sp` itself. The
first piece is the first 123 ns of the deck. A later piece holds the band bits and vctrl for the
deck's own 3 ns start at their values where the slot before its first point begins, and then runs
that slot as a lead-in that is not read, so every read point follows the same step from the same
point as in the whole run. Each piece is 128 ns long and keeps only the tank and the set controls.
The pieces' waves are shifted back to the deck's time, joined at slot boundaries (outside every
read window) and read by `osc_post.tuning_table`, so the band table and its checks are the osc
bench's own.

We compared the pieces with the whole run at every corner. At tt the whole run is the one in the
loop bench of commit 94df2e7 below, and at slow and fast it is `signoff sim signoff/dubcp.toml
osc --corner slow` (and fast) with `--samples 0`. The pieces ran with the same header and cells
through the bench's `tuning()`. The band rule fits a quadratic to each band's points, so we
compare the lock points that the rule sees. The tolerance is 2 mV on any lock point, a fifth of
the smallest band-window margin recorded so far (about 10 mV), and the band must be the same.

| Corner | Band, whole run and pieces | Its lock point | Largest frequency change, any point | Largest lock-point change, any band |
|---|---|---|---|---|
| tt | 9, 9 | 0.8659 V, 0.8661 V | 0.147 MHz | 0.17 mV (band 9) |
| slow | 4, 4 | 0.6534 V, 0.6534 V | 0.135 MHz | 0.09 mV (band 5) |
| fast | 13, 13 | 0.5414 V, 0.5412 V | 0.400 MHz | 1.34 mV (band 12, at 0.260 V) |

The bands that the rule turns down stay where they were, to within the same amounts.

| Corner | Band | Lock point, whole run and pieces | Why it is not taken |
|---|---|---|---|
| tt | 8 | 0.5845 V, 0.5844 V | 15.5 mV from the 0.6 V preset |
| tt | 7 | 0.2762 V, 0.2762 V | below 0.32 V |
| slow | 3 | 0.3153 V, 0.3153 V | below 0.32 V by 4.7 mV, and band 4 is nearer the preset |
| slow | 5 | 0.9522 V, 0.9523 V | above 0.88 V |
| fast | 14 | 0.8314 V, 0.8316 V | inside the window but farther from the 0.63 V preset than band 13 |
| fast | 12 | 0.2586 V, 0.2600 V | below 0.32 V |

The first piece reads exactly as the whole run, since it is the same deck up to 123 ns. The later
points differ by up to 0.15 MHz at tt and slow and 0.40 MHz at fast, with either sign from point to
point, which is the scatter of a 1.4 ns window read on a different time grid rather than a bias.
The band table is the only result that the bench takes from these runs, and the sweep, free runs
and step run depend only on the band, so every later figure is unchanged when the band is.

The pieces simulate 379 ns against 363 ns. In accepted time points that is 190058 against 181995
at tt (61679, 64190 and 64189), 190056 at slow and 190070 at fast, 4.4 % more work. In the two
whole loop runs below the osc runs took 538 s of CPU as one run and 588 s as three pieces, 3.0 and
3.1 ms a time point, so the pieces cost about 50 s more CPU a corner. Their wall time on the
critical path falls from about 10 minutes to the 4 minutes of the longest piece.

The phase-step run was left as it is. In the tt run below it stops at 128.07 ns, its cycle 0 is
the reference edge at 11.07 ns, just after the 10 ns release, and cycle 36 is at 126.47 ns. Every
cycle from 0 to 36 is read (the comparison with the model takes every cycle from the step on, the
drift the four before it and the power the last five), so only the first 11 ns and the last 1.6 ns
are not read, and the first 11 ns set up the state at release. The remaining runs on the critical
path each need the result of the one before: the sweep needs the band, the bracket the sweep's
lock point, the confirming run the bracket, and the step run the edges of the chosen free run.

## Whole runs at tt

Both runs below are `signoff sim signoff/dubcp.toml loop --corner tt` with `DUBCP_RUNS=3`, on the
schematic with the extracted pump, on the shared machine at a load of 8 to 9 on 8 cores. The first
is commit 94df2e7, the first whole run with one confirming run, and the second adds the band table
in pieces. Some of the first run's phases shared the machine with the separate osc runs above, so
its step run took 18.8 ms of CPU a step against 15.1 ms in the second.

Every printed figure of the two runs is the same to the last digit, apart from the CPU and wall
times, which is what we expect with the same band. The table gives the main ones beside the
release's CI run (commit d7859a7), whose free runs were still six.

| Figure | CI, commit d7859a7 | Commit 94df2e7 | Band table in pieces |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| band, vctrl_lock_sweep_v | | 9, 0.8625 | 9, 0.8625 |
| tr_free_runs, tr_free_rounds | 6, 2 | 4, 2 | 4, 2 |
| tr_vctrl_start_v, tr_free_running_error_mhz | -0.0030 | 0.857388, -0.0030 | 0.857388, -0.0030 |
| step_error_pct | 10.4 | 10.37 | 10.37 |
| step_peak_ps, step_difference_ps | | 200.24, 20.77 | 200.24, 20.77 |
| tr_drift_before_step_ps | | -0.003 | -0.003 |
| power_mw | 50.6 | 50.55 | 50.55 |
| lock_us (settling run) | 0.59 | 0.5856 | 0.5856 |
| Largest LV MOS voltage, PFD and pump | 1.475, 1.472 V | 1.4753, 1.4717 V | 1.4753, 1.4717 V |
| Largest LV MOS voltage, refbuf, div4, tspc_div2 | 1.267 V | 1.2663, 1.2663, 1.2674 V | the same |
| Largest HBT Vce, dividers and bias | 0.991 V | 0.9909 V | 0.9909 V |
| CPU: osc, sweep, free runs, step | | 538, 570, 961, 1096 s | 588, 506, 843, 980 s |
| CPU: settling, characterisation, stress | | 280, 374, 179 s | 250, 336, 168 s |
| CPU in all | 64.5 min | 66.6 min | 61.2 min |
| wall_min | 36.4 | 45.7 | 33.0 |

The single confirming run chose the interpolated point at -3.0 kHz from target, as in CI, and the
free runs took 961 and 843 s of CPU for four runs against 1205 to 1506 s for six in CI. The
critical path of the second run was about 4 minutes of osc pieces, 3 of sweep, 8 of free runs and
17 of step run. We did not run the whole bench at slow or fast with the pieces, because the band
there is the same as from the whole osc run (above) and every later run depends only on the band.
