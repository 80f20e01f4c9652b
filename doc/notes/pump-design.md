# PFD, charge pump, filter and preset

The pump follows the bias-controlled charge pump of Jo et al., Low Phase-Noise Dual-Band Frequency Synthesizer (section 3.2): the output current is scaled by a binary bias, and a replica branch built from copies of the output switches sets the up/down ratio without a matching amplifier. We keep the sources long, wide and uncascoded so that code 31 still fits under 0.9 V at the slow corner.

## Blocks

**pfd** has two dynamic TSPC latches, one clocked by ref and one by fb. A NOR of the two latch nodes drives both reset gates itself, with no delay stages, so UP and DN overlap by 132 to 144 ps at typical (93 to 103 ps at fast, 183 to 197 ps at slow, extracted pump, pump bench with mismatch at codes 13 and 17). The short pulse keeps the pump's static charge offsets small in ps. Each latch drives its steering pair through a pass gate path and an inverter path, so that the complementary gate signals arrive together. The first stage off each latch node is wide (9/4.5 um up, 8.6/4.5 um down), so that it settles within the pulse and the width of UP minus DN follows the offset, and the down side's pass gate is narrow (1/2 um), so that dn leads dnb and the NMOS pair switches on dn. The last stage is mildly skewed (see pump-switch-drivers.md), so each switch pair makes before it breaks. The latches are three times as wide as speed alone needs, because delay mismatch between the up and down paths is the largest random term in the static phase error. The repair of the loop gain near lock that led here is in pump-near-lock-gain.md.

**pump** steers a PMOS source (600 um by 3 um) and an NMOS sink (100 um by 4 um) either to an output node (out) or to a dump node. A transmission gate joins out to vctrl while en is high. A complementary-input follower (500 uA a half) holds the dump node at vctrl, so the steering nodes do not move when a switch pair changes over. The follower only holds that node and sets no ratio. With the pump idle it sits 6 mV above vctrl at 0.3 V and 18 mV below at 0.9 V (slow corner, code 31, DC). About 10 mV of that remains with no load current at all, so it is not only the up/down mismatch current that the dump node carries. The replica leg repeats the source, both switches (always on) and the sink, and the PMOS source is diode-connected through its switch copy, so the up and down currents are equal when vctrl equals vbp (about 0.65 V at typical).

The step current comes from the preset ladder. An amplifier forces vdd - vref, which is vdd/4, across a 14.6 kOhm rppd resistor of the filter R's width, and the resulting 20 uA reference feeds a PMOS mirror with binary branches of 5 uA units. The selected branches sum into a master NMOS of half the sink's width, so one code step is about 10 uA at the output. Icp x R therefore tracks the resistor corner and scales with vdd. The amplifier has an NMOS pair on two PMOS diodes with mirrored outputs (a symmetrical amplifier), so the pair's drains sit at the same voltage whatever gate voltage mvi needs, and its systematic offset stays at 1.9 to 3.6 mV over the corners (DC operating point, schematic pump, scratch deck). mvi and mcopy are two fingers wide, so mcopy stays saturated with its drain on vbd, 0.4 V below mvi's. The UP current times the filter R over vdd reads 0.972 (slow) and 1.040 (fast) of tt at code 12 and 0.6 V, most of the rest being the output mirror (mnr against mnm, whose drains sit 0.22 to 0.33 V apart in weak inversion).

**filter** is R = 5.55 kOhm (rppd, 2 um by 42.68 um), C1 = 65 pF (five cap_cmim plates of 93.04 um) and a 2.0 pF C2 plate (36.46 um), with the rest of C2 from the loads on vctrl (filter-bench.md). R sets the bandwidth at the pump's measured gain near lock (pump-near-lock-gain.md).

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

These come from DC operating points of pump and preset with vctrl held at 0.6 V and one switch pair steered to vctrl, nominal devices. The supply current is that of pump and preset with both currents going to the dump node.

| Corner | UP and DN, code 20 | UP and DN, code 31 | Supply current, codes 20 and 31 |
|---|---|---|---|
| tt | 203 uA, 200 uA | 307 uA, 304 uA | 1.17 mA, 1.43 mA |
| slow | 158 uA, 157 uA | 240 uA, 239 uA | 0.88 mA, 1.09 mA |
| fast | 253 uA, 246 uA | 382 uA, 374 uA | 1.57 mA, 1.89 mA |

Icp x R / vdd is 8% low at the slow corner and 5% high at the fast corner, against typical. At 0.3 V the up current is 6 to 7% higher than the down current, and at 0.9 V it is 2 to 5% lower, the most at the slow corner and code 31 (tt and slow, DC with both switch pairs on vctrl).

## Pump bench

benches/pump.sp runs pfd, pump, filter and preset, with ref and fb each from a 50 ohm source with 50 ps edges through its own refbuf, and ref also loaded by div4. Every point starts from an operating point with vctrl and the C1 node set by .ic, and then runs six reference cycles at 312.5 MHz with fb offsets of 0, 0, +50, -50, +200 and -200 ps. The total filter charge, C1 v(vc1) + C2 v(vctrl), is sampled a quarter period before each reference edge, where the pump is idle, and its step over a cycle is the net charge. tools/pump_post.py takes the offset at the PFD pins where that net charge crosses zero as the static phase error, and reads the overlap from up and dn at vdd/2. The first cycle is left out. The ±200 ps cycles give the charge per unit of fb delay, printed as icp_c20_ua and icp_c31_ua. This effective gain is a few percent below the DC current at typical, because the charge held on the follower's input gates is not counted. The points are codes 20 and 31 at 0.3, 0.6 and 0.9 V.

A last run starts with en low at 0.6 V and code 20, keeps ref and fb aligned and raises en at 30 ns. The post script prints the change of vctrl from the last idle instant before en rises to the first idle instant 30 ns later (`enable_change_mv`), and the step across the en edge alone (`enable_step_mv`), which is the change over the edge cycle less the change over the next cycle. The second figure leaves out the charge that the static phase error adds every cycle. One sample takes about 75 s of CPU.

## Results

The figures of every attempt, the present one (attempt 7) included, are in
pump-phase-error-attempts.md. Attempt 7 on the extracted pump (`signoff sim signoff/dubcp.toml
pump --corner C --samples 12 -j 3`) gives a worst sample of 25.6 ps at tt, 34.9 ps at slow (2 of
12 over 30 ps) and 24.6 ps at fast. The overlap with mismatch is 106 to 141 ps at tt, 137 to
186 ps at slow and 84 to 112 ps at fast on the schematic.

The error is most negative at 0.3 V and close to zero or slightly positive at mid-window, and
mismatch moves every point of a sample together. The random part comes from the PFD's driver
chains, whose first stages are still mid-swing when the reset arrives, and the worst sample at
every corner is the same one (sample 7). The overlap still moves with the corner, by a factor of
about 1.65 from fast to slow, because only part of the reset delay is the rppd.
