* oscillator, coil, bias and buffers with the first divider as load
* the bench sets .param vset b3 b2 b1 b0; the oscillator has its own vcc source so that its
* supply current reads the tail current, and Vpp and Vdd carry ac 1 only to name the inputs of
* the noise runs

Vccv vccv 0 {vcc}
Vcc vcc 0 {vcc}
Vdd vdd 0 dc {vdd} ac 1
Vctl vc0 0 {vset}
Vb3 b3 0 {b3*vdd}
Vb2 b2 0 {b2*vdd}
Vb1 b1 0 {b1*vdd}
Vb0 b0 0 {b0*vdd}
Rctl vc0 vctrl 50
Rb3 b3 band3 1k
Rb2 b2 band2 1k
Rb1 b1 band1 1k
Rb0 b0 band0 1k

Xbias vb vcc 0 bias
Xvco tankp tankn ct vctrl band3 band2 band1 band0 vb vccv vdd 0 vco
Xcoil tankp tankn ct 0 coil
Xbuf tankp tankn bufp bufn vb vcc 0 vcobuf
Xout tankp tankn outp outn vb vcc 0 outbuf

* serializer clock input, 60 fF a side with its wire
XCop outp 0 cap_cmim w=6.3u l=6.3u
XCon outn 0 cap_cmim w=6.3u l=6.3u

* first divider and its wire to the second
Xdiv bufp bufn d1p d1n vb vcc 0 cml_div2 itail=3m
XCd1p d1p 0 cparasitic c=20f
XCd1n d1n 0 cparasitic c=20f
