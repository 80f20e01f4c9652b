* frequency pushing: current steps into the oscillator's slow nodes, 50 steps a cycle
* the bench writes the step sources and .param tstop tstep

.ic v(tankp)={vcc-0.28} v(tankn)={vcc-0.36}
.save v(tankp) v(tankn) v(vb) v(xvco.vsa) v(xvco.vsb) i(vccv)
.save v(xvco.vg3) v(xvco.vg4) v(xvco.vg5) v(xvco.vt1) v(xvco.vt2) v(xvco.vt3) v(xvco.vt4) v(xvco.vt5)
.tran {tstep} {tstop} 0 {tstep}
.options method=trap klu

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let vd = v(tankp) - v(tankn)
let tail = -i(vccv)
wrdata push.dat vd v(tankp) v(tankn) tail v(vb) v(xvco.vsa) v(xvco.vsb) v(xvco.vg3) v(xvco.vg4) v(xvco.vg5) v(xvco.vt1) v(xvco.vt2) v(xvco.vt3) v(xvco.vt4) v(xvco.vt5)
.endc
.end
