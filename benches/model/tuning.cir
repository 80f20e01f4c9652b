* oscillator, coil and buffers with the first divider, pump off
* the bench writes the control and band sources (vc0, b3 to b0) and .param tstop

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Rctl vc0 vctrl 50
Rb3 b3 band3 1k
Rb2 b2 band2 1k
Rb1 b1 band1 1k
Rb0 b0 band0 1k

Xbias vb vcc 0 bias
Xvco tankp tankn ct vctrl band3 band2 band1 band0 vb vcc vdd 0 vco
Xcoil tankp tankn ct 0 coil
Xbuf tankp tankn bufp bufn vb vcc 0 vcobuf
Xout tankp tankn outp outn vb vcc 0 outbuf

* serializer clock input, 60 fF a side with its wire
XCop outp 0 cap_cmim w=6.3u l=6.3u
XCon outn 0 cap_cmim w=6.3u l=6.3u

* first divider and its wire to the second
Xdiv bufp bufn d1p d1n vb vcc 0 cml_div2 itail=3m
XCd1p d1p 0 cparasitic c=20f
XCd1n d1n 0 cparasitic c=20f

.include benches/model/thermometer.cir

.ic v(tankp)={vcc-0.28} v(tankn)={vcc-0.36}
.save v(tankp) v(tankn) v(vctrl)

.tran 2p {tstop} 0 2p
.option method=trap klu
.control
run
meas tran thermometer_v find v(therm) at=0.1n
meas tran vbe_v find v(vbe) at=0.1n

set wr_singlescale
set wr_vecnames
option numdgt=10
let vd = v(tankp) - v(tankn)
let vctrl = v(vctrl)
wrdata tuning.dat vd vctrl
.endc
.end
