# Oscillator tuning linearity

The varactor is two slices of sg13_lv_nmos (rfmode=1) whose gates sit on fixed taps and whose source-drain nodes are AC-coupled to the tank and held at vctrl through a resistor. Raising vctrl lowers each slice's gate-to-channel voltage, depletes the channel and raises the frequency. The high slice (36 um a side, gate at 0.98 vdd) turns off around 0.7 V and the low slice (53 um, gate at 0.67 vdd) around 0.45 V. Each slice's coupling capacitor is large against its channel, so much of the tank swing reaches the source-drain and spreads the step over about 0.4 V of vctrl. The two spread steps add up to a nearly straight line over the window.

| Slice | Width a side | Gate tap | Coupling | Source-drain feed |
|---|---|---|---|---|
| high | 36 x 1 um, l = 0.2 um | vgt, 0.98 vdd (1.18 V at tt) | 158 fF | 950 ohm |
| low | 53 x 1 um, l = 0.2 um | vgl, 0.67 vdd (0.81 V at tt) | 99 fF | 1.5 kOhm |

## What failed

The loop's bandwidth and phase margin follow the local gain at the lock point, but the gain trim counts at 0.3 and 0.9 V and sees only the average. The plan allows the local gain to differ from the average by about 10%. The previous varactor had its source and drain on vctrl and its gate AC-coupled from the tank and biased one replica threshold above a 0.53 V tap. Its C-V step, about 0.2 V wide, sat in the middle of the window. The loop bench's control sweep of the whole transistor deck (band 8 at tt, nine points) read 60 MHz/V at both ends and about 850 MHz/V near 0.55 to 0.65 V, against a 330 MHz/V average.

Spreading gate biases across the window, the customary fix, does not work with the gate on the tank. The step's upper edge is where the gate's peak voltage just reaches threshold above vctrl, and that peak is already at 1.29 V from gate to bulk at the fast corner. By our estimate a slice that turns off near 0.85 V would need about 1.45 V on its gate. Scratch sweeps with three and four gate-fed slices, their taps 0.08 to 0.13 V apart, confirmed it. Every version fell below 130 MHz/V above 0.75 V.

Moving the tank to the source-drain side removes the limit. The gate then carries only DC, so a tap at vdd is safe at every corner (1.26 V to bulk at fast), and the swing on the source-drain now pushes the step's upper edge higher instead of using up gate headroom. The sign is unchanged, because a higher vctrl still means less channel. A junction varactor (an off device's source-drain diffusion on vctrl) was also tried as a way to lift the top of the window, but 100 to 300 um2 of junction a side added only 30 to 50 MHz/V at 0.85 V while pulling the band down by 340 to 700 MHz.

We sized the two slices by sweeping single slices at several tap voltages and fitting their sum to a flat gain, then confirmed the sum on the full band-8 sweep.

## Results

Band 8 sweeps on a scratch deck with the vco, coil, vcobuf loading a cml_div2 (itail=3m), outbuf with 60 fF a side and the bias cell. vctrl steps through 50 ohm in 13 points, 4 ns a point with 1.5 ns of settling, 2 ps steps and trap integration. Local gain is the frequency difference over each 0.05 V step.

| vctrl (V) | before, tt (GHz) | after, tt (GHz) | after, slow (GHz) | after, fast (GHz) |
|---|---|---|---|---|
| 0.30 | 9.9068 | 9.9281 | 9.4910 | 10.4047 |
| 0.35 | 9.9104 | 9.9433 | 9.5080 | 10.4140 |
| 0.40 | 9.9162 | 9.9620 | 9.5268 | 10.4291 |
| 0.45 | 9.9262 | 9.9806 | 9.5442 | 10.4472 |
| 0.50 | 9.9453 | 9.9975 | 9.5592 | 10.4653 |
| 0.55 | 9.9827 | 10.0126 | 9.5737 | 10.4822 |
| 0.60 | 10.0301 | 10.0285 | 9.5906 | 10.4982 |
| 0.65 | 10.0675 | 10.0472 | 9.6103 | 10.5151 |
| 0.70 | 10.0891 | 10.0673 | 9.6297 | 10.5337 |
| 0.75 | 10.0981 | 10.0869 | 9.6467 | 10.5536 |
| 0.80 | 10.1015 | 10.1048 | 9.6592 | 10.5728 |
| 0.85 | 10.1035 | 10.1194 | 9.6671 | 10.5908 |
| 0.90 | 10.1051 | 10.1300 | 9.6711 | 10.6071 |
| average, 0.3 to 0.9 V (MHz/V) | 330 | 337 | 300 | 338 |
| local gain, 0.35 to 0.85 V (MHz/V) | 40 to 947 | 292 to 402 | 158 to 394 | 303 to 397 |
| against the average | -88% to +187% | -13% to +20% | -47% to +31% | -10% to +18% |

The osc bench now also stops band 8 at 0.45 and 0.75 V and prints the gain of each 0.15 V step against the band's average (`kvco_local_min`, `kvco_local_max` and `kvco_spread`, the largest deviation). The runs behind osc-design.md and osc-temperature-drift.md gave these figures.

| Run | 0.3 to 0.45 V | 0.45 to 0.6 V | 0.6 to 0.75 V | 0.75 to 0.9 V | kvco_spread |
|---|---|---|---|---|---|
| tt, 27 C | 1.008 | 0.918 | 1.192 | 0.882 | 0.19 |
| tt, -40 C | 1.039 | 0.906 | 1.271 | 0.785 | 0.27 |
| tt, 125 C | 0.853 | 1.017 | 1.107 | 1.023 | 0.15 |
| slow | 1.136 | 1.017 | 1.280 | 0.567 | 0.43 |
| fast | 0.846 | 0.956 | 1.108 | 1.089 | 0.15 |

The band rows are met at every corner (overlap 0.69 to 0.84 steps), and no LV MOS goes over 1.28 V.

## What is still open

The target was a local gain within 25% of the average from 0.35 to 0.85 V, and the 10% of the plan's budget is not reached at any corner. At tt and fast the gain stays within -13% to +20%. At the slow corner the top of the window falls to 0.53 of the average at 0.8 to 0.85 V, because the high slice's tap follows vdd (1.14 V) down. A tap taken from vcc instead would be held to about 1.23 V at tt by the 1.32 V rule at fast, which buys little. A Vth-tracking tap would move the steps with process but cannot lift the high tap above vdd. At -40 C the 0.6 to 0.75 V step reads 1.27 of the average, just outside 25%.

Two margins got smaller. The fixed gate taps do not follow the threshold, so the ends of the window now drift as much as the middle (58 to 75 MHz from -40 to 125 C against about 40 MHz before), and the range where a lock survives the full temperature swing shrank from 0.43 to 0.72 V to 0.52 to 0.69 V (osc-temperature-drift.md). The outbuf follower now reaches 1.588 V collector-emitter at the fast corner (1.567 V before), 12 mV under the limit.

## Eight slices and two followers

The two-slice varactor has been replaced by eight slices whose steps sit 0.1 to 0.17 V apart from
about 0.1 to 1.1 V of vctrl, so the window lies well inside the flat part of their sum and a shift
of up to 0.06 V at a corner does not reach its ends. Slices 1 to 5 are fed from vctrl, with their
gates on five taps of a 600 uA vdd ladder (0.40 to 0.94 of vdd). The upper three steps have to sit
higher than any gate under 1.32 V allows, so slices 6 to 8 are fed from two source followers of
vctrl made of the same 1 um fingers. A follower-fed slice steps where vctrl is a follower
threshold above its gate tap, and since both thresholds move together over process and temperature,
those steps stay where they are at every corner (0.78 to 0.80 V for a 0.8 V gate, against 0.67 to
0.75 V for a slice fed from vctrl). The follower under slices 7 and 8 stops at 0.2 V, so their
gates see at most 1.21 V to the source-drain at the fast corner.

| Slice | Fed from | Gate tap | Fingers a side | Coupling | Feed |
|---|---|---|---|---|---|
| 1 | vctrl | vg1, 0.40 vdd | 37 | 70 fF | 2.1 kOhm |
| 2 | vctrl | vg2, 0.50 vdd | 36 | 67 fF | 2.2 kOhm |
| 3 | vctrl | vg3, 0.66 vdd | 29 | 55 fF | 2.7 kOhm |
| 4 | vctrl | vg4, 0.80 vdd | 25 | 48 fF | 3.1 kOhm |
| 5 | vctrl | vg5, 0.94 vdd | 14 | 26 fF | 5.6 kOhm |
| 6 | vsa | vg3 | 16 | 70 fF | 2.1 kOhm |
| 7 | vsb, at least 0.2 V | vg4 | 17 | 73 fF | 2.0 kOhm |
| 8 | vsb, at least 0.2 V | vg5 | 16 | 72 fF | 2.1 kOhm |

Fingers are 1 um wide at l = 0.2 um. The fixed capacitance across the tank went from 330 to
277 fF to hold the bands where they were. The attempts and their figures are in
osc-varactor-gain-attempts.md.
