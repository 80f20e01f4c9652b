# Oscillator, coil and buffers

The oscillator is an npn13G2 cross-coupled pair (Nx=4 each) on a 450 pH differential coil. The centre tap is fed from vcc through 70 ohm, which drops about 0.3 V, and a 4.5 mA tail (Nx=10 with 108 ohm, base on vb) sets the current. The bases are driven straight from the opposite collectors, so the pair's collector-emitter voltage stays near one Vbe and the swing limits itself at about 0.25 V a side. The tank carries a fixed 277 fF across it, a 4-bit binary bank and an inversion-mode varactor.

## Tuning

Each bank bit is a pair of cap_cmim coupling capacitors with a series sg13_lv_nmos switch between them and two 1 um shunts to ground. When the bit is on, the shunts pull both drains to 0 V so that the series switch gets the full vdd of gate drive. When it is off, resistors pull the drains toward vdd/2 from a shared divider, which sags as other bits turn on (0.6 V at code 0, 0.08 V at code 14 at tt, see bank-drain-bias.md), and with the tank swing on top no terminal pair goes over 1.32 V. The LSB is 25.7 fF a side with a 10.3 um switch, and the higher bits scale by two.

A set bit adds capacitance, so the frequency falls as the band code rises. Band 0 is the fastest and band 15 the slowest, and the preset band 8 sits near 10.0 GHz at tt. The frequency rises with vctrl in every band.

The varactor is eight slices of sg13_lv_nmos (rfmode=1). Each slice's gate sits on a tap of a vdd ladder (0.40 to 0.94 of vdd), and its source-drain node is AC-coupled to the tank and fed through a resistor. Raising the source-drain level depletes the channel, so the frequency rises with vctrl. Slices 1 to 5 are fed from vctrl. Slices 6 to 8 are fed from two source followers of vctrl, which put their steps a threshold above their gate taps, higher than any gate under 1.32 V could reach directly. The steps sit 0.1 to 0.17 V apart from about 0.1 to 1.1 V, and the tank swing spreads each one over about 0.3 V, so their sum is flat over the window. Bands 0, 8 and 15 tune within 0.93 to 1.08 of their own 0.3 to 0.9 V average over every 0.05 V step from 0.4 to 0.8 V at all three corners (see osc-tuning-linearity.md and osc-varactor-gain-attempts.md).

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

Schematic osc bench (`signoff sim signoff/dubcp.toml osc --corner ...`, run folders build/varactor/n25_tt, n25_slow and n25_fast), every band at 0.3, 0.6 and 0.9 V and bands 0, 8 and 15 also every 0.05 V from 0.4 to 0.8 V, with the bias cell, the first cml_div2 on vcobuf and 60 fF a side on outbuf.

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 9.352 | 8.957 | 9.784 |
| f_high_ghz | 10.980 | 10.563 | 11.416 |
| overlap_steps | 0.77 | 0.71 | 0.85 |
| kvco, band 15 to band 0 (MHz/V) | 259 to 408 | 249 to 397 | 271 to 419 |
| kvco, band 8 (MHz/V) | 310 | 299 | 323 |
| kvco_local_min, kvco_local_max (bands 0, 8 and 15, 0.05 V steps) | 0.975, 1.056 | 0.961, 1.068 | 0.932, 1.078 |
| step_min_mhz, step_max_mhz | 72.7, 125.0 | 71.6, 124.6 | 72.8, 125.2 |
| settle_drift_mhz | 2.97 | 3.46 | 3.09 |
| vce_max_v | 1.479 | 1.370 | 1.580 |
| mos_max_v | 1.211 | 1.151 | 1.271 |
| power_vco_mw | 11.62 | 9.30 | 14.34 |
| power_vcobuf_mw | 4.38 | 3.54 | 5.35 |
| power_outbuf_mw | 12.07 | 9.60 | 14.94 |

The tuning curves at tt are plotted in doc/plots/tuning_tt.png (`python3 tools/plot_tuning.py RUN/osc_tuning.txt`).

The band step follows the cube of frequency for a fixed capacitance step, so a binary bank that spans 1.18 to 1 gives steps that differ by 1.6 to 1. The steps at the slow end of the range come out at 73 to 76 MHz, a little under 80 MHz, and those at the fast end at 126 to 131 MHz.

The corner spread is about 5% each way, mostly from the cap_cmim corner. The fast corner's lowest band (9.78 GHz) and the slow corner's highest (10.56 GHz) leave 116 and 163 MHz of margin on the 9.9 to 10.4 GHz range. The fast corner also holds the smallest device margins, 20 mV on an outbuf follower's collector-emitter voltage (1.580 V) and 49 mV on a bank switch (1.271 V). The highest varactor slice sees 1.19 V from gate to bulk and 1.20 V from gate to source-drain there, and the followers 1.26 V from drain (vdd) to bulk.
