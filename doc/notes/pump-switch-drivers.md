# Pump switch drivers

The first PFD drove each steering pair (spo and spd, sno and snd) with matched inverters, so up and upb crossed near vdd/2. A PMOS switch whose source sits at about 0.7 V is already off there, so for roughly 30 ps at each edge both switches of a pair were off and the source current charged the steering node instead. That stored charge went to vctrl on one edge and to the dump node on the other, and the pump bench read 45 ps of static phase error at 0.6 V. We now skew the last driver stage so that each pair makes before it breaks (weak pull-up and strong pull-down on up and upb, the reverse on dn and dnb), which brought the same point to a few ps. The price is that the switching instant depends on where the slow edge crosses the switch threshold, and that threshold moves with vctrl, which is what is left of the error at the ends of the window.

That residue turned out to be the largest systematic term. At 0.3 V the PMOS switches run saturated with their common source near 0.69 V, and at 0.9 V the NMOS switches do the same with theirs near 0.6 V, so the threshold that a slow edge has to cross moves by about 0.3 V across the window. With 1.5 um weak devices the error at tt was -36 ps at 0.3 V against +4 ps at 0.9 V. We raised the weak devices to the same width as the strong NMOS (3 um in the first sizing), which keeps enough make-before-break and brought 0.3 V to -14 ps. Going a third further (4 um) moved every point at the slow corner by about -25 ps, and at 5 um the DN pulse at tt no longer reached vdd/2 in every cycle, so 3 um stays.
