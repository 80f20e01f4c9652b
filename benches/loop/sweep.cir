* control sweep of the whole transistor deck in the chosen band, pump off
* needs .param v0 (first set point) tstop, the Vsweep source and the controls' parameters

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

* control voltage steps through 200 ohm into the filter node, the bench's Vsweep into node sweep
Rsweep sweep xdut.vctrl 200

* The operating point fails to converge with the control node left to the sweep source alone,
* so both filter nodes start at the first set point.
.ic v(xdut.vctrl)={v0} v(xdut.vc1)={v0}

.tran 2p {tstop}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
run
rusage trantime
let tank = v(xdut.tankp) - v(xdut.tankn)
let vctrl = v(xdut.vctrl)
wrdata sweep.dat tank vctrl
.endc
.end
