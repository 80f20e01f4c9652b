# Window bench run time

The window bench spent most of its runs on the threshold search. Each side was a bisection from 0 to 250 ps down to the 2.5 ps resolution, which took the top run and seven more, so a corner needed 19 runs (lead, zero, 2 x 8 and the sampled-flag run). At fast it took 656 s of CPU and 834 s of wall time in the last CI run.

## What changed

The search now runs on the bisection's own grid, 250/128 = 1.953 ps, and starts from a guess instead of from the ends. From the first grid point at the guess it steps outward by 1, 2, 4 and so on until a quiet point and a flagged point bracket the threshold, and then halves that bracket down to one grid step (`search` in `tools/window.py`). The guess comes from the overlap read in the zero run, because the window and the overlap both follow the gate delay:

guess = 1.16 x overlap - 45.5 ps (a line through the fast and slow results in window-detector.md)

which gives 67.1, 94.6 and 139.4 ps at fast, tt and slow against thresholds of 66.7 to 68.4, 93.9 to 95.9 and 138.7 to 141.2 ps.

The flag grows with the offset, so exactly one grid step holds the threshold, and the bisection from 0 and 250 ps ends on the same step. The last quiet and first flagged runs are therefore the same decks as before (same commanded offset, same lead), and every printed figure is the same. Only `window_up_runs`, `window_dn_runs`, `cpu_s` and `wall_s` move. A guess that misses costs runs, not accuracy: a miss of d grid steps takes about 2 log2(d) + 2 runs, which stays under the bisection's 8 for misses up to about 15 steps (30 ps). `threshold()` still fails on a try that stays quiet above a flag, and the search still fails when 250 ps does not flag.

The sampled-flag run (about a quarter of the CPU) now starts right after the offset run (folder `lead`), beside the zero run, instead of after it.

## Check

Same bench before (commit 94df2e7) and after (commit 4c7d6df), `signoff sim signoff/dubcp.toml window --corner C`, nominal, `DUBCP_RUNS=2`, on a machine shared with other runs at a load of about 8 on 8 cores (3 to 4 during the slow pair). The tolerance is zero for every figure except the run counts and the times, because the figures come from the same two decks on each side.

| Figure | tt, before | tt, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| lead_ps | 110.30 | 110.30 | 158.62 | 158.62 | 79.38 | 79.38 |
| zero_offset_ps | 0.10 | 0.10 | -0.03 | -0.03 | 0.25 | 0.25 |
| zero_flag | 0 | 0 | 0 | 0 | 0 | 0 |
| overlap_ps | 120.8 | 120.8 | 159.4 | 159.4 | 97.1 | 97.1 |
| window_up_ps | 93.91 | 93.91 | 138.72 | 138.72 | 66.70 | 66.70 |
| window_up_quiet_ps | 91.96 | 91.96 | 136.78 | 136.78 | 64.76 | 64.76 |
| window_up_width_difference_ps | 171.36 | 171.36 | 258.56 | 258.56 | 119.72 | 119.72 |
| window_up_runs | 9 | 3 | 9 | 3 | 9 | 3 |
| window_dn_ps | 95.92 | 95.92 | 141.15 | 141.15 | 68.35 | 68.35 |
| window_dn_quiet_ps | 93.97 | 93.97 | 139.20 | 139.20 | 66.41 | 66.41 |
| window_dn_width_difference_ps | -125.38 | -125.38 | -187.37 | -187.37 | -89.36 | -89.36 |
| window_dn_runs | 9 | 3 | 9 | 3 | 9 | 3 |
| window_resolution_ps | 1.95 | 1.95 | 1.96 | 1.96 | 1.94 | 1.94 |
| stress_window_mos_max_v | 1.2521 | 1.2521 | 1.1867 | 1.1867 | 1.3180 | 1.3180 |
| flag_sets | 2 | 2 | 2 | 2 | 2 | 2 |
| clear_ps | 401.0 | 401.0 | 587.4 | 587.4 | 263.3 | 263.3 |
| stopped_flag_ns | 1.594 | 1.594 | 1.951 | 1.951 | 1.360 | 1.360 |
| stopped_flag | 1 | 1 | 1 | 1 | 1 | 1 |
| cpu_s | 742 | 311 | 606 | 272 | 693 | 320 |
| wall_s | 895 | 172 | 389 | 149 | 782 | 189 |
| window_min_ps | 93.91 | 93.91 | 138.72 | 138.72 | 66.70 | 66.70 |
| window_max_ps | 95.92 | 95.92 | 141.15 | 141.15 | 68.35 | 68.35 |
| flag_caught | 1 | 1 | 1 | 1 | 1 | 1 |
| signoff sim elapsed | 15:03.98 | 2:58.85 | 6:37.08 | 2:36.32 | 13:09.58 | 3:17.19 |

Every figure is the same at all three corners. At fast the decks of the runs that both versions made (lead, zero, the two runs on each side and the sampled-flag run) are the same text apart from the include paths. Each side now takes the zero run and two more, against the zero run and eight, so a corner makes 7 runs instead of 19. The CPU falls by 54 to 58% at the three corners, and the wall time to 149 to 189 s, where the sampled-flag run after the offset run is now the longest chain.

## Not run

Mismatch samples and the faults do not run this bench. The search's run count depends on the guess, so a corner whose overlap moves away from the fit above will take a few more runs, never a different figure.
