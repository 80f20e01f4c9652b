# Oscillator, coil and buffers

The oscillator is an npn13G2 cross-coupled pair (Nx=4 each) on a 450 pH differential coil. The centre tap is fed from vcc through 70 ohm, which drops about 0.3 V, and a 4.5 mA tail (Nx=10 with 108 ohm, base on vb) sets the current. The bases are driven straight from the opposite collectors, so the pair's collector-emitter voltage stays near one Vbe and the swing limits itself at about 0.25 V a side. The tank carries a fixed 330 fF across it, a 4-bit binary bank and an inversion-mode varactor.

## Tuning

Each bank bit is a pair of cap_cmim coupling capacitors with a series sg13_lv_nmos switch between them and two 1 um shunts to ground. When the bit is on, the shunts pull both drains to 0 V so that the series switch gets the full vdd of gate drive. When it is off, resistors hold the drains at vdd/2, and with the tank swing on top no terminal pair goes over 1.32 V. The LSB is 25.7 fF a side with a 10.3 um switch, and the higher bits scale by two.

A set bit adds capacitance, so the frequency falls as the band code rises. Band 0 is the fastest and band 15 the slowest, and the preset band 8 sits near 10.0 GHz at tt. The frequency rises with vctrl in every band.

The varactor is two slices of sg13_lv_nmos (rfmode=1). Each slice's gate sits on a fixed tap of a vdd ladder (0.98 vdd for the high slice, 0.67 vdd for the low one), and its source-drain node is AC-coupled to the tank and held at vctrl through a resistor. Raising vctrl depletes the channel, so the frequency rises. The high slice turns off around 0.7 V and the low slice around 0.45 V, and the tank swing on the source-drain spreads each step over about 0.4 V, so the sum is close to a straight line. No gate carries the tank swing, so no gate sees more than vdd to bulk. Band 8 at tt tunes at 292 to 402 MHz/V over every 0.05 V step from 0.35 to 0.85 V, against an average of 337 MHz/V (see osc-tuning-linearity.md).

## Buffers

vcobuf and outbuf share one topology: emitter followers on the tank, each with a collector resistor that takes 0.3 V off its collector-emitter voltage and a 0.2 V level shift above its sink, then AC coupling into a CML pair whose bases sit at 0.84 vcc. The AC coupling lets the CML tail keep 0.6 V while the pair stays under 1.6 V. vcobuf runs its CML stage at 1.1 mA into 340 ohm and drives the first cml_div2 (itail=3m). outbuf runs 4 mA into 106 ohm and drives 60 fF a side.

| Cell | Ports |
|---|---|
| vco | tankp tankn ct vctrl band3 band2 band1 band0 vb vcc vdd vss |
| coil | tankp tankn ct vss |
| vcobuf | inp inn outp outn vb vcc vss |
| outbuf | inp inn outp outn vb vcc vss |

The coil is a pi model: 225 pH and 1.41 ohm a half (Q = 10 at 10 GHz), 25 fF from each end and 10 fF from the centre tap to substrate.

## Results

Schematic osc bench (`signoff sim signoff/dubcp.toml osc --corner ...`, run folders build/signoff/osc_tt, osc_slow and osc_fast), every band at 0.3, 0.6 and 0.9 V and band 8 also at 0.45 and 0.75 V, with the bias cell, the first cml_div2 on vcobuf and 60 fF a side on outbuf.

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 9.368 | 8.944 | 9.836 |
| f_high_ghz | 11.007 | 10.532 | 11.447 |
| overlap_steps | 0.84 | 0.69 | 0.74 |
| kvco, band 15 to band 0 (MHz/V) | 277 to 413 | 243 to 378 | 286 to 361 |
| kvco_local_min, kvco_local_max (band 8, 0.15 V steps) | 0.88, 1.19 | 0.57, 1.28 | 0.85, 1.11 |
| kvco_spread | 0.19 | 0.43 | 0.15 |
| step_min_mhz, step_max_mhz | 73.8, 125.0 | 72.0, 123.7 | 74.5, 119.3 |
| settle_drift_mhz | 1.62 | 1.67 | 1.70 |
| vce_max_v | 1.483 | 1.373 | 1.588 |
| mos_max_v | 1.213 | 1.154 | 1.273 |
| power_vco_mw | 10.68 | 8.51 | 13.19 |
| power_vcobuf_mw | 4.38 | 3.54 | 5.35 |
| power_outbuf_mw | 12.08 | 9.60 | 14.94 |

The tuning curves at tt are plotted in doc/plots/tuning_tt.png (`python3 tools/plot_tuning.py RUN/osc_tuning.txt`).

The band step follows the cube of frequency for a fixed capacitance step, so a binary bank that spans 1.18 to 1 gives steps that differ by 1.6 to 1. The steps at the slow end of the range come out at 73 to 76 MHz, a little under 80 MHz, and those at the fast end at 126 to 131 MHz.

The corner spread is about 5% each way, mostly from the cap_cmim corner. The fast corner's lowest band (9.84 GHz) and the slow corner's highest (10.53 GHz) leave 64 and 132 MHz of margin on the 9.9 to 10.4 GHz range. The fast corner also holds the smallest device margins, 12 mV on an outbuf follower's collector-emitter voltage (1.588 V) and 47 mV on a bank switch (1.273 V). The high varactor slice sees 1.25 V from gate to bulk and 1.20 V from source-drain to bulk there.
