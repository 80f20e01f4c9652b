# Oscillator temperature travel

After a calibration at any temperature the loop must hold lock from -40 to 125 C with the band
frozen. At every corner and in every band the search can pick, half the band step plus one search
count (9.8 MHz at tt) plus the band's drift over 165 K, times 1.1, has to fit inside 0.3 V of the
band's local tuning gain.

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
about 650 MHz/V, twice today's gain and far outside the two-step band span of the frequency plan.

A gate bias for slices 1 to 5 that falls with their threshold, as the followers do for slices 6
to 8, should bring the drift across the window towards the 0.9 V figure. With 33.5 MHz in band 8
the need becomes (47.0 + 9.8 + 33.5) x 1.1, about 99 MHz against 93 MHz today, so the tracking
bias alone still falls 6% short. Tracking bias plus about 10% more gain (about 340 MHz/V in band 8,
with the band step held) would close it with 0.3 V x 340 = 102 MHz. The tap generator would be a
diode-connected sg13_lv_nmos of the slices' 1 um fingers carrying the ladder current, with the
five taps hung from its gate, so every tap moves with the threshold by the same amount. Its current
and the ladder resistors set where the steps sit, so the slice sizes will have to be re-fitted for
R13 at -40 C, 27 C and 125 C.

## Status

No circuit change was tried. The baseline runs above are the only simulations behind this note,
and circuits/vco.spice is unchanged. The tracking tap and the gain increase are the next attempts,
on a scratch deck of bands 5 to 11 at both temperatures, then on the osc bench at tt, slow and
fast at both ends of the temperature range.
