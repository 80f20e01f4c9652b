# Settling run started from zero

The first settling run of the loop bench (transistor PFD, pump, filter and preset around the
phase-domain oscillator) started with `uic`, so every node began at 0 V. The preset could not
charge C1 through its ladder and switches in the 30 ns before release, and the loop was released
with vctrl at 0.17 V instead of the 0.6 V tap. It still locked, but only after 1.0 us and a
1.4 ns phase excursion.

The run now starts from an operating point, with the preset holding vctrl and the C1 node at the
tap. Only the oscillator's phase integrator is given an initial value (`.ic`), because a 1 F
integrator fed by a current has no DC solution.
