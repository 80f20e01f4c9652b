* CML to CMOS converter, 625 MHz
.subckt cml2cmos inp inn out vb vcc vdd vss
* vb and vcc are unused: the CML levels reach the CMOS side only through the coupling capacitors

* trip-point replica
* same devices as the input inverters, input tied to output, so the bias follows their threshold
XMrn vt vt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMrp vt vt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCvt vt vss cap_cmim w=8u l=8u

* AC coupling from the CML levels
* 150 fF with 40 kohm holds 6 ns against a 0.8 ns half period
XCip inp gp cap_cmim w=10u l=10u
XCin inn gn cap_cmim w=10u l=10u
XRbp vt gp vss rppd w=0.5u l=77u b=0
XRbn vt gn vss rppd w=0.5u l=77u b=0

* input inverters, biased at their trip point
XM1pn ap gp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM1pp ap gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM1nn an gn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM1np an gn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* second stage, 0.5/1 um: its input edges are slow, so a fan-out near 1 does not overshoot
XM2pn bp ap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2pp bp ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM2nn bn an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2np bn an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* weak cross-coupled pair keeps bp and bn complementary
XMxpn bp bn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMxpp bp bn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMxnn bn bp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMxnp bn bp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* output driver, from the inn side so that out follows inp
* sized for a fan-out near 4 into the divider clock and its wire, which holds the edge overshoot to about 40 mV
XM3n out bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM3p out bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* dummy of the driver on bp, so that bp and bn carry the same load
XM3dn dp bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM3dp dp bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* wire loads
XCwgp gp vss cparasitic c=3f
XCwgn gn vss cparasitic c=3f
XCwo out vss cparasitic c=5f
XCwdp dp vss cparasitic c=5f
.ends cml2cmos
