* impulse sensitivity: charge kicks across the tank, 200 steps a cycle
* the bench writes the kick source Ikick and .param tstop tstep

.ic v(tankp)={vcc-0.28} v(tankn)={vcc-0.36}
.save v(tankp) v(tankn)
.tran {tstep} {tstop} 0 {tstep}
.options method=trap klu

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let vd = v(tankp) - v(tankn)
wrdata kicks.dat vd
.endc
.end
