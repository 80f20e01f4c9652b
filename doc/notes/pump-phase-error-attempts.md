# Pump static phase error, attempts

The limit is 30 ps of static phase error over the control window (0.3 to 0.9 V) at every corner, with 12 mismatch samples and no trim (15 ps as a stretch). Every figure below is the worst point of a sample, read by tools/pump_post.py from the pump bench. The runs were made with

    signoff sim signoff/dubcp.toml pump --corner C --samples 12 -j 3 --out build/signoff/pump_C

for C = tt, slow and fast.

## Attempt 1

This is the first complete version described in pump-design.md. The PFD has TSPC latches with a NOR reset and skewed last driver stages so that each switch pair makes before it breaks. The pump has a 600/3 um source and a 100/4 um sink, 16 um switches, a replica leg of copies and a complementary-input follower (100 uA a half, 5-transistor stages) that holds the dump node at vctrl. With en low the DAC is cut off and vbp and vbn are pulled to the rails.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 53.0 ps | 18.7 ps | 0.3 V (fb early) | 100 to 133 ps | 157 to 166 uA, 234 to 248 uA |
| slow | 62.3 ps | 42.9 ps | 0.9 V, code 31 (27 to 57 ps), one sample at 0.3 V | 155 to 241 ps | 131 to 139 uA, 194 to 204 uA |
| fast | 44.7 ps | 13.0 ps | 0.3 V | 74 to 97 ps | 192 to 203 uA, 287 to 304 uA |

The error is most negative at 0.3 V and rises toward 0.9 V. Mismatch moves it by 6 to 14 ps rms, by the same time for both codes, which points at timing in the PFD and its drivers rather than at the current ratio. The follower is 7 to 27 mV off vctrl at the ends of the window. With an ideal copy of vctrl on the dump node (a scratch run only), the nominal error at slow, code 31, 0.9 V fell from 41 ps to 0.4 ps, and at tt, 0.3 V from -36 ps to -19 ps.

In the closed loop, vctrl dropped by about 40 mV in the 20 to 40 ns after en rose, because the 600/3 um source and 100/4 um sink gates had to recover from the rails, and not at the same rate.

## Attempt 2

Three changes went in together.

The last driver stages in the PFD were made less skewed (the weak device of each, the pull-up on up and upb and the pull-down on dn and dnb, went from 1.5 um to 3 um). The switching instant of a pair is where the slow edge crosses the switch threshold, and that threshold follows the source node of the switch. At 0.3 V the PMOS switches run saturated with their source near 0.69 V, while at 0.9 V it sits near 0.93 V, and the NMOS switches do the reverse. With the slow edges this moved the switching instant by tens of ps across the window. In nominal runs at tt, the error at 0.3 V went from -36 ps to -14 ps with this change alone, and the bench's effective Icp came up from 162 uA to 192 uA at code 20, since less of each pulse was lost in slow edges.

The follower tails went from 100 uA to 300 uA a half, with the loads three times wider. Its offset at the slow corner and code 31 with the pump idle went from 21 mV to 10 mV at 0.3 V and from -27 mV to -18 mV at 0.9 V (DC sweep). About 8 mV of it remains with no load current at all, so more current alone will not remove it. Wider input pairs were tried and dropped, because their gate capacitance adds to C2 and lowered the bench's Icp by 15%.

With en low the bias now keeps running and both currents go to the dump node. The switch outputs meet at a node (out) that a transmission gate joins to vctrl while en is high and to the dump node while en is low. The NMOS and PMOS halves of that gate are the same size so that their gate feedthrough cancels. In a scratch deck (pfd, pump, filter and preset at 0.6 V, ref and fb aligned, en rising at 30 ns) vctrl moved by -0.6 mV (fast), -0.9 mV (tt) and -2.8 mV (slow) over the 32 ns after en rose, against -0.3, -0.4 and -1.6 mV in the same run with en high from the start. The step due to enabling is therefore 0.3 to 1.3 mV, against about 60 mV with the first version.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 33.4 ps | 6.5 ps | 0.3 V, code 31 (mid-window in 7 of 12) | 117 to 144 ps | 174 to 206 uA, 261 to 307 uA |
| slow | 42.9 ps | 16.8 ps | 0.9 V, code 31 (11 of 12) | 175 to 220 ps | 141 to 174 uA, 213 to 262 uA |
| fast | 27.9 ps | 6.8 ps | 0.9 V, code 20 | 84 to 104 ps | 210 to 240 uA, 317 to 358 uA |

Mismatch still moves every point by 8 to 14 ps rms, the same at every control voltage, and the overlap itself varies by 5 to 11 ps rms. Both point at the PFD latches and drivers, which are minimum-size devices. Note that the means over the 12 samples differ from the nominal runs (slow, code 31, 0.9 V: +25 ps mean against +7 ps nominal).

## Attempt 3

Every device in the PFD was made three times wider, last stages included, so that the up and down paths keep their relative delays and the edges into the switches keep their shape. Uniform scaling by two or three left the nominal errors within 2 ps of attempt 2, while scaling only the stages before the last one moved the mid-window error to +25 to +34 ps at tt. The pump is that of attempt 2.

The bench now also has the enable run (code 20, 0.6 V, ref and fb aligned, en rising at 30 ns). The quarter points 0.45 and 0.75 V were tried, for code 20 at all five voltages and code 31 at three: that made 94 s of CPU a sample with the enable run, so they were left out and a sample now takes about 75 s.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 26.7 ps | 4.5 ps | 0.3 V, code 31 (0.3 V or mid-window, code 20, in 10 of 12) | 100 to 125 ps | 179 to 202 uA, 270 to 300 uA |
| slow | 33.7 ps | 11.7 ps | 0.3 V, code 31 (0.9 V, code 31 in 8 of 12) | 141 to 183 ps | 149 to 173 uA, 224 to 260 uA |
| fast | 22.8 ps | 7.5 ps | 0.3 V, code 20 | 73 to 93 ps | 211 to 236 uA, 318 to 352 uA |

Mismatch now moves each point by 6 to 9 ps rms, against 8 to 14 ps in attempt 2. That is less than the factor of 1.7 that tripled widths would give, so part of the random error comes from elsewhere. Only one slow sample is over the limit. At the slow corner code 31 spans from -14 ps (mean at 0.3 V) to +16 ps (mean at 0.9 V), which is the up/down current ratio moving across the window times the overlap of 150 to 170 ps. Code 20 spans half that.

The overlap is shorter than in attempt 2 because the tripled last stages drive the same switch gates faster. It is now inside 120 to 200 ps only at the slow corner.

The enable run gives an edge step (the change of vctrl across the en edge less the change over the next cycle, which takes out the static phase error's charge) of 0.23 to 0.48 mV over all samples and corners. The raw change of vctrl over the 30 ns after en ranges from -9.5 to +12.3 mV, because with mismatch each sample has its own static phase error and ref and fb stay aligned, so 10 to 20 ps of error pumps 20 to 40 fC into C2 over the ten cycles. The post script that printed these two figures was written after this run and was applied to its waveform files.

## Attempt 4

The follower tails went from 300 uA to 500 uA a half, with the loads widened in proportion. In nominal runs this moved the 0.3 V errors by 1.5 to 3 ps toward zero (slow, code 31: -19.1 ps to -16.0 ps; tt, code 20: -13.9 ps to -12.1 ps), and left the other points within 1 ps. Two other changes were tried in nominal runs at the slow corner and dropped. PFD widths five times the first version moved every point by about -20 ps (the edges into the switch gates got too fast for the make-before-break). Output and replica switches of 24 um instead of 16 um moved 0.3 V from -13.5 ps to -22.4 ps at code 20.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 24.4 ps | 4.7 ps | 0.3 V, code 31 (0.3 V or mid-window, code 20, in 10 of 12) | 100 to 124 ps | 180 to 202 uA, 270 to 300 uA |
| slow | 30.6 ps | 10.8 ps | 0.3 V, code 31 (0.9 V, code 31 in 8 of 12) | 142 to 181 ps | 151 to 174 uA, 227 to 262 uA |
| fast | 22.1 ps | 6.4 ps | 0.9 V, code 20 (0.3 V, code 20 in 7 of 12) | 73 to 93 ps | 208 to 232 uA, 312 to 346 uA |

The limit is met at tt and fast. At the slow corner one sample of 12 is over, by 0.6 ps, and it is the same sample that is worst at every corner, with all its points about 20 ps below the mean. The stretch limit of 15 ps is missed at every corner (2, 10 and 3 samples over at tt, slow and fast).

The enable step is 0.21 to 0.41 mV (tt), 0.19 to 0.29 mV (slow) and 0.18 to 0.42 mV (fast) over the samples. The raw change of vctrl over the 30 ns after en is -8.1 to +12.0 mV with mismatch, for the reason given under attempt 3. In nominal runs of the same bench, where the static error at 0.6 V is small, the raw change is -0.84 mV (tt), -2.30 mV (slow) and +0.25 mV (fast). The slow figure is mostly the +3.7 ps static error at that point, which pumps about 0.65 fC a cycle.

DC checks at 0.6 V (nominal devices) give UP and DN of 203 and 200 uA at code 20 and 307 and 304 uA at code 31 at tt. The follower with the pump idle is +6 mV off at 0.3 V and -18 mV at 0.9 V at the slow corner and code 31, and about 10 mV of that stays with no load current.

## Attempt 5

Nothing changed in the PFD or the pump. The bench now takes fb from a tspc_div2 instance instead of a refbuf copy. The divider is clocked at 625 MHz from a 50 ohm source with 50 ps edges, and each fb cycle's rising edge comes from its own clock edge, so the per-cycle offsets are those of the earlier attempts. Its q output is the new PFD-only stage (two stages sized like refbuf, with 20 fF of wire) and its ql output carries the logic's loads: two flop clock pins, modelled as the first two clock inverters of the kit's sg13g2_dfrbp_1, the monitor's div4 and 20 fF of wire. The clock edges lead the intended fb edges by the divider's delay less refbuf's, which each sample reads from a short run of its own (102 to 125 ps at tt, 144 to 181 ps at slow, 74 to 89 ps at fast), so the offsets at the PFD pins stay within 2 ps of 0, ±50 and ±200 ps. How the bench handles the divider's state at the operating point is in div-pump-bench-start.md.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 37.7 ps | 7.0 ps | 0.3 V, code 31 (0.9 V, code 20 in 5 of 12) | 97 to 127 ps | 174 to 203 uA, 262 to 303 uA |
| slow | 40.1 ps | 15.8 ps | 0.3 V, code 31 (the same in 9 of 12) | 136 to 186 ps | 147 to 177 uA, 222 to 266 uA |
| fast | 33.7 ps | 9.1 ps | 0.3 V, code 20 (0.3 or 0.9 V, code 20 in 11 of 12) | 70 to 92 ps | 203 to 233 uA, 307 to 348 uA |

The limit is missed at every corner, each time by sample 7 alone (one sample of 12 over 30 ps at each corner). All six points of that sample sit 16 to 28 ps below the means (at -21 to -40 ps), which is again a random timing offset in the PFD and its drivers that moves every point of a sample alike. The other samples are within 24.9 ps at tt, 28.1 ps at slow and 24.0 ps at fast. The stretch limit of 15 ps is missed by 5 samples at tt, all 12 at slow and 6 at fast. Over the 12 samples each point moves by 9.7 to 12.3 ps rms at tt, 10.0 to 13.1 ps at slow and 7.7 to 10.6 ps at fast, and the means lie between -19 and +6 ps. The enable step is 0.20 to 0.52 mV over all samples and corners.

The figures come from `signoff sim signoff/dubcp.toml pump --corner C --samples 12 -j 3 --out build/divider/pump_C`. The divider and its loads now come ahead of the PFD and the pump in the netlist, so each sample draws other mismatch values for the PFD and the pump than the sample of the same number in attempt 4 (at seed 1 the DAC node vbd moves from 522.0 to 517.1 mV at the operating point). The samples can therefore be compared only as a spread. Nominal runs of the six points (no mismatch) in the old and the new bench isolate the change of feedback path:

| Corner | Change of static phase error, new bench less old | Icp and overlap |
|---|---|---|
| tt | -0.7 to -1.5 ps | within 1 uA and 1 ps |
| slow | -0.1 to -1.1 ps | within 1 uA and 1 ps |
| fast | -0.6 to -1.2 ps | within 1 uA and 1 ps |

The divider's own output stage therefore moves the error by about 1 ps, and the higher worst figures come with the new draw, in which sample 7 is an outlier at every corner. Each point now moves by 8 to 13 ps rms over the samples, against 6 to 9 ps in attempt 4. With 12 samples that difference is near the limit of what another draw can explain, so more samples would be needed to tell the two apart.

Measured against code times unit (10 uA a step at the output at 1.2 V, so 200 uA at code 20 and 310 uA at code 31), the pulsed Icp over the 12 samples is 0.87 to 1.02 (code 20) and 0.85 to 0.98 (code 31) at tt, 0.74 to 0.89 and 0.71 to 0.86 at slow, and 1.02 to 1.16 and 0.99 to 1.12 at fast. R13 asks for it close to code times unit. Note that the unit itself follows vdd and the rppd corner, so at slow and fast part of the ratio is the unit moving and not the pulse shape.

## Attempt 6

The pump is that of attempt 4. In the PFD an rppd resistor (0.5 um by 5.5 um, about 3 kOhm) was put between the NOR output (rst0) and the first reset delay inverter, which went from 1.5/0.9 um to 3/1.8 um so that its gate and the resistor make an RC of about 20 ps. The aim was the plan's overlap of 120 to 200 ps at every corner, with less spread over the corners than a chain of gate delays gives.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 29.5 ps | 14.4 ps | 0.6 V, code 20 (+29.5 ps; 0.3 V, code 20 in 5 of 12) | 129 to 168 ps | 162 to 170 uA, 244 to 258 uA |
| slow | 45.4 ps | 18.8 ps | 0.9 V, code 31 (10 of 12), 6 samples over 30 ps | 159 to 223 ps | 142 to 151 uA, 214 to 225 uA |
| fast | 25.5 ps | 13.6 ps | 0.3 V, code 20 (10 of 12) | 108 to 134 ps | 186 to 197 uA, 282 to 299 uA |

The overlap came out as planned at tt and fast, but the error moves with it. In nominal runs (code 20, 0.6 V) the overlap went from 105, 154 and 77 ps to 141, 181 and 118 ps at tt, slow and fast, and every 0.6 V and 0.9 V point moved up by 10 to 18 ps, while the 0.3 V points moved by -3 to +5 ps. That is 0.3 to 0.7 ps of error for each ps of overlap at mid-window and above, the most at slow, code 31, 0.9 V. In the samples that point averages +29.5 ps at slow, so half the samples are over the limit there, and the change was dropped. The resistor comes before the driver devices in the cell, so this run draws other mismatch values for the drivers than attempt 5, and the lower worst figures at tt and fast (no sample 16 to 28 ps below the mean, as sample 7 was) are partly that draw.

These were tried in nominal runs and dropped:

- The resistor between the first delay inverter and the rst driver's gate (2 to 8 kOhm). The slow RC edge carries on through rst, au and qbu into the drivers, so even 2 kOhm gave 160, 216 and 127 ps of overlap at tt, slow and fast (code 20, 0.6 V), and 4 kOhm 203, 267 and 162 ps.
- The resistor before the first inverter at 5 and 6 kOhm, which gave 241 and 250 ps at slow.

With the resistor before the first inverter, two inverters restore the edge, and au and qbu switch as fast as before (au falling to qbu rising 41 ps at tt, as in release 0.2).

## Attempt 7

As attempt 6, with the resistor at 2 kOhm (0.5 um by 3.58 um) and listed last in the cell, so that every other device of the deck draws the same mismatch values as in attempt 5 and the samples compare one for one. This is now `circuits/pfd.spice`.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 29.2 ps | 12.0 ps | 0.3 V, code 20 (0.6 V, code 20 in 3 of 12) | 106 to 141 ps | 169 to 192 uA, 256 to 284 uA |
| slow | 35.3 ps | 14.3 ps | 0.3 V, code 31 (0.9 V, code 31 in 3 of 12), 2 samples over 30 ps | 137 to 186 ps | 146 to 172 uA, 220 to 260 uA |
| fast | 28.1 ps | 10.8 ps | 0.3 V, code 20 (0.6 V, code 20 in 2 of 12) | 84 to 112 ps | 196 to 211 uA, 298 to 317 uA |

The worst sample fell at every corner (37.7 to 29.2 ps at tt, 40.1 to 35.3 ps at slow, 33.7 to 28.1 ps at fast), so the limit is now met at tt and fast. At slow two samples are over, sample 7 at -35.3 ps (0.3 V, code 31) and sample 10 at +33.2 ps (0.9 V, code 31). The stretch limit of 15 ps is missed by 7, 10 and 9 samples. The enable step is 0.19 to 0.38 mV.

In nominal runs the overlap (code 20, 0.6 V) is 119, 158 and 96 ps against 105, 154 and 77 ps, so it grew most where it was shortest, and the ratio of slow to fast fell from 2.0 to 1.65. The nominal errors span -13.7 to +7.5 ps at tt, -15.6 to +15.0 ps at slow and -16.1 to +5.5 ps at fast, against -13.1 to -0.7, -16.8 to +10.4 and -14.8 to -1.7 ps. Each point now moves by 8.1 to 10.0 ps rms over the samples at tt, 9.6 to 12.2 ps at slow and 6.6 to 7.4 ps at fast, against 9.7 to 12.3, 10.0 to 13.1 and 7.7 to 10.6 ps in attempt 5 with the same draw. Sample 7 gained the most (-37.7 to -29.2 ps at tt). A longer reset loop gives the first driver stages more time before the reset arrives, and that is where the random part comes from (next section). Overlap of 120 to 200 ps is still not met at fast (84 to 112 ps), and a longer one costs error at slow.

The sample figures of attempts 6 and 7 come from `signoff sim CONFIG pump --corner C --samples 12 -j 3` on the schematic at tt, slow and fast, and the nominal ones from the same command with `--samples 0`. CONFIG was a copy of signoff/dubcp.toml whose cells differ from the tree only in pfd.spice, and for attempt 7 that cell has the same devices in the same order as the one now in circuits/pfd.spice. The edge times and threshold shifts come from short runs of the pump bench's deck (code 20, 0.6 V, the aligned cycle) with the PFD cell swapped, and the threshold shifts were applied with `alter` on the device's delvto.

With attempt 7's cell the PFD's largest LV MOS voltage in the whole-deck stress run (tools/stress.py, the setup of pfd-stress-attempts.md) is 1.475 V at tt, 1.390 V at slow and 1.542 V at fast, against 1.483, 1.398 and 1.543 V for the release 0.2 cell in the same setup. The worst device is still mpr2 across the floating nr1 node, so pfd_stress stays open.

The configuration now takes the pump from its extracted layout. With attempt 7's PFD and the extracted pump, `signoff sim signoff/dubcp.toml pump --corner C --samples 12 -j 3` gives a worst sample of 25.6 ps at tt (0.3 V, code 20, sample 7), 34.9 ps at slow (0.3 V, code 31, sample 7, two samples over 30 ps) and 24.6 ps at fast (sample 7), with about the same overlap as on the schematic (107 to 139 ps at tt, 141 to 186 ps at slow). The enable step is -0.62 to -0.44 mV at tt and -0.86 to -0.65 mV at slow there, negative where the schematic gives +0.2 to +0.4 mV.

## Where the random part comes from

The pump bench's PFD was run alone at tt (code 20, 0.6 V, ref and fb aligned) with the 12 mismatch draws of attempt 5, reading every edge at vdd/2. The latch nodes qbu and qbd fall within 1.8 ± 0.5 ps of each other and are restored within 1.3 ± 1.0 ps, but the width of UP less that of DN is 44.6 ± 17.1 ps. So nearly all of the random part is in the driver chains, not the latches. Moving one device's threshold by 10 mV changes that width difference by:

| Device | Stage | Change |
|---|---|---|
| mpd5 | d1 pull-up | +7.1 ps |
| mnd6 | d2 pull-down | +8.1 ps |
| mpu1 | u1 pull-up | -4.3 ps |
| mnu2 | u2 pull-down | -3.3 ps |
| any other | | 2.3 ps or less |

These are the first two stages of the rising path. The 3 um pull-up of the first stage drives 27 um (up) or 36 um (down) of gate, the second stage and, through the pass gate, the last stage of the complementary path. So u1 and d1 are still rising when the reset restores qbu and qbd, about 240 ps after the reference edge at tt. The output pulses are therefore runts of the latch pulse, and their width depends on how far each chain got. Sample 7, the outlier of attempt 5, has the largest width difference (79.8 ps) and samples 2 and 10, the most positive ones, the smallest (8.8 and 21.3 ps). Over the same draws the 2 kOhm reset resistor of attempt 7 takes the spread to 15.0 ps rms and the width difference of sample 7 from 79.8 to 67.8 ps, while the other samples move by 3 to 4 ps.

Drivers that finish their swing take the spread down much further, but they move the pump's balance. With the first stage at 9/4.5 um the width difference is -12.8 ± 3.9 ps, and with the NOR also driving rst directly (to keep the loop short) -6.2 ± 3.4 ps. In nominal pump runs of that second version, the errors at tt are -9.2, +33.3 and +30.9 ps (code 20 at 0.3, 0.6 and 0.9 V), at slow up to +71 ps, and the bench's Icp drops from 192 to 137 uA. The spo gate is low for 168 ps and dn high for 149 ps at tt, against 181 and 103 ps with the release 0.2 drivers, and the pump had been balanced on those old widths. Weakening the u1 pull-down to 2.2 um brings 0.6 V and 0.9 V back to -5 and -10 ps but leaves 0.3 V at -44 ps, so the 0.3 V points answer to the gate edges differently from the others. Drivers of this kind will need the pump's switching recentred with them.

## Dump node follower, DC checks

The follower was checked in DC operating points of a copy of the pump and the preset (schematic), with vctrl held by a source, code 31 at the slow corner (1.14 V, 125 C), both switch pairs on vctrl (no load current) or both currents in the dump node (idle). The table gives v(dump) - v(vctrl) in mV.

| Version | 0.3 V | 0.45 V | 0.6 V | 0.75 V | 0.9 V |
|---|---|---|---|---|---|
| release 0.2, no load current | -4.8 | -12.6 | -12.2 | -7.2 | -9.5 |
| release 0.2, idle | +6.1 | -9.1 | -11.7 | -8.8 | -18.3 |
| nmos half alone, no load current | +14.4 | +10.4 | +5.3 | -0.9 | -9.2 |
| pmos half alone, no load current | -13.2 | -33.4 | -45.0 | -46.2 | -73.5 |
| loads at 2 um | -0.9 | -7.2 | -8.5 | -6.8 | -10.9 |
| loads a quarter as wide | +5.0 | -3.8 | -8.2 | -9.2 | -16.6 |
| pairs at 1 um | -1.0 | -8.2 | -10.2 | -7.6 | -10.2 |
| tails at twice the current | -3.6 | -12.3 | -11.3 | -7.0 | -11.9 |
| pairs four times as wide | +1.3 | -5.1 | -8.6 | -8.3 | -9.5 |
| pairs at 0.5 um | +1.3 | -4.6 | -8.1 | -7.8 | -11.6 |
| pairs four times as wide, loads a quarter | +6.6 | +0.3 | -5.3 | -9.9 | -22.0 |

No size change takes the offset below about 5 mV at mid-window without making an end of the window worse. Neither tail is a current source over most of the window at this corner. The nmos pair's common source sits at 0.04, 0.09, 0.17, 0.26 and 0.36 V for vctrl of 0.3 to 0.9 V, and the pmos pair's common source within 0.14, 0.08, 0.04, 0.01 and 0.001 V of vdd, so both halves run starved and their currents follow vctrl. The pmos half alone is 45 mV low at 0.6 V, the nmos half alone 5 mV high, and the sum settles between them by their transconductances. The offset therefore comes from the half that is running out of headroom, as pump-follower-offset.md suspected, and a fix needs a change of topology, for example tails with their own bias and a lower saturation voltage, or a way to cut each half off where its tail leaves saturation. Neither was drawn or run here.

## What is left

The limit is met at tt and fast and missed at slow by two samples of 12 (attempt 7, sample 7 at -35.3 ps and sample 10 at +33.2 ps). The random part is still the largest term, 8 to 12 ps rms a point, and it comes from the race in the first two driver stages. Drivers that finish their swing before the reset take the spread of the UP and DN widths from 15 to 17 ps rms down to 3 to 4 ps, but the pump has to be recentred on their edges at all six points, so the pump's switches and the PFD's last stages need to be tuned together. The systematic part left is -12 to -18 ps (means) at 0.3 V at every corner and the tilt of code 31 at slow, where 0.9 V averages +11 ps. The follower's offset needs a change of topology (see the DC checks above). A longer overlap, which the plan asks for at fast, costs 0.3 to 0.7 ps of error for each ps at 0.6 V and 0.9 V.

## Overlap and the upper end of the window

The PFD versions tried for device stress (pfd-stress-attempts.md) show how much the error depends on the overlap. In nominal pump bench runs with a slower reset loop, the overlap at tt grew from 105 to 115 ps to 240 to 265 ps, and every point at 0.6 V and 0.9 V moved from between -10 and -1 ps to between +31 and +42 ps. At those points the pulsed up current also reads 2 to 18% below the down current, but the shift is not simply overlap times that difference, and its cause is not yet separated. A longer overlap, as the plan's 120 to 200 ps asks for at tt and fast, should therefore not be taken without a nominal run of the six points. Attempts 6 and 7 measured this with mismatch samples, with the result given under attempt 6.

## The charge count

Every figure above was read with the charge counted as C1 v(vc1) plus the filter's C2 plate times v(vctrl), which leaves the pump's own output and the preset's switches out of the node (1.0 to 1.5 pF). After each pulse R moves charge from vctrl to C1, and only part of it was counted, so the zero-charge offset also carried the state that the earlier cycles of the run left behind. The bench now counts the whole node (`doc/notes/vctrl-node-load.md`). With the filter sized for that node (C1 65 pF, C2 plate 2.0 pF) and attempt 7's PFD unchanged, the worst of 12 samples at codes 13 and 17 reads 26.73 ps at tt, 28.32 ps at slow and 26.25 ps at fast (`signoff sim signoff/dubcp.toml pump --corner C`, extracted pump), inside 30 ps at every corner but not inside the 15 ps stretch limit. The random part from the driver chains and the follower's offset are unchanged, so the margin at slow is 1.7 ps.
