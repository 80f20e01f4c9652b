* the feedback chain from the oscillator at its lock point, the reference path, PFD, pump and filter
* needs .param vset b3 b2 b1 b0 c4 c3 c2 c1 c0 fref tstop

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vctl vc0 0 {vset}
Rctl vc0 vctrl 50
Vb3 b3s 0 {b3*vdd}
Rb3 b3s band3 1k
Vb2 b2s 0 {b2*vdd}
Rb2 b2s band2 1k
Vb1 b1s 0 {b1*vdd}
Rb1 b1s band1 1k
Vb0 b0s 0 {b0*vdd}
Rb0 b0s band0 1k

Xbias vb vcc 0 bias
Xvco tankp tankn ct vctrl band3 band2 band1 band0 vb vcc vdd 0 vco
Xcoil tankp tankn ct 0 coil
Xvcobuf tankp tankn bufp bufn vb vcc 0 vcobuf
Xoutbuf tankp tankn outp outn vb vcc 0 outbuf
XCoutp outp 0 cparasitic c=60f
XCoutn outn 0 cparasitic c=60f

Xfbdiv1 bufp bufn d1p d1n vb vcc 0 cml_div2 itail=3m
Xfbdiv2 d1p d1n d2p d2n vb vcc 0 cml_div2 itail=2m
Xfbdiv3 d2p d2n d3p d3n vb vcc 0 cml_div2 itail=1.5m
Xfbdiv4 d3p d3n d4p d4n vb vcc 0 cml_div2 itail=1m
Xconv d4p d4n fbclk vb vcc vdd 0 cml2cmos
Xtspc fbclk fb fbb fb_logic vdd 0 tspc_div2
XCfbl fb_logic 0 cparasitic c=20f

* reference, 50 ohm source with 50 ps edges, loaded by div4 and the PFD
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {0.5/fref-50p} {1/fref})
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4
XCdig clk_dig 0 cparasitic c=20f
Xpfd ref fb up upb dn dnb vdd 0 pfd

* pump into the filter, held at the mid tap so that its pulses move vpump little
Vc4 code4 0 {c4*vdd}
Vc3 code3 0 {c3*vdd}
Vc2 code2 0 {c2*vdd}
Vc1 code1 0 {c1*vdd}
Vc0 code0 0 {c0*vdd}
Ven pump_en 0 {vdd}
Vpre preset_en 0 {vdd}
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 0
Xpump up upb dn dnb code4 code3 code2 code1 code0 pump_en vpump vref vdd 0 pump
Xfilter vpump vc1 0 filter
Xpreset vpump vc1 vref sel1 sel0 preset_en pre_t25 pre_t75 vdd 0 preset

* No .ic on the tank: with the whole chain a held tank stops the operating point at the slow
* corner, and the tank starts from its own imbalance well inside the settling time.
.tran 2p {tstop} 0 2p
.option method=trap klu rshunt=1e9
