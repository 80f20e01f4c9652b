* vctrl monitor: two comparators with hysteresis at the ends of the control window
.subckt vctrl_mon vctrl t25 t75 vctrl_low vctrl_high vdd vss

* bias, about 2 uA from an rppd into a long diode
XRb vdd nb vss rppd w=0.5u l=60u b=9 $ about 310 kOhm, sets the bias near 2 uA
XMb nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so the mirrors copy it closely
XMpn pb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same current into the pmos bias
XMpd pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos bias diode

* high comparator, nmos pair at the 0.9 V tap
* vctrl sits on the diode side, whose drain hardly moves when the output switches.
XMht th nb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, one bias current
XMh1 dh vctrl th vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow enough to keep th low for the pair's drain headroom
XMh2 oh t75 th vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhd dh dh vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide, holds dh high so the pair stays saturated at 125 C
XMhm oh dh vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* high second stage, xh falls as vctrl goes above the tap
* The first stage's output cannot fall below the tail, which follows vctrl, so an inverter on
* it would trip about 130 mV early. This pmos sees the load's own gate voltage at balance instead.
XMhg xh oh vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ twice the load against half the bias, so xh falls just past balance
XMhk xh nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the bias current

* high hysteresis
* A fixed half step of current into the diode side moves the rising threshold up, and a full
* step switched onto the output once it is high moves the falling threshold as far down.
XMhf dh pb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 4% of the tail
XMhs hs pb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ twice the fixed one
XMhw oh xh hs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, on while vctrl is high

* high output
XMhan ha xh vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits the crossover current
XMhap ha xh vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhbn hb ha vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhbp hb ha vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMhon vctrl_high hb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives a flop D pin and its wire
XMhop vctrl_high hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low comparator, pmos pair at the 0.3 V tap
XMlt tl pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, one bias current
XMl1 dl vctrl tl vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ wide, so the pair stays in weak inversion
XMl2 ol t25 tl vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMld dl dl vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long load for gain
XMlm ol dl vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low second stage, xl rises as vctrl goes below the tap
XMlg xl ol vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the load against half the bias, so xl rises just past balance
XMlk xl pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the bias current

* low hysteresis, the nmos mirror of the high side
XMlf dl nb vss vss sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 4% of the tail
XMls ls nb vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ twice the fixed one
XMlw ol xl ls vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, on while vctrl is low

* low output
XMlan la xl vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits the crossover current
XMlap la xl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlon vctrl_low la vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives a flop D pin and its wire
XMlop vctrl_low la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCwv vctrl vss cparasitic c=5f
XCw25 t25 vss cparasitic c=5f
XCw75 t75 vss cparasitic c=5f
.ends vctrl_mon
