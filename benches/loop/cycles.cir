* whole transistor deck started in lock, vctrl and the C1 node set by .ic
* needs .param vlock tstop, a reference source into ref_in and the static controls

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

.ic v(xdut.vctrl)={vlock} v(xdut.vc1)={vlock}

.tran 2p {tstop}
.option method=trap klu
.csparam vdd_v={vdd}
.csparam vcc_v={vcc}
.control
set wr_singlescale
set wr_vecnames
run
rusage trantime
rusage tranpoints
let ref = v(xdut.ref)
let fb = v(xdut.fb)
let vctrl = v(xdut.vctrl)
let tank = v(xdut.tankp) - v(xdut.tankn)
let supply_mw = -1000*(i(vdd)*vdd_v + i(vcc)*vcc_v)
wrdata cycles.dat ref fb vctrl tank supply_mw
.endc
.end
