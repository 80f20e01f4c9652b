# Filter bench

The loop filter is R (6.0 kOhm of rppd) in series with C1 (four 12.5 pF MIM plates, 50 pF) and C2 (3.9 pF) across vctrl, with the preset's taps on vctrl and the C1 node. The model bench fits R, C1 and C2 from a transistor run and the whole loop model then depends on them, but that bench is given 50 minutes a corner. The filter bench (`python3 benches/filter.py`) runs only the filter part of it and takes a few seconds.

## What it measures

The bench runs the model bench's own filter deck (`benches/model/filter.cir`). It sweeps the preset taps at DC and takes the filter's admittance by .ac, with an idle preset on both nodes as in the loop. It fits R, C1 and C2 and the taps exactly as the model bench does, writes them through the model bench's parameter writer to `filter.params` in the run folder and reads them back as the model reads its own file.

The loop figures then come from the fitted filter at the gain that the trim aims at. The trim sees Kvco alone, so the bench sets Kvco to the trim's target, K fref / (64 span), with K = 660 from `rtl/dubcp_gain_code.sv` and the span between the trim taps. The pump current is 12 uA a code at 1.2 V, scaled with vdd as the pump's step is. This is done at both references (312.5 and 322.266 MHz), and the rows take the worse of the two.

| Row | Figure | Limit |
|---|---|---|
| filter_phase_margin | filter.phase_margin_deg | at least 55 deg |
| filter_bandwidth_low | filter.bandwidth_low_mhz | at least 2.25 MHz |
| filter_bandwidth_high | filter.bandwidth_high_mhz | at most 3.75 MHz |

At commit 10a7bf6 (schematic, `signoff sim signoff/dubcp.toml filter --corner C`) the bench reads:

| Corner | Phase margin | Bandwidth | R | C1 | C2 |
|---|---|---|---|---|---|
| tt | 59.67 deg | 2.81 to 2.90 MHz | 6.000 kOhm | 50.04 pF | 3.943 pF |
| slow | 59.07 deg | 3.12 to 3.21 MHz | 6.736 kOhm | 55.06 pF | 4.341 pF |
| fast | 58.03 deg | 2.57 to 2.64 MHz | 5.354 kOhm | 45.03 pF | 3.551 pF |

## Why the swapped-capacitor fault runs here

The fault `tests/faults/swapped_c2.patch` trades C1 and C2 in `circuits/filter.spice`, so the loop loses the phase lead of its zero. The model bench's phase margin would catch it, but a fault run on that bench would cost its 50 minutes. The filter bench goes through the same filter run and parameter path, so filter_phase_margin catches the fault in seconds.

## Crossings

The bench was also run once outside CI at the crossings of the specification's ranges, at commit 10a7bf6 on the schematic. The first two crossings change only supply and temperature, so signoff ran them directly, for example `signoff sim signoff/dubcp.toml filter --corner slow --at temp=-40`. The other two swap the process against the passives and HBT. For those we took `header.spice` from a plain `--corner slow` or `--corner fast` run, changed its res, cap and hbt library sections and ran `benches/filter.py` with SIGNOFF_HEADER on the copy and the other SIGNOFF variables set to the crossing. The diode section stays with the MOS process, as in signoff's own headers. An unchanged copy of the slow header, run the same way, reads the slow corner's figures exactly.

| Crossing | Phase margin | Bandwidth | R | C1 | C2 | Trim span |
|---|---|---|---|---|---|---|
| ss, 1.14 V, 2.375 V, -40 C, wcs | 59.36 deg | 3.04 to 3.13 MHz | 6.536 kOhm | 55.02 pF | 4.333 pF | 0.5675 V |
| ff, 1.14 V, 2.375 V, 125 C, bcs | 58.46 deg | 2.63 to 2.71 MHz | 5.521 kOhm | 45.07 pF | 3.560 pF | 0.5689 V |
| ss MOS, bcs passives and HBT, 1.14 V, 2.375 V, 125 C | 58.47 deg | 2.64 to 2.71 MHz | 5.519 kOhm | 45.07 pF | 3.560 pF | 0.5680 V |
| ff MOS, wcs passives and HBT, 1.26 V, 2.625 V, -40 C | 59.37 deg | 3.03 to 3.12 MHz | 6.536 kOhm | 55.02 pF | 4.331 pF | 0.6292 V |

Every row holds at every crossing. The figures follow the passive corner, and temperature moves R by about 3% within it (6.536 kOhm at -40 C against 6.736 kOhm at 125 C with wcs). The MOS process and the supplies hardly matter, because the trim divides Kvco by the span while the pump's step grows with vdd. Icp Kvco therefore stays between 64.5 and 64.8 uA GHz/V at 312.5 MHz at all four crossings. The bcs passives give the lowest bandwidth, 2.63 MHz against 2.25 MHz allowed, and the wcs passives the highest, 3.13 MHz against 3.75 MHz.
