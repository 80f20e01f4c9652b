* preset taps, run after blocks.cir or alone

Vdd vdd 0 {vdd}

* one instance driven on vctrl and one on the C1 node, the other node left on the tap
Vs1 s1 0 0
Vs0 s0 0 0
Vton ton 0 {vdd}
Xtapv tv tvc tvref s1 s0 ton tapv_t25 tapv_t75 vdd 0 preset
Vtv tv 0 0.6
Xtapc tcv tc tcref s1 s0 ton tapc_t25 tapc_t75 vdd 0 preset
Vtc tc 0 0.6
