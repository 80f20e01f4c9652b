# Spur bench run time

At the slow corner the spur bench took 942 s of CPU and 1171 s of wall time in the last CI run, against its 20 minutes. About half went to the tuning runs (two mid-window runs and one slope run per candidate band, 10 GHz tank at 2 ps steps) and half to the lock runs (an offset run and 2 to 4 runs a point at six points).

## What changed

The slope runs, which read every printed gain, are not touched. Three things changed.

| Change | Before | After | Why it holds |
|---|---|---|---|
| Mid-window pass, after the first band | 1 ns of unused ramp and 3.5 ns of settling a band | 0.05 ns and 2.5 ns | vctrl does not move in this pass, and its readings only place the bands (a drift of 10 to 20 MHz against a band step of about 110 MHz) |
| When the lock search goes long | after a short run that is itself within 0.5 ps | also when the next step comes from a measured chord, or is a Newton step of 1.5 ps or less | see below |
| Settling before the Fourier window | 4 cycles (12 in the long run) | 2 cycles (10 in the long run) | see below |

In the run before the change, three points took three short runs before their long one. In each, the second short run's secant landed within 0.25 ps of the final lock offset, and the third short run only confirmed it. The guessed slope (14 uA a code) is 0 to 18% above the chord at every point, so a Newton step of 1.5 ps lands within about 0.3 ps. The long run still has to meet the same 0.5 ps balance itself, or the search goes on with long runs.

The settling was checked on the long runs of the run before the change, which hold 12 cycles. An 8-cycle window that starts after 1, 2 or 3 cycles instead of 4 moves the ten harmonics by at most 0.68 uV at five points and 1.52 uV at one (code 31, 0.6 V, where the first harmonic is 12 uV and the worst sideband is set by the second at 32 uV).

| Point (slow) | First harmonic, 4 cycles | 2 cycles | Largest change over ten harmonics, 2 cycles |
|---|---|---|---|
| code 20, 0.3 V | 6.88 uV | 7.44 uV | 0.56 uV |
| code 20, 0.6 V | 26.26 uV | 26.40 uV | 0.33 uV |
| code 20, 0.9 V | 54.41 uV | 54.26 uV | 0.15 uV |
| code 31, 0.3 V | 65.73 uV | 65.55 uV | 0.20 uV |
| code 31, 0.6 V | 12.04 uV | 13.55 uV | 1.52 uV |
| code 31, 0.9 V | 65.37 uV | 65.43 uV | 0.08 uV |

## Check

Same bench before (commit 94df2e7) and after (commit 079ae6a), `signoff sim signoff/dubcp.toml spur --corner slow`, nominal, `DUBCP_RUNS=2`, on a machine shared with other runs at a load of about 8 on 8 cores. The row reads -87.11 dBc against -40 (stretch -45), so 47 dB of margin. We hold spur_dbc and every point's sideband to 0.5 dB, every ripple to 2 uV (or 5% where larger), every lock offset to the search's 0.5 ps tolerance, lead_ps to 0.5 ps, and the tuning figures (bands, gains) to no change, since the slope runs are the same decks.

| Figure | Before | After |
|---|---|---|
| lead_ps | 158.99 | 158.99 |
| kvco_v30_mhz_v | 419.6 | 419.6 |
| kvco_v30_band | 0 | 0 |
| kvco_v60_mhz_v | 400.3 | 400.3 |
| kvco_v60_band | 0 | 0 |
| kvco_v90_mhz_v | 400.5 | 400.5 |
| kvco_v90_band | 0 | 0 |
| spur_c20_v30_dbc | -101.21 | -101.22 |
| ripple_c20_v30_uv | 38.869 | 38.850 |
| harmonic_c20_v30 | 3 | 3 |
| kvco_c20_v30_mhz_v | 419.6 | 419.6 |
| lock_offset_c20_v30_ps | -4.63 | -4.58 |
| lock_residual_c20_v30_ps | -0.041 | 0.061 |
| charge_slope_c20_v30_ua | 235.3 | 235.3 |
| lock_runs_c20_v30 | 4 | 3 |
| vctrl_c20_v30_v | 0.3001 | 0.3001 |
| spur_c20_v60_dbc | -95.48 | -95.44 |
| ripple_c20_v60_uv | 26.262 | 26.402 |
| harmonic_c20_v60 | 1 | 1 |
| kvco_c20_v60_mhz_v | 400.3 | 400.3 |
| lock_offset_c20_v60_ps | 0.72 | 0.71 |
| lock_residual_c20_v60_ps | -0.175 | -0.181 |
| charge_slope_c20_v60_ua | 280.0 | 280.0 |
| lock_runs_c20_v60 | 2 | 2 |
| vctrl_c20_v60_v | 0.6000 | 0.6000 |
| spur_c20_v90_dbc | -89.15 | -89.15 |
| ripple_c20_v90_uv | 54.407 | 54.396 |
| harmonic_c20_v90 | 1 | 1 |
| kvco_c20_v90_mhz_v | 400.5 | 400.5 |
| lock_offset_c20_v90_ps | -0.89 | -0.81 |
| lock_residual_c20_v90_ps | -0.019 | 0.105 |
| charge_slope_c20_v90_ua | 280.0 | 280.0 |
| lock_runs_c20_v90 | 3 | 2 |
| vctrl_c20_v90_v | 0.9000 | 0.9000 |
| spur_c31_v30_dbc | -87.11 | -87.09 |
| ripple_c31_v30_uv | 65.734 | 65.851 |
| harmonic_c31_v30 | 1 | 1 |
| kvco_c31_v30_mhz_v | 419.6 | 419.6 |
| lock_offset_c31_v30_ps | -11.94 | -11.74 |
| lock_residual_c31_v30_ps | -0.035 | 0.160 |
| charge_slope_c31_v30_ua | 400.2 | 400.2 |
| lock_runs_c31_v30 | 4 | 3 |
| vctrl_c31_v30_v | 0.3001 | 0.3002 |
| spur_c31_v60_dbc | -99.76 | -99.90 |
| ripple_c31_v60_uv | 32.111 | 31.599 |
| harmonic_c31_v60 | 2 | 2 |
| kvco_c31_v60_mhz_v | 400.3 | 400.3 |
| lock_offset_c31_v60_ps | 0.69 | 0.66 |
| lock_residual_c31_v60_ps | -0.186 | -0.161 |
| charge_slope_c31_v60_ua | 434.0 | 434.0 |
| lock_runs_c31_v60 | 2 | 2 |
| vctrl_c31_v60_v | 0.6000 | 0.6000 |
| spur_c31_v90_dbc | -87.56 | -87.39 |
| ripple_c31_v90_uv | 65.371 | 66.641 |
| harmonic_c31_v90 | 1 | 1 |
| kvco_c31_v90_mhz_v | 400.5 | 400.5 |
| lock_offset_c31_v90_ps | 7.54 | 7.23 |
| lock_residual_c31_v90_ps | 0.245 | -0.121 |
| charge_slope_c31_v90_ua | 355.6 | 355.6 |
| lock_runs_c31_v90 | 4 | 3 |
| vctrl_c31_v90_v | 0.9001 | 0.9000 |
| cpu_lock_s | 544 | 395 |
| cpu_tuning_s | 592 | 466 |
| cpu_s | 1137 | 862 |
| wall_s | 983 | 701 |
| spur_dbc | -87.11 | -87.09 |

Every figure is inside its tolerance. spur_dbc moves by 0.02 dB, the largest point moves by 0.17 dB (code 31, 0.9 V), the largest ripple change is 1.27 uV (1.9%, same point), and the lock offsets move by at most 0.31 ps, each within the 0.5 ps search tolerance. The tuning figures and the band lines are the same, because the slope runs are the same decks and the same six bands were picked (band 6 was measured and not picked in both runs). The points took 15 lock runs against 19, all as the change expects.

| Work | Before | After |
|---|---|---|
| Lock runs (lead included) | 20, 35211 time points | 16, 27339 time points |
| Mid-window runs | 2, 46220 time points | 2, 32528 time points |
| Slope runs | 7, 116398 time points | 7, 116398 time points |
| CPU (bench's own figure) | 1137 s (lock 544, tuning 592) | 862 s (lock 395, tuning 466) |
| Wall (bench), signoff sim elapsed | 983 s, 16:34 | 701 s, 11:52 |

The CPU fell by 24% in these two runs, but the load differed between them. Weighted by the time points of each kind of run at the CPU a point took before, the change saves about 15% (lock 22%, tuning 8%). The slope runs, 7 of 9 tuning runs and about half of the bench's CPU, are untouched, so the bench does not reach a third.

One run at tt after the change (`signoff sim signoff/dubcp.toml spur --corner tt`, load 0.5 to 4) reads spur_dbc = -95.13 dBc (code 20, 0.9 V, first harmonic, 27.7 uV, 395.9 MHz/V from band 3), picks bands 3 to 10 and measures exactly those, and takes 17 lock runs (2 to 3 a point) and the offset run (folder `lead`), 912 s of CPU (lock 452, tuning 459) and 495 s of bench wall time. tt was not run before the change, so it has no comparison.

## Kept out: 60 ps steps in the short lock runs

The short runs only place the offset, so we tried a 60 ps maximum step there (53 steps a reference cycle) and kept 20 ps in the long runs. The short runs took 990 time points against 1270, but their first runs read the fb offset 0.5 to 0.85 ps later than the 20 ps runs at the same clock start (0.94 to 1.31 ps against 0.41 to 0.51 ps at the five points that ran), and at code 20 and 0.6 V the net charge moved by 0.11 fC, 0.4 ps of pump current. That is as large as the 0.5 ps the long run has to meet, and a secant across a 60 ps try and a 20 ps try would carry the offset into its slope. The offset run (folder `lead`) itself moved by only 0.07 ps (19.06 against 18.99 ps). We stopped that run after the first lock runs and left the step at 20 ps.

## Not run

The fast corner was not run, and tt was not run before the change, since the row is held at slow only.
