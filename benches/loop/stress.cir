* whole transistor deck started at vlock for device stress, node voltages into stress.raw
* needs .param vlock tstop, the controls and the .save lines of tools/stress.py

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

.tran 2p {tstop} 0 2p
.option method=trap klu
.control
set filetype=binary
run
rusage trantime
rusage tranpoints
write stress.raw
.endc
.end
