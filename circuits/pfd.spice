* Tri-state PFD, dynamic TSPC latches with a NOR reset (short reset path)
* Widths are three times what speed needs, because delay mismatch between the up and down
* paths is the largest random term in the static phase error.
.subckt pfd ref fb up upb dn dnb vdd vss

* up latch, clocked by ref
Xmp1u n1u ref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ precharge pair
Xmp2u au rst n1u vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmn3u au rst vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reset pull-down, strong enough to end UP fast
Xmp4u qbu au vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ restores qbu after reset
Xmn5u qbu ref n2u vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ evaluate stack, sets UP on the ref edge
Xmn6u n2u au vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* down latch, clocked by fb, the exact mirror of the up latch
Xmp1d n1d fb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmp2d ad rst n1d vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmn3d ad rst vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmp4d qbd ad vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xmn5d qbd fb n2d vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xmn6d n2d ad vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* reset, NOR of both latch nodes driving the reset gates itself
* No delay stages: a short latch pulse keeps the pump's static charge offsets small in ps, and
* the first driver stages below settle within it.
Xmpr1 nr1 qbu vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ series NOR pull-up, twice the nmos
Xmpr2 rst qbd nr1 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xmnr1 rst qbu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xmnr2 rst qbd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* up drivers, complementary with a pass gate matching one inverter
* The last stages are only mildly skewed. A slow edge crosses the switch threshold at a
* time that moves with vctrl, and that was the largest error at the ends of the window.
Xmpu1 u1 qbu vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ first stage off the dynamic node, wide so u1 settles within the pulse
Xmnu1 u1 qbu vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xmpu2 u2 u1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xmnu2 u2 u1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmpu3 up u2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ rise slower than fall, so the pmos pair makes before it breaks
Xmnu3 up u2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xmtnu u1 vdd u3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ always-on pass gate, delay equal to the u2 stage
Xmtpu u1 vss u3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xmpu4 upb u3 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xmnu4 upb u3 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* down drivers, same structure
Xmpd5 d1 qbd vdd vdd sg13_lv_pmos w=8.6u l=0.13u ng=1 as=2.924p ad=2.924p ps=17.88u pd=17.88u $ first stage off the dynamic node, wide so d1 settles within the pulse; the pass gate below sets the dn lead
Xmnd5 d1 qbd vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xmpd6 d2 d1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xmnd6 d2 d1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmpd7 dn d2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ rise faster than fall, so the nmos pair makes before it breaks
Xmnd7 dn d2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xmtnd d1 vdd d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow pass gate: dn leads dnb, so the nmos pair switches on dn
Xmtpd d1 vss d3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmpd8 dnb d3 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
Xmnd8 dnb d3 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* wire loads
XCwu up vss cparasitic c=10f
XCwub upb vss cparasitic c=10f
XCwd dn vss cparasitic c=10f
XCwdb dnb vss cparasitic c=10f
XCwr rst vss cparasitic c=3f
.ends pfd
