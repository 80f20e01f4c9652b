# Pump bench run lengths

A pump-bench sample is one ngspice run of the extracted pump with the schematic PFD, reference buffer, divider, filter, preset and window around it. It makes a skew run (which measures how far fb trails ref and sets the deck's `lead` parameter), six points (codes 20 and 31 at 0.3, 0.6 and 0.9 V, each with the fb offsets 0, 0, +50, -50, +200 and -200 ps) and the enable run. We profiled the nominal run at tt with `rusage` after every transient, on a copy of the deck that `signoff sim signoff/dubcp.toml pump --corner tt --samples 0` wrote at commit 2f8f05d. Device evaluation takes about 90% of every transient, and the solver takes about 5%, so KLU gave nothing here.

| Part | Accepted time points | CPU | Share |
|---|---|---|---|
| eight operating-point probes (`tran 1p 2p`) | 8 x 59 | 11.6 s | 5% |
| skew run, 6.4 ns | 1343 | 16.1 s | 6% |
| six points, 20.6 ns each | 6 x about 1645 | 164 s | 65% |
| enable run, 63.2 ns | 4134 | 60.4 s | 24% |

Each row includes its runs' own operating points (about 1 s each). The run took 268 s of user time in all, so about 16 s went to reading the netlist and models. The machine was loaded at the time, so these seconds are high, but the shares hold.

## What changed

| Run | Before | After |
|---|---|---|
| skew run | 6.4 ns at a 5 ps maximum step (ngspice takes tstep when no maximum is given) | 6.4 ns at 20 ps |
| each point | 20.6 ns at 20 ps, six cycles, the first one settling | unchanged |
| enable run | 63.2 ns at 40 ps, en rising at 30 ns | 40.8 ns at 40 ps, en rising at 7.6 ns |
| operating point | a separate `tran 1p 2p` before every run to read fb | none; a run is repeated only when fb at its own operating point disagrees with the extra-pulse choice |

The enable figures keep their meaning. vctrl is still read at the last idle instant at least 0.5 ns before en and at the first idle instant 30 ns after it, which is 35.2 ns apart in both forms. en still rises 0.8 ns after a reference edge, now after one cycle with the pump off instead of nine.

## Maximum step of the points

The points keep their 20 ps maximum step, because a looser one moves the slow corner's errors by more than 0.5 ps. These runs are nominal, edited copies of the deck. The 50 and 100 ps runs also had the skew run at 20 ps.

| Maximum step | Rows a point, slow | Rows a point, tt | Largest error change at slow | Largest error change at tt |
|---|---|---|---|---|
| 10 ps | 2340 | not run | 0.60 ps | not run |
| 20 ps | 1515 | 1645 | | |
| 50 ps | 1226 | 1340 | 0.53 ps | 0.33 ps |
| 100 ps | 1186 | 1265 | 0.66 ps | 0.12 ps |

The changes are against the 20 ps run. Note that the 20 ps step itself is converged only to about 0.6 ps at slow. Against the 10 ps run, the 20, 50 and 100 ps runs read 0.60, 1.07 and 1.26 ps higher at the worst point (code 20 or 31 at 0.9 V), and 17 of the 18 changes over the six points are positive. At tt the changes are small and of either sign.

## Enable run

The enable run was tried alone on a copy of the slow nominal deck (the new skew run, then the enable run), with en rising at four times and the read-out 30 ns later in each.

| en rises at | Run length | Rows | enable_change_mv | enable_step_mv |
|---|---|---|---|---|
| 7.6 ns | 40.8 ns | 2458 | -0.910 | -0.758 |
| 14.0 ns | 47.2 ns | 2862 | -0.840 | -0.742 |
| 20.4 ns | 53.6 ns | 3233 | -0.911 | -0.704 |
| 30.0 ns | 63.2 ns | 3821 | -0.766 | -0.787 |

The figures scatter over about 0.15 mV with no trend in the time with the pump off, so the shortest form was kept. Moving fb by the 0.6 ps that the skew run's new step gives at slow moved enable_change by 0.12 mV on its own (-0.65 to -0.77 mV at 30 ns), which is the same kind of scatter.

## Before and after, nominal

Both columns are `signoff sim signoff/dubcp.toml pump --corner X --samples 0` on the extracted pump, before at commit 2f8f05d and after with the changes above. The change is after minus before, largest magnitude over the six points where a figure is per point.

| Figure | tt before | tt change | slow before | slow change | fast before | fast change |
|---|---|---|---|---|---|---|
| phase error, per point | -7.33 to 5.78 ps | 0.29 ps | -14.18 to 8.88 ps | 0.36 ps | -10.43 to 7.23 ps | 0.18 ps |
| phase_error_ps (worst) | 7.33 | +0.05 | 14.18 | +0.26 | 10.43 | -0.03 |
| overlap, per point | 119.0 to 127.1 ps | 0.5 ps | 154.3 to 174.8 ps | 0.4 ps | 94.9 to 102.8 ps | 0.4 ps |
| iup and idn, per point | 168 to 323 uA | 0.8 uA | 141 to 290 uA | 1.0 uA | 187 to 334 uA | 0.7 uA |
| icp_c20_ua, icp_c31_ua | 179.7, 267.4 | -0.2, -0.1 | 163.4, 241.6 | -0.1, +0.1 | 199.8, 301.4 | +0.2, +0.1 |
| enable_change_mv | -2.68 | +0.01 | -0.65 | -0.26 | -3.28 | -0.13 |
| enable_step_mv | -0.58 | +0.05 | -0.73 | -0.03 | -0.52 | 0.00 |

## Cost

| Corner | Rows before | Rows after | Operating points before / after | CPU before | CPU after |
|---|---|---|---|---|---|
| tt | 15818 | 13594 | 16 / 9 | 316 s | 263 s |
| slow | 14738 | 12448 | 16 / 9 | 303 s | 217 s |
| fast | 16763 | 14426 | 16 / 9 | 287 s | 262 s |

The rows are every accepted time point of the run. The after runs include one repeated skew run each, because the deck then guessed that fb starts low, and fb starts high at all three corners without mismatch. The first run now tries the extra pulse, which saves that repeat (about 500 rows). The CPU times are the user time of the whole `signoff sim` command, taken while the machine ran at a load of 6 to 17 on 8 cores, so they are high and scattered (identical point runs took 19 to 34 s). The time points are the steadier measure of the work, and they fell by 14 to 16%, with seven fewer operating points.

## Not shortened

The 2 ns before the first reference edge holds the extra clock pulse at 0.5 to 1.0 ns, the check that fb is low at 1.2 ns and a full low phase of the divider clock before its first edge. Squeezing them would save about 5% of a point, and a shorter clock phase after the extra pulse was not tried at the corners and mismatch.

## Twelve samples at slow

`signoff sim signoff/dubcp.toml pump --corner slow` with the new deck ran the 12 mismatch samples two at a time in 23.6 minutes, with 2442 s of user time at a load of about 9. fb started high in every sample, so no run was repeated, and a sample took about 12,020 rows in 8 analyses. For the old form, each sample's deck was rebuilt from that run's header (corner, mismatch libraries and seed) and the bench at commit 2f8f05d, run with ngspice and the same post script.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_error_ps, old (ps) | 18.08 | 22.63 | 12.00 | 20.46 | 17.34 | 23.74 | 36.03 | 22.77 | 24.68 | 31.90 | 14.67 | 12.91 |
| phase_error_ps, new (ps) | 17.95 | 22.56 | 12.10 | 20.43 | 17.24 | 23.37 | 36.11 | 22.74 | 24.61 | 31.82 | 14.63 | 12.83 |

Every sample moves by 0.37 ps or less. The worst is sample 7 in both forms (36.03 and 36.11 ps), and samples 7 and 10 are over 30 ps in both, as in the CI run of release 1.0 (36.0 ps, 2 of 12). The mismatch draws do not depend on how many runs the deck makes.

Sample 1 was then run in both forms side by side, so that both saw the same load. The old deck took 155.5 s of user time and the new one 125.1 s, 20% less, with the same figures as before to the last digit. At that rate the 72 samples of CI come down from about 2.9 to about 2.3 hours of CPU.

## Time-step controls

A second pass looked at the step controls of every run, the length of a point and the work that each run repeats. We counted the work in Newton iterations (`rusage traniter`), since every iteration evaluates every device once. A point takes about 1750 time points at slow, of which about 220 are rejected, and about 3.5 iterations for each. Quiet stretches at the 20 ps maximum step take two iterations a step, and the edges take the rest. Every rejection is a truncation-error rejection, because `itl4` at 5 or at 30 gives the same run to the last digit.

These runs were edited copies of the nominal deck that `signoff sim signoff/dubcp.toml pump --corner X --samples 0` wrote at commit 94df2e7, with fb's skew held at the value of that corner's run. The error change is the largest over the points run, against the deck's own settings.

| Runs | Change | Rows a point | Iterations | Largest error change |
|---|---|---|---|---|
| six points, slow | none (trtol 7, 20 ps) | 1513 | 36116 | |
| six points, slow | maximum step 32 ps | 1316 | 34466 (-4.6%) | 0.60 ps |
| six points, slow | maximum step 40 ps | 1262 | 33893 (-6.2%) | 0.44 ps |
| six points, slow | maximum step 64 ps | 1200 | 33792 (-6.4%) | 0.65 ps |
| six points, slow | trtol 10 | 1429 | 33145 (-8.2%) | 0.42 ps |
| code 20 at 0.9 V, tt | none | 1639 | 6688 | |
| code 20 at 0.9 V, tt | trtol 20 | 1383 | 5186 (-22%) | 0.75 ps |
| code 20 at 0.9 V, tt | reltol 1e-3 | 1260 | 4229 (-37%) | 1.60 ps |
| code 20 at 0.9 V, tt | reltol 1e-3 with trtol 0.7 (same truncation tolerance) | 1644 | 6462 (-3%) | 0.25 ps |

A longer maximum step drops mostly the cheap quiet steps, so the iterations fall by a third of what the rows do. Every setting moves the largest error by 0.25 ps or more with no trend in the step, which is the discretization scatter of the edge timing (the first cycle's fb offset also reads 0.2 to 0.5 ps off its set value). Our best candidate, trtol 10 or a 40 ps step, would save 6 to 8% of a point's work and move a sample's error by up to about 0.45 ps, so several of the 12 samples at slow would be expected past 0.5 ps. The points therefore keep trtol 7, reltol 1e-4 and the 20 ps step. The skew run keeps its settings too, because a different skew would move every point's time grid and give the same scatter.

The point length stays as well. The settling cycle is needed, because the first and second cycles (both at offset 0) carry charges that differ by the equivalent of 1 to 5 ps. The last charge sample cannot move nearer its edge either, because the charge read from C1 and C2 moves by the equivalent of 4 to 40 ps between a quarter and three quarters of a cycle after a pump pulse, so a sample at another phase would change the figure.

### Enable run

The enable run's figures are millivolts on vctrl, and a phase error of 1 ps over its ten cycles moves vctrl by only 0.04 mV. Its truncation tolerance was tried on its own, after the skew run and with the points left out.

| Change | Iterations tt / slow / fast | enable_change_mv tt / slow / fast | enable_step_mv tt / slow / fast |
|---|---|---|---|
| none (trtol 7, 40 ps) | 12164 / 11062 / 13088 | -2.67 / -0.91 / -3.41 | -0.53 / -0.76 / -0.52 |
| trtol 10 | 11171 / 9814 / 11853 | -2.55 / -0.93 / -3.48 | -0.45 / -0.73 / -0.49 |
| trtol 20 | not counted / 8063 / not counted | -2.38 / -0.55 / -2.71 | -0.61 / -0.70 / -0.33 |
| maximum step 64 ps | not run / 10990 / not run | not run / -0.94 / not run | not run / -0.70 / not run |

The trtol 20 figures come from whole nominal runs of the deck. They moved enable_change by up to 0.70 mV and enable_step by up to 0.19 mV at fast, so that form was kept out. With trtol 10 both figures move by 0.12 mV or less, inside the 0.15 mV scatter recorded above for changes that leave their meaning alone, and the run takes 8 to 11% fewer iterations. The deck sets `option trtol=10` after the enable run's reset, since a reset restores the options of the deck.

### Operating points and resets

Every run starts with `reset`, which parses and expands the whole netlist again. Four resets took 7.13 s against 1.73 s for none, so each costs about 1.35 s of CPU. The skew run now skips it on its first pass, because the deck is loaded with the same code, vset, lead and extra. The direct Newton attempt of the operating point failed in every run and spent about 100 iterations before gmin stepping took over, so the deck now sets `noopiter`. An operating point then takes 232 iterations instead of 332, and four resets with their operating points took 6.75 s against 9.92 s side by side. The resulting operating points are not identical to the last digit, and at tt the point errors moved by up to 0.22 ps.

### Before and after, nominal

Before is the deck at commit 94df2e7 and after is the new deck, both the nominal run of the extracted pump (`signoff sim signoff/dubcp.toml pump --corner X --samples 0`, after at slow run with ngspice on the same deck beside the old one). The change is after minus before, largest magnitude over the six points where a figure is per point. The tolerances are 0.5 ps for the errors, 0.5 ps for the overlap, 1 uA for iup and idn (0.5%, which is 1% on the printed mismatch), and 0.15 mV for the enable figures.

| Figure | tt before | tt change | slow before | slow change | fast before | fast change |
|---|---|---|---|---|---|---|
| phase error, per point | -7.38 to 5.90 ps | 0.22 ps | -14.44 to 8.93 ps | 0.00 ps | -10.40 to 7.34 ps | 0.00 ps |
| phase_error_ps (worst) | 7.38 | +0.01 | 14.44 | 0.00 | 10.40 | 0.00 |
| overlap, per point | 119.1 to 127.2 ps | 0.5 ps | 154.3 to 174.4 ps | 0.0 ps | 95.1 to 102.8 ps | 0.0 ps |
| iup and idn, per point | 168.5 to 322.7 uA | 0.9 uA | 142.1 to 290.1 uA | 0.1 uA | 186.9 to 334.1 uA | 0.0 uA |
| mismatch, per point | -27.09 to 3.54% | 0.89% | -47.85 to 4.74% | 0.03% | -15.56 to 7.83% | 0.05% |
| icp_c20_ua, icp_c31_ua | 179.5, 267.3 | +0.1, 0.0 | 163.3, 241.7 | 0.0, 0.0 | 200.0, 301.5 | -0.1, 0.0 |
| enable_change_mv | -2.67 | +0.07 | -0.91 | +0.06 | -3.41 | -0.10 |
| enable_step_mv | -0.53 | +0.05 | -0.76 | +0.03 | -0.52 | +0.03 |
| lead_ps | 110.58 | 0.00 | 159.20 | 0.00 | 79.86 | 0.00 |

Every figure is within its tolerance. The point figures at slow and fast are the same to the printed digit, and at tt the operating point's small change moved them by up to 0.22 ps.

### Cost

| Corner | Rows before | Rows after | CPU before | CPU after |
|---|---|---|---|---|
| tt | 13096 | 12854 | 172 s | 175 s |
| slow | 11996 | 11767 | 178.0 s | 159.0 s |
| fast | 13885 | 13607 | 205 s | 192 s |

The rows fell by only 2%, because the points keep their time grid. The CPU saved is in the enable run's iterations, one reset and the eight operating points. Only the slow pair ran side by side at the same load (ngspice alone on the two decks, 10.7% less). The tt and fast times are whole `signoff sim` commands at loads of 6 to 10 and scatter by more than the change.

### Twelve samples at slow

`signoff sim signoff/dubcp.toml pump --corner slow -j 2` with the new deck ran the 12 mismatch samples in 16.9 minutes, with 1892 s of user time at a load of about 8.5. A sample took about 11,790 rows in 8 analyses, and fb started high in every sample, so no run was repeated.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_error_ps, listed above (ps) | 17.95 | 22.56 | 12.10 | 20.43 | 17.24 | 23.37 | 36.11 | 22.74 | 24.61 | 31.82 | 14.63 | 12.83 |
| phase_error_ps, new (ps) | 17.95 | 22.56 | 12.10 | 20.43 | 17.24 | 23.37 | 36.11 | 22.74 | 24.61 | 31.82 | 14.63 | 12.83 |

Every sample reads the same to the printed digit. Samples 7 and 10 stay over the 30 ps limit. At the paired rate the 72 samples of CI come down by about a tenth, from about 2.3 to about 2.1 hours of CPU. A larger cut needs fewer time points in the six points, and every way we tried to get them moved the errors by about as much as the 0.5 ps criterion.
