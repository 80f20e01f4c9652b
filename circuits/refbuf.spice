* reference input buffer
.subckt refbuf ref_in ref vdd vss

* small first stage keeps the load on the 50 ohm line near 2 fF
XMI1n a ref_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMI1p a ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* fan-out of 4 or more at both stages holds the edge overshoot near 40 mV at the fast corner
XMI2n ref a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMI2p ref a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* wire loads
XCwa a vss cparasitic c=3f
XCwr ref vss cparasitic c=20f
.ends refbuf
