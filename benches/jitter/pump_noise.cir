* pump with UP and DN both on, as in the overlap, into a noiseless sense resistor at the lock point
* needs .param c4 c3 c2 c1 c0 vset rsense

Vdd vdd 0 {vdd}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Ven en 0 {vdd}
Vc4 code4 0 {c4*vdd}
Vc3 code3 0 {c3*vdd}
Vc2 code2 0 {c2*vdd}
Vc1 code1 0 {c1*vdd}
Vc0 code0 0 {c0*vdd}
Xpump up upb dn dnb code4 code3 code2 code1 code0 en out vref vdd 0 pump

* the preset, off, gives the pump its reference tap
Xpreset out vc1 vref 0 0 0 pre_t25 pre_t75 vdd 0 preset

Rsense out bias {rsense} noisy=0
Vbias bias 0 dc {vset} ac 0
