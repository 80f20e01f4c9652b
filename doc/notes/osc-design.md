# Oscillator, coil and buffers

The oscillator is an npn13G2 cross-coupled pair (Nx=4 each) on a 450 pH differential coil. The centre tap is fed from vcc through 70 ohm, which drops about 0.3 V, and a 4.5 mA tail (Nx=10 with 108 ohm, base on vb) sets the current. The bases are driven straight from the opposite collectors, so the pair's collector-emitter voltage stays near one Vbe and the swing limits itself at about 0.25 V a side. The tank carries a fixed 305 fF across it, a 4-bit binary bank and an inversion-mode varactor.

## Tuning

Each bank bit is a pair of cap_cmim coupling capacitors with a series sg13_lv_nmos switch between them and two 1 um shunts to ground. When the bit is on, the shunts pull both drains to 0 V so that the series switch gets the full vdd of gate drive. When it is off, resistors hold the drains at vdd/2, and with the tank swing on top no terminal pair goes over 1.32 V. The LSB is 25.7 fF a side with a 10.3 um switch, and the higher bits scale by two.

A set bit adds capacitance, so the frequency falls as the band code rises. Band 0 is the fastest and band 15 the slowest, and the preset band 8 sits near 10.0 GHz at tt. The frequency rises with vctrl in every band.

The varactor is two 240 um sg13_lv_nmos devices (rfmode=1) with source and drain on vctrl. Their gates are AC-coupled to the tank through 300 fF and biased by a diode-connected replica of the same device, which sits one threshold above a 0.53 V tap. The window then straddles the varactor's turn-on at every corner and temperature. The coupling capacitor cuts the gate swing to about a third of the tank's, which keeps gate to bulk at or below 1.29 V at the fast corner. The curve is steeper at the bottom of the window than at the top (380 MHz/V from 0.3 to 0.6 V and 280 MHz/V from 0.6 to 0.9 V in band 8 at tt).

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

Schematic osc bench (`signoff sim signoff/dubcp.toml osc --corner ...`), every band at 0.3, 0.6 and 0.9 V, with the bias cell, the first cml_div2 on vcobuf and 60 fF a side on outbuf.

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 9.335 | 8.905 | 9.815 |
| f_high_ghz | 10.997 | 10.521 | 11.505 |
| overlap_steps | 0.74 | 0.73 | 0.72 |
| kvco, band 15 to band 0 (MHz/V) | 287 to 394 | 277 to 387 | 290 to 393 |
| step_min_mhz, step_max_mhz | 74.3, 128.1 | 72.7, 126.1 | 75.0, 130.4 |
| vce_max_v | 1.467 | 1.351 | 1.567 |
| mos_max_v | 1.233 | 1.183 | 1.288 |
| power_vco_mw | 11.98 | 9.56 | 14.82 |
| power_vcobuf_mw | 4.38 | 3.54 | 5.35 |
| power_outbuf_mw | 12.07 | 9.60 | 14.93 |

The tuning curves at tt are plotted in doc/plots/tuning_tt.png (`python3 tools/plot_tuning.py RUN/osc_tuning.txt`).

The band step follows the cube of frequency for a fixed capacitance step, so a binary bank that spans 1.18 to 1 gives steps that differ by 1.6 to 1. The steps at the slow end of the range come out at 73 to 76 MHz, a little under 80 MHz, and those at the fast end at 126 to 131 MHz.

The corner spread is about 5% each way, mostly from the cap_cmim corner. The fast corner's lowest band (9.82 GHz) and the slow corner's highest (10.52 GHz) leave 85 and 120 MHz of margin on the 9.9 to 10.4 GHz range. The fast corner also holds the smallest device margins, 33 mV on a follower's collector-emitter voltage and 32 mV from a varactor gate to bulk.
