* whole transistor deck started in lock for the phase step, node voltages into step.raw for stress
* needs .param vlock tstop, a reference source into ref_in, the static controls and the .save
* lines of tools/stress.py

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

* the step's own waves, beside the stress nets
.save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.tankp) v(xdut.tankn) i(vdd) i(vcc)

.tran 2p {tstop}
.option method=trap klu
.csparam vdd_v={vdd}
.csparam vcc_v={vcc}
.control
set wr_singlescale
set wr_vecnames
set filetype=binary
run
rusage trantime
rusage tranpoints
write step.raw
let ref = v(xdut.ref)
let fb = v(xdut.fb)
let vctrl = v(xdut.vctrl)
let tank = v(xdut.tankp) - v(xdut.tankn)
let supply_mw = -1000*(i(vdd)*vdd_v + i(vcc)*vcc_v)
wrdata cycles.dat ref fb vctrl tank supply_mw
.endc
.end
