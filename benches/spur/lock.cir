* detector, pump and filter in lock, fb through tspc_div2
* the bench writes .param code vset tclk extra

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

* reference, 50 ohm source with 50 ps edges into refbuf, loaded by the PFD and div4
Vref refsrc 0 PULSE(0 {vdd} {tref-25p} 50p 50p {0.5*tper-50p} {tper})
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4

* feedback: tspc_div2 clocked at twice the reference from a 50 ohm source with 50 ps edges
* tclk places the fb edges. When fb starts high, one extra clock pulse before the first cycle
* takes it low, so its first rising edge comes from the clock edge at tclk.
Vck cksrc ckmid PWL(0 0 {0.5n-25p} 0 {0.5n+25p} {vdd*extra} {1.0n-25p} {vdd*extra} {1.0n+25p} 0)
Vckrun ckmid 0 PULSE(0 {vdd} {tclk-25p} 50p 50p {0.25*tper-50p} {0.5*tper})
Rck cksrc fbclk 50
XCwck fbclk 0 cparasitic c=5f
Xfbdiv fbclk fb fbb fb_logic vdd 0 tspc_div2

* logic loads on fb_logic: two flop clock pins (the first two clock inverters of the kit's
* sg13g2_dfrbp_1, 0.74/1.12 um), the monitor's div4 and 20 fF of wire
XMf1n f1 fb_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf1p f1 fb_logic vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg1n g1 f1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg1p g1 f1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMf2n f2 fb_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf2p f2 fb_logic vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg2n g2 f2 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg2p g2 f2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
Xmondiv fb_logic fb_mon vdd 0 div4
XCwfbl fb_logic 0 cparasitic c=20f

* detector, pump, filter and preset
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en t25 t75 vdd 0 preset

* window detector, the PFD's second load, its clear held low by the logic
* placed last so that the other devices keep their mismatch draws
Xwindow up dn window_clear window_flag vdd 0 window
Vclear clears 0 0
Rclear clears window_clear 1k
XCwflag window_flag 0 cparasitic c=20f

* vctrl monitor on the preset taps, a load on vctrl, its flags into synchronizer flop D pins
* (the kit's sg13g2_dfrbp_1 input inverter) and 10 fF of wire, after the window for the same reason
Xvmon vctrl t25 t75 vctrl_low vctrl_high vdd 0 vctrl_mon
XMdln dlb vctrl_low 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdlp dlb vctrl_low vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMdhn dhb vctrl_high 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdhp dhb vctrl_high vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XCwlow vctrl_low 0 cparasitic c=10f
XCwhigh vctrl_high 0 cparasitic c=10f

* With fb high at the operating point, the down latch starts as if that edge had been seen and reset.
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.au)={vdd} v(xpfd.ad)={vdd*(1-extra)}
.ic v(vctrl)={vset} v(vc1)={vset}
.ic v(xwindow.qn)={vdd} v(xwindow.q)=0

* cap corner, for the charge arithmetic
Vcscale cscale 0 {cap_carea/1.5e-15}
Rcscale cscale 0 1meg

.save v(ref) v(fb) v(up) v(dn) v(vctrl) v(vc1) v(cscale) v(vdd)
.options method=trap reltol=1e-4
