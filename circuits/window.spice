* UP/DN window detector, a pulse-width filter on each lone pulse into a set-dominant latch
* A lone UP (UP high, DN low) longer than the window sets the flag, and so does a lone DN. The
* overlap of the two is not lone, so it never charges a filter node.
.subckt window up dn clear flag vdd vss

* input inverters
* The PFD's DN rises 6 to 11 ps before its UP when ref and fb are aligned (tt, slow, fast). The
* dn inverter's pull-down is made weaker than the up one, which centres the window on zero offset.
Xmuln ua up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xmulp ua up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xmdln dl dn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.21p ad=0.21p ps=2u pd=2u $ drives both pass gates and the pull-up; weaker than the up side, the slow side
Xmdlp dl dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ only the reset edge, so small to kick dl little

* local copies of up and dn for the pass-gate pmos
* Gated from the PFD's own edge, a pass pmos turned off before the pull-up beside it was on and
* kicked the floating output 0.1 V above vdd. One inverter later, it turns off after the pull-up.
Xmurn ur ua vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small beside its cap, so its input edge lifts it little
Xmurp ur ua vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xmdrn dr dl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xmdrp dr dl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XCur ur vss cap_cmim w=2u l=2u $ holds ur against the pass pmos channel
XCdr dr vss cap_cmim w=2.5u l=2.5u $ more than ur's, as ua's fall reaches dr through the pass pmos

* lone UP: eub follows ua while dn is low and is held high while dn is high
* Pass gates and single pull-ups leave no floating stack node for an input edge to kick
* past a rail.
Xmtun eub dl ua vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xmtup eub dr ua vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xmhu eub dl vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ ends the pulse as soon as dl falls, small so its edge kicks eub little
XCeu eub vss cap_cmim w=1.15u l=1.15u $ takes the pull-up's kick as it turns off

* lone DN, the mirror
Xmtdn edb ua dl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xmtdp edb ur dl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xmhd edb ua vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XCed edb vss cap_cmim w=1.1u l=1.1u

* pulse-width filters: xu and xd charge through the rppd while the pulse lasts and are
* emptied at once when it ends, so only a pulse longer than the RC delay reaches the latch
Xmcu pu eub vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ switch, small beside the resistor
Xmru xu eub vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ empties the node in about 20 ps
XCu xu vss cap_cmim w=1.4u l=1.4u
Xmcd pd edb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xmrd xd edb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCd xd vss cap_cmim w=1.3u l=1.3u $ a little below xu's, as the DN window is the longer one

* flag latch on qn, low while flagged: xu or xd pulls it down once past the nmos threshold,
* clear pulls it up, and a weak inverter keeps it
* The set devices are several times the clear's strength, so a set still asserted when clear
* ends (stopped feedback) flags again at once.
Xmsu qn xu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, so the fast fall of xu kicks qn little
Xmsd qn xd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xmcln clb clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmclp clb clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xmclr qn clb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ a third of one set nmos
Xmqn q qn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmqp q qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xmkn qn q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long keeper, weak beside set and clear
Xmkp qn q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* output buffer into the sampling flop's D pin and about 20 fF of wire
Xmo1n fo q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xmo1p fo q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xmo2n flag fo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xmo2p flag fo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire loads
XCwup up vss cparasitic c=2f
XCwdn dn vss cparasitic c=2f
XCweu eub vss cparasitic c=1f
XCwed edb vss cparasitic c=1f
XCwq qn vss cparasitic c=1f
XCwcl clear vss cparasitic c=1f

* filter resistors, last so that the other devices keep their mismatch draws
XRu pu xu vss rppd w=0.5u l=3.5u b=0 $ about 2 kOhm
XRd pd xd vss rppd w=0.5u l=3.5u b=0

* reset-edge holders, placed after the resistors for the same reason
* At reset dl rises and turns the pull-up off one inverter before dr turns the pass pmos on.
* eub floated high in that gap and took dl's edge to 0.1 V above vdd at fast. A second pull-up
* gated from dl two inverters later holds eub through the edge, and it is off during every lone
* pulse. edb is held the same way from ua.
Xmgun dx dr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmgup dx dr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCdx dx vss cap_cmim w=1u l=1u $ dx only has to be slow, so a cap takes dr's kick
Xmgu eub dx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ holds eub against dl's edge
Xmgdn ux ur vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmgdp ux ur vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCux ux vss cap_cmim w=1u l=1u
Xmgd edb ux vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* kick caps on the inverter and latch nodes
XCua ua vss cap_cmim w=0.6u l=0.6u $ half of dl's, as the up inverter is half the dn one
XCdl dl vss cap_cmim w=0.8u l=0.8u
XCq q vss cap_cmim w=1.2u l=1.2u $ q is past the set decision, so this costs no window
XCqn qn vss cap_cmim w=1u l=1u $ takes the set nmos kick as xu is emptied
.ends window
