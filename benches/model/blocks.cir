* pump DC currents, beside filter.cir's preset taps and filter
* the control section sets the code, UP or DN and the tap select with alter

* pump, UP or DN held on through 1 kOhm, reference tap from the preset with the preset off
Vup ups 0 0
Rup ups up 1k
Vupb upbs 0 {vdd}
Rupb upbs upb 1k
Vdn dns 0 0
Rdn dns dn 1k
Vdnb dnbs 0 {vdd}
Rdnb dnbs dnb 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vc4 c4s 0 0
Rc4 c4s code4 1k
Vc3 c3s 0 0
Rc3 c3s code3 1k
Vc2 c2s 0 0
Rc2 c2s code2 1k
Vc1 c1s 0 0
Rc1 c1s code1 1k
Vc0 c0s 0 0
Rc0 c0s code0 1k
Xpump up upb dn dnb code4 code3 code2 code1 code0 en out vref vdd 0 pump
Xpreset out out vref 0 0 0 pre_t25 pre_t75 vdd 0 preset
Vout out 0 0.6
