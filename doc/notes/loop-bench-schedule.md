# Schedule of the loop bench

The loop bench spent most of its 48 to 50 minutes a corner in CI on whole-deck runs that waited
for each other: the osc run, the nine-point sweep, a pair of free-running runs and up to three
secant steps one after another, and only then the phase-step run, which alone takes about 17
minutes of CPU. The bench now keeps its ngspice runs side by side wherever one does not need
another's result, and every figure it prints is measured as before.

## Order of the runs

| Phase | Runs | Needs | Length of each run |
|---|---|---|---|
| Sweep of the whole deck in the preset band | 3 side by side | | 16 ns (points 1 to 3), 20 ns (4 to 6 and 7 to 9) |
| Sweep of the neighbour band, only when the preset band misses | 3 side by side | first sweep | as above |
| Free-running bracket | 2 side by side | sweep | 24 ns |
| Confirming round | the interpolated point alone, skipped when the bracket is already inside 0.1 MHz | bracket | 24 ns |
| Phase step, with the stress of every block | 1, taken first | free runs | about 130 ns |
| Settling, characterisation | beside the step run | sweep, band, free runs | as before |

The sections below keep the earlier steps in the order they were made. The band now comes from a
table in the bench, and the stress from the step run (last section).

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

## Preset band and stress from the step run

The loop bench no longer runs the osc bench's deck. It takes the band from a table in
`benches/loop.py`, which holds the band that `twinrun.choose_band` picks from the osc bench's own
table at each corner and reference, and confirms it with the whole-deck sweep. The table was made
from `signoff sim signoff/dubcp.toml osc --corner tt,slow,fast --samples 0` on commit b127fe1
(schematic): each corner's `osc_tuning.txt` was read with `twinrun.read_tuning` and given to
`twinrun.choose_band` with 32 times the reference, half of vdd and 50 mV. The lock points below
are the rule's quadratic fits, for every band that reaches the target between 0.2 and 1.0 V.

| Corner | Reference | Band | Lock point | Other bands |
|---|---|---|---|---|
| tt | 312.5 MHz | 9 | 0.8659 V | 8 at 0.5845 V (15.5 mV from the 0.6 V preset), 7 at 0.2762 V |
| tt | 322.27 MHz | 5 | 0.6593 V | 4 at 0.3706 V, 6 at 0.9634 V |
| slow | 312.5 MHz | 4 | 0.6534 V | 3 at 0.3153 V, 5 at 0.9522 V |
| slow | 322.27 MHz | none | | 1 at 0.5672 V (2.8 mV from the 0.57 V preset), 0 at 0.2698 V, 2 at 0.9139 V |
| fast | 312.5 MHz | 13 | 0.5414 V | 12 at 0.2586 V, 14 at 0.8314 V (farther from the 0.63 V preset) |
| fast | 322.27 MHz | 10 | 0.7602 V | 9 at 0.4660 V (farther from the preset) |

The bands at 312.5 MHz and their lock points are those of the whole osc runs in "Band table in
pieces" above. At slow no band passes the rule at 322.27 MHz, so that entry is empty and asking
for it is an error. The bench runs at 312.5 MHz alone, and a corner or reference missing from the
table stops it before any run.

The sweep must put the lock point inside 0.32 to 0.88 V and at least 50 mV from the preset
(half of vdd). Where it does not, the bench sweeps one neighbour band and prints
`band_neighbour = 1` with the first band's sweep as comments. A higher band number is a slower
band, so a lock point above the window or a sweep that stays below the target takes the next
lower band, and a lock point below the window or a sweep above the target the next higher one. A
lock point too near the preset takes the band that moves it across the preset, since that one
lands about a band step minus the small distance away (0.62 V at tt goes to about 0.34 V). If the
neighbour misses too, or there is none, the bench fails. At all three corners below the preset
band was taken.

The separate 20 ns stress run is gone. The step run now saves the node voltages that
`tools/stress.py` needs (about 300 vectors, 155 MB of binary raw file), and every `stress_` line
is read from it. Its controls are those of the stress run: the preset is never held, and pump_en
rises over 100 ps through 1 kOhm, at 10 ns here against 1 ns there, so the enable transient is in
the run. At tt the pump's worst is 0.185 ns after that edge, as it was 0.187 ns after the edge
in the stress run. The `.save` lines do not change the solution: 30 ns of the tt step deck ran
with and without them side by side and wrote the same `cycles.dat` byte for byte, with the same
15,148 time points, in 131.5 and 134.7 s of analysis time (with and without). ngspice's peak
memory rose from 53 to 156 MB for those 30 ns, so the whole step run should need about 0.5 GB at
the same rate (not measured).

### Before and after

Both columns at tt are `signoff sim signoff/dubcp.toml loop --corner tt` with `DUBCP_RUNS=1` on
the schematic with the extracted pump, on the development machine with other work beside it
(load about 6 on 8 cores). Before is commit b127fe1, after is this change with the three-run
bracket of the time. The slow and fast runs were made the same way after the change, side by
side. For slow and fast there is no run of the old bench here, so their before figures come from
the README: the Results table (CI of commit db2687e) and the CPU table (CI of commit c0d21d7).
The CI figures are rounded as the README prints them, and its stress rows group several blocks.

| Figure | tt before | tt after | slow, CI | slow after | fast, CI | fast after |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| band | 9 | 9 | | 4 | | 13 |
| vctrl_lock_sweep_v | 0.8625 | 0.8625 | | 0.6511 | | 0.5449 |
| tr_vctrl_start_v | 0.857389 | 0.857389 | | 0.644728 | | 0.538229 |
| lock_us | 0.5856 | 0.5856 | 0.39 | 0.3904 | 0.76 | 0.7583 |
| step_error_pct | 10.50 | 10.50 | 11.9 | 12.01 | 7.7 | 7.74 |
| power_mw | 50.56 | 50.56 | 39.8 | 39.82 | 62.6 | 62.60 |

Every figure of the tt runs that does not come from the stress part is the same to the last
printed digit, apart from CPU and wall time, and the step run took the same 64,553 time points.
At slow and fast every figure is inside the tolerance against CI (locked equal, step_error_pct
within 0.5 points, power within 0.5 mW). The stress figures may move, because the run differs.

| Stress figure | tt before | tt after | slow, CI | slow after | fast, CI | fast after |
|---|---|---|---|---|---|---|
| stress_refbuf_mos_max_v | 1.2663 | 1.2674 | | 1.1978 | | 1.3350 |
| stress_pfd_mos_max_v | 1.4753 | 1.4754 | 1.390 | 1.3902 | 1.550 | 1.5446 |
| stress_clkdiv_mos_max_v | 1.2663 | 1.2839 | | 1.1978 | | 1.3350 |
| stress_window_mos_max_v | 1.2592 | 1.2652 | 1.190 | 1.1968 | 1.322 | 1.3312 |
| stress_pump_mos_max_v | 1.4717 | 1.4775 | 1.429 | 1.4293 | 1.508 | 1.5045 |
| stress_preset_mos_max_v | 1.2002 | 1.2001 | | 1.1401 | | 1.2602 |
| stress_bias_vce_max_v | 0.8116 | 0.8116 | | 0.7216 | | 0.8687 |
| stress_vco_mos_max_v | 1.2092 | 1.2092 | | 1.1433 | | 1.2699 |
| stress_vco_vce_max_v | 1.0670 | 1.0663 | | 1.0438 | | 1.1389 |
| stress_vcobuf_vce_max_v | 1.3027 | 1.3023 | | 1.1545 | | 1.4419 |
| stress_outbuf_vce_max_v | 1.3278 | 1.3278 | | 1.3370 | | 1.4626 |
| stress_fbdiv1_vce_max_v | 0.9909 | 0.9909 | | 0.8994 | | 1.0418 |
| stress_fbdiv2_vce_max_v | 0.9224 | 0.9229 | | 0.8398 | | 0.9857 |
| stress_fbdiv3_vce_max_v | 0.9270 | 0.9270 | | 0.8433 | | 0.9942 |
| stress_fbdiv4_vce_max_v | 0.9006 | 0.9006 | | 0.7949 | | 0.9409 |
| stress_conv_mos_max_v | 1.2455 | 1.2455 | | 1.1782 | | 1.3079 |
| stress_tspc_mos_max_v | 1.2674 | 1.2677 | | 1.1981 | | 1.3352 |
| stress_mondiv_mos_max_v | 1.2536 | 1.2536 | 1.191 | 1.1913 | 1.310 | 1.3101 |
| stress_vmon_mos_max_v | 1.2000 | 1.2000 | | 1.1400 | | 1.2600 |
| stress_mos_max_v | 1.4753 | 1.4775 | | 1.4293 | | 1.5446 |
| stress_vce_max_v | 1.3278 | 1.3278 | | 1.3370 | | 1.4626 |

The README's grouped rows at slow and fast compare as follows: refbuf, div4 and tspc_div2 1.198
and 1.333 V in CI against 1.1981 and 1.3352 V, preset and cml2cmos 1.178 and 1.308 V against
1.1782 and 1.3079 V, and the dividers' and bias HBTs 0.899 and 1.042 V against 0.8994 and
1.0418 V.

These are every difference in a stress figure:

- tt, clkdiv (div4) 1.2663 to 1.2839 V: mt1ap gate to drain at 1.64 ns, while the deck leaves its
  operating point, before the reference's first edge. The stress run had its first reference
  edge at 1 ns.
- tt, pump 1.4717 to 1.4775 V: device x241 of the extracted pump, drain to source, 0.185 ns after
  pump_en rises (0.187 ns in the stress run).
- tt, window detector 1.2592 to 1.2652 V, slow 1.190 to 1.1968 V, fast 1.322 to 1.3312 V: murp
  drain to source at 123.5 ns (tt) and 127.5 ns (fast), after the 200 ps step, which is wider than
  the detector's window (about 67 to 142 ps), so the detector flags.
- tt, refbuf 1.2663 to 1.2674 V, tspc_div2 1.2674 to 1.2677 V, PFD 1.4753 to 1.4754 V, fbdiv2
  0.9224 to 0.9229 V: the same devices later in the longer run.
- tt, preset 1.2002 to 1.2001 V, oscillator HBT 1.0670 to 1.0663 V, vcobuf 1.3027 to 1.3023 V:
  lower by at most 0.7 mV.
- fast, PFD 1.550 to 1.5446 V and pump 1.508 to 1.5045 V lower, refbuf, div4 and tspc_div2 1.333
  to 1.3352 V higher.
- The whole deck's largest MOS voltage at tt is now the pump's x241 (1.4775 V), not the PFD's
  mpr2 (1.4753 V).

### CPU

CPU seconds of the bench's ngspice runs, as the bench prints them, on the development machine.
The step run's analysis took 551.3 s before and 528.5 s after at tt, both 64,553 points, which is
load rather than the saves (the side-by-side 30 ns runs above differ by 2%).

| Part | tt before | tt after | slow after | fast after |
|---|---|---|---|---|
| osc deck, 3 pieces | 262 | | | |
| sweep | 220 | 244 | 266 | 336 |
| free runs, 4 | 407 | 441 | 420 | 573 |
| step | 552 | 533 | 546 | 719 |
| settling | 167 | 126 | 135 | 145 |
| characterisation | 176 | 148 | 174 | 184 |
| stress | 107 | | | |
| in all | 1891 s, 31.5 min | 1492 s, 24.9 min | 1541 s, 25.7 min | 1957 s, 32.6 min |
| wall_min | 32.2 | 25.0 | 26.3 | 33.2 |

## Bracket of two free runs

In every run of the free-running bracket recorded so far the target lay between the run at the
sweep's lock point and the one 10 mV below it, because the sweep puts its lock point 5.0 mV (tt),
6.4 mV (slow) and 6.7 mV (fast) high. The bench interpolates between the nearest runs below and
above the target, so the run 20 mV below was never used. The bracket is now those two runs. A
target outside them is reached along the chord of the two (at most 50 mV beyond), and a third
round is still allowed.

The runs below are the same command after the change, at the three corners side by side. Every
printed figure is the same to the last digit as in the runs above, apart from `tr_free_runs` (3
against 4) and the CPU and wall times, and the step runs took the same 64,553 (tt), 64,920 (slow)
and 64,978 (fast) time points.

| Corner | Free runs, before | Free runs, after | Chosen run |
|---|---|---|---|
| tt | 0.842490 V -4.760 MHz, 0.852490 V -1.577 MHz, 0.862490 V +1.642 MHz | the last two | 0.857389 V, -0.003 MHz |
| slow | 0.631125 V -4.588 MHz, 0.641125 V -1.211 MHz, 0.651125 V +2.151 MHz | the last two | 0.644728 V, +0.002 MHz |
| fast | 0.524919 V -3.965 MHz, 0.534919 V -0.957 MHz, 0.544919 V +1.933 MHz | the last two | 0.538229 V, -0.012 MHz |

The machine was less loaded during these runs (7.4 to 9.6 ms of CPU a step of the step run,
against 8.2 to 11.1), so part of the fall in every part is load. The free runs fall from four to
three runs of the same length.

| Part | tt | slow | fast |
|---|---|---|---|
| sweep | 222 | 215 | 274 |
| free runs, 3 | 299 | 266 | 347 |
| step | 492 | 486 | 630 |
| settling | 129 | 140 | 131 |
| characterisation | 157 | 142 | 176 |
| in all | 1299 s, 21.6 min | 1249 s, 20.8 min | 1558 s, 26.0 min |
| wall_min | 21.7 | 20.8 | 26.0 |

## Against the budget

In CI the loop bench took 69.5, 65.6 and 83.7 CPU minutes (commit c0d21d7), against a budget of
55 minutes a corner. We cannot rerun CI here, so we scale by the step run, the one run that every
version of the bench has. At tt the old bench's CPU was 3.43 times its step run's (1891 against
552 s) and the new one's is 2.64 times (1299 against 492 s), so the same load would take 0.77 of
the old CPU. Applied to CI that is about 53 minutes at tt, 51 at slow and 64 at fast, if the osc
deck, stress run and free runs weighed the same at slow and fast as at tt. Fast stays about 9
minutes over. What is left there is the step run (40% of the bench), the sweep (18%), the three
free runs (22%), characterisation (11%) and the settling run (8%), and none of these can be cut
without changing a deck and so a figure, which needs its own before and after at three corners.
