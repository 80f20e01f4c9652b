* oscillator, buffers, feedback divider with the PFD on fb, reference buffer and div4
* needs .param vset b3 b2 b1 b0 tstop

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

* reference, 50 ohm source with 50 ps edges, and the PFD as the load of ref and fb
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 1.55n 3.2n)
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4
XCdig clk_dig 0 cparasitic c=20f
Xpfd ref fb up upb dn dnb vdd 0 pfd

.save v(tankp) v(tankn) v(bufp) v(bufn) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) v(d4p) v(d4n)
.save v(fbclk) v(fb) v(fb_logic) v(ref) v(clk_dig)

.tran 2p {tstop} 0 2p
.option method=trap klu rshunt=1e9
.control
run

set wr_singlescale
set wr_vecnames
option numdgt=10
let tank = v(tankp) - v(tankn)
let buf = v(bufp) - v(bufn)
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let d3 = v(d3p) - v(d3n)
let d4 = v(d4p) - v(d4n)
let fbclk = v(fbclk)
let fb = v(fb)
let fb_logic = v(fb_logic)
let ref = v(ref)
let clk_dig = v(clk_dig)
wrdata div.dat tank buf d1 d2 d3 d4 fbclk fb fb_logic ref clk_dig
.endc
.end
