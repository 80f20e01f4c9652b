* pulsed charge of PFD and pump into vctrl held at vset by a source, filter and idle preset on
* the node; the source's current is the net charge, with the pump's own output charge in it
* needs .param code vset and the fb source Vfb on fbsrc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre preset_en 0 0
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(code-2*floor(code/2))}

* reference and feedback, 50 ohm sources with 50 ps edges into refbuf copies, ref loaded by div4
Vref refsrc 0 PULSE(0 {vdd} {2.0n-25p} 50p 50p 1.55n 3.2n)
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4
Rfb fbsrc fb_in 50
Xfbbuf fb_in fb vdd 0 refbuf

Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en pre_t25 pre_t75 vdd 0 preset
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.au)={vdd} v(xpfd.ad)={vdd}
Vhold vctrl 0 {vset}
.ic v(vc1)={vset}
.save v(ref) v(fb) v(up) v(dn) i(vhold)

.options method=trap reltol=1e-4
