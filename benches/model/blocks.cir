* pump DC currents, preset taps and filter impedance
* the control section sets the code, UP or DN and the tap select with alter

Vdd vdd 0 {vdd}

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

* preset taps, one instance driven on vctrl and one on the C1 node, the other node left on the tap
Vs1 s1 0 0
Vs0 s0 0 0
Vton ton 0 {vdd}
Xtapv tv tvc tvref s1 s0 ton tapv_t25 tapv_t75 vdd 0 preset
Vtv tv 0 0.6
Xtapc tcv tc tcref s1 s0 ton tapc_t25 tapc_t75 vdd 0 preset
Vtc tc 0 0.6

* filter, driven on vctrl for its admittance
Xfilter fv fc 0 filter
Vf fv 0 dc 0.6 ac 1
