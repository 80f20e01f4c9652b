* dubcp top level
.subckt dubcp ref_in outp outn clk_dig fb_logic band3 band2 band1 band0 code4 code3 code2 code1 code0
+ pump_en preset_en sel1 sel0 window_clear window_flag fb_monitor vctrl_low vctrl_high vcc vdd vss

* reference path and detector
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb vdd vss pfd
Xclkdiv ref clk_dig vdd vss div4
Xwindow up dn window_clear window_flag vdd vss window

* pump, filter and preset
Xpump up upb dn dnb code4 code3 code2 code1 code0 pump_en vctrl vref vdd vss pump
Xfilter vctrl vc1 vss filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en t25 t75 vdd vss preset

* oscillator and buffers
Xbias vb vcc vss bias
Xvco tankp tankn ct vctrl band3 band2 band1 band0 vb vcc vdd vss vco
Xcoil tankp tankn ct vss coil
Xvcobuf tankp tankn bufp bufn vb vcc vss vcobuf
Xoutbuf tankp tankn outp outn vb vcc vss outbuf

* feedback divider, 10 GHz to the reference
Xfbdiv1 bufp bufn d1p d1n vb vcc vss cml_div2 itail=3m
Xfbdiv2 d1p d1n d2p d2n vb vcc vss cml_div2 itail=2m
Xfbdiv3 d2p d2n d3p d3n vb vcc vss cml_div2 itail=1.5m
Xfbdiv4 d3p d3n d4p d4n vb vcc vss cml_div2 itail=1m
Xconv d4p d4n fbclk vb vcc vdd vss cml2cmos
Xtspc fbclk fb fbb fb_logic vdd vss tspc_div2

* frequency monitor's divider
Xmondiv fb_logic fb_monitor vdd vss div4

* vctrl monitor on the preset taps, placed last so that the other devices keep their mismatch draws
Xvmon vctrl t25 t75 vctrl_low vctrl_high vdd vss vctrl_mon
.ends dubcp
