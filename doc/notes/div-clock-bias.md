# Base current pulled the divider clock bias down at the slow corner

The clock inputs of cml_div2 are AC coupled onto a bias from a resistor divider on vcc, through one bias resistor a side. In the first version the divider was 100 kohm (24 kohm Thevenin) and both bias resistors were 20 kohm in every stage. At the slow corner (125 C, hbt wcs) the npn13G2 current gain is near 290, against about 2700 at the fast corner, and the first stage's clock pair drew about 5 uA a side. The clock bias of the 3 mA stage fell 0.35 V below its unloaded level, which left its tail transistors at 0.18 V collector-emitter, in saturation. The division still worked, because the div bench only checked frequencies and the largest Vce.

We cut the divider to 50 kohm, made the bias resistor scale inversely with the latch current (6.7 kohm at 1.5 mA up to 20 kohm at 0.5 mA, with the coupling capacitor kept at 200 fF), and moved the divider ratio from 0.76 to 0.78 of vcc. At the operating point the tails and clock pairs now keep 0.43 V or more at every corner, and the bench also prints the lowest Vce of every tail and clock pair over the run (vce_min_v).
