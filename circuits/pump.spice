* Bias-controlled charge pump: current-steering switches, replica leg, 5-bit bias DAC
* (Jo et al., Low Phase-Noise Dual-Band Frequency Synthesizer, section 3.2)
.subckt pump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd vss

* step reference, vdd - vref = vdd/4 across rppd, so Icp x R tracks the filter R
XRvi vdd s vss rppd w=2u l=112.6u b=0 $ 14.6 kOhm, same width as the filter R
Xmvi s gvi vss vss sg13_lv_nmos w=2.4u l=3u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ 20 uA, two fingers so mcopy stays saturated at vbd in every corner
Xmcopy vbd gvi vss vss sg13_lv_nmos w=2.4u l=3u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ copy of mvi into the pmos mirror
Xmota1 oa s ot vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ error amplifier pair, s is the non-inverting input
Xmota2 ob vref ot vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmload1 oa oa vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ both pair drains on diodes, so the pair is balanced whatever gvi is
Xmload2 ob ob vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
Xmout1 gvi oa vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ output mirrors, gvi is free to sit where mvi needs it
Xmout2 nn ob vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
Xmsk1 nn nn vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long sink mirror, its drain mismatch is the largest offset term
Xmsk2 gvi nn vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRtail ot vss vss rppd w=1u l=78u b=0 $ 20 kOhm tail, the amplifier needs no other bias
XCc gvi vss cap_cmim w=36.5u l=36.5u $ 2 pF, dominant pole of the reference loop

* binary DAC, 5 uA a unit into the half-size master, so 10 uA a step at the output
Xmpd vbd vbd vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four units, 20 uA
Xmb0 b0 vbd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit per lsb
Xmb1 b1 vbd vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmb2 b2 vbd vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xmb3 b3 vbd vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xmb4 b4 vbd vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
Xms0 b0 cb0 vbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos code switches stay fully on with vbn near 0.5 V
Xms1 b1 cb1 vbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xms2 b2 cb2 vbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xms3 b3 cb3 vbn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xms4 b4 cb4 vbn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xmic0p cb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmic0n cb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmic1p cb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmic1n cb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmic2p cb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmic2n cb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmic3p cb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmic3n cb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmic4p cb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmic4n cb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable
* With en low the bias, the replica and both sources keep running into the dump node and
* only the output gate opens, so enabling the pump moves no bias node.
Xmpen enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmnen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmgon out en vctrl vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ output gate, both halves alike so their gate feedthrough cancels; wide, so out moves less from vctrl while UP and DN overlap
Xmgop out enb vctrl vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
Xmgdn out enb dump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parks out on the dump node while disabled
Xmgdp out en dump vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* master sink, half the output sink
Xmnm vbn vbn vss vss sg13_lv_nmos w=50u l=4u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ long nmos, output conductance is the largest ratio error

* replica leg, the diode through the switch copies sets vbp for equal currents at vctrl = vbp
Xmpr xpr vbp vdd vdd sg13_lv_pmos w=600u l=3u ng=60 as=117p ad=114p ps=643.4u pd=622.8u $ same as mpo
Xspr vbp vss xpr vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as spo, always on
Xsnr vbp vdd xnr vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as sno, always on
Xmnr xnr vbn vss vss sg13_lv_nmos w=100u l=4u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ same as mno

* output leg
Xmpo xp vbp vdd vdd sg13_lv_pmos w=600u l=3u ng=60 as=117p ad=114p ps=643.4u pd=622.8u $ wide and long, saturated with 0.24 V left at code 31
Xspo out upb xp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ output switch, short for low charge
Xspd dump up xp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ dump switch, same size
Xmno xn vbn vss vss sg13_lv_nmos w=100u l=4u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ long, 0.25 V left at the bottom of the window
Xsno out dn xn vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as wide as spo, so both pairs switch alike
Xsnd dump dnb xn vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* dump node follower, complementary inputs cover 0.3 to 0.9 V
Xmfn1 fa vctrl ftn vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ nmos pair, works above about 0.5 V
Xmfn2 dump dump ftn vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
Xmftn ftn gvi vss vss sg13_lv_nmos w=60u l=3u ng=50 as=11.76p ad=11.4p ps=82u pd=79u $ twenty-five times mvi, 500 uA, for gm against the dump node's mismatch current
Xmfl1 fa fa vdd vdd sg13_lv_pmos w=800u l=1u ng=160 as=153.5p ad=152p ps=871.4u pd=860.8u $ wide, keeps the pair out of triode at 0.9 V with 250 uA
Xmfl2 dump fa vdd vdd sg13_lv_pmos w=800u l=1u ng=160 as=153.5p ad=152p ps=871.4u pd=860.8u
Xmfp1 fpl vctrl ftp vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ pmos pair, works below about 0.6 V
Xmfp2 dump dump ftp vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xmftp ftp vbd vdd vdd sg13_lv_pmos w=200u l=2u ng=100 as=38.6p ad=38p ps=242.6u pd=238u $ a hundred units, 500 uA
Xmfl3 fpl fpl vss vss sg13_lv_nmos w=400u l=1u ng=80 as=77.5p ad=76p ps=441u pd=430.4u $ wide, keeps the pair out of triode at 0.3 V with 250 uA
Xmfl4 dump fpl vss vss sg13_lv_nmos w=400u l=1u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
XCd dump vss cap_cmim w=25.8u l=25.8u $ 1 pF, holds the dump node during the switching

.ends pump
