# PFD, charge pump, filter and preset

The pump follows the bias-controlled charge pump of Jo et al., Low Phase-Noise Dual-Band Frequency Synthesizer (section 3.2): the output current is scaled by a binary bias, and a replica branch built from copies of the output switches sets the up/down ratio without a matching amplifier. We keep the sources long, wide and uncascoded so that code 31 still fits under 0.9 V at the slow corner.

## Blocks

**pfd** has two dynamic TSPC latches, one clocked by ref and one by fb. A NOR of the two latch nodes, followed by two inverters, resets both latches, so UP and DN overlap by about 110 ps at typical. Each latch drives its steering pair through a pass gate path and an inverter path, so that the complementary gate signals arrive together. The last stage is mildly skewed (see pump-switch-drivers.md), so each switch pair makes before it breaks. Every device is three times as wide as speed alone needs, because delay mismatch between the up and down paths is the largest random term in the static phase error.

**pump** steers a PMOS source (600 um by 3 um) and an NMOS sink (100 um by 4 um) either to an output node (out) or to a dump node. A transmission gate joins out to vctrl while en is high. A complementary-input follower (300 uA a half) holds the dump node at vctrl, so the steering nodes do not move when a switch pair changes over. The follower only holds that node and sets no ratio. The replica leg repeats the source, both switches (always on) and the sink, and the PMOS source is diode-connected through its switch copy, so the up and down currents are equal when vctrl equals vbp (about 0.65 V at typical).

The step current comes from the preset ladder. An amplifier forces vdd - vref, which is vdd/4, across a 14.6 kOhm rppd resistor of the filter R's width, and the resulting 20 uA reference feeds a PMOS mirror with binary branches of 5 uA units. The selected branches sum into a master NMOS of half the sink's width, so one code step is 10 uA at the output. Icp x R therefore tracks the resistor corner and scales with vdd.

**filter** is R = 6.0 kOhm (rppd, 2 um by 46.16 um), C1 = 50 pF (four cap_cmim plates of 91.23 um) and C2 = 3.9 pF (one plate of 50.94 um).

**preset** is a ladder of four 2 kOhm rppd segments with transmission gates from the selected tap onto vctrl and onto the C1 node. The pump reference vref is the 0.75 tap through 2 kOhm and 1 pF. From mid-window a step to the 0.25 tap has gone about 85% of the way after 200 ns at typical and has settled after 1 us.

| sel1 sel0 | tap driven while en is high |
|---|---|
| 0 0 | 0.5 vdd |
| 0 1 | 0.25 vdd |
| 1 0 | 0.5 vdd |
| 1 1 | 0.75 vdd |

With en low all six gates are off. We made 00 select the middle tap so that a preset with an unset select still lands mid-window.

## Pump ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | UP and its complement, upb drives the output switch |
| dn, dnb | in | DN and its complement, dn drives the output switch |
| code4 ... code0 | in | bias code, CMOS levels, code4 is the MSB, Icp = code x 10 uA at typical |
| en | in | high joins the pump output to vctrl, low sends both currents to the dump node and leaves vctrl floating |
| vctrl | out | pump output |
| vref | in | 0.75 vdd reference from the preset ladder |

With en low the bias, the replica and both sources keep running, and a small gate parks out on the dump node, so enabling the pump moves no bias node (see pump-enable-transient.md).

## DC checks

These come from a DC operating point of pump and preset with vctrl held at 0.6 V, nominal devices.

| Corner | Icp, code 20 | Icp, code 31 | Supply current, code 20 |
|---|---|---|---|
| tt | 201 uA | 305 uA | 0.86 mA with the preset ladder |
| slow | 157 uA | 237 uA | |
| fast | 249 uA | 377 uA | |

Icp x R / vdd is 8% low at the slow corner and 5% high at the fast corner, against typical. The up/down mismatch is within 2% at 0.6 V. At 0.3 V the up current is 6 to 9% higher than the down current at every corner, and at 0.9 V it is 1 to 6% lower, the most at the slow corner and code 31.

## Pump bench

benches/pump.sp runs pfd, pump, filter and preset, with ref and fb each from a 50 ohm source with 50 ps edges through its own refbuf, and ref also loaded by div4. Every point starts from an operating point with vctrl and the C1 node set by .ic, and then runs six reference cycles at 312.5 MHz with fb offsets of 0, 0, +50, -50, +200 and -200 ps. The total filter charge, C1 v(vc1) + C2 v(vctrl), is sampled a quarter period before each reference edge, where the pump is idle, and its step over a cycle is the net charge. tools/pump_post.py takes the offset at the PFD pins where that net charge crosses zero as the static phase error, and reads the overlap from up and dn at vdd/2. The first cycle is left out. The ±200 ps cycles give the charge per unit of fb delay, printed as icp_c20_ua and icp_c31_ua. This effective gain is 14 to 22% below the DC current, because a long single pulse disturbs the dump node. The points are codes 20 and 31 at 0.3, 0.6 and 0.9 V, and one sample takes about 40 s of CPU.

## Results

These are from `signoff sim signoff/dubcp.toml pump --corner C --samples 12`, on the schematic with mismatch.

| Corner | Phase error, worst sample | Samples over 30 ps | Overlap | Icp from the bench, codes 20 and 31 |
|---|---|---|---|---|
| tt | 53.0 ps | 4 of 12 | 100 to 133 ps | 157 to 166 uA, 234 to 248 uA |
| slow | 62.3 ps | 12 of 12 | 155 to 241 ps | 131 to 139 uA, 194 to 204 uA |
| fast | 44.7 ps | 4 of 12 | 74 to 97 ps | 192 to 203 uA, 287 to 304 uA |

The worst point is 0.3 V at every corner, and at the slow corner 0.9 V with code 31 is close behind (27 to 57 ps). The smallest figures are 18.7 ps (tt), 42.9 ps (slow) and 13.0 ps (fast).

The error is most negative at 0.3 V (fb early) and rises toward 0.9 V, and mismatch moves it by 6 to 14 ps rms as a whole, the same in time for both codes, so that part comes from timing in the PFD and its drivers. The overlap is outside 120 to 200 ps at the slow and fast corners, because every part of the reset path is a gate delay.

The largest single term is the follower. With the dump node driven by an ideal copy of vctrl in a scratch run, the nominal error at the slow corner, code 31, 0.9 V falls from 41 ps to 0.4 ps, and at typical, 0.3 V, from -36 ps to -19 ps. The follower is 7 to 27 mV off at the ends of the window, partly from its own mirrors and partly from the up/down mismatch current that the dump node carries, and the steering nodes hold about 0.3 pF. A follower with a second gain stage, or one that keeps its mirror drains at equal voltage, is the next step.
