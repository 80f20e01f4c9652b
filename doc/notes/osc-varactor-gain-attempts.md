# Oscillator varactor gain, attempts

The gain trim holds the average tuning gain over the 0.3 to 0.9 V window, but the loop runs on the
local gain at its lock point. The target is a local gain within 0.92 to 1.08 of the band's 0.3 to
0.9 V average everywhere from 0.4 to 0.8 V, at tt, slow and fast and at -40 and 125 C at tt. The
osc bench prints it as `kvco_local_min` and `kvco_local_max`, the worst over bands 0, 8 and 15 of
the gain over each 0.05 V step from 0.4 to 0.8 V against that band's own average.

## Why the two-slice varactor missed

Each slice is a step in capacitance, centred where vctrl is one threshold below its gate tap and
spread by the tank swing on its source-drain node. We swept single slices on fixed gate voltages
(band 8, 0.05 V steps, scratch decks with the bench's loads) to see how a step moves:

| Slice on a fixed 1.18 V gate | Centre of its gain (V) | Differential swing (V) |
|---|---|---|
| tt, 27 C | 0.71 | 0.63 |
| slow (ss, 125 C) | 0.70 | 0.47 |
| fast (ff, -40 C) | 0.73 | 0.81 |
| tt, 125 C | 0.75 | 0.63 |
| tt, -40 C | 0.67 | 0.63 |

Process and temperature cancel at the slow and fast corners, but at tt the step moves 0.08 V over
temperature. The release 0.1 taps follow vdd, which moved the upper step 0.05 V down at slow. The
swing at slow is also 25% smaller, so the steps narrow and the sum of two steps 0.25 V apart
ripples. With two slices the flat part of the curve ended near 0.8 V at tt and 0.75 V at slow.

The upper end is the hard part. A slice still adds gain at vctrl only if its gate is about one
threshold above the source-drain's lowest point, and the gate must stay under 1.32 V to bulk and
source-drain at the fast corner, so a slice fed from vctrl cannot step much above 0.75 V. A 1.25 V
gate put the step at 0.77 V. A shorter slice (l = 0.13 um) moved its step down to 0.61 V, not up.
Feeding the upper slices from a source follower of vctrl lifts their steps by a threshold, and
because the follower's threshold moves with the slice's, a follower-fed slice on a fixed 0.8 V gate
stepped at 0.78 to 0.80 V at every corner and temperature.

## What was tried

The scratch rows are band 8 only, swept from 0.25 to 0.95 V in 0.05 V steps with ideal gate taps
that scale with vdd. The bench rows are the osc bench (`signoff sim signoff/dubcp.toml osc
--corner C` on a scratch copy of the tree), bands 0, 8 and 15. Each cell is the lowest and highest
local gain from 0.4 to 0.8 V against the 0.3 to 0.9 V average.

| Attempt | Change | tt | slow | fast |
|---|---|---|---|---|
| release 0.1, scratch | two slices on 0.98 and 0.67 vdd | 0.906 to 1.201 | 0.774 to 1.343 | |
| 1, scratch | four slices (two fed from vctrl, two from a vctrl follower), sized by adding single-slice sweeps | 0.821 to 1.087 | 0.865 to 1.118 | |
| 2, scratch | six slices 0.15 V apart, fixed capacitance 290 fF | 0.955 to 1.125 | 0.904 to 1.109 | |
| 3, scratch | upper two slices larger, 305 fF | 0.915 to 1.087 | 0.959 to 1.049 | |
| 4, scratch | taps merged to four, lower slices larger, 295 fF | 0.971 to 1.095 | 0.958 to 1.058 | 0.887 to 1.135 |
| 5, scratch | eight slices, steps added at 0.05 and 1.1 V, 280 fF | 0.968 to 1.076 | 0.959 to 1.054 | 0.896 to 1.107 |
| 6, scratch | two lowest slices larger, 275 fF | 0.956 to 1.038 | 0.958 to 1.036 | 0.921 to 1.038 |
| 7, bench | attempt 6 on a real 200 uA ladder and one follower with a 7 kOhm sink | 0.713 to 1.213 | | 0.763 to 1.222 |
| 8, bench | 600 uA ladder, two followers with 2 kOhm sinks, the upper one stopped at 0.2 V | 0.966 to 1.063 | 0.988 to 1.047 | 0.900 to 1.105 |
| 9, bench | slices 2 and 3 larger (36 and 29 fingers), 6 and 7 smaller (16 and 17) | 0.975 to 1.056 | 0.961 to 1.068 | 0.932 to 1.078 |
| 10, bench | attempt 9 with slice 3 at 28 fingers, run at -40 C only (0.925 to 1.081) | | | |

Attempt 4 at 125 C read 0.949 to 1.079, attempt 5 0.949 to 1.083, and attempt 6 0.960 to 1.033
at 125 C and 0.924 to 1.065 at -40 C.

The single-slice sums overestimated how flat attempt 1 would be, because the added channel width
lowered the swing from 0.57 to 0.52 V and the band by 220 MHz, so each step narrowed. From attempt
2 on, each change was checked on the full slice set.

Attempt 7 failed on the bench, not in the sweeps. Its single follower turned off below about
0.5 V of vctrl, and its 7 kOhm sink with about 1.4 pF on the node took some 10 ns to pull the
follower's output down after the bench's 0.6 V drop, so the 0.3 and 0.4 V points read early and
`settle_drift_mhz` rose from 1.6 to 7.8 MHz. With the follower off, the 1.13 V gate of the
highest slice also saw 1.34 V to its source-drain at tt and 1.39 V at fast. Attempt 8 splits the
follower, sinks 2 kOhm, stops the one under the two upper slices at 0.2 V with a 10 kOhm pull-up,
and triples the ladder current so that the gate taps settle in under 1 ns.

## Result

Attempt 9 is the design in circuits/vco.spice. It meets the spread at tt, slow and fast and at
125 C, and misses it by 0.002 at -40 C:

| Run | kvco_local_min | kvco_local_max | overlap_steps | mos_max_v | vce_max_v | settle_drift_mhz |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.975 | 1.056 | 0.771 | 1.211 | 1.479 | 2.97 |
| slow | 0.961 | 1.068 | 0.712 | 1.151 | 1.370 | 3.46 |
| fast | 0.932 | 1.078 | 0.855 | 1.271 | 1.580 | 3.09 |
| tt, -40 C | 0.927 | 1.082 | 0.667 | 1.210 | 1.549 | 2.43 |
| tt, 125 C | 0.986 | 1.047 | 0.931 | 1.213 | 1.371 | 2.91 |

The runs are `signoff sim signoff/dubcp.toml osc --corner C` and `--corner tt --at temp=T`, on the
schematic, in build/varactor/n25_*. Every band row and stress limit holds in all five, with
f_low at most 9.784 GHz and f_high at least 10.563 GHz.

At -40 C the lower slices, fed from vctrl, move about 0.04 V down while the follower-fed ones stay,
so the 0.4 to 0.5 V steps read 1.06 to 1.08 and the middle 0.93 to 0.97. At the fast corner the same
steps read 0.93 to 0.96, because the taps rise with vdd. The two pull in opposite directions, so
resizing cannot help both. Attempt 10 trimmed slice 3 and read 0.925 to 1.081 at -40 C, no better,
so it was not kept. What would close the gap is a gate tap for slices 1 to 5 that follows their
threshold (a diode-connected replica on a ladder tap) and does not follow vdd.

Note that a 0.05 V step is only 15 to 21 MHz and the drift after one is up to 0.4 MHz at tt and
1.2 MHz at fast (osc-bench-settling.md), so each ratio carries about 0.02 of uncertainty. Bands 8
and 15 also read about 0.01 higher than band 0 at tt, because their 0.3 V point follows a 0.6 V
drop and has not quite settled, which lowers their average. Band 0 opens the run and does not have
that drop, and it reads the -40 C maximum (1.082 from 0.4 to 0.45 V) all the same.

In the scratch sweeps the swing at band 8 fell from 0.57 to 0.51 V differential at tt and from
0.42 to 0.38 V at slow (attempt 6 against release 0.1), because the slices add channel resistance
to the tank. The oscillator draws 0.94 mW more at tt (power_vco_mw 11.62 against 10.68), mostly in
the 600 uA tap ladder (0.71 mW) and the followers.
