# Oscillator temperature drift

The oscillator loses frequency as it warms, mostly because the varactor's threshold falls and more of its channel inverts at a given vctrl. Band 8 was measured on the schematic osc bench at typical process and supplies at both ends of the temperature range:

    signoff sim signoff/dubcp.toml osc --corner tt --at temp=-40,125

(run folders `build/signoff/dubcp.sim.osc/spec/osc/tt_temp_-40.0` and `tt_temp_125.0`, with the 27 C row from `signoff sim signoff/dubcp.toml osc --corner tt -j 1 --out build/signoff/osc_tt`).

| Band 8 | 0.3 V | 0.45 V | 0.6 V | 0.75 V | 0.9 V |
|---|---|---|---|---|---|
| -40 C | 9.9529 GHz | 10.0034 GHz | 10.0475 GHz | 10.1093 GHz | 10.1475 GHz |
| 27 C | 9.9335 GHz | 9.9829 GHz | 10.0279 GHz | 10.0863 GHz | 10.1296 GHz |
| 125 C | 9.8947 GHz | 9.9348 GHz | 9.9826 GHz | 10.0346 GHz | 10.0827 GHz |

At 0.6 V the frequency falls by 64.9 MHz from -40 to 125 C, and by 58 to 75 MHz across the window. At the band's 327 MHz/V (0.3 to 0.9 V, 27 C) that is 0.20 V of vctrl.

The varactor's gate taps are a plain vdd ladder and do not follow the threshold. The curve is now nearly straight, so a threshold shift moves the frequency by about the same amount everywhere in the window, rather than by much more in the middle as before.

A loop that calibrates and locks at 0.6 V at -40 C needs 0.79 V after warming to 125 C, read off the 125 C curve. One that locks at 0.6 V at 125 C needs 0.39 V after cooling to -40 C. Both stay inside the 0.3 to 0.9 V window. The margin is smaller at the edges of the landing range. A lock above about 0.69 V at -40 C runs out of window at 125 C, and one below about 0.52 V at 125 C does so at -40 C, so the loss-of-lock detection and a new band search have to cover those cases.

## Earlier varactors

With a gate-fed varactor on a fixed 0.83 vdd tap, the same run gave 120.6 MHz of drift at 0.6 V. The next version biased the gates from a diode-connected replica of the varactor device above a 0.53 V tap, so the bias fell with the threshold as it warmed. It drifted 79.5 MHz at 0.6 V (9.9202 GHz to 9.8806 GHz at 0.3 V, 10.0485 to 9.9690 GHz at 0.6 V and 10.1167 to 10.0753 GHz at 0.9 V). Its ends moved only about 40 MHz because the varactor was fully on or off there, which gave a wider safe landing range (0.43 to 0.72 V against 0.52 to 0.69 V now). Its local gain, though, ran from 60 to 850 MHz/V (see osc-tuning-linearity.md).

## Eight-slice varactor

The eight-slice varactor (osc-tuning-linearity.md) was measured the same way, on the schematic
osc bench at typical process and supplies with its band-8 points every 0.05 V from 0.4 to 0.8 V:

    signoff sim signoff/dubcp.toml osc --corner tt --at temp=-40
    signoff sim signoff/dubcp.toml osc --corner tt --at temp=125
    signoff sim signoff/dubcp.toml osc --corner tt

| Band 8 | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|---|---|---|---|
| -40 C | 9.9310 GHz | 9.9575 GHz | 9.9890 GHz | 10.0169 GHz | 10.0450 GHz | 10.0745 GHz | 10.1071 GHz |
| 27 C | 9.9146 GHz | 9.9421 GHz | 9.9740 GHz | 10.0052 GHz | 10.0366 GHz | 10.0680 GHz | 10.1006 GHz |
| 125 C | 9.8735 GHz | 9.9033 GHz | 9.9368 GHz | 9.9715 GHz | 10.0062 GHz | 10.0406 GHz | 10.0736 GHz |

At 0.6 V the frequency falls by 45.4 MHz from -40 to 125 C (64.9 MHz with two slices), and by 58 MHz
at 0.3 V down to 34 MHz at 0.9 V. The upper slices hang from the vctrl followers, whose threshold
cancels theirs, so the top of the window hardly moves. The lower slices still follow their own
threshold.

A loop that locks at 0.6 V at -40 C needs 0.73 V after warming to 125 C, and one that locks at
0.6 V at 125 C needs 0.44 V after cooling to -40 C. A lock at -40 C survives the warming from 0.3 to
0.80 V, and a lock at 125 C survives the cooling from 0.48 to 0.9 V. So lock points between 0.48 and
0.80 V survive the whole swing in either direction, against 0.52 to 0.69 V with two slices. Outside
that range the loss-of-lock detection and a new band search still have to take over.

## Against the drift thresholds

The drift check now trips at the preset ladder's 0.3 V and 0.9 V taps, which the model bench
measures as 0.3006 V and 0.8993 V at tt (`python3 tools/nominal_params.py`, written to
model/nominal.params). Against those thresholds the survival range above holds as it stands: a
lock made between 0.48 and 0.80 V in band 8 at tt survives the whole swing in either direction
without a recalibration. The cold starts land at 0.449 to 0.734 V, so a lock below 0.48 V made at
125 C still recalibrates on the way to -40 C. With the old thresholds at 0.4 and 0.8 V the range
was 0.560 to 0.684 V. The band plan's travel budget (osc-temperature-travel.md) is what closes the
rest.

## With the temperature travel in the band plan

The varactor of osc-temperature-travel.md (attempt 5) drifts far less. The drift bench at tt
(`signoff sim signoff/dubcp.toml drift --corner tt`, schematic, commit 720ee83) reads band 8 at
9.9994 GHz and 349 MHz/V at -40 C and 359 MHz/V at 125 C, with 20.5, 19.1 and 14.9 MHz of drift
at 0.3, 0.6 and 0.9 V and 21.4 MHz at most inside the window. The RTL's drift thresholds are the
preset ladder's taps, 0.3006 V and 0.8993 V at tt. A lock made at -40 C rises by about
14.9 MHz / 359 MHz/V = 0.04 V near the top of the window on the way to 125 C, so it survives if it
sits at or below about 0.86 V. A lock made at 125 C falls by about 20.5 MHz / 349 MHz/V = 0.06 V
near the bottom, so it survives from about 0.36 V up. Lock points between 0.36 and 0.86 V in
band 8 therefore survive the whole swing in either direction, and the cold starts land well
inside that (0.479 to 0.739 V at tt in the model bench, commit 720ee83). The comparators' leaving thresholds sit
about 5 mV outside the taps (vctrl-monitor.md), which only adds margin.

The logic bench checks this with the model at its nominal values (model/nominal.params). Its
travel cases land band 8 0.4 of a step from the target and drift by the rest of the designed
travel, (half a step + one count + 21.4 MHz) x 1.1, and must not recalibrate. The same cases with
twice that drift must recalibrate.
