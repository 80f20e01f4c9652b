# Feedback divider, reference path and bias

The feedback path takes the 10 GHz oscillator down to the 312.5 MHz feedback clock in five divide-by-2 stages. Four HBT CML stages (cml_div2) run from vcc, a converter (cml2cmos) turns the last CML output into a 1.2 V clock, and one CMOS stage (tspc_div2) makes fb. On the reference side, refbuf squares up the 50 ohm reference for the PFD and div4 makes the logic clock at a quarter of the reference. The bias cell sets vb, which every HBT tail in the chip hangs from.

## CML divide-by-2

Each cml_div2 is a master-slave pair of CML latches. Every latch has a clocked pair at the bottom, a data pair and a cross-coupled pair above it, and rppd loads sized for 0.3 V single-ended swing. The master takes its data from the inverted slave output, so the slave outputs toggle once per clock period.

The clock inputs are AC coupled (200 fF a side) onto a bias at 0.78 vcc, about 0.55 V below the data levels. This is the level shift between one stage's outputs and the next stage's clock pair. An emitter follower would shift by a full Vbe, which leaves the tail about 0.1 V at typical and saturates it at the fast corner. With the AC coupling the clock pair and the tail keep 0.43 V or more at the operating point of every corner, and no follower sits under vcc. The bias resistor of each side scales inversely with the latch current (6.7 kohm in the 3 mA stage, 20 kohm in the 1 mA stage), which holds the clock pair's base-current drop near 35 mV at the slow corner and still gives the slowest clock (1.25 GHz into the fourth stage) a 4 ns coupling time constant.

Each latch tail is an npn13G2 with its base on vb and 0.5 V across an rppd emitter resistor, at the bias reference's density of 200 uA an emitter. The emitter count is rounded, and the resistor width follows the current, so itail alone sets the stage.

| Instance | itail | Latch tail | Load | Tail | Power at typical |
|---|---|---|---|---|---|
| fbdiv1 (10 GHz in) | 3 mA | 1.5 mA | 200 ohm | Nx=8 | 7.65 mW |
| fbdiv2 | 2 mA | 1.0 mA | 300 ohm | Nx=5 | 5.13 mW |
| fbdiv3 | 1.5 mA | 0.75 mA | 400 ohm | Nx=4 | 3.89 mW |
| fbdiv4 | 1 mA | 0.5 mA | 600 ohm | Nx=3 | 2.66 mW |

Each stage also draws 50 uA through its clock-bias divider, which puts the stages 2 to 6% over their power budget (7.5, 5, 3.8 and 2.5 mW). The dividers need no .ic: in every run they leave their symmetric operating point within the first input cycles.

## Converter, divide-by-2 and divide-by-4

cml2cmos couples the last CML outputs (150 fF a side) onto the trip point of two 0.5/1 um inverters. A replica inverter with its input tied to its output sets that level through 40 kohm, so it follows process, supply and temperature. A second inverter pair with a weak cross-coupled pair keeps the two sides complementary, and the output is taken from the inn side so that out follows inp. vb and vcc are not used.

tspc_div2 and div4 keep their names but use static transmission-gate flip-flops, because the TSPC version broke the 1.32 V device limit (see the TSPC overshoot note). Every node that sees a fast edge is sized for a fan-out near four, which holds the edge overshoot to about 40 mV at the fast corner.

tspc_div2 has three outputs. q drives the PFD's fb input alone, through two stages sized like refbuf (0.5/1 um, then 2/4 um) and with the same 20 fF of wire, so fb reaches the PFD with the reference's edge. ql feeds the logic's calibration counters and the monitor's div4 (fb_logic at the top level) through its own two stages of the same size, so that load never shows in fb's edge. qb is a minimum inverter with only its wire. The three TSPC stages drawn for this release are in div-tspc-attempts.md.

| Output | Stages | Load | Use |
|---|---|---|---|
| q | 0.5/1 um, 2/4 um | PFD fb input, 20 fF wire inside the cell | fb |
| ql | 0.5/1 um, 2/4 um | two flop clock pins, a div4 input, 20 fF wire | fb_logic |
| qb | 0.15/0.3 um | 3 fF wire | spare |

## Reference buffer and bias

refbuf is two inverters (0.5/1 um, then 2/4 um) that drive the PFD's ref input, div4 and 20 fF of wire.

bias sets vb to one Vbe at 200 uA an emitter plus 0.5 V across 2.5 kohm/Nx. The reference is three such units (600 uA, 1.53 mW at typical) fed from vcc through rppd, so the base current of about 20 mA of tails costs only a few percent, and 0.5 pF holds vb against the tails' switching. The voltage across the emitter resistor rises with vcc and falls with Vbe, and the two nearly cancel at the slow and fast corners, so the tail currents mainly follow the rppd sheet resistance and its temperature coefficient: the 3 mA stage draws 2.6 mA at slow and 3.6 mA at fast. vb is 1.32 V at typical, as in the first version of the cell, and the tails of other blocks see the same density.

## Verification

The div bench (`signoff sim signoff/dubcp.toml div --corner CORNER`) runs the four stages, the converter and the divide-by-2 with the bias cell from a 50 ohm differential sine AC coupled onto vcc - 0.2 V (0.35 V single-ended), with fb loaded by two 1/2 um gates and 10 fF. It checks fb against the input over 32 at 9.4, 10.9 and 10 GHz. In the same deck refbuf is driven from a 50 ohm source with 50 ps edges at 312.5 MHz, loaded by two PFD-like gates and div4, and clk_dig must run at 78.125 MHz. Every HBT's largest Vce and the largest voltage across any two terminals of every MOS in the four CMOS cells are taken over all three runs. A measure that fails, or a frequency off by more than 0.1%, ends the run with an error. The runs take 100 to 135 s of CPU a corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| fb at 9.4 / 10.9 / 10 GHz (MHz) | 293.80 / 340.68 / 312.55 | 293.65 / 340.57 / 312.40 | 293.71 / 340.66 / 312.54 |
| clk_dig (MHz) | 78.125 | 78.125 | 78.125 |
| power_div_mw | 19.32 | 15.68 | 23.80 |
| power_conv_mw | 0.05 | 0.04 | 0.08 |
| power_bias_mw | 1.53 | 1.28 | 1.86 |
| power_cmos_mw | 0.08 | 0.08 | 0.09 |
| vb_v | 1.324 | 1.213 | 1.407 |
| vce_max_v | 0.96 | 0.91 | 1.00 |
| vce_min_v (tails and clock pairs) | 0.28 | 0.33 | 0.27 |
| mos_max_v | 1.26 | 1.19 | 1.31 |
| delay_cml_ps (input to fbdiv4 output) | 54 | 73 | 40 |
| delay_conv_ps | 188 | 273 | 126 |
| delay_tspc_ps (to the rising fb edge) | 254 | 387 | 175 |
| delay_fb_ps (input to rising fb) | 496 | 733 | 340 |
| delay_ref_ps | 128 | 185 | 93 |
| delay_clk_dig_ps | 489 | 746 | 336 |

The fb figures differ from the exact 293.75, 340.625 and 312.5 MHz by the interpolation of two periods, at most 0.04%. The lowest Vce is reached for a moment at the clock peaks, when the clock pair's emitters rise; at the operating point every tail and clock pair keeps 0.43 V or more.

## Input range

Sweeps of the same deck outside signoff, one input frequency a run with the bench's 0.35 V single-ended sine, show the working range of the whole chain (fb at exactly the input over 32):

| Corner | Lowest that divides | Highest that divides |
|---|---|---|
| tt | 2 GHz (1.5 GHz fails) | 60 GHz, the highest tried |
| slow | 2 GHz (1.5 GHz fails) | 50 GHz (55 GHz fails) |
| fast | 1.5 GHz (1 GHz fails) | 60 GHz, the highest tried |

The low end is set by the 4 ns coupling of the later stages and by the slow crossings of a sine, far below the 9.4 GHz band edge. At the slow corner the chain still divides 9.4 and 10.9 GHz with 0.2 V single-ended, but not 9.4 GHz with 0.1 V, where the first stage falls into its own oscillation.

## Start-up

The coupling capacitors carry any fast supply step onto the converter's inverter gates. In a run where vcc and vdd ramp from zero in 2 ns, the gates reached 1.9 V and fb had not settled 24 ns later at the slow corner. With a 100 ns ramp at the fast corner the gates stayed below 0.92 V and fb ran at the input over 32 (within 0.15%) from 5 ns after the end of the ramp. The supplies must therefore ramp in 100 ns or slower.
