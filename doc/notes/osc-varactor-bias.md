# Oscillator varactor bias

The first varactor had its gates biased at 0.75 vdd through 20 kOhm, with the source-drain on vctrl. Over the 0.3 to 0.9 V window the channel stayed below threshold at the bias point, so the capacitance moved only where the tank swing drove the gate into inversion. The tuning gain then followed the amplitude, from 450 MHz/V in band 0 to 36 MHz/V in band 14 at tt, and adjacent bands left gaps of up to three quarters of a step.

The gates now sit about one threshold above a 0.53 V tap, where the window straddles the varactor's turn-on, so the gain comes from the bias and not from the swing (280 to 390 MHz/V over all bands and corners). Raising the bias alone would have put 1.38 V from gate to bulk at tt, so a 300 fF coupling capacitor against about 600 fF of varactor cuts the gate swing to about a third of the tank's. The threshold comes from a diode-connected replica of the varactor device, which keeps the window centred over temperature (see osc-temperature-drift.md).

The gate-fed varactor has since been replaced by two source-drain-fed slices on fixed gate taps, which keep every gate at or below vdd and straighten the tuning curve (see osc-tuning-linearity.md).
