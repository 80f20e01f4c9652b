* piece of the osc bench's run, only the tank and the set controls kept
.save v(tankp) v(tankn) v(vc0) v(b3) v(b2) v(b1) v(b0)

.control
run
rusage trantime
rusage tranpoints
set wr_singlescale
set wr_vecnames
option numdgt=10
let vd = v(tankp) - v(tankn)
let vctrl_set = v(vc0)
let band3_set = v(b3)
let band2_set = v(b2)
let band1_set = v(b1)
let band0_set = v(b0)
wrdata tuning.dat vd vctrl_set band3_set band2_set band1_set band0_set
.endc
.end
