# Model bench time

The model bench took 24 to 37 minutes of CPU and about 26 minutes of wall time a corner in the CI
run of commit d7859a7, and it runs six times in CI (three corners, then three again for the
swapped-C2 fault). In the CI run of commit c0d21d7 it took 31.4 (slow), 33.5 (tt) and 44.7 (fast)
minutes of CPU against a budget of 38. One change is in the tree: the 128 cold starts run in
batches that pass the machine-wide core gate once. A faster fine tuning pass and a fine pass in
fewer bands were tried, and both failed their checks, so the fast corner is still over its budget.

## Where the time goes

Run alone with `DUBCP_RUNS=2` at tt on commit 94df2e7 (`signoff sim signoff/dubcp.toml model
--corner tt -j 1`), the bench took 1953 s of CPU and 22.2 minutes of wall time.

| Part | CPU (s) | Work | Accepted time points |
|---|---|---|---|
| coarse pass (16 bands, 5 points), pump DC, taps, filter, window detector | 387 | 209 ns of tuning in 3 runs | 105264 (tuning) |
| fine pass (7 bands, 41 readings a band) and the divider deck | 1065 | 549 ns of tuning in 3 runs, 15.5 ns of dividers | 276133 (tuning), 7832 (dividers) |
| pulsed charge (6 codes, 5 points each) | 381 | 30 transients of 21.8 ns | 44738 |
| Verilator build | 70 | | |
| 128 cold starts | 48 | | |

The tuning deck costs about 1.7 to 2 s of CPU a simulated nanosecond, so the fine pass alone is
nearly half of the bench. The divider deck took about 140 s.

## Cold starts in batches

Each cold start takes about 0.3 s of CPU. Before, every one of them was a separate run at the
gate of `tools/cores.py`, which on a full machine waits until a heavy process ends. In CI the 128
runs took 448 s of wall time for 42 s of CPU, and in our slow run beside other benches 183 s for
44 s. The cases are now split into `DUBCP_RUNS` batches, and each batch runs its cases one after
another. A batch takes its core at its first run and keeps it until its last run ends, so it
passes the gate once, and the results are put back in plan order. Between two runs of a batch the
process count drops for a few milliseconds, and a bench that polls the gate at that instant can
take the core, which loads the machine one run past its cores until one of them ends.

We checked it by running the cold starts of the present tree on the parameter files of the tt
and slow runs of 94df2e7 and comparing each case's printed lines with that run's log (the
Verilator lines with the source path and the run's own timing were left out).

| Corner, batches | Cases with identical printed lines | Trace | Report figures | Cold-start CPU, wall |
|---|---|---|---|---|
| tt, 1 | 128 of 128 | identical | all 15 identical | 36 s, 37 s |
| tt, 2 | 128 of 128 | identical | all 15 identical | 41 s, 21 s |
| slow, 1 | 128 of 128 | identical | all 15 identical | 35 s, 35 s |

The fast corner was not run, because no fast parameter file of the old tree was finished in time.
Nothing in the batching depends on the corner.

## Fine tuning pass, tried and kept out

The fine pass walks each band from 0.1 to 1.1 V and back in 0.05 V steps and keeps the mean of the
two readings of every point (`modelbench-tuning-lag.md`). Each step is a 0.2 ns ramp, a 0.6 ns
settle and a 1.0 ns window. We tried a 0.4 ns settle and a 0.7 ns window, which makes a band 57.2
ns instead of 77.5 ns and cut the fine pass's accepted time points by 26% at tt and slow. The
coarse pass kept its schedule.

Re-reading the old tt waveforms with the shorter windows predicted table changes within 0.32 MHz.
The runs moved the points more, because a faster staircase also lags further behind vctrl, and
the mean of the up and down readings cancels that lag only to first order. The largest changes
are next to the turnarounds at 0.1 and 1.1 V. A 0.6 ns window would be too short in any case: on
the tt waveform some of its readings held five rising crossings, fewer than the six that
`osc_post.window_frequency` requires.

The tolerances were set from the tt result, before the slow run had finished:

| Item | Tolerance | Reason |
|---|---|---|
| bandwidth, phase margin and cold lock rows | a tenth of the row's margin at that corner | the smallest margin is bandwidth_low at fast (0.17 MHz) |
| landing range | 5 mV | the nearest lock point is 64 mV inside 0.35 to 0.85 V |
| step_check_pct | 1 percentage point | the model's own step error is 1 to 3% |
| fine tuning points, 0.3 to 0.9 V | 0.5 MHz | a 0.05 V segment is 15 to 20 MHz, and the old schedule was 1.1 MHz from held points |
| fine tuning points outside 0.3 to 0.9 V | 2.5 MHz | outside the control window and the landing range |
| everything else | identical | the same decks |

At tt the before run is the full run above. The after run (commit 30fe9f4, `DUBCP_RUNS=1`) took
every deck whose text is identical to one of the before run from that run, which left the three
fine runs. At slow the after run is a full `signoff sim` run of 30fe9f4 with `DUBCP_RUNS=1`, and
the before run (94df2e7) took the identical decks from it and ran the old fine pass. Coarse
tuning, pump DC, taps, filter, dividers, window and the six pulsed codes were identical in both
pairs.

| Figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| bandwidth_min_mhz | 2.7015 | 2.7360 | 2.8362 | 2.8249 |
| bandwidth_max_mhz | 3.0513 | 3.0618 | 3.2366 | 3.2478 |
| phase_margin_deg | 59.682 | 59.716 | 59.190 | 59.171 |
| cold_lock_us | 18.4267 | 18.4403 | 18.2881 | 18.3141 |
| kvco_lock_min_mhz_v | 302.2 | 306.7 | 332.6 | 331.3 |
| kvco_lock_max_mhz_v | 368.9 | 365.5 | 396.6 | 400.9 |
| landing_low_v | 0.4494 | 0.4492 | 0.4139 | 0.4506 |
| landing_high_v | 0.7336 | 0.7333 | 0.7399 | 0.7404 |
| step_check_pct | 1.26 | 0.99 | 2.72 | 2.76 |
| tuning_up_down_max_mhz | 8.70 | 13.74 | 10.44 | 16.51 |
| fine points, 0.3 to 0.9 V, largest change | | 0.38 MHz | | 0.54 MHz |
| fine points, 0.15 to 1.05 V, largest change | | 0.83 MHz | | 1.24 MHz |
| fine points at 0.1 and 1.1 V, largest change | | 1.94 MHz | | 2.16 MHz |
| 0.3 to 0.9 V segment slopes, largest change | | 3.1% | | 2.3% |
| fine pass CPU | 1065 s with dividers | 622 s | 752 s | 586 s with dividers |

Every other printed figure was identical. At slow the landing range moved by 37 mV and a fine
point in the control window by 0.54 MHz, both outside their tolerances, so the shortening failed
and the fine pass stays on the 0.6 ns settle and 1.0 ns window. The row figures stayed within a
tenth of their margins at both corners. The fast pair was stopped before it finished.

## Other things tried or left

Building the cold-start model with `OPT_GLOBAL=-O0` left its build CPU unchanged (64 s) and made
the 128 runs four times slower (150 s of CPU), with identical results, so it was dropped.

The coarse pass was left on its schedule, because its readings place the bands and a change there
could move a band in or out of the fine pass.

The divider deck cannot end earlier with the same reference: `clk_dig` rises at 1.6 ns and next at
14.4 ns, and the first rise comes before the 5 ns settle, so the divide-by-4 delay needs the run
to 15.5 ns.

The pulsed-charge runs cost 12 to 13 s of CPU a point for about 1490 accepted time points, so a
large part of a point may be the `reset` that re-reads the deck for each new `vset`. This was not
measured.

## Fine pass in fewer bands, tried and kept out

The fine pass runs in every band whose 0.3 to 0.9 V range comes within one band step of 10.0 or
10.3125 GHz (`model_fit.search_bands`). At fast that is eight bands (8 to 15), and all 128 cold
starts ended in bands 9, 10, 13 and 14. The search ends on the band whose count at the mid tap comes
nearest the target, and the cold starts move the target across one band step, so a band can only be
picked if its mid-tap frequency lies within about half a step and one count (near 10 MHz) of a
reference target. We tried a fine pass only in the bands whose coarse mid-tap frequency lies within
one whole step of a target (the coarse table reads 9 to 11 MHz low there at fast), with the pulsed
codes following those bands. The other bands kept their coarse table, which the model reads only at
the mid tap while the search passes through them. At fast each of those was at least 52 MHz from
every cold-start target and at least 36 MHz farther from it than the nearest fine band. R14 was kept
for the bands picked: 0.05 V steps from 0.1 to 1.1 V and back.

The cut failed at tt and slow, for a reason that has nothing to do with the search. The cold-start
plan spreads its eight targets across the step from the band nearest each target to the farther of
its two neighbours (`target_step`), read at 0.6 V from the written table. Where that neighbour lost
its fine table, the step came from a coarse reading about 10 MHz low, so the plan at 322.27 MHz
spread its targets over 11 to 12% more than before. At tt band 5's step grew from 102.1 to 113.8
MHz (band 6 coarse) and at slow band 1's from 124.7 to 139.4 MHz (band 2 coarse), which moved the
lowest lock at tt by 7.9 mV and the highest at slow by 20 mV. At fast the same happened in a smaller
way (band 10's step from 90.6 to 91.6 MHz, band 11 coarse).

A cut along these lines must keep the fine table in both neighbours of the band nearest each target,
or take the plan's step from readings that lag alike. The first halves the saving at fast (six
bands of eight instead of four, about 15% of the bench, which would leave it near 38 minutes in CI),
and the second changes the plan at every corner and needs its own check. Neither was run. For the
second, the coarse table of the before runs gives the same band's step within -1.1 to +1.6% of the
fine one (fast 81.7 and 91.1 against 82.4 and 90.6 MHz, tt 95.1 and 101.0 against 94.9 and 102.1,
slow 113.1 and 125.3 against 111.4 and 124.7), which would move the outermost targets by up to
0.9 MHz, or about 3 mV of lock point.

### Runs

Every run was alone in its worktree with `DUBCP_RUNS=1` on the shared machine (load 5 to 8 on 8
cores), `signoff sim signoff/dubcp.toml model --corner X`. The before runs are main at 6e803bc and
the after runs the cut at 546cdcd. At tt and slow the before run took every deck whose text was the
same as in the after run from that run (coarse pass, pump DC, taps, filter, window, dividers and the
pulsed charge, since the codes matched), so its CPU there covers only the fine pass, the cold starts
and the step check. At fast a third run, the regrouped one, is the before code with the fine bands
handed to its three runs in reverse order (15, 12, 9 / 14, 11, 8 / 13, 10), taking every other deck
from the before run. It shows how far the unchanged bench moves when only its fine runs change.

| Part (CPU s) | fast before | fast after | fast regrouped | tt before | tt after | slow before | slow after |
|---|---|---|---|---|---|---|---|
| coarse pass, pump DC, taps, filter, window | 224.5 | 283.8 | reused | reused | 180.6 | reused | 174.1 |
| fine pass and dividers | 616.5 | 355.8 | 611.2 | 394.8 | 305.9 | 313.8 | 247.5 |
| pulsed charge | 226.4 | 158.7 | reused | reused | 145.3 | reused | 134.8 |
| Verilator build | 32.0 | 31.8 | 32.8 | 30.3 | 28.8 | 30.6 | 31.4 |
| cold starts | 20.8 | 16.1 | 19.1 | 15.1 | 15.6 | 16.9 | 15.4 |
| whole run, user CPU | 1117 | 845 | 663 | 441 | 675 | 362 | 602 |
| whole run, wall | 1112 | 840 | 654 | 431 | 668 | 352 | 593 |

The fast coarse part ran the same decks in both runs, so its 26% rise is the machine's load. The CI
run of c0d21d7 took 2.4 times the CPU of the fast before run (44.7 against 18.6 minutes). Scaled
the same way, the fast after run would have been about 32 to 34 minutes in CI.

### Figures

We held the figures to 5 mV for lock points and vctrl, 0.5% for bandwidth, margin and Kvco,
0.05 us for the cold lock, one percentage point for the step check, 0.5 MHz for fine points in
0.3 to 0.9 V, and identical text for everything else.

| Figure | fast before | fast after | fast regrouped | tt before | tt after | slow before | slow after |
|---|---|---|---|---|---|---|---|
| fine bands | 8 to 15 | 9 10 13 14 | 8 to 15 | 3 to 9 | 4 5 7 8 9 | 0 to 5 | 0 1 3 4 |
| pulsed codes | 14 to 20 | 15 to 20 | 14 to 20 | 14 to 19 | 14 to 19 | 13 to 18 | 13 to 18 |
| bandwidth_min_mhz | 2.4235 | 2.4603 | 2.4604 | 2.7015 | 2.7242 | 2.8362 | 2.8538 |
| bandwidth_max_mhz | 2.8749 | 2.8750 | 2.8734 | 3.0513 | 3.0217 | 3.2366 | 3.1573 |
| phase_margin_deg | 57.556 | 57.708 | 57.708 | 59.682 | 59.705 | 59.190 | 59.315 |
| cold_lock_us | 18.4521 | 18.4533 | 18.4537 | 18.4267 | 18.4539 | 18.2881 | 18.3133 |
| kvco_lock_min_mhz_v | 270.4 | 275.0 | 275.0 | 302.2 | 304.8 | 332.6 | 334.7 |
| kvco_lock_max_mhz_v | 329.8 | 329.8 | 329.6 | 368.9 | 368.9 | 396.6 | 401.9 |
| landing_low_v | 0.5045 | 0.5048 | 0.5044 | 0.4494 | 0.4573 | 0.4139 | 0.4141 |
| landing_high_v | 0.7561 | 0.7562 | 0.7560 | 0.7336 | 0.7369 | 0.7399 | 0.7599 |
| vctrl_release_v | 0.6302 | 0.6302 | 0.6302 | 0.6005 | 0.6005 | 0.5708 | 0.5708 |
| step_check_pct | 1.59 | 1.16 | 1.16 | 1.26 | 1.02 | 2.72 | 2.74 |
| pulse_inner_over_wide_min | 1.122 | 1.123 | 1.122 | 1.116 | 1.116 | 1.112 | 1.112 |
| tuning_up_down_max_mhz | 7.21 | 7.21 | 7.01 | 8.70 | 8.16 | 10.44 | 10.44 |
| fine points in 0.3 to 0.9 V against before, largest change | | 0.22 MHz | 0.33 MHz | | 0.26 MHz | | 0.39 MHz |
| 0.3 to 0.9 V segment slopes against before, largest change | | 2.0% | 3.4% | | 1.7% | | 1.2% |

Filter, taps, dividers, window detector, the DC pump tables, the pulse fit residual and the largest
inner-to-wide ratio were the same text in every pair. The tt and slow before runs repeat the tt and
slow figures of the 94df2e7 runs above exactly. The lowest lock at tt and the highest at slow both
moved with 322.27 MHz cold starts at the wider plan's outermost targets (a drift of -28.4 against
-25.5 MHz at tt, and -69.7 against -62.4 MHz at slow).

### Reading noise of the fine table

The regrouped run moved `bandwidth_min_mhz` at fast by 1.5% and `kvco_lock_min_mhz_v` by 1.7%
with no change to the bench, the same as the cut. A frequency reading depends on the simulator's
time steps, and those depend on what ran earlier in the deck, so a band's table changes by a few
tenths of a MHz when it moves to another place in a run (up to 0.43 MHz at fast). Near 0.1 V
the change can be larger (2.9 MHz at slow), because a band that opens its run starts from a settled
operating point, while a later band follows the slow part of the previous band's down sweep. Bands that still opened their run (9 and 10 at fast, 4 and 5 at tt, 0 and 1 at
slow) came out the same to the last digit. A 0.05 V segment is about 14 MHz at fast, so its slope
carries 2 to 3% of that noise, and the narrowest lock (band 13 at 0.649 V, segment 0.60 to 0.65 V)
read 270.4 MHz/V in the before run and 275.0 MHz/V in both other runs, which both open a run with
band 13. The bandwidth row at fast (2.42 MHz against at least 2.25) is therefore known only to about
0.04 MHz, a fifth of its margin, and a tolerance of 0.5% on bandwidth or Kvco cannot be met by any
change to the fine runs, including their order. A later cut should be judged against a regrouped
run like this one, or keep every band that the figures read at its old place in its run.
