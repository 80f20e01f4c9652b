* asymmetric pulse for the wrdata reader test
v1 a 0 pulse(0 1.2 0 20p 20p 80p 400p)
r1 a b 1k
c1 b 0 20f
.control
set wr_singlescale
set wr_vecnames
tran 20p 0.8n
wrdata wrdata_pulse.dat v(a) b
.endc
.end
