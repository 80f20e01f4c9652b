* phase-domain oscillator and feedback divider, loop stand-in only
.subckt phase_osc vctrl fb vdd vss f0=10g v0=0.6 kvco=330meg ndiv=32 phi0=0
* divided phase, in cycles of fb
Gphase vss phase cur={f0/ndiv} 
Bgain vss phase I={kvco/ndiv}*(v(vctrl)-{v0})
Cphase phase vss 1 ic={phi0}

* CMOS-level output with about 50 ps edges
Bout fbi vss V=v(vdd)*(0.5+0.5*tanh(8*sin(2*pi*v(phase))))
Rout fbi fb 200
.ends phase_osc
