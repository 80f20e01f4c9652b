* preset taps and filter impedance, run after blocks.cir or alone

Vdd vdd 0 {vdd}

* preset taps, one instance driven on vctrl and one on the C1 node, the other node left on the tap
Vs1 s1 0 0
Vs0 s0 0 0
Vton ton 0 {vdd}
Xtapv tv tvc tvref s1 s0 ton tapv_t25 tapv_t75 vdd 0 preset
Vtv tv 0 0.6
Xtapc tcv tc tcref s1 s0 ton tapc_t25 tapc_t75 vdd 0 preset
Vtc tc 0 0.6

* filter, driven on vctrl for its admittance, with an idle preset on both nodes as in the loop
Xfilter fv fc 0 filter
Xfpreset fv fc fvref 0 0 0 fpre_t25 fpre_t75 vdd 0 preset
Vf fv 0 dc 0.6 ac 1
