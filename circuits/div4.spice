* divide-by-4 for the logic clock
.subckt div4 clk out vdd vss
* two static transmission-gate toggle stages, built as tspc_div2

* first stage, clocked by the reference
* clock phase
XMCkan ckba clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMCkap ckba clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* master, transparent while the clock is low
XMT1an ska ckba ma vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT1ap ska clk ma vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI1an mba ma vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI1ap mba ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* keeper, minimum size: it only holds the level the gate has set
XMI2an mka mba vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI2ap mka mba vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMT2an mka clk ma vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT2ap mka ckba ma vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* slave, transparent while the clock is high, its held level returns as data
XMT3an mba clk sa vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT3ap mba ckba sa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI3an sba sa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI3ap sba sa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* keeper inverter, minimum size as it only feeds the data input
XMI4an ska sba vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI4ap ska sba vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMT4an ska ckba sa vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT4ap ska clk sa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* wire loads
XCwcka ckba vss cparasitic c=2f
XCwmba mba vss cparasitic c=2f
XCwska ska vss cparasitic c=2f

* second stage, clocked from the first
* 0.3/0.6 um, fan-out near 3 into the second stage's clock and its wire
XMBan ck2 sba vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMBap ck2 sba vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XCwck2 ck2 vss cparasitic c=3f

* clock phase
XMCkbn ckbb ck2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMCkbp ckbb ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* master, transparent while the clock is low
XMT1bn skb ckbb mb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT1bp skb ck2 mb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI1bn mbb mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI1bp mbb mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* keeper, minimum size: it only holds the level the gate has set
XMI2bn mkb mbb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI2bp mkb mbb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMT2bn mkb ck2 mb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT2bp mkb ckbb mb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* slave, transparent while the clock is high, its held level returns as data
XMT3bn mbb ck2 sb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT3bp mbb ckbb sb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI3bn sbb sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI3bp sbb sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* keeper inverter, minimum size as it only feeds the data input
XMI4bn skb sbb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI4bp skb sbb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMT4bn skb ckbb sb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT4bp skb ck2 sb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* wire loads
XCwckb ckbb vss cparasitic c=2f
XCwmbb mbb vss cparasitic c=2f
XCwskb skb vss cparasitic c=2f

* output driver, 2/4 um into the logic clock tree
XMObn out sbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMObp out sbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCwo out vss cparasitic c=10f
.ends div4
