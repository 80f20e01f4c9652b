* phase-domain oscillator and feedback divider, loop stand-in only
* cin stands for the load of the oscillator's tuning input (and of whatever else on vctrl the
* deck leaves out), fitted to the vctrl node's admittance
.subckt phase_osc vctrl fb vdd vss f0=10g v0=0.6 kvco=330meg ndiv=32 phi0=0 cin=0
Cin vctrl vss {cin}
* divided phase in cycles of fb, a 1 F integrator
Bphase vss phase I={f0/ndiv}+{kvco/ndiv}*(v(vctrl)-{v0})
Cphase phase vss 1 ic={phi0}

* CMOS-level output with about 50 ps edges
Bout fbi vss V=v(vdd)*(0.5+0.5*tanh(8*sin(2*pi*v(phase))))
Rout fbi fb 200
.ends phase_osc

* the same with a measured tuning curve, ftune(v) in Hz defined by the deck with .func
.subckt phase_osc_table vctrl fb vdd vss ndiv=32 phi0=0 cin=0
Cin vctrl vss {cin}
Bphase vss phase I=ftune(v(vctrl))/{ndiv}
Cphase phase vss 1 ic={phi0}
Bout fbi vss V=v(vdd)*(0.5+0.5*tanh(8*sin(2*pi*v(phase))))
Rout fbi fb 200
.ends phase_osc_table
