* control sweep of the whole transistor deck in the chosen band, pump off
* needs .param tstart tslot and the nine set points v0 to v8, and the controls' parameters

Xdut ref_in outp outn clk_dig fb_logic band3 band2 band1 band0 code4 code3 code2 code1 code0
+ pump_en preset_en sel1 sel0 window_clear window_flag fb_monitor vcc vdd 0 dubcp
.include benches/loop/loads.cir

* window_clear held low by the logic, window_flag and fb_monitor into logic inputs
Vwclear wclears 0 0
Rwclear wclears window_clear 1k
XCwflag window_flag 0 cparasitic c=20f
XCfbmon fb_monitor 0 cparasitic c=20f

* control voltage steps through 200 ohm into the filter node, 1 ns ramps
Vsweep sweep 0 pwl(0 {v0} {tstart+1*tslot-1n} {v0} {tstart+1*tslot} {v1}
+ {tstart+2*tslot-1n} {v1} {tstart+2*tslot} {v2} {tstart+3*tslot-1n} {v2} {tstart+3*tslot} {v3}
+ {tstart+4*tslot-1n} {v3} {tstart+4*tslot} {v4} {tstart+5*tslot-1n} {v4} {tstart+5*tslot} {v5}
+ {tstart+6*tslot-1n} {v5} {tstart+6*tslot} {v6} {tstart+7*tslot-1n} {v6} {tstart+7*tslot} {v7}
+ {tstart+8*tslot-1n} {v7} {tstart+8*tslot} {v8})
Rsweep sweep xdut.vctrl 200

* The operating point fails to converge with the control node left to the sweep source alone,
* so both filter nodes start at the first set point.
.ic v(xdut.vctrl)={v0} v(xdut.vc1)={v0}

.tran 2p {tstart+9*tslot}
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
