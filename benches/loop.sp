dubcp closed loop, whole transistor deck from a preset band, preset vctrl and a phase error
.include circuits/dubcp.spice

* band 8 with the mid tap, code 20
.param fref=312.5meg tref_delay=1n trelease=30n tstop=1.1u hold=1
.param b3=1 b2=0 b1=0 b0=0
.param c4=1 c3=0 c2=1 c1=0 c0=0
.param s1=1 s0=0
.include benches/loop/controls.cir

Xdut ref_in outp outn clk_dig fb_logic band3 band2 band1 band0 code4 code3 code2 code1 code0
+ pump_en preset_en sel1 sel0 window_clear window_flag fb_monitor vctrl_low vctrl_high vcc vdd 0 dubcp
.include benches/loop/loads.cir

* window_clear held low by the logic, window_flag, fb_monitor and the vctrl flags into logic inputs
Vwclear wclears 0 0
Rwclear wclears window_clear 1k
XCwflag window_flag 0 cparasitic c=20f
XCfbmon fb_monitor 0 cparasitic c=20f
XCvlow vctrl_low 0 cparasitic c=20f
XCvhigh vctrl_high 0 cparasitic c=20f

.tran 2p {tstop}
.option method=trap klu
.csparam vdd_v={vdd}
.csparam vcc_v={vcc}
.csparam trelease={trelease}
.csparam tstop={tstop}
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
let tavg = tstop - 100n
meas tran i_vdd avg i(vdd) from=$&tavg to=$&tstop
meas tran i_vcc avg i(vcc) from=$&tavg to=$&tstop
let power_mw = -1000*(i_vdd*vdd_v + i_vcc*vcc_v)
echo "power_mw = $&power_mw"
.endc
.end
