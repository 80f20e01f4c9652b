dubcp closed loop on transistors from a preset band, preset vctrl and a phase error
.include circuits/dubcp.spice

.param fref=312.5meg
.param tref={1/fref}
.param trelease=60n
.param tstop=1.3u
* band 8 and code 20 (200 uA)
.param b3=1 b2=0 b1=0 b0=0
.param c4=1 c3=0 c2=1 c1=0 c0=0

* supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* reference, 50 ohm source with 50 ps edges
Vref refsrc 0 pulse(0 {vdd} {0.3*tref} 50p 50p {0.5*tref-50p} {tref})
Rref refsrc ref_in 50

* static band and code bits through 1 kOhm
Vb3 b3s 0 {b3*vdd}
Rb3 b3s band3 1k
Vb2 b2s 0 {b2*vdd}
Rb2 b2s band2 1k
Vb1 b1s 0 {b1*vdd}
Rb1 b1s band1 1k
Vb0 b0s 0 {b0*vdd}
Rb0 b0s band0 1k
Vc4 c4s 0 {c4*vdd}
Rc4 c4s code4 1k
Vc3 c3s 0 {c3*vdd}
Rc3 c3s code3 1k
Vc2 c2s 0 {c2*vdd}
Rc2 c2s code2 1k
Vc1 c1s 0 {c1*vdd}
Rc1 c1s code1 1k
Vc0 c0s 0 {c0*vdd}
Rc0 c0s code0 1k

* preset at 0.5 vdd, released together with the pump enable
Vsel1 sel1s 0 {vdd}
Rsel1 sel1s sel1 1k
Vsel0 sel0s 0 0
Rsel0 sel0s sel0 1k
Vpre pres 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpre pres preset_en 1k
Ven ens 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
Ren ens pump_en 1k

* serializer clock input and logic clock load
Xdut ref_in outp outn clk_dig band3 band2 band1 band0 code4 code3 code2 code1 code0
+ pump_en preset_en sel1 sel0 vcc vdd 0 dubcp
XCdig clk_dig 0 cparasitic c=20f
XCoutp outp 0 cparasitic c=60f
XCoutn outn 0 cparasitic c=60f

.save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.vc1) i(vdd) i(vcc)

* start-up kick for the tank, 0.5 mA for 20 ps
Ikick 0 xdut.tankp pulse(0 0.5m 1n 10p 10p 20p 1)

.tran 2p {tstop}
.option method=trap
.csparam vdd_v={vdd}
.csparam trelease={trelease}
.control
set wr_singlescale
set wr_vecnames
run
rusage trantime
rusage tranpoints
let ref = v(xdut.ref)
let fb = v(xdut.fb)
let vctrl = v(xdut.vctrl)
wrdata loop.dat ref fb vctrl
echo "vdd = $&vdd_v" > loop.env
echo "window_ps = 30" >> loop.env
echo "hold_cycles = 64" >> loop.env
echo "t_preset_release = $&trelease" >> loop.env
meas tran i_vdd avg i(vdd) from=1.1u to=1.3u
meas tran i_vcc avg i(vcc) from=1.1u to=1.3u
let power_mw = -1000*(i_vdd*{vdd} + i_vcc*{vcc})
echo "power_mw = $&power_mw"
.endc
.end
