# Dump node follower offset

The follower that holds the dump node at vctrl was up to 55 mV off at 0.9 V, and still 41 mV off at the slow corner with the pump disabled. Its PMOS loads (then 80 um by 2 um) needed 0.58 V of gate drive at 125 C, so the NMOS input device on the diode side was left with 0.13 V across it and worked in triode. Every millivolt matters here, because the steering nodes carry about 0.3 pF and each mV of offset moves about 0.3 fC per switching edge pair, about 1.5 ps at 200 uA. We widened the PMOS loads to 160 um and the NMOS loads to 80 um at 1 um length, and lengthened both input pairs to 2 um. At the slow corner and code 31 the offset is now 21 mV at 0.3 V and -27 mV at 0.9 V, much of it from the up/down mismatch current that the dump node carries at the ends of the window, and it is still the largest term in the static phase error there.

Later the tails went to 500 uA a half with the loads widened in proportion, which took the load-current part down to about 5 mV at both ends. What stays is about 10 mV with no load current at all (slow corner, -12 mV at 0.6 V and -10 mV at 0.9 V, DC with both switch pairs on vctrl). Neither longer loads (2 um) nor longer input pairs (3 um) changed it by more than 1 mV, so it is not the mirrors' output conductance or DIBL in the pair. The half that is running out of headroom (the PMOS pair near 0.9 V, the NMOS pair near 0.3 V) still carries a little current with very unequal drain voltages, and that is the next suspect.
