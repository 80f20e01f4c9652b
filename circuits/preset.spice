* Preset: rppd ladder taps switched onto vctrl and the C1 node
.subckt preset vctrl vc1 vref sel1 sel0 en t25 t75 vdd vss

* ladder, four equal 2 kOhm segments, 150 uA
XRl4 vdd t75 vss rppd w=2u l=15.2u b=0 $ 2 kOhm segments, low enough to settle C1 in 1 us
XRl3 t75 t50 vss rppd w=2u l=15.2u b=0
XRl2 t50 t25 vss rppd w=2u l=15.2u b=0
XRl1 t25 vss vss rppd w=2u l=15.2u b=0
XCref vref vss cap_cmim w=25.8u l=25.8u $ 1 pF, keeps switching noise off the pump reference
XRref t75 vref vss rppd w=2u l=15.2u b=0 $ isolates the pump reference from the preset switches

* select decode, 01 low tap, 10 and 00 mid tap, 11 high tap
Xmps1 s1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmns1 s1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmps0 s0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmns0 s0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

Xmpa1 e25b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand of en, s1b and sel0
Xmpa2 e25b s1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpa3 e25b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmna1 e25b en na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmna2 na1 s1b na2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmna3 na2 sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpa4 e25 e25b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmna4 e25 e25b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xmpb1 e50b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand of en and s0b
Xmpb2 e50b s0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnb1 e50b en nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnb2 nb1 s0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpb4 e50 e50b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnb4 e50 e50b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xmpc1 e75b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand of en, sel1 and sel0
Xmpc2 e75b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpc3 e75b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnc1 e75b en nc1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnc2 nc1 sel1 nc2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnc3 nc2 sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpc4 e75 e75b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmnc4 e75 e75b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transmission gates, about 300 ohm over the window
Xmg25n t25 e25 vctrl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low tap, mostly the nmos conducts
Xmg25p t25 e25b vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmh25n t25 e25 vc1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmh25p t25 e25b vc1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmg50n t50 e50 vctrl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmg50p t50 e50b vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmh50n t50 e50 vc1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmh50p t50 e50b vc1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmg75n t75 e75 vctrl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ high tap, mostly the pmos conducts
Xmg75p t75 e75b vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmh75n t75 e75 vc1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmh75p t75 e75b vc1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire loads
XCwc vctrl vss cparasitic c=10f
XCw1 vc1 vss cparasitic c=10f
.ends preset
