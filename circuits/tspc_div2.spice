* divide-by-2 for the feedback clock, 625 to 312.5 MHz
.subckt tspc_div2 clk q qb ql vdd vss
* The stages are static transmission-gate latches, not TSPC. Every TSPC version tried broke the
* 1.32 V device limit at the fast corner (doc/notes/div-tspc-attempts.md).

* clock phase, minimum size with 2 fF of wire so its edge stays under 1.32 V
XMCkn ckb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMCkp ckb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* master, transparent while the clock is low
* small gates and a large storage inverter keep the clock kick on m near 40 mV
XMT1n sk ckb m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT1p sk clk m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI1n mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI1p mb m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* keeper, minimum size: it only holds the level the gate has set
XMI2n mk mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI2p mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMT2n mk clk m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT2p mk ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* slave, transparent while the clock is high, its held level returns as data
XMT3n mb clk s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT3p mb ckb s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI3n sb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI3p sb s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* keeper inverter, 0.3/0.6 um because it also feeds the data input and qb
XMI4n sk sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI4p sk sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMT4n sk ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMT4p sk clk s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* wire loads
XCwck ckb vss cparasitic c=2f
XCwmb mb vss cparasitic c=2f
XCwsk sk vss cparasitic c=2f

* q, the PFD's input alone
* refbuf's two stages and its 20 fF of wire, so fb reaches the PFD with the reference's edge
XMQ1n qd sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMQ1p qd sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMQ2n q qd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMQ2p q qd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCwqd qd vss cparasitic c=3f
XCwq q vss cparasitic c=20f

* ql, the logic's counters and the monitor's div4
* its own two stages, so that load never reaches the PFD's edge; the driver is q's size
* because its load (two flop clock pins, a div4 input and 20 fF of wire) is as large
XMLn ld sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLp ld sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMOln ql ld vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMOlp ql ld vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCwld ld vss cparasitic c=3f

* qb has only its wire, so its driver is minimum size
XMObn qb sk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMObp qb sk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCwqb qb vss cparasitic c=3f
.ends tspc_div2
