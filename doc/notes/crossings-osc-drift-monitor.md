# Crossings of the oscillator, drift and vctrl monitor benches

The osc, drift and vctrl_mon benches were run once outside CI at the four crossings of the specification's ranges, at commit 720ee83 on the schematic. The band rows and the monitor's rows hold at every crossing. R13 does not. The osc bench's local gain misses 0.92 to 1.08 at crossings 2, 3 and 4, and the drift bench's local gain misses at crossings 2, 3 and 4 and at the plain slow corner itself.

| Crossing | MOS | vdd, vcc | Temperature | Passives and HBT |
|---|---|---|---|---|
| 1 | ss | 1.14 V, 2.375 V | -40 C | wcs |
| 2 | ff | 1.14 V, 2.375 V | 125 C | bcs |
| 3 | ss | 1.14 V, 2.375 V | 125 C | bcs |
| 4 | ff | 1.26 V, 2.625 V | -40 C | wcs |

## How they were run

Crossings 1 and 2 change only supply and temperature, so signoff ran them with `--at`. Crossings 3 and 4 swap the passives and HBT against the MOS process. For the osc and vctrl_mon benches we copied `run.sp` and `cells.spice` from a plain `--corner slow` or `--corner fast` run, changed the res, cap and hbt library sections, and ran ngspice on the copy with `SPICE_USERINIT_DIR` on a copy of that run's `spice/.spiceinit` (which loads the kit's OSDI models), then the bench's post script with `SIGNOFF_DIR` on the copy. For the drift bench we copied `header.spice` and `cells.spice` from a plain run in the same way and ran `benches/drift.py` with `SIGNOFF_HEADER` on the copy and the other SIGNOFF variables set to the crossing. The diode section stays with the MOS process, as in signoff's own headers. Unchanged copies of the slow osc and vctrl_mon decks, run the same way, print exactly the plain slow run's figures (all 37 lines of the osc post and every line of the vctrl_mon post).

    signoff sim signoff/dubcp.toml osc --corner slow --out build/signoff/cross_osc_slow
    signoff sim signoff/dubcp.toml osc --corner fast --out build/signoff/cross_osc_fast
    signoff sim signoff/dubcp.toml osc --corner slow --at temp=-40 --out build/signoff/cross_osc_x1
    signoff sim signoff/dubcp.toml osc --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375 -j 1 --out build/signoff/cross_osc_x2
    DUBCP_RUNS=1 signoff sim signoff/dubcp.toml drift --corner slow -j 1 --out build/signoff/cross_drift_slow
    DUBCP_RUNS=1 signoff sim signoff/dubcp.toml drift --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375 -j 1 --out build/signoff/cross_drift_x2
    signoff sim signoff/dubcp.toml vctrl_mon --corner slow -j 1 --out build/signoff/cross_mon_slow
    signoff sim signoff/dubcp.toml vctrl_mon --corner fast -j 1 --out build/signoff/cross_mon_fast
    signoff sim signoff/dubcp.toml vctrl_mon --corner slow --at temp=-40 -j 1 --out build/signoff/cross_mon_x1
    signoff sim signoff/dubcp.toml vctrl_mon --corner fast --at temp=125 --at vdd=1.14 -j 1 --out build/signoff/cross_mon_x2

The vctrl_mon deck has no vcc, and signoff refuses `--at vcc` on it, so crossing 2 sets vdd and temperature only. The fast drift header came from `signoff sim signoff/dubcp.toml drift --corner fast -j 1 --out build/signoff/cross_drift_fast`, stopped once it had written `header.spice` and `cells.spice` (the cells file is identical to the slow run's).

For crossing 3 of the osc bench, for example:

    cp build/signoff/cross_osc_slow/spec/osc/slow/{run.sp,cells.spice} build/signoff/cross_osc_x3/
    cp build/signoff/cross_osc_slow/spice/.spiceinit build/signoff/cross_osc_x3/spice/
    sed -i 's/ res_wcs$/ res_bcs/; s/ cap_wcs$/ cap_bcs/; s/ hbt_wcs$/ hbt_bcs/' build/signoff/cross_osc_x3/run.sp
    cd build/signoff/cross_osc_x3 && SPICE_USERINIT_DIR=$PWD/spice ngspice -b run.sp > run.log
    SIGNOFF_DIR=build/signoff/cross_osc_x3 python3 tools/osc_post.py

Crossing 4 takes the fast run's files and turns bcs into wcs. The vctrl_mon copies are made the same way and read by `tools/vctrl_mon_post.py`. The drift copies were run as

    SIGNOFF_HEADER=$D/header.spice SIGNOFF_NETLIST=$D/cells.spice SIGNOFF_DIR=$D \
    SIGNOFF_CORNER=slow SIGNOFF_PROCESS=ss SIGNOFF_RES=bcs SIGNOFF_CAP=bcs SIGNOFF_HBT=bcs \
    SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 SIGNOFF_TEMP=125 SIGNOFF_SEED= DUBCP_RUNS=1 \
    SPICE_USERINIT_DIR=$D/spice python3 benches/drift.py

with `D=build/signoff/cross_drift_x3` and the header's res, cap and hbt sections set to bcs, and for crossing 4 with `SIGNOFF_CORNER=fast SIGNOFF_PROCESS=ff`, wcs, 1.26 V, 2.625 V and -40 C on a copy of the fast header. CPU is user plus system time from `/usr/bin/time`, for the whole `signoff sim` or for ngspice alone on a copy.

## Oscillator bench

| Run | f_low_ghz | f_high_ghz | overlap_steps | kvco_local_min | kvco_local_max | vce_max_v | mos_max_v | CPU |
|---|---|---|---|---|---|---|---|---|
| slow | 8.9479 | 10.5940 | 1.0314 | 0.9715 | 1.0640 | 1.3679 | 1.1507 | 262 s |
| fast | 9.7586 | 11.4055 | 1.0158 | 0.9642 | 1.0489 | 1.5748 | 1.2704 | 349 s |
| 1 | 8.9624 | 10.6189 | 1.0177 | 0.9244 | 1.0223 | 1.5054 | 1.1677 | 322 s |
| 2 | 9.7518 | 11.4125 | 1.3603 | 0.9111 | 1.1067 | 1.3734 | 1.1531 | 271 s |
| 3 | 9.7851 | 11.4395 | 1.2952 | 0.8939 | 1.1214 | 1.3761 | 1.1651 | 270 s |
| 4 | 8.9289 | 10.5547 | 0.8038 | 0.8061 | 1.1376 | 1.5305 | 1.2683 | 333 s |
| slow, unchanged copy | 8.9479 | 10.5940 | 1.0314 | 0.9715 | 1.0640 | 1.3679 | 1.1507 | 273 s |

The limits are f_low_ghz at most 9.9, f_high_ghz at least 10.4, overlap_steps at least 0.3334, kvco_local 0.92 to 1.08, vce_max_v at most 1.6 and mos_max_v at most 1.32. Band coverage, overlap and stress hold at every crossing. The local gain holds at crossing 1 (0.9244 in band 0 at 0.5 V) and misses at the other three.

The local gain in the three gain bands, over the band's 0.3 to 0.9 V average, 0.4 to 0.8 V in 0.05 V steps:

| Run | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| slow | 1.004 1.013 1.014 1.041 1.050 1.024 0.993 0.976 | 0.982 1.006 1.019 1.045 1.064 1.057 1.027 1.009 | 0.972 0.999 1.019 1.035 1.062 1.053 1.035 1.018 |
| fast | 0.993 1.023 1.022 0.976 0.986 1.001 0.997 0.967 | 0.964 1.037 1.045 0.987 1.007 1.014 0.991 0.979 | 0.972 1.047 1.049 0.986 0.998 1.009 0.986 0.977 |
| 2 | 0.949 0.962 1.005 1.027 1.062 1.083 1.071 1.035 | 0.911 0.963 1.001 1.023 1.071 1.101 1.103 1.072 | 0.921 0.956 0.989 1.020 1.064 1.107 1.101 1.078 |
| 3 | 0.931 0.957 1.013 1.050 1.076 1.103 1.077 1.030 | 0.894 0.955 1.011 1.043 1.091 1.119 1.114 1.070 | 0.898 0.945 1.001 1.035 1.084 1.121 1.119 1.089 |
| 4 | 1.138 1.134 1.023 1.008 0.934 0.839 0.849 0.873 | 1.124 1.126 1.046 1.033 0.952 0.838 0.834 0.885 | 1.121 1.122 1.047 1.037 0.937 0.832 0.806 0.877 |

Crossing 3 differs from the plain slow run only in the passives and HBT, and crossing 4 from the plain fast run likewise, so the passive and HBT corner causes the miss. The gain no longer ripples about 1 but tilts across the window in every band, upward with bcs passives at the low supplies (crossings 2 and 3) and downward with wcs passives at the high supplies (crossing 4). The MOS process hardly matters, since crossings 2 and 3 read within 0.02 of each other. The band's average gain also follows the passives, 394.8 MHz/V in band 8 at crossing 3 against 354.2 at slow.

The bench does not print the tap voltages, but its reference line shows where the tilt comes from. The tracking ladder's feed drop (vcc less s3, 600 uA on rppd set by a delta-VBE across rsil) reads 0.400 V at slow and 0.432 V at crossing 3 with the same delta-VBE (77.1 and 76.8 mV), and 0.403 V at fast against 0.379 V at crossing 4 (44.6 and 45.4 mV). rppd and rsil therefore do not track between the res corners, and the tracking ladder's span (vt1 to vt5, rppd on the same current) grows about 8% with bcs and shrinks about 6% with wcs. The vdd ladder of slices 6 to 8 moves with vdd instead. At the plain corners the two effects partly cancel (bcs comes with 1.26 V, wcs with 1.14 V), while at crossings 2, 3 and 4 they add, which pulls the lower steps against the upper ones. This is inferred from the feed drop and the shape of the gain, and the taps were not read.

## Drift bench

The drift bench sets its own temperatures. Every tuning deck puts `.temp -40` or `.temp 125` after signoff's header, and ngspice keeps the last one, while the bench reads SIGNOFF_VDD (for the window) and never SIGNOFF_TEMP. At crossing 1 it would therefore run exactly the plain slow corner's process, supplies and passives (ss, 1.14 V, 2.375 V, wcs), so the plain slow run stands for crossing 1. Crossing 2 counts for its supplies and its process and passives, not for its 125 C.

| Run | Bands | drift_budget_margin_mhz | Worst band, calibrated at | Largest step | Largest drift | kvco_local -40 C | kvco_local 125 C | vbe tempco | CPU |
|---|---|---|---|---|---|---|---|---|---|
| slow (= 1) | 0 to 6 | 11.62 | 4, -40 C | 123.26 MHz | 28.22 MHz | 0.9443 to 1.0264 | 0.9528 to 1.1030 | -0.967 mV/K | 433 s |
| 2 | 7 to 15 | 27.56 | 14, -40 C | 93.73 MHz | 19.67 MHz | 0.9134 to 1.0693 | 0.9212 to 1.0672 | -1.014 mV/K | 555 s |
| 3 | 8 to 15 | 23.50 | 12, -40 C | 94.45 MHz | 20.72 MHz | 0.9114 to 1.0705 | 0.9123 to 1.0723 | -1.014 mV/K | 563 s |
| 4 | 0 to 5 | 8.59 | 2, -40 C | 125.55 MHz | 30.85 MHz | 0.8700 to 1.1241 | 0.9368 to 1.0655 | -0.967 mV/K | 453 s |

The drift bench's local gain is taken in 0.1 V steps against the chord between the trim taps (0.285 and 0.855 V at 1.14 V, 0.315 and 0.945 V at 1.26 V), so it differs from the osc bench's figure. The temperature budget holds at every crossing. Its least margin is 8.59 MHz at crossing 4 (band 2, calibrated at -40 C), where the search picks bands 0 to 5 as at slow and the largest drift is 30.85 MHz. The local gain misses 0.92 at both ends at crossing 3 (band 15 at -40 C, band 8 at 125 C) and at -40 C at crossing 2 (band 8), where the 125 C end holds by 0.0012. At the plain slow corner the 125 C end reads 1.1030 in band 0, so the drift_kvco_hot_max row already misses at slow. At crossing 4 the -40 C end reads 0.8700 (band 4) to 1.1241 (band 5) and the 125 C end holds. The misses come with the same passive corners as the osc bench's tilt, and crossing 4 is again the worst.

## vctrl monitor bench

| Run | threshold_error_mv | kick_step_mv | Low comparator falling, rising (tap) | High comparator rising, falling (tap) | Hysteresis low, high | Supply | Stress | CPU |
|---|---|---|---|---|---|---|---|---|
| slow | 7.358 | 0.01901 | 0.27772, 0.28772 V (0.28499) | 0.86236, 0.85279 V (0.85500) | 10.000, 9.571 mV | 9.282 uA | 1.1724 V | 12.5 s |
| fast | 6.948 | 0.04513 | 0.30808, 0.31933 V (0.31496) | 0.95195, 0.94042 V (0.94500) | 11.245, 11.532 mV | 14.293 uA | 1.2819 V | 12.8 s |
| 1 | 4.907 | 0.01652 | 0.28043, 0.28637 V (0.28499) | 0.85991, 0.85287 V (0.85500) | 5.937, 7.041 mV | 8.206 uA | 1.1614 V | 12.4 s |
| 2 | 8.919 | 0.04347 | 0.27606, 0.28917 V (0.28498) | 0.86323, 0.85097 V (0.85500) | 13.118, 12.258 mV | 13.322 uA | 1.2005 V | 11.7 s |
| 3 | 7.635 | 0.02743 | 0.27751, 0.28784 V (0.28499) | 0.86264, 0.85267 V (0.85500) | 10.332, 9.969 mV | 10.833 uA | 1.1631 V | 10.3 s |
| 4 | 6.752 | 0.03381 | 0.30822, 0.31928 V (0.31495) | 0.95176, 0.94048 V (0.94500) | 11.067, 11.274 mV | 12.116 uA | 1.3184 V | 10.9 s |

Both rows hold at every crossing (threshold error at most 20 mV, kick at most 0.1 mV). The worst threshold error is the high comparator's rising edge everywhere except crossing 2, where it is the low comparator's falling edge (-8.92 mV). The largest kick is always the low comparator's rising edge. Stress is the largest voltage across two terminals of any LV MOS in the deck. At crossing 4 it reaches 1.3184 V (drain to gate of xdut.xmhon), 1.6 mV under 1.32 V, against 1.2610 V for the monitor and 1.2819 V for the whole deck at the plain fast corner.
