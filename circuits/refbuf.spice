* reference input buffer
.subckt refbuf ref_in ref vdd vss

* small first stage keeps the load on the 50 ohm line near 3 fF
XMI1n a ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI1p a ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* fan-out of about 4 into the PFD, div4 and 20 fF of wire
XMI2n ref a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMI2p ref a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* wire loads
XCwa a vss cparasitic c=3f
XCwr ref vss cparasitic c=20f
.ends refbuf
