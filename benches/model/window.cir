* window detector on the real PFD, pump and filter, ref and fb through refbuf copies
* needs the fb source Vfb on fbsrc and the clear source Vclear on clears
* The cycle is 4.8 ns long, because near its threshold the cell's latch takes over 1 ns to settle at slow.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre preset_en 0 0
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}

* code 20 (10100), as in the window bench
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 {vdd}
Vc1 code1 0 0
Vc0 code0 0 0

* reference and feedback, 50 ohm sources with 50 ps edges into refbuf copies, ref loaded by div4
* and fb by the monitor's div4 as fb_logic is in the window bench
Vref refsrc 0 PULSE(0 {vdd} {2.0n-25p} 50p 50p 2.35n 4.8n)
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4
Rfb fbsrc fb_in 50
Xfbbuf fb_in fb vdd 0 refbuf
Xmondiv fb fb_monitor vdd 0 div4

* window_clear from the logic's output through 1 kOhm
Rclear clears window_clear 1k
XCwclear window_clear 0 cparasitic c=20f

* the pump and the window cell load the PFD
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en pre_t25 pre_t75 vdd 0 preset
Xwindow up dn window_clear window_flag vdd 0 window
XCwflag window_flag 0 cparasitic c=20f

.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.au)={vdd} v(xpfd.ad)={vdd}
.ic v(vctrl)=0.6 v(vc1)=0.6
.ic v(xwindow.qn)={vdd} v(xwindow.q)=0
.save v(ref) v(fb) v(up) v(dn) v(window_flag) v(window_clear) v(vdd)

.options method=trap reltol=1e-4
