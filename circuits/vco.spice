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

* fixed tank capacitance, 330 fF across the tank
XCfix tankp tankn cap_cmim w=14.83u l=14.83u
XCwp tankp vss cparasitic c=15f
XCwn tankn vss cparasitic c=15f

* varactor gate bias, 0.98 and 0.67 of vdd
* every gate voltage stays at or below vdd, so no gate sees more than 1.26 V to bulk at the fast corner
* 60 uA through the ladder, and 2 pF on each tap takes the common-mode charge of both halves
XRl1 vdd vgt vss rppd w=1u l=1.17u b=0
XRl2 vgt vgl vss rppd w=1u l=23.6u b=0
XRl3 vgl vss vss rppd w=1u l=51.8u b=0
XCgt vgt vss cap_cmim w=36.5u l=36.5u
XCgl vgl vss cap_cmim w=36.5u l=36.5u

* bank drain bias, vdd/2
XRs1 vdd vsw vss rppd w=0.5u l=19u b=0
XRs2 vsw vss vss rppd w=0.5u l=19u b=0
XCvsw vsw vss cap_cmim w=10u l=10u

* varactor, two slices with the gate on a fixed tap and the source-drain AC-coupled to the tank
* the source-drain node sits at vctrl through its resistor, so raising vctrl depletes the channel
* the slices turn off around 0.45 and 0.7 V, and the tank swing on the source-drain spreads each
* step over about 0.4 V, so their sum is close to a straight line from 0.35 to 0.85 V
* high slice: 158 fF coupling against about 90 fF of channel lets most of the swing reach the
* source-drain, which carries this slice's step up to the top of the window
XCvhp tankp shp cap_cmim w=10.22u l=10.22u
XCvhn tankn shn cap_cmim w=10.22u l=10.22u
* 950 ohm settles the source-drain in 0.25 ns after a control step
XRvhp vctrl shp vss rppd w=1u l=3.55u b=0
XRvhn vctrl shn vss rppd w=1u l=3.55u b=0
* 36 x 1 um fingers at 0.2 um
XMvhp shp vgt shp vss sg13_lv_nmos w=36u l=0.2u ng=36 as=10.8p ad=10.8p ps=43.2u pd=43.2u rfmode=1
XMvhn shn vgt shn vss sg13_lv_nmos w=36u l=0.2u ng=36 as=10.8p ad=10.8p ps=43.2u pd=43.2u rfmode=1
* low slice: 99 fF coupling against about 130 fF of channel keeps its step narrower, in the lower half
XCvlp tankp slp cap_cmim w=8.12u l=8.12u
XCvln tankn sln cap_cmim w=8.12u l=8.12u
* 1.5 kOhm settles it in 0.35 ns
XRvlp vctrl slp vss rppd w=1u l=5.69u b=0
XRvln vctrl sln vss rppd w=1u l=5.69u b=0
* 53 x 1 um fingers at 0.2 um
XMvlp slp vgl slp vss sg13_lv_nmos w=53u l=0.2u ng=53 as=15.9p ad=15.9p ps=63.6u pd=63.6u rfmode=1
XMvln sln vgl sln vss sg13_lv_nmos w=53u l=0.2u ng=53 as=15.9p ad=15.9p ps=63.6u pd=63.6u rfmode=1
* holds vctrl against the common mode of the tank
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
