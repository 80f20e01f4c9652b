# Model bench time

The model bench took 24 to 37 minutes of CPU and about 26 minutes of wall time a corner in the CI
run of commit d7859a7, and it runs six times in CI (three corners, then three again for the
swapped-C2 fault). One change is in the tree: the 128 cold starts run in batches that pass the
machine-wide core gate once. A faster fine tuning pass was tried and failed its check, so the
bench's CPU time is essentially unchanged.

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
