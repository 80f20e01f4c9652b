# Filter bench

The loop filter is R (5.55 kOhm of rppd, centred on the pump's measured gain near lock) in series with C1 (five 13 pF MIM plates, 65 pF) and a 2.0 pF plate of C2 across vctrl, with the preset's taps on vctrl and the C1 node. The extracted pump, the oscillator's tuning input and vctrl_mon add 2.3 to 3.1 pF more to vctrl, so the loop's C2 is the whole node's, about 4 to 5.5 pF (`doc/notes/vctrl-node-load.md`). The model bench fits R, C1 and C2 from a transistor run and the whole loop model then depends on them, but that bench is given 38 minutes a corner. The filter bench (`python3 benches/filter.py`) runs only that part of it and takes about 15 seconds.

## What it measures

The bench runs the model bench's own decks. `benches/model/filter.cir` sweeps the preset taps at DC. `benches/model/node.cir` drives vctrl as the top level loads it (extracted pump enabled with UP and DN off, filter, preset idle on the mid tap, oscillator with coil and bias in band 8, vctrl_mon) by .ac to 30 MHz at every 0.1 V from 0.2 to 1.0 V. The bank sits across the tank and does not move this node, which a transient check under oscillation confirmed to 0.03 pF. The bench fits R, C1 and C2 at each point and the taps exactly as the model bench does, writes them through the model bench's parameter writer to `filter.params` in the run folder (R and C1 as the mean over the points, C2 as the node_c2 table) and reads them back as the model reads its own file.

The loop figures then come from the fitted node at the gain that the trim aims at, at every point from 0.3 to 0.9 V. The trim sees Kvco alone, so the bench sets Kvco to the trim's target, K fref / (64 span), with K = 660 from `rtl/dubcp_gain_code.sv` and the span between the trim taps. The pump current is 12 uA a code at 1.2 V, scaled with vdd as the pump's step is. That is the gain the trim is designed for. The gain bench takes the pump's measured slope near lock instead, which is higher (`doc/notes/pump-near-lock-gain.md`). This is done at both references (312.5 and 322.266 MHz), and the rows take the worst point.

| Row | Figure | Limit |
|---|---|---|
| filter_phase_margin | filter.phase_margin_deg | at least 55 deg |
| filter_bandwidth_low | filter.bandwidth_low_mhz | at least 2.25 MHz |
| filter_bandwidth_high | filter.bandwidth_high_mhz | at most 3.75 MHz |

At commit 5704aec (schematic with the extracted pump, `signoff sim signoff/dubcp.toml filter --corner C`) the bench reads:

| Corner | Least margin | Bandwidth | R | C1 | Node C2, 0.2 to 1.0 V |
|---|---|---|---|---|---|
| tt | 59.47 deg | 2.79 to 2.89 MHz | 6.039 kOhm | 65.03 pF | 4.10 to 5.07 pF |
| slow | 58.00 deg | 3.10 to 3.21 MHz | 6.777 kOhm | 71.56 pF | 4.52 to 5.34 pF |
| fast | 59.11 deg | 2.52 to 2.61 MHz | 5.387 kOhm | 58.52 pF | 3.85 to 4.77 pF |

The least margin sits at 0.3 V, where the node is largest, and the fit's largest admittance error is 1.3 to 1.4%.

## Why the swapped-capacitor fault runs here

The fault `tests/faults/swapped_c2.patch` trades C1 and C2 in `circuits/filter.spice`, so the loop loses the phase lead of its zero. The model bench's phase margin would catch it, but a fault run on that bench would cost its 50 minutes. The filter bench goes through the same filter run and parameter path, so filter_phase_margin catches the fault in seconds.

## Crossings

The bench was run once outside CI at the crossings of the specification's ranges, at commit 5704aec (schematic, extracted pump). The first two crossings change only supply and temperature, so signoff ran them directly, for example `signoff sim signoff/dubcp.toml filter --corner slow --at temp=-40`. The other two swap the process against the passives and HBT. For those we took `header.spice` and `cells.spice` from a plain `--corner slow` or `--corner fast` run, changed the res, cap and hbt library sections of the header and ran `benches/filter.py` with SIGNOFF_HEADER and SIGNOFF_NETLIST on the copies and the other SIGNOFF variables set to the crossing. The diode section stays with the MOS process, as in signoff's own headers. An unchanged copy of the slow header, run the same way, reads the slow corner's figures exactly.

| Crossing | Least margin | Bandwidth | R | C1 | Node C2, 0.2 to 1.0 V | Trim span |
|---|---|---|---|---|---|---|
| ss, 1.14 V, 2.375 V, -40 C, wcs | 58.60 deg | 3.02 to 3.12 MHz | 6.559 kOhm | 71.51 pF | 4.34 to 5.32 pF | 0.5675 V |
| ff, 1.14 V, 2.375 V, 125 C, bcs | 58.96 deg | 2.62 to 2.71 MHz | 5.624 kOhm | 58.57 pF | 4.34 to 5.02 pF | 0.5689 V |
| ss MOS, bcs passives and HBT, 1.14 V, 2.375 V, 125 C | 58.98 deg | 2.59 to 2.69 MHz | 5.557 kOhm | 58.55 pF | 4.02 to 4.89 pF | 0.5680 V |
| ff MOS, wcs passives and HBT, 1.26 V, 2.625 V, -40 C | 59.06 deg | 3.02 to 3.11 MHz | 6.571 kOhm | 71.51 pF | 4.37 to 5.17 pF | 0.6292 V |

Every row holds at every crossing, at the trim's target gain. The plain slow corner (58.00 deg) stays the least margin. The figures follow the passive corner, and the MOS process and the supplies hardly matter, because the trim divides Kvco by the span while the pump's step grows with vdd. The bcs passives give the lowest bandwidth, 2.59 MHz against 2.25 MHz allowed, and the wcs passives the highest, 3.12 MHz against 3.75 MHz.
