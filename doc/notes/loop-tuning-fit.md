# Lock point from a three-point tuning fit

The loop bench first placed the lock point with a quadratic through the osc bench's three points
per band (0.3, 0.6 and 0.9 V). The transistor start-up run then found the whole deck 47 MHz away
from 10 GHz at that voltage. The MOS varactor's C-V curve is steep near its threshold and flat at
the ends, which a quadratic through three points does not follow, so the fitted gain at the lock
point was 407 MHz/V where the deck gave about 800 MHz/V.

The bench now keeps the osc bench's table only for the choice of band. It then sweeps vctrl in
nine steps on the whole transistor deck in that band, and both the phase-domain oscillator of the
settling run (a piecewise-linear `ftune`) and the start voltage of the transistor run come from
that sweep. A start-up run checks the frequency, and the voltage is corrected up to twice before
the ten cycles on transistors.
