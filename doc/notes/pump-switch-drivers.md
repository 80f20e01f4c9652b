# Pump switch drivers

The first PFD drove each steering pair (spo and spd, sno and snd) with matched inverters, so up and upb crossed near vdd/2. A PMOS switch whose source sits at about 0.7 V is already off there, so for roughly 30 ps at each edge both switches of a pair were off and the source current charged the steering node instead. That stored charge went to vctrl on one edge and to the dump node on the other, and the pump bench read 45 ps of static phase error at 0.6 V. We now skew the last driver stage so that each pair makes before it breaks (weak pull-up and strong pull-down on up and upb, the reverse on dn and dnb), which brought the same point to a few ps. The price is that the switching instant depends on where the slow edge crosses the switch threshold, and that threshold moves with vctrl, which is what is left of the error at the ends of the window.
