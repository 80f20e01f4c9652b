* reference path, PFD, pump, filter and preset for the noise of reference-side stages
* fb comes through its own refbuf, as the PFD sees tspc_div2's output; needs .param c4 to c0

Vdd vdd 0 dc {vdd} ac 0
Vc4 code4 0 {c4*vdd}
Vc3 code3 0 {c3*vdd}
Vc2 code2 0 {c2*vdd}
Vc1 code1 0 {c1*vdd}
Vc0 code0 0 {c0*vdd}
Ven pump_en 0 {vdd}
Vpre preset_en 0 {vdd}
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 0

Vref refsrc 0 dc 0
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4
XCdig clk_dig 0 cparasitic c=20f
Vfb fbsrc 0 dc 0
Rfb fbsrc fb_in 50
Xfbbuf fb_in fb vdd 0 refbuf
Xpfd ref fb up upb dn dnb vdd 0 pfd

Xpump up upb dn dnb code4 code3 code2 code1 code0 pump_en vpump vref vdd 0 pump
Xfilter vpump vc1 0 filter
Xpreset vpump vc1 vref sel1 sel0 preset_en pre_t25 pre_t75 vdd 0 preset
