# Crossings of the PFD, pump, window and filter benches

The PFD, pump, filter and window detector changed with the near-lock repair
(`pump-near-lock-gain.md`), so their shortest benches were run once outside CI, at commit 0381ce3,
at the two crossings of the specification's ranges that change only supply and temperature:

    signoff sim signoff/dubcp_pump.toml pump --corner slow --at temp=-40
    signoff sim signoff/dubcp_pump.toml pump --corner fast --at temp=125 --at vdd=1.14
    signoff sim signoff/dubcp.toml gain --corner slow --at temp=-40
    signoff sim signoff/dubcp.toml gain --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375

and the same for the window and filter benches as the gain bench. The pump's deck has no vcc, so
its second crossing sets vdd and temperature only.

| Bench | Figure | ss, -40 C | ff, 125 C, 1.14 V | Limit |
|---|---|---|---|---|
| pump (nominal, extracted) | static phase error | 24.38 ps | 23.42 ps | at most 30 ps |
| pump | UP/DN overlap | 183 to 185 ps | 118 to 123 ps | 120 to 200 ps (plan) |
| gain | bandwidth after trim at the measured gain near lock | 2.157 to 3.280 MHz | 2.380 to 3.491 MHz | 2.25 to 3.75 MHz |
| gain | least margin | 58.47 deg | 58.15 deg | at least 55 deg |
| gain | slope over code x 12 uA x vdd/1.2 V | 0.784 to 1.094 | 0.996 to 1.341 | |
| filter | bandwidth at the trim's target gain | 2.80 to 2.89 MHz | 2.45 to 2.54 MHz | 2.25 to 3.75 MHz |
| filter | least margin | 59.29 deg | 58.16 deg | at least 55 deg |
| window | threshold, UP and DN leading | 127.1, 135.0 ps | 78.2, 82.1 ps | 50 to 150 ps |
| window | largest LV MOS voltage | 1.193 V | 1.232 V | 1.32 V |

The gain bench misses its low end at the cold slow crossing, 2.157 MHz against 2.25, where the
pump's slope near lock falls to 0.784 of the trim's target. The gain bench at the slow corner
itself closes with 0.7% of room (2.265 MHz), so the cold crossing takes it below. This stays open
as `gain_crossings` in `signoff/pending`, and no mending has been tried. The crossings that swap the
passives and HBT against the MOS process (ss MOS with bcs, ff MOS with wcs) were not run for these
benches.
