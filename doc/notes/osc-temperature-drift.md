# Oscillator temperature drift

The oscillator loses frequency as it warms, mostly because the varactor's threshold falls and more of its channel inverts at a given vctrl. We measured band 8 on the schematic osc bench at typical process and supplies at both ends of the temperature range:

    signoff sim signoff/dubcp.toml osc --corner tt --at temp=-40,125

(run folders `build/signoff/dubcp.sim.osc/spec/osc/tt_temp_-40.0` and `tt_temp_125.0`).

| Band 8 | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| -40 C | 9.9202 GHz | 10.0485 GHz | 10.1167 GHz |
| 27 C | 9.9081 GHz | 10.0219 GHz | 10.1047 GHz |
| 125 C | 9.8806 GHz | 9.9690 GHz | 10.0753 GHz |

At 0.6 V the frequency falls by 79.5 MHz from -40 to 125 C. That is 0.24 V of vctrl at the band's 327 MHz/V (0.3 to 0.9 V, 27 C).

A loop that calibrates and locks at 0.6 V at -40 C needs 0.82 V after warming to 125 C, read off the 125 C curve. One that locks at 0.6 V at 125 C needs 0.41 V after cooling to -40 C. Both stay inside the 0.3 to 0.9 V window. The margin is smaller at the edges of the landing range. A lock above about 0.72 V at -40 C runs out of window at 125 C, and one below about 0.43 V at 125 C does so at -40 C, so the loss-of-lock detection and a new band search have to cover those cases.

## What failed first

With the varactor gates on a fixed 0.83 vdd tap, the same run gave 120.6 MHz of drift at 0.6 V. A lock at 0.6 V at -40 C then needed 0.92 V at 125 C, outside the window. About 77 MHz of that came from the varactor alone, because the drift was 43 MHz at 0.3 and 0.9 V, where the varactor is fully on or off, but 120 MHz in mid-window. The gates are now biased by a diode-connected replica of the varactor device above a 0.53 V tap, so the bias falls with the varactor's threshold as it warms. The drift is now 40 MHz at 0.3 and 0.9 V and 80 MHz in mid-window, so the rest of the tank (HBT and junction capacitance) and the part of the threshold shift that the replica does not follow share it about evenly.
