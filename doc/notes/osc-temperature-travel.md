# Oscillator temperature travel

After a calibration at any temperature the loop must hold lock from -40 to 125 C with the band
frozen. At every corner and in every band the search can pick, half the band step plus one search
count (9.8 MHz) plus the band's drift over 165 K, times 1.1, has to fit inside a quarter of vdd
times the band's local tuning gain. The search lands near the preset's half-vdd tap and the drift
comparators trip at the quarter and three-quarter taps, so the room is 0.285 V either side of
0.57 V at slow (1.14 V), 0.3 V either side of 0.6 V at tt and 0.315 V either side of 0.63 V at fast
(1.26 V). The comparators' measured thresholds (vctrl-monitor.md) sit 7 to 8 mV further out, so
the quarter of vdd is the safe figure.

The design in circuits/vco.spice is attempt 5 below. Slices 1 to 5 take their gates from a
ladder that hangs from a diode-connected sg13_lv_nmos in weak inversion and is fed by a mirror of
a delta-VBE reference, so the taps fall faster than the slices' threshold as the die warms and
their span does not follow vcc. Slices 6 to 8 keep the vdd ladder behind their followers. The
nine osc runs of attempt 5 hold the budget with 9.8 MHz or more to spare in every picked band and
R13 at every corner and temperature. The earlier sections keep the attempts in the order they were
made, and their remarks on what was applied describe the design at that time.

`tools/osc_budget.py` takes the corner's vdd (`--vdd`, or `SIGNOFF_VDD` under signoff) and reads
every band at the window's two ends and its middle, linearly between the bench's points. The osc
bench stops at 0.3 and 0.9 V, so the slow window's bottom is carried 15 mV and the fast window's
top 45 mV along the end segment. The tables before the section on a quarter of vdd below were
made with the earlier script, which fixed the middle at 0.6 V and the room at 0.3 V. At tt that
is the same window.

## The present varactor at tt

We ran the schematic osc bench on circuits/vco.spice as committed, at typical process and supplies:

    signoff sim signoff/dubcp.toml osc --corner tt -j 1 --out build/signoff/osc_tt
    signoff sim signoff/dubcp.toml osc --corner tt -j 1 --at temp=-40 --out build/signoff/osc_tt_m40
    signoff sim signoff/dubcp.toml osc --corner tt -j 1 --at temp=125 --out build/signoff/osc_tt_125

The step is to the next faster band at 0.6 V, the gain is the 0.3 to 0.9 V chord at 27 C, and the
drift is the -40 C frequency less the 125 C one at the same vctrl. The need uses the worst of the
three drift figures.

| Band | f at 0.6 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.3, 0.6, 0.9 V (MHz) | Need (MHz) | 0.3 V of gain (MHz) |
|---|---|---|---|---|---|---|
| 5 | 10.2925 | 336 | 97.8 | 64.9, 52.0, 38.5 | 136.0 | 100.8 |
| 6 | 10.1905 | 324 | 101.9 | 62.3, 49.7, 36.5 | 135.3 | 97.1 |
| 7 | 10.0992 | 316 | 91.3 | 60.1, 47.9, 34.9 | 127.1 | 94.8 |
| 8 | 10.0052 | 310 | 94.0 | 57.5, 45.4, 33.5 | 125.8 | 93.0 |
| 9 | 9.9183 | 300 | 86.9 | 55.7, 44.1, 31.8 | 119.9 | 90.0 |
| 10 | 9.8279 | 292 | 90.4 | 53.5, 42.3, 30.1 | 119.3 | 87.5 |
| 11 | 9.7464 | 284 | 81.4 | 51.6, 40.8, 29.0 | 112.4 | 85.2 |

Every band misses, by 27 to 35 MHz, so the window holds only 0.70 to 0.76 of what the travel needs.
The same three runs read overlap_steps 0.771, 0.667 and 0.931, kvco_local_min and kvco_local_max
0.975 and 1.056 at 27 C, 0.927 and 1.082 at -40 C and 0.986 and 1.047 at 125 C, vce_max_v 1.479,
1.549 and 1.371 and mos_max_v 1.211, 1.210 and 1.213. The slow and fast corners were not run, so
their margins are still unknown.

## Which lever

The drift is largest at 0.3 V, where slices 1 to 5 carry the gain, and falls to 0.58 of that at
0.9 V, where the follower-fed slices 6 to 8 carry it. In band 8 the drift is 0.185 V of gain at
0.3 V and 0.108 V at 0.9 V. If the drift stays a fixed share of the gain, more gain alone only
shrinks the half step and the count, and band 8 would need (47.0 + 9.8) x 1.1 / (0.3 - 0.185 x 1.1),
about 650 MHz/V, twice the earlier gain and far outside the two-step band span of the frequency plan.

A gate bias for slices 1 to 5 that falls with their threshold, as the followers do for slices 6
to 8, should bring the drift across the window towards the 0.9 V figure. With 33.5 MHz in band 8
the need becomes (47.0 + 9.8 + 33.5) x 1.1, about 99 MHz against 93 MHz before, so the tracking
bias alone still falls 6% short. Tracking bias plus about 10% more gain (about 340 MHz/V in band 8,
with the band step held) would close it with 0.3 V x 340 = 102 MHz. The tap generator would be a
diode-connected sg13_lv_nmos of the slices' 1 um fingers carrying the ladder current, with the
five taps hung from its gate, so every tap moves with the threshold by the same amount. Its current
and the ladder resistors set where the steps sit, so the slice sizes will have to be re-fitted for
R13 at -40 C, 27 C and 125 C.

## Tracking taps and more gain

Slices 1 to 5 now take their gates from a second ladder that hangs from a diode-connected
sg13_lv_nmos of 80 fingers (1 um, l = 0.2 um) at 600 uA. The taps (vt1 to vt5) sit at 0.47, 0.60,
0.79, 0.96 and 1.13 V at tt and 27 C, the old values within 12 mV. The ladder runs from vcc, so its
current hardly depends on the diode and the taps follow the diode's voltage by 1.0 (vt1) down to
0.68 (vt5). A scratch operating point of the ladder gave 0.089 V of diode travel from -40 to 125 C,
against about 0.08 V by which a vctrl-fed slice's step moves over the same range
(osc-varactor-gain-attempts.md). Slices 6 to 8 keep the vdd ladder (vg3 to vg5), since their
followers already cancel the threshold, so that ladder is now three taps. The new ladder draws
1.5 mW from vcc.

The runs are the osc bench on the schematic at tt, one run folder each:

    signoff sim signoff/dubcp.toml osc --corner tt --out /tmp/osc/aN_27
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=-40 --out /tmp/osc/aN_m40
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=125 --out /tmp/osc/aN_125

The budget tables come from `tools/osc_budget.py` on the three `osc_tuning.txt` files, with the same
rules as the table above. Attempt 1 is the tracking ladder on its own. Attempt 2 adds 12% to every
slice (fingers 41, 40, 32, 28, 16, 18, 19 and 18, coupling capacitors by the same area ratio, feed
resistors by its inverse) and takes the fixed capacitor from 277 to 264 fF. Scratch runs of bands
7 and 8 on the bench's loads placed that capacitor, so that band 8 sits within 1 MHz of attempt 1
at 0.6 V.

| Band | Before (MHz) | Attempt 1 (MHz) | Attempt 2 (MHz) | Attempt 2 drift at 0.3, 0.6, 0.9 V (MHz) | Attempt 2 need and window (MHz) |
|---|---|---|---|---|---|
| 5 | -35.2 | -3.8 | +12.6 | 34.6, 30.6, 31.4 | 102.7, 115.2 |
| 6 | -38.2 | -7.5 | +8.1 | 32.8, 29.2, 29.8 | 102.9, 111.0 |
| 7 | -32.3 | -2.8 | +12.4 | 31.8, 28.1, 28.6 | 96.0, 108.5 |
| 8 | -32.8 | -5.0 | +9.7 | 30.5, 26.7, 27.1 | 96.1, 105.8 |
| 9 | -29.9 | -2.0 | +12.1 | 29.1, 25.6, 26.0 | 90.6, 102.8 |
| 10 | -31.8 | -5.1 | +8.7 | 27.9, 24.3, 24.6 | 91.3, 100.0 |
| 11 | -27.2 | -0.7 | +12.6 | 26.6, 23.2, 23.4 | 84.8, 97.4 |

The first three columns are the margin, 0.3 V of gain less the need. The tracking taps flatten the
drift across the window (band 8 reads 33.3, 30.1 and 30.6 MHz in attempt 1 against 57.5, 45.4 and
33.5 MHz before), which brings the window to 0.93 to 0.99 of the need, close to the 6% shortfall we
estimated. Band 8's gain rises from 314 to 353 MHz/V in attempt 2, with the step at 94.1 MHz, and
every band from 5 to 11 then has 8 to 13 MHz to spare (1.08 to 1.15 of the need). Note that
`model_fit.search_bands` on these tables picks bands 3 to 10 at tt, and bands 3 and 4 also close in
attempt 2 (+11.5 and +6.2 MHz). The drift also fell slightly with the larger slices.

| Run at tt | overlap_steps | kvco_local_min, max | vce_max_v | mos_max_v | power_vco_mw |
|---|---|---|---|---|---|
| before, 27 C | 0.771 | 0.975, 1.056 | 1.479 | 1.211 | 11.62 |
| before, -40 C | 0.667 | 0.927, 1.082 | 1.549 | 1.210 | |
| before, 125 C | 0.931 | 0.986, 1.047 | 1.371 | 1.213 | |
| attempt 1, 27 C | 0.803 | 0.966, 1.039 | 1.479 | 1.211 | 13.12 |
| attempt 1, -40 C | 0.786 | 0.935, 1.052 | 1.548 | 1.210 | 12.91 |
| attempt 1, 125 C | 0.822 | 0.972, 1.039 | 1.371 | 1.213 | 13.38 |
| attempt 2, 27 C | 1.025 | 0.964, 1.040 | 1.476 | 1.210 | 13.12 |
| attempt 2, -40 C | 1.004 | 0.928, 1.053 | 1.545 | 1.209 | 12.91 |
| attempt 2, 125 C | 1.047 | 0.985, 1.036 | 1.370 | 1.212 | 13.38 |

Every band row and stress limit holds in the six runs (f_low at most 9.357 GHz, f_high at least
10.943 GHz), and the -40 C local gain now meets 0.92 to
1.08 as well. The whole oscillator block with its buffers draws 29.1 to 30.2 mW in attempt 2.
The worst MOS is still the bank's bit 0 switch, and the new diode sees only its own 0.5 V.
The baseline power figure (11.62 mW) is the one in osc-varactor-gain-attempts.md, from the same
design.

Attempt 2 was first kept as a patch beside this note, not in circuits/vco.spice. It waited for the slow and fast budgets and R13 at fast below, and for the model, spur and
jitter benches on it, because a change of tuning gain moves the trim's codes and the new taps are
a new noise path into the tank.

## Slow and fast corners

Attempt 2 was run on the schematic at the slow and fast corners, each at -40, 27 and 125 C:

    signoff sim signoff/dubcp.toml osc --corner slow --at temp=T --out /tmp/osc/a2s_T
    signoff sim signoff/dubcp.toml osc --corner fast --at temp=T --out /tmp/osc/a2f_T

with no `--at` for the corner's own temperature (125 C at slow, -40 C at fast). The search picks
bands 0 to 6 at slow and 7 to 15 at fast on these tables. Band 0 has no faster neighbour, so the
script leaves it out.

| Corner | Bands | Margin (MHz) | Bands short or level (MHz) | kvco_local_min, max at -40, 27, 125 C |
|---|---|---|---|---|
| slow | 1 to 6 | -1.6 to +6.0 | 2 (-1.6), 4 (-0.3), 1 (0.0) | 0.879, 1.092 / 0.935, 1.059 / 0.969, 1.052 |
| fast | 7 to 15 | -3.9 to +10.6 | 7 (-3.9), 8 (-3.5), 10 (0.0) | 0.910, 1.086 / 0.926, 1.086 / 0.962, 1.056 |

Against 0.3 V of window at every corner the budget closes at tt but not at slow or fast, where
bands 7, 8 and 10 at fast and 1, 2 and 4 at slow are 0 to 4 MHz short. The next section redoes
these tables with the quarter of vdd. The drift at fast is 45 to 49 MHz in bands 7 and 8, against
31 MHz at tt, and the slow corner's steps are 113 to 126 MHz wide. The local gain also misses at
the fast corner (0.910 at 0.4 to 0.45 V and 1.086 at 0.7 to 0.75 V in band 8), where it read 0.932
to 1.078 before, and at slow and -40 C (0.878 in band 15 at 0.55 to 0.6 V). The tracking taps do not
follow vdd, while the vdd ladder of slices 6 to 8 still rises 5% at fast, so the upper steps move
up against the lower ones. Stress holds at every corner (mos_max_v at most 1.274 V at fast,
vce_max_v at most 1.576 V at fast and -40 C).

Two more runs separate the causes, and one runs the earlier design where it had not been run:

    signoff sim signoff/dubcp.toml osc --corner fast --out /tmp/osc/a1f_m40             (attempt 1)
    signoff sim signoff/dubcp.toml osc --corner slow --at temp=-40 --out /tmp/osc/a1s_m40  (attempt 1)
    signoff sim signoff/dubcp.toml osc --corner slow --at temp=-40 --out /tmp/osc/b0s_m40  (before)

| Run | overlap_steps | kvco_local_min, max | vce_max_v | mos_max_v |
|---|---|---|---|---|
| attempt 1, fast | 0.828 | 0.909, 1.083 | 1.580 | 1.271 |
| attempt 1, slow and -40 C | 0.732 | 0.875, 1.108 | 1.505 | 1.151 |
| before, slow and -40 C | 0.500 | 0.751, 1.182 | 1.504 | 1.149 |

The fast corner's miss comes with the tracking taps, not with the larger slices, since attempt 1
reads the same 0.909. At slow and -40 C the earlier design is far worse (0.751) than attempt 2, so
that corner was never within R13 and the tracking taps and the gain both help there.

## A quarter of vdd at every corner

The slow and fast runs were made again on the schematic, with the patch applied to a copy of
commit b127fe1 and `-j 1`, and so were the three tt runs. The earlier script on the new tables
reproduces the margins in both tables above. The new script then ran at each corner's vdd:

    signoff sim signoff/dubcp.toml osc --corner slow -j 1 --at temp=-40 --out build/signoff/a2s_m40
    signoff sim signoff/dubcp.toml osc --corner slow -j 1 --at temp=27 --out build/signoff/a2s_27
    signoff sim signoff/dubcp.toml osc --corner slow -j 1 --out build/signoff/a2s_125
    python3 tools/osc_budget.py a2s_27 a2s_m40 a2s_125 --vdd 1.14 --bands 1-6

(tt and fast likewise, with `--vdd 1.2 --bands 3-10` and `--vdd 1.26 --bands 7-15`, each
argument being the run's `osc_tuning.txt`). A calibration can happen at any temperature, so the
bands are those that `model_fit.search_bands` picks on any of the three tables. That is bands 0
to 6 at slow and 3 to 10 at tt at every temperature. At fast it is 8 to 15 at -40 and 27 C and 7
to 14 at 125 C.

Slow, 1.14 V, window 0.285 to 0.855 V:

| Band | f at 0.57 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.285, 0.57, 0.855 V (MHz) | Need (MHz) | 0.285 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|
| 1 | 10.3570 | 412 | 123.3 | 41.1, 37.2, 39.2 | 123.8 | 117.5 | -6.3 |
| 2 | 10.2311 | 411 | 125.9 | 41.4, 36.9, 38.6 | 125.5 | 117.1 | -8.4 |
| 3 | 10.1253 | 390 | 105.8 | 39.1, 35.6, 37.5 | 112.0 | 111.0 | -1.0 |
| 4 | 10.0115 | 383 | 113.8 | 38.5, 34.7, 36.3 | 115.8 | 109.2 | -6.6 |
| 5 | 9.9132 | 372 | 98.3 | 37.3, 33.6, 35.3 | 105.9 | 105.9 | 0.0 |
| 6 | 9.8114 | 357 | 101.8 | 35.2, 32.1, 33.9 | 105.5 | 101.8 | -3.7 |

Typical, 1.2 V, window 0.3 to 0.9 V (the same figures as the earlier script's):

| Band | f at 0.6 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.3, 0.6, 0.9 V (MHz) | Need (MHz) | 0.3 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|
| 3 | 10.5049 | 404 | 106.1 | 36.7, 33.0, 34.3 | 109.5 | 121.1 | 11.5 |
| 4 | 10.3920 | 395 | 113.0 | 35.9, 31.7, 32.6 | 112.4 | 118.6 | 6.2 |
| 5 | 10.2942 | 384 | 97.8 | 34.6, 30.6, 31.4 | 102.7 | 115.3 | 12.6 |
| 6 | 10.1921 | 370 | 102.0 | 32.8, 29.2, 29.8 | 102.9 | 111.0 | 8.1 |
| 7 | 10.1007 | 362 | 91.4 | 31.8, 28.1, 28.6 | 96.0 | 108.5 | 12.4 |
| 8 | 10.0066 | 353 | 94.1 | 30.5, 26.7, 27.1 | 96.1 | 105.8 | 9.7 |
| 9 | 9.9197 | 343 | 87.0 | 29.1, 25.6, 26.0 | 90.6 | 102.8 | 12.1 |
| 10 | 9.8290 | 333 | 90.7 | 27.9, 24.3, 24.6 | 91.3 | 100.0 | 8.7 |

Fast, 1.26 V, window 0.315 to 0.945 V:

| Band | f at 0.63 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.315, 0.63, 0.945 V (MHz) | Need (MHz) | 0.315 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|
| 7 | 10.5332 | 370 | 90.1 | 48.3, 47.4, 49.4 | 114.7 | 116.4 | 1.7 |
| 8 | 10.4391 | 361 | 94.1 | 44.7, 42.5, 45.2 | 112.3 | 113.8 | 1.6 |
| 9 | 10.3533 | 351 | 85.8 | 41.0, 39.6, 40.6 | 103.1 | 110.6 | 7.5 |
| 10 | 10.2628 | 342 | 90.5 | 37.8, 36.2, 37.1 | 102.2 | 107.7 | 5.5 |
| 11 | 10.1817 | 333 | 81.0 | 35.4, 33.2, 33.8 | 94.3 | 105.0 | 10.7 |
| 12 | 10.0937 | 325 | 88.0 | 32.5, 30.5, 30.7 | 94.9 | 102.4 | 7.5 |
| 13 | 10.0168 | 317 | 76.9 | 30.4, 28.0, 28.2 | 86.5 | 100.0 | 13.5 |
| 14 | 9.9348 | 309 | 82.0 | 28.2, 25.9, 25.5 | 86.9 | 97.4 | 10.5 |
| 15 | 9.8615 | 304 | 73.3 | 26.5, 23.3, 24.2 | 80.2 | 95.7 | 15.5 |

In every band here the largest drift is at one of the three window points, and band 8's extra
points at tt change nothing.

The slow corner is now the one that misses. Bands 1, 2, 3, 4 and 6 are 1.0 to 8.4 MHz short and
band 5 is level (+0.04 MHz), so the window holds 0.93 to 1.00 of the need. The 15 mV lost at each
end are worth 5 to 6 MHz at 357 to 412 MHz/V, and the margins fall by 5.7 to 6.8 MHz against the
earlier script's. The wide slow steps (106 to 126 MHz in bands 1 to 4) take most of the need. At fast the extra 15 mV turn every band positive, with bands 7 and 8
closest (+1.7 and +1.6 MHz, 1.014 of the need), although their drift of 45 to 49 MHz is still the
largest of any corner. At tt band 4 is the tightest, at +6.2 MHz.

Band 0 is picked at slow but has no faster neighbour, so the script leaves it out, and its landing
error is not bounded by half a step above the band. The count is 9.8 MHz at the 312.5 MHz reference
and 10.1 MHz at 322.27 MHz, which would take another 0.3 MHz from every margin.

| Run | overlap_steps | kvco_local_min, max | vce_max_v | mos_max_v | power_vco_mw | CPU (s) |
|---|---|---|---|---|---|---|
| slow, -40 C | 0.949 | 0.879, 1.092 | 1.502 | 1.151 | 10.25 | 300 |
| slow, 27 C | 0.957 | 0.935, 1.059 | 1.442 | 1.149 | 10.36 | 250 |
| slow, 125 C | 0.968 | 0.969, 1.052 | 1.368 | 1.151 | 10.50 | 255 |
| fast, -40 C | 1.045 | 0.910, 1.086 | 1.576 | 1.270 | 16.21 | 380 |
| fast, 27 C | 1.077 | 0.926, 1.086 | 1.501 | 1.272 | 16.51 | 274 |
| fast, 125 C | 1.133 | 0.962, 1.056 | 1.390 | 1.274 | 16.91 | 329 |
| tt, -40 C | 1.004 | 0.928, 1.053 | 1.545 | 1.209 | 12.91 | 346 |
| tt, 27 C | 1.025 | 0.964, 1.040 | 1.476 | 1.210 | 13.12 | 280 |
| tt, 125 C | 1.047 | 0.985, 1.036 | 1.370 | 1.212 | 13.38 | 290 |

The next attempt at the temperature travel aims at slow. Band 2, the worst, needs 8.4 MHz, which
is about 440 MHz/V of gain in place of 411, a step 15 MHz smaller or 7.7 MHz less drift. The
present varactor was not rerun at slow or fast, so its tables there are still unknown.

## What is open

The slices 6 to 8 ladder could follow vcc in the same proportion as the tracking ladder, so both
families move together with the supplies, and the slices would then need a fresh fit for R13 at
the fast corner. Against a quarter of vdd the slow budget needs up to 8.4 MHz more (band 2), and
the fast budget holds with 1.6 MHz to spare. The model, loop, spur and jitter benches were not
rerun on attempt 2. The jitter bench's push step now covers vt1 to vt5 in place of vg1 and vg2,
and that run was not made.

## Where the drift comes from

Attempt 3 starts from where the 41 MHz of slow-corner drift in band 2 comes from. We used a
scratch deck with the osc bench's loads (bias cell, coil, vcobuf with its first cml_div2, outbuf
with 60 fF a side, the same 50 ohm and 1 kOhm feeds), one band at a few control points, 5 ns a
point, and the bench's own rule for the frequency (rising crossings from 3.5 ns into the point
to 0.1 ns before its end, `tools/measure.frequency`). A first point at 0.6 V is thrown away. Band
2 at slow read within 0.5 MHz of the bench at 0.6 and 0.9 V. One scratch run takes 17 to 25 s.

The devices were heated one group at a time with the kit's own instance offsets (`trise` on the
MOS, `dtemp` on the HBT) while the rest stayed at 27 C. Drift is the -40 C frequency less the
125 C one, attempt 2, slow corner, band 2 at 0.285, 0.57 and 0.855 V:

| Group heated | Drift (MHz) |
|---|---|
| everything | 40.1, 37.3, 36.3 |
| varactor slices, tap diode and followers | -18.6, -24.1, -28.9 |
| bank switches | 6.1, 6.5, 6.7 |
| oscillator pair and tail | 36.3, 37.0, 39.8 |
| the rest (buffers, bias cell, resistors), by difference | 16.3, 17.8, 18.7 |

So the varactor already runs the other way and cancels about 24 MHz, and 60 MHz comes from the
HBTs and the rest of the tank. The tank swing hardly moves (0.411 to 0.414 V from -40 to 125 C).
The pair's share cannot be separated from the rest cleanly, because heating the tail alone moves
its current against a bias cell held at 27 C. At fast (band 7) the varactor gives -17 to -25 MHz
and the rest 65 to 76 MHz.

The lever is therefore a varactor that cancels more: gate taps that fall faster with temperature
than the slices' threshold, so that every step moves down in vctrl as the tank warms. Raising the
five tracking taps by 20 mV moves band 2 at slow by -8.2, -5.4 and -0.9 MHz at the three points,
and raising vg3 to vg5 by 20 mV by -1.7, -3.3 and -9.6 MHz (fast, band 7: -6.6, -4.8, -1.3 and
-0.9, -2.3, -7.7 MHz). We then added a temperature term to the taps in the scratch deck (a
behavioural source in series with each gate, scratch only) and read the drift again:

| Extra tap coefficient, tracking taps and vg3 to vg5 (mV/K) | Slow band 2 drift (MHz) | Fast band 7 drift (MHz) |
|---|---|---|
| 0, 0 | 40.1, 37.3, 36.4 | 48.3, 46.5, 50.7 |
| -0.3, -0.15 | 17.7, 20.0, 22.3 | 31.3, 31.7, 38.1 |
| -0.3, -0.3 | 15.6, 15.4, 10.7 | |

About -0.3 mV/K on the tracking taps and -0.15 mV/K on vg3 to vg5 halves the drift at slow
and takes a third off at fast. The -0.15 mV/K on the upper taps is smaller because their steps
already move down by about that much more than the lower ones, through the followers.

## Attempt 3: taps that fall faster than the threshold

Both ladders get their extra coefficient from their own parts, with attempt 2's tap voltages at
tt and 27 C kept to within 1 mV so that the slices need no re-fit:

- The tracking ladder hangs from a diode of 640 fingers (1 um, l = 0.2 um) in place of 80. At
  600 uA it sits in weak inversion and falls -0.76 mV/K against -0.54 mV/K. Its gate sits 110 mV
  lower, so a 1.87 um rppd (180 ohm) lifts vt1 back to 0.468 V. Part of the feed is rsil
  (142.19 um by 3 um, 330 ohm, 3100 ppm/K), which lowers the current as it warms, so the upper
  taps, which follow the diode only by 0.68 to 0.94, keep their share. The taps then fall 0.76
  (vt1), 0.76, 0.75, 0.75 and 0.74 mV/K (vt5), 0.22 to 0.34 mV/K faster than attempt 2's.
- The top leg of the vdd ladder (vdd to vg5) is rsil (49.92 um by 3 um), so the taps fall 0.12
  (vg3), 0.16 and 0.20 mV/K (vg5) and still follow vdd as before.

The leg lengths came from operating points of the two ladders alone at -40, 27 and 125 C (tt),
fitted for the voltages, the coefficients and 600 uA in each ladder. The ladders draw what they
drew before (1.5 mW from vcc and 0.72 mW from vdd at tt). The osc bench's stress list now reads
the diode on its own node (vtd), and the jitter bench's push list is attempt 2's. The change was
first kept as a patch (it contained attempt 2), for the reasons in the R13 section below, and
attempts 4 and 5 were built on it.

The scratch deck read band 2 at slow at 20.3, 19.8 and 21.6 MHz of drift, band 7 at fast at 32.9,
31.0 and 37.0 MHz and band 4 at tt at 17.9, 14.9 and 18.4 MHz, close to the behavioural taps.

The osc bench ran on the schematic with the patch applied, nine runs, one folder each, `-j 1`:

    signoff sim signoff/dubcp.toml osc --corner slow --at temp=-40 -j 1 --out build/signoff/a3s_m40
    signoff sim signoff/dubcp.toml osc --corner slow --at temp=27 -j 1 --out build/signoff/a3s_27
    signoff sim signoff/dubcp.toml osc --corner slow -j 1 --out build/signoff/a3s_125
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=-40 -j 1 --out build/signoff/a3t_m40
    signoff sim signoff/dubcp.toml osc --corner tt -j 1 --out build/signoff/a3t_27
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=125 -j 1 --out build/signoff/a3t_125
    signoff sim signoff/dubcp.toml osc --corner fast -j 1 --out build/signoff/a3f_m40
    signoff sim signoff/dubcp.toml osc --corner fast --at temp=27 -j 1 --out build/signoff/a3f_27
    signoff sim signoff/dubcp.toml osc --corner fast --at temp=125 -j 1 --out build/signoff/a3f_125
    python3 tools/osc_budget.py a3s_27 a3s_m40 a3s_125 --vdd 1.14 --bands 1-6
    python3 tools/osc_budget.py a3t_27 a3t_m40 a3t_125 --vdd 1.2 --bands 3-10
    python3 tools/osc_budget.py a3f_27 a3f_m40 a3f_125 --vdd 1.26 --bands 7-15

(each budget argument being the run's `osc_tuning.txt`). `model_fit.search_bands` picks bands 0
to 6 at slow and 3 to 10 at tt at every temperature, 8 to 15 at fast at -40 and 27 C and 7 to 15
at 125 C, the same as for attempt 2.

Slow, 1.14 V, window 0.285 to 0.855 V:

| Band | f at 0.57 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.285, 0.57, 0.855 V (MHz) | Need (MHz) | 0.285 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|
| 1 | 10.3588 | 410 | 123.0 | 20.1, 19.1, 23.5 | 104.3 | 117.0 | 12.7 |
| 2 | 10.2329 | 409 | 125.9 | 21.1, 19.5, 23.4 | 105.8 | 116.7 | 10.9 |
| 3 | 10.1270 | 388 | 105.9 | 19.7, 18.9, 22.7 | 94.0 | 110.5 | 16.5 |
| 4 | 10.0132 | 381 | 113.8 | 19.7, 18.6, 22.0 | 97.6 | 108.7 | 11.1 |
| 5 | 9.9147 | 370 | 98.5 | 19.0, 18.0, 21.4 | 88.4 | 105.5 | 17.1 |
| 6 | 9.8128 | 356 | 101.9 | 17.6, 17.1, 20.3 | 89.2 | 101.5 | 12.3 |

Typical, 1.2 V, window 0.3 to 0.9 V:

| Band | f at 0.6 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.3, 0.6, 0.9 V (MHz) | Need (MHz) | 0.3 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|
| 3 | 10.5051 | 402 | 106.1 | 17.8, 15.7, 19.6 | 90.7 | 120.7 | 29.9 |
| 4 | 10.3920 | 394 | 113.1 | 18.1, 15.1, 18.4 | 93.2 | 118.3 | 25.1 |
| 5 | 10.2942 | 383 | 97.8 | 17.2, 14.2, 17.3 | 83.6 | 114.9 | 31.3 |
| 6 | 10.1921 | 369 | 102.2 | 16.1, 13.4, 16.4 | 85.0 | 110.8 | 25.8 |
| 7 | 10.1007 | 361 | 91.3 | 15.5, 12.6, 15.4 | 78.0 | 108.2 | 30.1 |
| 8 | 10.0066 | 352 | 94.2 | 14.6, 11.9, 14.3 | 78.6 | 105.6 | 27.0 |
| 9 | 9.9197 | 341 | 86.9 | 13.8, 11.0, 13.3 | 73.7 | 102.4 | 28.7 |
| 10 | 9.8290 | 332 | 90.7 | 12.7, 10.4, 12.5 | 74.7 | 99.6 | 25.0 |

Fast, 1.26 V, window 0.315 to 0.945 V:

| Band | f at 0.63 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.315, 0.63, 0.945 V (MHz) | Need (MHz) | 0.315 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|
| 7 | 10.5311 | 369 | 90.2 | 32.6, 31.7, 35.6 | 99.6 | 116.2 | 16.6 |
| 8 | 10.4372 | 361 | 93.9 | 29.2, 27.1, 32.0 | 97.7 | 113.7 | 16.0 |
| 9 | 10.3514 | 351 | 85.7 | 26.4, 24.5, 27.7 | 88.4 | 110.4 | 22.1 |
| 10 | 10.2609 | 341 | 90.6 | 23.5, 21.7, 24.2 | 87.2 | 107.5 | 20.3 |
| 11 | 10.1798 | 333 | 81.0 | 21.2, 18.9, 21.3 | 78.8 | 105.0 | 26.1 |
| 12 | 10.0920 | 324 | 87.8 | 18.7, 16.5, 18.6 | 79.6 | 102.1 | 22.5 |
| 13 | 10.0149 | 317 | 77.1 | 16.9, 14.4, 16.3 | 71.7 | 99.8 | 28.0 |
| 14 | 9.9330 | 309 | 81.9 | 15.1, 12.6, 14.1 | 72.4 | 97.2 | 24.8 |
| 15 | 9.8599 | 304 | 73.1 | 13.7, 10.5, 12.9 | 66.1 | 95.8 | 29.7 |

The budget now holds in every picked band at every corner, with at least 10.9 MHz to spare at
slow (band 2, window 1.10 of the need), 25.0 MHz at tt (band 10) and 16.0 MHz at fast (band 8).
The largest drift in a band fell from 35 to 41 MHz to 20 to 24 MHz at slow, from 28 to 37 MHz
to 13 to 20 MHz at tt, and from 45 to 49 MHz to 32 to 36 MHz in bands 7 and 8 at fast. Gain and steps are attempt
2's to within 2 MHz/V and 0.2 MHz. The 10.1 MHz count at 322.27 MHz takes 0.33 MHz more from
every margin, which leaves 10.6 MHz at slow.

Band 0 at slow has no faster neighbour, so the script leaves it out. With the same rules it reads
451 MHz/V, 21.5, 19.8 and 22.4 MHz of drift and 128.6 MHz of window, so after the count and
the drift, times 1.1, a landing can be 84.7 MHz off the window's middle, against 61.5 MHz for
half of its step to band 1. The search never lands there directly, since band 0 is not one of
its steps (logic-calibration.md), and only the trim's band step from band 1 reaches it. That
needs a band-1 lock outside the window, while band 1 locks 10.3125 GHz at 0.501 V at 125 C
(twinrun's fit below) and its frequency at 0.57 V moves by only 19 MHz from -40 to 125 C.

| Run | overlap_steps | kvco_local_min, max | vce_max_v | mos_max_v | power_vco_mw | CPU (s) |
|---|---|---|---|---|---|---|
| slow, -40 C | 0.956 | 0.887, 1.068 | 1.506 | 1.168 | 10.26 | 406 |
| slow, 27 C | 0.947 | 0.932, 1.058 | 1.442 | 1.149 | 10.36 | 351 |
| slow, 125 C | 0.921 | 0.967, 1.059 | 1.368 | 1.151 | 10.47 | 322 |
| tt, -40 C | 1.010 | 0.919, 1.064 | 1.543 | 1.209 | 12.93 | 405 |
| tt, 27 C | 1.017 | 0.958, 1.047 | 1.475 | 1.210 | 13.12 | 343 |
| tt, 125 C | 1.003 | 0.978, 1.043 | 1.369 | 1.212 | 13.35 | 370 |
| fast, -40 C | 1.046 | 0.906, 1.100 | 1.573 | 1.270 | 16.25 | 440 |
| fast, 27 C | 1.074 | 0.922, 1.082 | 1.501 | 1.272 | 16.52 | 372 |
| fast, 125 C | 1.106 | 0.960, 1.057 | 1.390 | 1.274 | 16.87 | 373 |

The CPU times of the first five runs (slow, and tt at -40 and 27 C) are the ngspice wall times
(one thread, from the run deck to its wave file), and the other four `/usr/bin/time`'s user and
system seconds. Every
band row and stress limit holds (f_low at most 9.765 GHz, f_high at least 10.608 GHz, overlap at
least 0.921 steps, slice 5 at 1.168 V at slow and -40 C and the bank's bit 0 elsewhere). The
oscillator with its buffers draws 23.1 to 38.1 mW, as attempt 2.

## Noise of the taps

The two ladders were run alone in .noise at tt and 27 C (default solver), each tap loaded by its
2 pF, and compared with the vdd ladder in circuits/vco.spice and with attempt 2's diode:

| Tap noise (nV/rtHz) | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|
| committed vdd ladder, vg1 to vg5 | 10.7 to 24.5 | 3.6 to 8.3 | 1.7 to 3.8 | 1.4 to 3.0 | 1.4 to 2.9 |
| attempt 2, vt1 to vt5 (80-finger diode) | 66.4 to 87.6 | 21.3 to 27.7 | 7.6 to 8.8 | 3.0 to 4.2 | 1.5 to 3.6 |
| attempt 3, vt1 to vt5 (640-finger diode) | 28.6 to 35.0 | 9.2 to 11.7 | 3.4 to 5.1 | 2.1 to 3.9 | 1.9 to 3.7 |
| attempt 3, vg3 to vg5 (rsil top) | 3.2 to 22.1 | 1.6 to 7.5 | 1.4 to 3.5 | 1.4 to 2.8 | 1.4 to 2.7 |

The diode's flicker noise sets the tracking taps below 100 kHz. Tap for tap (vt1 against vg1
up to vt5 against vg5, the same voltages) attempt 3 reads 1.2 to 3.3 times the committed ladder
at 1 kHz and 0.7 to 2.8 times at 1 MHz, against 3.6 to 6.2 times at 1 kHz in attempt 2. The top
tap is the noisiest against the committed design, because vg5 sits close to vdd behind a short
leg, while vt5 sits 0.66 V above the diode. The rsil leg makes vg5 quieter than before (3.2
against 10.7 nV/rtHz at 1 kHz). These are estimates of the tap noise alone. How much of it
reaches the phase depends on each tap's pushing gain, which the jitter bench measures, and the
jitter bench has run on neither attempt, so the change in jitter is not known yet.

## R13 on attempt 3

Attempt 3 leaves the budget closed but does not meet R13 at -40 C at any corner and at fast and
27 C. It is about attempt 2 at slow and -40 C (0.887 against 0.879) and at tt and -40 C (0.919
against 0.928), and worse at fast and -40 C (0.906 to 1.100 against 0.910 to 1.086). Against the
committed design it regresses at fast, where that design met R13 (0.932 to 1.078). At 125 C and
at tt and 27 C every corner holds with room (0.958 to 1.059). The local gain of bands 0, 8 and
15 over each 0.05 V step from 0.4 to 0.8 V shows where:

| Run | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| slow, -40 C | 1.068 1.031 0.912 0.927 0.943 0.965 0.971 0.998 | 1.041 1.038 0.935 0.922 0.925 0.983 1.010 1.024 | 1.019 1.044 0.943 0.887 0.916 0.981 1.014 1.041 |
| tt, -40 C | 0.949 1.026 0.990 0.919 0.988 1.039 1.014 1.012 | 0.946 1.030 1.013 0.952 0.980 1.033 1.039 1.049 | 0.949 1.028 1.014 0.948 0.968 1.013 1.037 1.064 |
| fast, -40 C | 0.939 0.906 0.997 0.990 0.950 1.019 1.093 1.064 | 0.909 0.923 1.010 1.019 0.959 1.023 1.100 1.087 | 0.921 0.926 1.019 1.026 0.959 1.001 1.092 1.098 |
| fast, 27 C | 0.945 0.941 1.000 0.985 0.985 1.030 1.071 1.037 | 0.921 0.949 1.021 1.013 0.996 1.035 1.082 1.074 | 0.930 0.955 1.023 1.013 0.981 1.032 1.070 1.071 |

At slow and -40 C the gain sags from 0.5 to 0.65 V, and at fast it is low from 0.4 to 0.5 V and
high from 0.7 to 0.8 V. Slice 5 (step near 0.68 V at tt) sits between the two families. Its tap
vt5 reads 1.150 V at slow and -40 C and 1.192 V at fast and -40 C against 1.131 V at tt, while vt1
reads 0.553, 0.475 and 0.468 V. The tracking ladder's span (vt5 less vt1) is thus 0.596, 0.717 and
0.663 V. Its current follows vcc less the top tap (-10% at slow, +5% at fast) and the cold rsil
(+3% at -40 C), and the upper taps follow their diode by only 0.68 to 0.94, so slice 5 ends up
about 65 mV lower at slow and 55 mV higher at fast, against 30 to 56 mV for the follower-fed
slices, which follow vdd. A scan of band 8 at tt with each slice 30% larger in turn put the
slices' gain centres at 0.39, 0.53, 0.68, 0.78 and 0.87 V (slices 3 to 7) at 27 C, and 6 to 19 mV
higher at -40 C, with each step sharper when cold. The gap between slices 4 and 5 (0.15 V, slice
5 the smallest) is where tt and -40 C sags (0.919 at 0.55 to 0.6 V in band 0).

Scratch scans of the same runs (bands 8 or 15 at 0.3 to 0.9 V, each slice's gate on a behavioural
copy of its tap so that it can be offset) tried the obvious corrections. None closes all of them:

| Scratch change | slow, -40 C | fast, -40 C | tt, -40 C |
|---|---|---|---|
| attempt 3, gates on copies of their taps | 0.859, 1.033 (band 15) | 0.913, 1.082 | |
| slice 5 tap 30 mV lower | 0.847, 1.059 | | |
| vg3 to vg5 following vcc as the tracking taps do | 0.840, 1.069 | 0.894, 1.113 | |
| vg3 to vg5 25 mV lower at slow, 25 mV higher at fast | 0.884, 1.034 | 0.931, 1.044 | |
| slice 5 40% larger and 20 mV lower | 0.934, 1.024 | 0.875, 1.134 | 0.912, 1.087 (band 0) |
| tracking taps at fixed offsets above vt1, vg3 to vg5 fixed | 0.858, 1.050 | 0.920, 1.048 | 0.919, 1.029 |
| the same, vg3 to vg5 following vdd | 0.902, 1.123 | 0.943, 1.050 | 0.914, 1.031 (band 0) |
| slices 6 to 8 coupling capacitors 0.6 of their area | 0.847, 1.205 | 0.941, 1.089 | |

Slow and fast pull the middle of the window in opposite directions, so no static tap offset or
slice size holds both. What comes closest is a tracking ladder whose span does not follow the
supply, that is fixed offsets above the diode, with the follower-fed taps on the vdd ladder
(last but one row): fast and -40 C then holds and slow and -40 C is at 0.902. That needs a ladder
current that neither vcc nor vt5 moves, which no resistor from vcc gives (its current follows vcc
by at least vcc over vcc less vt5, 1.8 times). A current source from vcc (a mirror of a
reference that does not follow the supply) and a re-fit of slices 4 to 6 at three corners and
both temperature ends is the next attempt, and a single behavioural test predicts its shape only
roughly because each slice's step sharpens at -40 C.

## Bands for the loop and jitter tables

From attempt 3's tables at the corners' own temperatures (tt 27 C, slow 125 C, fast -40 C),
`twinrun.choose_band` with 32 times the reference, half of vdd and 50 mV picks:

| Corner | Reference | Band | Lock point | Other bands |
|---|---|---|---|---|
| tt | 312.5 MHz | 9 | 0.8278 V | 8 at 0.5817 V (18 mV from the preset), 7 at 0.3086 V |
| tt | 322.27 MHz | 4 | 0.3925 V | 5 at 0.6474 V (47 mV from the preset), 6 at 0.9109 V (outside 0.88 V) |
| slow | 312.5 MHz | 5 | 0.8450 V | 4 at 0.5814 V (11 mV from the preset), 3 at 0.2778 V |
| slow | 322.27 MHz | 1 | 0.5014 V | 0 at 0.2411 V, 2 at 0.8105 V |
| fast | 312.5 MHz | 14 | 0.8467 V | 13 at 0.5907 V (39 mV from the preset), 12 at 0.3350 V |
| fast | 322.27 MHz | 9 | 0.5220 V | 8 at 0.2606 V, 10 at 0.7835 V |

The jitter bench's rule (the band whose frequency at the mid tap, half of vdd, is nearest the
target) gives 8 (10.0066 GHz) and 5 (10.2942 GHz) at tt, 4 (9.9958 GHz) and 1 (10.3403 GHz) at
slow, and 13 (10.0128 GHz) and 9 (10.3499 GHz) at fast. These read the three-point table linearly
at half of vdd, where the bench measures at the tap itself. Against the tables in benches/loop.py
and benches/jitter.py, tt at 322.27 MHz moves from 5 to 4, slow at 312.5 MHz from 4 to 5 and slow
at 322.27 MHz now has a band (1, 69 mV from the preset), fast moves from 13 to 14 and from 10 to
9, and the jitter bench's fast band at 322.27 MHz moves from 10 to 9. Neither table was changed,
because attempt 3 is not in the design.

## Open after attempt 3

The budget closes at every corner with attempt 3, but the change is not applied: R13 misses at
-40 C at every corner and at fast and 27 C, and at fast it regresses against the committed design.
Attempts 1, 2 and 3 all read 0.906 to 0.910 at fast and -40 C, so none of them can replace the
committed varactor without a fix for R13. The crossings of the specification's ranges, the model,
loop, spur and jitter benches and the bank bench were not run on attempt 3 (the bank is unchanged).

## Attempt 4: a ladder current from a reference

The tracking ladder now takes its 600 uA from an HV PMOS mirror on vcc, fed by a delta-VBE cell
on npn13G2 (one emitter against eight, 100 uA a leg, the eight-emitter side on 580 ohm of rsil).
The ladder's top resistors from vcc (rsil and rppd) are gone and vt5 hangs on the mirror's drain.
The mirror and the core have 0.4 V of rppd degeneration, and a 100 kOhm and 5 pF filter sits
between the core's gate line and the output device's gate. The thermal voltage over rsil leaves
the current almost flat with temperature, and a span of rppd over a current of rsil moves only
with their ratio over the corners. The devices sit in circuits/vco.spice with the ladder, because
the cell has no use outside it. It needs a start-up. A resistor pulls st to vcc while the core is
off, and st turns on an HV NMOS that pulls the mirror's gate line down. Once the core runs, a
second HV NMOS on n1 holds st near ground. The HV devices see at most vcc across their terminals,
below the thick oxide's 3.3 V. Attempt 5 below moves that sensing to vt5 and the filter to 1 MOhm.

Operating points of the ladder alone, as committed in attempt 5 (its vt5 leg of 2.60 um sets vt5
12 mV lower than attempt 4's 2.83 um), span = vt5 less vt1:

| Corner, temperature | vt1 to vt5 (V) | Span (V) | Diode (V) | Feed drop on 667 ohm (V) | Qr2 Vce (V) |
|---|---|---|---|---|---|
| slow, -40 C | 0.5599, 0.6827, 0.8627, 1.0201, 1.1573 | 0.5975 | 0.4576 | 0.3761 | 0.872 |
| slow, 27 C | 0.5150, 0.6402, 0.8239, 0.9845, 1.1244 | 0.6094 | 0.4110 | 0.3854 | 0.887 |
| slow, 125 C | 0.4409, 0.5696, 0.7592, 0.9247, 1.0688 | 0.6279 | 0.3342 | 0.4000 | 0.924 |
| tt, -40 C | 0.5115, 0.6395, 0.8261, 0.9896, 1.1324 | 0.6208 | 0.4049 | 0.3882 | 1.034 |
| tt, 27 C | 0.4665, 0.5971, 0.7883, 0.9556, 1.1015 | 0.6351 | 0.3576 | 0.3991 | 1.044 |
| tt, 125 C | 0.3931, 0.5278, 0.7256, 0.8985, 1.0492 | 0.6561 | 0.2811 | 0.4156 | 1.074 |
| fast, -40 C | 0.4670, 0.6012, 0.7965, 0.9676, 1.1173 | 0.6503 | 0.3547 | 0.4033 | 1.190 |
| fast, 27 C | 0.4234, 0.5611, 0.7617, 0.9374, 1.0910 | 0.6675 | 0.3086 | 0.4163 | 1.194 |
| fast, 125 C | 0.3523, 0.4946, 0.7028, 0.8850, 1.0439 | 0.6915 | 0.2339 | 0.4350 | 1.216 |

Against attempt 3 (span 0.596, 0.663 and 0.717 V at slow, tt and fast and -40 C) the span at
-40 C is 0.598, 0.621 and 0.650 V, so it moves -3.8% and +4.7% over the corners against -10% and
+8%. It grows 0.034%/K (0.021 V over 165 K at tt), so the taps fall 0.72 (vt1) to 0.50 mV/K (vt5)
against 0.76 to 0.74 mV/K in attempt 3. The remaining corner term is the kit's rppd over rsil
ratio (-3.5% at wcs, +4.7% at bcs).

The first fit kept the slices and the taps of attempt 3 and was read in the scratch deck of the
drift study above (the bench's loads and frequency rule, bands 0 and 15 at 0.3, 0.4 to 0.8 in
0.05 V steps and 0.9 V, about 55 s a band). Scratch against bench on attempt 3 at fast and -40 C: band 8 read
0.916 to 1.104 against the bench's 0.909 to 1.100. Each slice is scaled by a factor on its
fingers, coupling capacitor area and feed conductance.

| Scratch variant | slow, -40 C | tt, -40 C | fast, -40 C | fast, 27 C | slow, 27 C | slow, 125 C |
|---|---|---|---|---|---|---|
| attempt 3 | | | 0.898, 1.107 | | | |
| reference ladder, attempt 3's slices | 0.892, 1.055 | 0.948, 1.053 | 0.937, 1.066 | | | |
| slice 5 x1.3 | 0.914, 1.079 | | | | | |
| slice 5 x1.3, vt5 10 mV lower | 0.941, 1.055 | 0.945, 1.054 | 0.906, 1.075 | 0.903, 1.079 | | |
| slices 4 and 5 x1.2 | 0.966, 1.067 | 0.976, 1.083 | 0.927, 1.109 | 0.920, 1.085 | | |
| slice 3 x1.1, slice 5 x1.15, vt5 5 mV lower | 0.910, 1.050 | | 0.953, 1.066 | 0.951, 1.052 | | |
| slice 3 x1.1, slice 5 x1.3, vt5 10 mV lower | 0.936, 1.054 | | 0.931, 1.069 | 0.931, 1.059 | | |

The last row went to the bench as attempt 4 (slice 3 of 35 fingers, 67 fF and 2.2 kOhm, slice 5
of 21 fingers, 39 fF and 3.7 kOhm, the vt5 leg 2.83 um), nine runs on the schematic, one folder
each, `-j 1`:

    signoff sim signoff/dubcp.toml osc --corner slow --at temp=-40 -j 1 --out build/signoff/a4s_m40
    signoff sim signoff/dubcp.toml osc --corner slow --at temp=27 -j 1 --out build/signoff/a4s_27
    signoff sim signoff/dubcp.toml osc --corner slow -j 1 --out build/signoff/a4s_125
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=-40 -j 1 --out build/signoff/a4t_m40
    signoff sim signoff/dubcp.toml osc --corner tt -j 1 --out build/signoff/a4t_27
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=125 -j 1 --out build/signoff/a4t_125
    signoff sim signoff/dubcp.toml osc --corner fast -j 1 --out build/signoff/a4f_m40
    signoff sim signoff/dubcp.toml osc --corner fast --at temp=27 -j 1 --out build/signoff/a4f_27
    signoff sim signoff/dubcp.toml osc --corner fast --at temp=125 -j 1 --out build/signoff/a4f_125

| Run | overlap_steps | kvco_local_min, max | f_low, f_high (GHz) | vce_max_v | mos_max_v | power_vco_mw | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 1.099 | 0.930, 1.057 | 8.942, 10.596 | 1.505 | 1.179 | 10.71 | 333 |
| slow, 27 C | 1.110 | 0.959, 1.085 | 8.939, 10.595 | 1.442 | 1.149 | 10.83 | 287 |
| slow, 125 C | 1.109 | 0.966, 1.095 | 8.928, 10.572 | 1.368 | 1.151 | 10.98 | 282 |
| tt, -40 C | 1.085 | 0.965, 1.050 | 9.312, 10.962 | 1.543 | 1.209 | 13.38 | 344 |
| tt, 27 C | 1.116 | 0.958, 1.061 | 9.310, 10.963 | 1.474 | 1.210 | 13.61 | 301 |
| tt, 125 C | 1.133 | 0.964, 1.074 | 9.299, 10.939 | 1.368 | 1.212 | 13.90 | 293 |
| fast, -40 C | 1.096 | 0.939, 1.071 | 9.735, 11.379 | 1.573 | 1.270 | 16.72 | 361 |
| fast, 27 C | 1.137 | 0.931, 1.073 | 9.733, 11.371 | 1.499 | 1.271 | 17.05 | 297 |
| fast, 125 C | 1.198 | 0.949, 1.068 | 9.717, 11.297 | 1.388 | 1.274 | 17.49 | 302 |

R13 now holds at -40 C at every corner and at fast and 27 C, but misses at slow and 27 C (1.085)
and at slow and 125 C (1.095), where band 15 reads 0.966, 1.001, 1.026, 1.046, 1.081, 1.095,
1.057 and 1.015 from 0.4 to 0.8 V. The larger slice 5 overlaps slice 6 once the steps soften
when warm, and at slow slice 6 sits lowest (its tap follows vdd). The budget holds with 17.2 MHz
to spare at slow (band 4), 24.5 MHz at tt (band 2) and 16.2 MHz at fast (band 8).

## Attempt 5: slice 5 nearer slice 4

Slice 5 goes back towards its earlier size and moves down, so that it fills the cold gap to
slice 4 and stays clear of slice 6 when warm. Scratch scans on the same deck:

| Scratch variant (slice 3 x1.1 in every row) | slow, -40 C | slow, 27 C | slow, 125 C | fast, -40 C | fast, 27 C | tt, -40 C |
|---|---|---|---|---|---|---|
| slice 5 x1.15, vt5 28 mV lower | 0.961, 1.044 | 0.972, 1.043 | 0.976, 1.068 | 0.947, 1.085 | 0.950, 1.068 | 0.939, 1.070 |
| slice 5 x1.15, vt5 20 mV lower | 0.954, 1.034 | | 0.977, 1.067 | 0.958, 1.079 | | |
| the same, slice 4 x0.95, vt5 22 mV lower | 0.944, 1.024 | 0.967, 1.045 | 0.969, 1.065 | 0.951, 1.056 | 0.950, 1.046 | |
| slice 4 of 27, slice 5 of 18 fingers, vt5 22 mV lower | | | | 0.939, 1.080 | | |
| slice 4 of 26, slice 5 of 18 fingers, vt5 22 mV lower | 0.935, 1.021 | | | 0.943, 1.068 | | |
| slice 4 of 26, slice 5 of 19 fingers, vt5 22 mV lower | 0.938, 1.017 | | 0.963, 1.070 | 0.951, 1.071 | | |

Whole fingers matter here. The row with slice 4 at 0.95 rounds to 27 fingers (0.964), and slice
5 at 1.15 to 18 (1.125). On these sizes the bench (folders a5s_m40, a5s_125 and a5f_m40, CPU 327,
263 and 357 s) read 0.941 to 1.031 at slow and -40 C, 0.967 to 1.067 at slow and 125 C and 0.938
to exactly 1.0800 at fast and -40 C (band 15, 0.5 to 0.55 V), as the scratch deck did on the same
sizes. Slice 4 of 26 fingers is the fit kept:

| Slice | Fingers | Coupling capacitor | Feed resistor | Tap |
|---|---|---|---|---|
| 3 | 35 (32) | 6.592 um, 67 fF | 8.58 um, 2.2 kOhm | vt3 |
| 4 | 26 (28) | 5.716 um, 50 fF | 11.39 um, 3.0 kOhm | vt4 |
| 5 | 18 (16) | 4.678 um, 34 fF | 17.01 um, 4.4 kOhm | vt5, leg 2.60 um (3.02) |

(attempt 3's values in parentheses). The first six bench runs of this fit (folders b5s_m40,
b5s_27, b5s_125, b5t_m40, b5t_27 and b5f_m40, CPU 337, 291, 279, 353, 289 and 364 s) still had
the start-up sensing n1 and a 100 kOhm gate filter, and read within 0.0012 of the final runs
below in every local gain figure. A power-up transient of the ladder alone (vcc from 0 in
1 us) then stalled at fast and -40 C with 3 uV of delta-VBE, because the sensing HV NMOS turned on
while the core still ran at a few nA, and the tap noise below showed the filter too weak. Mq now
senses vt5 and the filter is 1 MOhm. The same power-up starts at all nine corners and
temperatures, with vt5 at 90% after 9 to 23 us and the delta-VBE within 0.2 mV of the bench's
operating point (a scratch transient of the ladder and its reference with the kit's corner
models, 60 us). The osc bench now writes the reference's
delta-VBE, feed drop and start-up node at its first point, at their extreme and at its last point
to `osc_reference.txt`, and prints Qr1 and Qr2 in its stress list.

The nine runs on the schematic as committed, one folder each, `-j 1`, with the commands above and
the folders named c5s_m40 to c5f_125:

| Run | overlap_steps | kvco_local_min, max | f_low, f_high (GHz) | vce_max_v | mos_max_v | power_vco_mw | CPU (s) | delta-VBE first, lowest, last (mV) |
|---|---|---|---|---|---|---|---|---|
| slow, -40 C | 1.018 | 0.924, 1.022 | 8.962, 10.619 | 1.505 | 1.168 | 10.71 | 322 | 45.191, 45.190, 45.191 |
| slow, 27 C | 1.030 | 0.961, 1.038 | 8.960, 10.618 | 1.442 | 1.149 | 10.83 | 270 | 57.890, 57.888, 57.890 |
| slow, 125 C | 1.031 | 0.972, 1.064 | 8.948, 10.594 | 1.368 | 1.151 | 10.98 | 262 | 77.103, 77.102, 77.103 |
| tt, -40 C | 1.002 | 0.949, 1.053 | 9.334, 10.986 | 1.544 | 1.209 | 13.38 | 339 | 44.934, 44.932, 44.934 |
| tt, 27 C | 1.036 | 0.965, 1.031 | 9.332, 10.988 | 1.475 | 1.210 | 13.61 | 274 | 57.740, 57.739, 57.740 |
| tt, 125 C | 1.056 | 0.970, 1.048 | 9.320, 10.963 | 1.369 | 1.212 | 13.90 | 268 | 77.121, 77.120, 77.121 |
| fast, -40 C | 1.016 | 0.964, 1.049 | 9.759, 11.405 | 1.575 | 1.270 | 16.72 | 347 | 44.571, 44.569, 44.571 |
| fast, 27 C | 1.062 | 0.959, 1.037 | 9.757, 11.396 | 1.500 | 1.271 | 17.05 | 280 | 57.488, 57.487, 57.488 |
| fast, 125 C | 1.125 | 0.973, 1.053 | 9.740, 11.318 | 1.389 | 1.274 | 17.49 | 284 | 77.040, 77.039, 77.040 |

The CPU times are `/usr/bin/time`'s user and system seconds of each `signoff sim`. Every run
meets R13, every band row (f_low at most 9.759 GHz, f_high at least 10.594 GHz, overlap at
least 1.002 steps) and stress (vce at most 1.575 V, LV MOS at most 1.274 V, slice 5 at slow
and -40 C and the bank's bit 0 elsewhere). The tightest R13 figure is slow and -40 C, 0.924 in
band 0 at 0.5 to 0.55 V. The reference's delta-VBE does not move over any run (first, lowest and
last agree within 1 uV), and st stays within 4.5 mV of ground. Qr2 reads at most 1.216 V
collector-emitter.

The oscillator draws 0.45 to 0.62 mW more than attempt 3 (13.61 against 13.12 mW at tt and 27 C),
the core's 200 uA and the start-up's 13 uA from vcc. The whole block with its buffers draws
23.5 to 38.8 mW.

The budget on the nine tables, with the bands that `model_fit.search_bands` picks on any of a
corner's three tables (0 to 6 at slow, 3 to 10 at tt, 8 to 15 at fast at -40 and 27 C and 7 to 14 at
125 C), from

    python3 tools/osc_budget.py c5s_27 c5s_m40 c5s_125 --vdd 1.14 --bands 1-6
    python3 tools/osc_budget.py c5t_27 c5t_m40 c5t_125 --vdd 1.2 --bands 3-10
    python3 tools/osc_budget.py c5f_27 c5f_m40 c5f_125 --vdd 1.26 --bands 7-15

(each argument being the run's `osc_tuning.txt`):

Slow, 1.14 V, window 0.285 to 0.855 V, bands 1 to 6 (band 0 has no faster neighbour):

| Band | f at 0.570 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.285, 0.570, 0.855 V (MHz) | Largest drift (MHz) | Need (MHz) | 0.285 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1 | 10.3400 | 426 | 121.1 | 26.3, 24.5, 24.6 | 26.3 | 106.3 | 121.5 | 15.2 |
| 2 | 10.2145 | 425 | 125.5 | 26.8, 24.6, 24.4 | 26.8 | 109.3 | 121.1 | 11.8 |
| 3 | 10.1091 | 403 | 105.4 | 24.9, 23.8, 23.8 | 24.9 | 96.2 | 114.9 | 18.8 |
| 4 | 9.9958 | 396 | 113.3 | 25.1, 23.3, 23.1 | 25.1 | 100.7 | 112.8 | 12.2 |
| 5 | 9.8979 | 385 | 97.9 | 24.2, 22.7, 22.3 | 24.2 | 91.3 | 109.6 | 18.3 |
| 6 | 9.7966 | 370 | 101.3 | 22.8, 21.6, 21.3 | 22.8 | 91.6 | 105.3 | 13.7 |

Typical, 1.2 V, window 0.3 to 0.9 V, bands 3 to 10:

| Band | f at 0.600 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.300, 0.600, 0.900 V (MHz) | Largest drift (MHz) | Need (MHz) | 0.300 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|---|
| 3 | 10.4940 | 406 | 105.8 | 24.9, 23.7, 19.9 | 24.9 | 96.4 | 121.7 | 25.3 |
| 4 | 10.3814 | 397 | 112.7 | 24.7, 22.9, 18.9 | 24.7 | 99.9 | 119.2 | 19.3 |
| 5 | 10.2837 | 386 | 97.6 | 23.8, 22.1, 18.0 | 23.8 | 90.7 | 115.9 | 25.2 |
| 6 | 10.1820 | 372 | 101.8 | 22.1, 20.8, 16.8 | 22.1 | 91.0 | 111.7 | 20.7 |
| 7 | 10.0908 | 364 | 91.2 | 21.5, 19.9, 15.8 | 21.5 | 84.6 | 109.1 | 24.5 |
| 8 | 9.9967 | 355 | 94.1 | 20.4, 18.9, 14.7 | 21.4 | 86.1 | 106.5 | 20.4 |
| 9 | 9.9102 | 345 | 86.5 | 19.4, 17.9, 13.9 | 19.4 | 79.7 | 103.4 | 23.8 |
| 10 | 9.8199 | 335 | 90.4 | 18.5, 16.9, 12.8 | 18.5 | 80.9 | 100.5 | 19.7 |

Fast, 1.26 V, window 0.315 to 0.945 V, bands 7 to 15:

| Band | f at 0.630 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.315, 0.630, 0.945 V (MHz) | Largest drift (MHz) | Need (MHz) | 0.315 V of gain (MHz) | Margin (MHz) |
|---|---|---|---|---|---|---|---|---|
| 7 | 10.5254 | 366 | 90.1 | 38.7, 39.5, 35.3 | 40.0 | 104.3 | 115.3 | 10.9 |
| 8 | 10.4320 | 357 | 93.4 | 35.4, 35.7, 31.2 | 36.9 | 102.8 | 112.5 | 9.8 |
| 9 | 10.3459 | 348 | 86.0 | 32.2, 32.1, 27.3 | 32.6 | 93.9 | 109.6 | 15.7 |
| 10 | 10.2554 | 339 | 90.5 | 29.5, 29.1, 23.9 | 29.6 | 93.2 | 106.6 | 13.5 |
| 11 | 10.1746 | 331 | 80.8 | 26.9, 26.5, 21.3 | 27.0 | 84.9 | 104.1 | 19.2 |
| 12 | 10.0868 | 322 | 87.8 | 24.4, 23.8, 18.5 | 24.4 | 85.9 | 101.4 | 15.5 |
| 13 | 10.0099 | 315 | 76.8 | 22.5, 21.7, 16.3 | 22.5 | 77.8 | 99.1 | 21.3 |
| 14 | 9.9282 | 306 | 81.7 | 20.5, 19.7, 14.4 | 20.5 | 78.2 | 96.3 | 18.1 |
| 15 | 9.8553 | 301 | 73.0 | 19.1, 18.1, 12.4 | 19.9 | 72.8 | 94.7 | 21.9 |

The budget holds in every picked band with 11.8 MHz to spare at slow (band 2), 19.3 MHz at tt
(band 4) and 9.8 MHz at fast (band 8), against 10.9, 25.0 and 16.0 MHz in attempt 3. The gain is 4 to 5%
higher than attempt 3's with the larger slice 3 and slice 5, and the drift is larger, because vt5 now falls 0.50 mV/K against
0.74 mV/K, so slice 5 cancels less of the tank's drift. Fast band 7 is the largest, at 40.0 MHz against 35.6 MHz.

## Bands for the loop and jitter tables, attempt 5

From attempt 5's tables at the corners' own temperatures (tt 27 C, slow 125 C, fast -40 C),
`twinrun.choose_band` with 32 times the reference, half of vdd and 50 mV picks:

| Corner | Reference | Band | Lock point | Other bands |
|---|---|---|---|---|
| tt | 312.5 MHz | 7 | 0.3458 V | 8 at 0.6091 V (9 mV from the preset), 9 at 0.8559 V |
| tt | 322.27 MHz | 5 | 0.6741 V | 4 at 0.4248 V, 6 at 0.9411 V (outside 0.88 V) |
| slow | 312.5 MHz | 4 | 0.6308 V | 3 at 0.3438 V, 5 at 0.8782 V |
| slow | 322.27 MHz | 2 | 0.8462 V | 1 at 0.5564 V (13 mV from the preset), 0 at 0.3040 V (outside 0.32 V) |
| fast | 312.5 MHz | 14 | 0.8669 V | 13 at 0.5931 V (37 mV from the preset), 12 at 0.3503 V |
| fast | 322.27 MHz | 9 | 0.5249 V | 8 at 0.2856 V (outside 0.32 V), 10 at 0.7966 V |

The jitter bench's rule (the band whose frequency at half of vdd is nearest the target, read
linearly on the three-point table) gives 8 (9.9967 GHz) and 5 (10.2837 GHz) at tt, 4 (9.9761 GHz)
and 1 (10.3187 GHz) at slow, and 13 (10.0113 GHz) and 9 (10.3482 GHz) at fast. Against the tables
of attempt 3 in benches/loop.py, tt moves from 9 to 7 and from 4 to 5, slow from 5 to 4 and from
1 to 2, and fast stays at 14 and 9. The jitter bench's table already holds these bands (8 and 5, 4
and 1, 13 and 9), and benches/loop.py now holds the bands above.

## Noise of the taps, attempt 5

The ladder with its reference alone in .noise at tt and 27 C (default solver, vcc the input),
each tap loaded by its 2 pF, as for attempt 3:

| Tap noise (nV/rtHz) | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|
| committed vdd ladder before attempt 1, vg1 to vg5 | 10.7 to 24.5 | 3.6 to 8.3 | 1.7 to 3.8 | 1.4 to 3.0 | 1.4 to 2.9 |
| attempt 3, vt1 to vt5 (resistor feed from vcc) | 28.6 to 35.0 | 9.2 to 11.7 | 3.4 to 5.1 | 2.1 to 3.9 | 1.9 to 3.7 |
| attempt 5 with a 100 kOhm gate filter, vt1 to vt5 | 52.0 to 227.2 | 21.5 to 102.1 | 15.0 to 76.9 | 4.1 to 18.8 | 2.2 to 7.0 |
| attempt 5, vt1 to vt5 (reference and mirror) | 59.6 to 273.7 | 33.5 to 168.9 | 8.4 to 40.3 | 2.5 to 8.6 | 2.2 to 6.8 |

The taps are now noisier than attempt 3's at every frequency. Tap for tap, vt1 reads 2.1 times
attempt 3's at 1 kHz and 1.2 times at 1 MHz, and vt5 7.8 times at 1 kHz, 2.2 times at 1 MHz and
1.8 times at 10 MHz. Below the filter's corner the 1 MOhm resistor's own noise
on the output gate dominates, and above it the output device and its 667 ohm of degeneration
inject about 6 pA/rtHz into the ladder, which vt5 sees behind about 1.1 kOhm, against 2.7 pA/rtHz
from attempt 3's 2.3 kOhm feed. Tap noise reaches the phase through each tap's pushing gain,
which the jitter bench measures, and that bench has not run on attempt 5. More degeneration would
lower the floor but has no headroom left at slow (vcc 2.375 V less vt5 1.16 V).

## Open after attempt 5

Attempt 5 meets R13, the band rows, stress and the budget with at least 3 MHz in every picked
band in the nine osc runs. The model, loop, spur, jitter and bank benches were not run on it. The
loop bench's stress now counts the HV MOS on their own 3.3 V limit (tools/stress.py), which
is tested in tests/test_stress.py but was not run in a loop bench. The jitter bench is the one to
watch, because the taps are noisier than before.
