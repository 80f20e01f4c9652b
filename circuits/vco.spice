* LC oscillator core with band bank and varactor
.subckt vco tankp tankn ct vctrl band3 band2 band1 band0 vb vcc vdd vss

* centre tap feed
* 70 ohm drops about 0.3 V at 4.5 mA, which keeps the tail below 1.6 V collector-emitter at the fast corner
XRct vcc ct vss rppd w=6u l=1.5u b=0
* 1.35 pF holds the centre tap against the second harmonic
XCct ct vss cap_cmim w=30u l=30u

* cross-coupled pair
* Nx=4 keeps 4.5 mA peaks near the fT peak
XQ1 tankp tankn emit vss npn13G2 Nx=4
XQ2 tankn tankp emit vss npn13G2 Nx=4
XCwe emit vss cparasitic c=10f

* tail, 4.5 mA
* Nx=10 at 450 uA a unit is close to the reference density, 108 ohm takes 0.48 V
XQt emit vb te vss npn13G2 Nx=10
XRt te vss vss rppd w=5u l=1.95u b=0

* fixed tank capacitance, 305 fF across the tank
XCfix tankp tankn cap_cmim w=14.26u l=14.26u
XCwp tankp vss cparasitic c=15f
XCwn tankn vss cparasitic c=15f

* varactor gate bias, a replica of the varactor's threshold above a 0.53 V tap
* the diode-connected device at the varactor's length follows its threshold over temperature
* and process, which cuts the drift of the mid-window frequency from -40 to 125 C by a third
* 550 ohm feeds the replica 0.32 mA, near its threshold, and keeps vg stiff against control steps
XRg1 vdd vg vss rppd w=4u l=8.4u b=0
XMgd vg vg vgx vss sg13_lv_nmos w=100u l=0.2u ng=50 as=30p ad=30p ps=120u pd=120u
* 300 ohm tap, so the replica's current moves it little
XRx1 vdd vgx vss rppd w=4u l=12.2u b=0
XRx2 vgx vss vss rppd w=4u l=7.0u b=0
XCvgx vgx vss cap_cmim w=20u l=20u
* 2 pF takes the charge that control steps push through both varactors
XCvg vg vss cap_cmim w=36.5u l=36.5u

* bank drain bias, vdd/2
XRs1 vdd vsw vss rppd w=0.5u l=19u b=0
XRs2 vsw vss vss rppd w=0.5u l=19u b=0
XCvsw vsw vss cap_cmim w=10u l=10u

* varactor
* 300 fF coupling against about 600 fF of varactor keeps the gate swing near a third of the
* tank's, so gate to bulk stays under 1.32 V with the gate biased where the window is centred
XCvp tankp gp cap_cmim w=14.1u l=14.1u
XCvn tankn gn cap_cmim w=14.1u l=14.1u
* 500 ohm settles the gate in 0.45 ns after a control step and costs about 3% of tank Q
XRgp vg gp vss rppd w=1u l=1.8u b=0
XRgn vg gn vss rppd w=1u l=1.8u b=0
* 240 x 1 um fingers at 0.2 um, Q about 9 at 10 GHz
XMvp vctrl gp vctrl vss sg13_lv_nmos w=240u l=0.2u ng=240 as=72p ad=72p ps=288u pd=288u rfmode=1
XMvn vctrl gn vctrl vss sg13_lv_nmos w=240u l=0.2u ng=240 as=72p ad=72p ps=288u pd=288u rfmode=1
* holds the source-drain node against the second harmonic
XCvt vctrl vss cap_cmim w=8u l=8u

* band bank, binary, each bit a pair of coupling capacitors and a series switch
* shunts of 1 um pull the drains to ground when on, so the series switch sees the full gate drive
* drain bias resistors scale inversely with weight so every bit settles with the same 0.8 ns
* bit 0: 25.7 fF, 10.3 um switch
XCb0p tankp d0p cap_cmim w=4.14u l=4.14u
XCb0n tankn d0n cap_cmim w=4.14u l=4.14u
XMb0 d0p band0 d0n vss sg13_lv_nmos w=10.3u l=0.13u ng=6 as=3.1p ad=3.1p ps=14u pd=14u
XMb0p d0p band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb0n d0n band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRb0p vsw d0p vss rppd w=0.5u l=38u b=0
XRb0n vsw d0n vss rppd w=0.5u l=38u b=0
* bit 1: 51 fF, 20.5 um switch
XCb1p tankp d1p cap_cmim w=5.84u l=5.84u
XCb1n tankn d1n cap_cmim w=5.84u l=5.84u
XMb1 d1p band1 d1n vss sg13_lv_nmos w=20.5u l=0.13u ng=12 as=6.2p ad=6.2p ps=27u pd=27u
XMb1p d1p band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb1n d1n band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRb1p vsw d1p vss rppd w=0.5u l=19u b=0
XRb1n vsw d1n vss rppd w=0.5u l=19u b=0
* bit 2: 103 fF, 41.1 um switch
XCb2p tankp d2p cap_cmim w=8.28u l=8.28u
XCb2n tankn d2n cap_cmim w=8.28u l=8.28u
XMb2 d2p band2 d2n vss sg13_lv_nmos w=41.1u l=0.13u ng=24 as=12.3p ad=12.3p ps=55u pd=55u
XMb2p d2p band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMb2n d2n band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XRb2p vsw d2p vss rppd w=1u l=19u b=0
XRb2n vsw d2n vss rppd w=1u l=19u b=0
* bit 3: 205 fF, 82.2 um switch
XCb3p tankp d3p cap_cmim w=11.69u l=11.69u
XCb3n tankn d3n cap_cmim w=11.69u l=11.69u
XMb3 d3p band3 d3n vss sg13_lv_nmos w=82.2u l=0.13u ng=48 as=24.7p ad=24.7p ps=110u pd=110u
XMb3p d3p band3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=6u pd=6u
XMb3n d3n band3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=6u pd=6u
XRb3p vsw d3p vss rppd w=2u l=19u b=0
XRb3n vsw d3n vss rppd w=2u l=19u b=0
.ends vco
