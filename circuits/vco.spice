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

* fixed tank capacitance, 264 fF across the tank
XCfix tankp tankn cap_cmim w=13.227u l=13.227u
XCwp tankp vss cparasitic c=15f
XCwn tankn vss cparasitic c=15f

* gate taps of the follower-fed slices, 0.66, 0.80 and 0.94 of vdd
* 600 uA holds each tap within about 400 ohm, so with 2 pF a tap settles in under 1 ns from the
* charge that a control step pushes through the slices
* The top leg is rsil, whose 3100 ppm/K against rppd's 170 lets the taps fall 0.12 (vg3) to
* 0.20 mV/K (vg5). The steps then move down as the tank warms and cancel part of its drift.
XRl1 vdd vg5 vss rsil w=3u l=49.92u b=0
XRl2 vg5 vg4 vss rppd w=3u l=2.99u b=0
XRl3 vg4 vg3 vss rppd w=3u l=2.97u b=0
XRl4 vg3 vss vss rppd w=3u l=15.03u b=0
XCg3 vg3 vss cap_cmim w=36.5u l=36.5u
XCg4 vg4 vss cap_cmim w=36.5u l=36.5u
XCg5 vg5 vss cap_cmim w=36.5u l=36.5u

* tracking gate taps of the vctrl-fed slices, 0.47, 0.60, 0.79, 0.96 and 1.10 V at tt and 27 C
* The ladder hangs from a diode of the slices' own 1 um fingers, so the taps fall with the slices'
* threshold. Its current comes from a reference, so the taps sit at nearly fixed offsets above the
* diode, and the span (vt5 less vt1) moves by 4 to 5% over the corners. A feed resistor from vcc
* made the span follow vcc by 1.8 times, which pulled the slow and fast steps apart.
* The reference is a delta-VBE cell on rsil, whose 3100 ppm/K nearly cancels the thermal
* voltage's, so the span grows only 0.034%/K and the taps fall 0.72 (vt1) to 0.50 mV/K (vt5).

* reference core, 100 uA a leg
* HV PMOS because their sources sit on vcc, 0.4 V of rppd degeneration for mirror accuracy and noise
XRp1 vcc s1 vss rppd w=1u l=15.4u b=0
XMp1 pg pg s1 vcc sg13_hv_pmos w=80u l=0.6u ng=8
XRp2 vcc s2 vss rppd w=1u l=15.4u b=0
XMp2 n1 pg s2 vcc sg13_hv_pmos w=80u l=0.6u ng=8
XQr1 n1 n1 vss vss npn13G2 Nx=1
XQr2 pg n1 e2 vss npn13G2 Nx=8
* 58 mV of delta-VBE across about 580 ohm
XRr1 e2 vss vss rsil w=1u l=83.6u b=0

* start-up
* With no current the ladder's top is low, so st rises to vcc and Ms pulls the mirror on. Once
* the ladder runs, Mq holds st near ground and Ms is off. Mq senses vt5 rather than the core,
* because n1 sits near a threshold already at a few nA and would let the core stall at fast and
* -40 C. Both are HV because st reaches vcc at power-up.
XRst vcc st vss rhigh w=0.5u l=140u b=0
XMq st vt5 vss vss sg13_hv_nmos w=20u l=0.5u ng=4
XMs pg st vss vss sg13_hv_nmos w=1u l=1u ng=1

* 1 MOhm and 5 pF on the output gate keep the core's noise out of the taps above 32 kHz
XRf pg pf vss rhigh w=0.5u l=370u b=0
XCf pf vcc cap_cmim w=58u l=58u

* ladder feed, six times the core, 600 uA
XRp3 vcc s3 vss rppd w=6u l=15.4u b=0
XMp3 vt5 pf s3 vcc sg13_hv_pmos w=480u l=0.6u ng=48
XRt2 vt5 vt4 vss rppd w=3u l=2.60u b=0
XRt3 vt4 vt3 vss rppd w=3u l=3.02u b=0
XRt4 vt3 vt2 vss rppd w=3u l=3.49u b=0
XRt5 vt2 vt1 vss rppd w=3u l=2.30u b=0
* 110 mV above the diode
XRtd vt1 vtd vss rppd w=3u l=1.87u b=0
* 640 fingers at 600 uA (0.94 uA a finger) give the diode -0.75 mV/K
XMtd vtd vtd vss vss sg13_lv_nmos w=640u l=0.2u ng=640 as=192p ad=192p ps=768u pd=768u
XCt1 vt1 vss cap_cmim w=36.5u l=36.5u
XCt2 vt2 vss cap_cmim w=36.5u l=36.5u
XCt3 vt3 vss cap_cmim w=36.5u l=36.5u
XCt4 vt4 vss cap_cmim w=36.5u l=36.5u
XCt5 vt5 vss cap_cmim w=36.5u l=36.5u

* bank drain bias, vdd/2
XRs1 vdd vsw vss rppd w=0.5u l=19u b=0
XRs2 vsw vss vss rppd w=0.5u l=19u b=0
XCvsw vsw vss cap_cmim w=10u l=10u

* control followers for the upper slices
* A follower's source sits a threshold below vctrl, so a slice fed from it steps with vctrl a
* threshold above its gate tap, which no gate under 1.32 V reaches directly. The follower's
* threshold cancels the slice's over process and temperature, so it has the slices' 1 um fingers.
XMfa vdd vctrl vsa vss sg13_lv_nmos w=60u l=0.2u ng=60 as=18p ad=18p ps=72u pd=72u
* 2 kOhm sink, about 200 uA at the top of the window, settles the source in about 1 ns
XRsa vsa vss vss rppd w=1u l=7.57u b=0
XCsa vsa vss cap_cmim w=10u l=10u
* The second follower stops at 0.2 V (10 kOhm up, 2 kOhm down), which keeps the 0.80 and
* 0.94 vdd gates under 1.32 V to their source-drain when vctrl is low.
XMfb vdd vctrl vsb vss sg13_lv_nmos w=60u l=0.2u ng=60 as=18p ad=18p ps=72u pd=72u
XRub vdd vsb vss rppd w=1u l=38.97u b=0
XRsb vsb vss vss rppd w=1u l=7.57u b=0
XCsb vsb vss cap_cmim w=10u l=10u

* varactor, eight slices of sg13_lv_nmos (rfmode=1)
* Each slice is a pair with its gate on a tap and its source-drain AC-coupled to the tank and fed
* from vctrl (slices 1 to 5), vsa (6) or vsb (7 and 8), so raising vctrl depletes the channel and
* the frequency rises. The steps sit 0.1 to 0.17 V apart from 0.1 to 1.1 V of vctrl, which keeps
* the sum flat over the window while the corners move the steps by up to 0.06 V.
* Slices 6 to 8 couple harder (about 4.4 times their channel against 1.9) to spread the upper steps.
* Feed resistors scale inversely with size, so every slice settles in about 0.3 ns.
* Every slice is about 12% larger than the flatness alone needs, for the gain that the temperature
* travel takes (doc/notes/osc-temperature-travel.md).
* slice 1: step near 0.1 V, large to hold the bottom of the window, 78 fF, 1.9 kOhm, 41 fingers
XCv1p tankp v1p cap_cmim w=7.124u l=7.124u
XCv1n tankn v1n cap_cmim w=7.124u l=7.124u
XRv1p vctrl v1p vss rppd w=1u l=7.34u b=0
XRv1n vctrl v1n vss rppd w=1u l=7.34u b=0
XMv1p v1p vt1 v1p vss sg13_lv_nmos w=41u l=0.2u ng=41 as=12.3p ad=12.3p ps=49.2u pd=49.2u rfmode=1
XMv1n v1n vt1 v1n vss sg13_lv_nmos w=41u l=0.2u ng=41 as=12.3p ad=12.3p ps=49.2u pd=49.2u rfmode=1
* slice 2: step near 0.2 V, 74 fF, 2.0 kOhm, 40 fingers
XCv2p tankp v2p cap_cmim w=7.005u l=7.005u
XCv2n tankn v2n cap_cmim w=7.005u l=7.005u
XRv2p vctrl v2p vss rppd w=1u l=7.59u b=0
XRv2n vctrl v2n vss rppd w=1u l=7.59u b=0
XMv2p v2p vt2 v2p vss sg13_lv_nmos w=40u l=0.2u ng=40 as=12.0p ad=12.0p ps=48.0u pd=48.0u rfmode=1
XMv2n v2n vt2 v2n vss sg13_lv_nmos w=40u l=0.2u ng=40 as=12.0p ad=12.0p ps=48.0u pd=48.0u rfmode=1
* slice 3: step near 0.37 V, 67 fF, 2.2 kOhm, 35 fingers
XCv3p tankp v3p cap_cmim w=6.592u l=6.592u
XCv3n tankn v3n cap_cmim w=6.592u l=6.592u
XRv3p vctrl v3p vss rppd w=1u l=8.58u b=0
XRv3n vctrl v3n vss rppd w=1u l=8.58u b=0
XMv3p v3p vt3 v3p vss sg13_lv_nmos w=35u l=0.2u ng=35 as=10.5p ad=10.5p ps=42.0u pd=42.0u rfmode=1
XMv3n v3n vt3 v3n vss sg13_lv_nmos w=35u l=0.2u ng=35 as=10.5p ad=10.5p ps=42.0u pd=42.0u rfmode=1
* slice 4: step near 0.5 V, 50 fF, 3.0 kOhm, 26 fingers
XCv4p tankp v4p cap_cmim w=5.716u l=5.716u
XCv4n tankn v4n cap_cmim w=5.716u l=5.716u
XRv4p vctrl v4p vss rppd w=1u l=11.39u b=0
XRv4n vctrl v4n vss rppd w=1u l=11.39u b=0
XMv4p v4p vt4 v4p vss sg13_lv_nmos w=26u l=0.2u ng=26 as=7.8p ad=7.8p ps=31.2u pd=31.2u rfmode=1
XMv4n v4n vt4 v4n vss sg13_lv_nmos w=26u l=0.2u ng=26 as=7.8p ad=7.8p ps=31.2u pd=31.2u rfmode=1
* slice 5: step near 0.62 V, smaller than slice 4 because slice 6 overlaps it, 34 fF, 4.4 kOhm,
* 18 fingers. It sits closer to slice 4 than before to fill the gap that opens at -40 C, where
* the steps sharpen.
XCv5p tankp v5p cap_cmim w=4.678u l=4.678u
XCv5n tankn v5n cap_cmim w=4.678u l=4.678u
XRv5p vctrl v5p vss rppd w=1u l=17.01u b=0
XRv5n vctrl v5n vss rppd w=1u l=17.01u b=0
XMv5p v5p vt5 v5p vss sg13_lv_nmos w=18u l=0.2u ng=18 as=5.4p ad=5.4p ps=21.6u pd=21.6u rfmode=1
XMv5n v5n vt5 v5n vss sg13_lv_nmos w=18u l=0.2u ng=18 as=5.4p ad=5.4p ps=21.6u pd=21.6u rfmode=1
* slice 6: step near 0.78 V, 79 fF, 1.9 kOhm, 18 fingers
XCv6p tankp v6p cap_cmim w=7.190u l=7.190u
XCv6n tankn v6n cap_cmim w=7.190u l=7.190u
XRv6p vsa v6p vss rppd w=1u l=7.17u b=0
XRv6n vsa v6n vss rppd w=1u l=7.17u b=0
XMv6p v6p vg3 v6p vss sg13_lv_nmos w=18u l=0.2u ng=18 as=5.4p ad=5.4p ps=21.6u pd=21.6u rfmode=1
XMv6n v6n vg3 v6n vss sg13_lv_nmos w=18u l=0.2u ng=18 as=5.4p ad=5.4p ps=21.6u pd=21.6u rfmode=1
* slice 7: step near 0.95 V, 82 fF, 1.8 kOhm, 19 fingers
XCv7p tankp v7p cap_cmim w=7.328u l=7.328u
XCv7n tankn v7n cap_cmim w=7.328u l=7.328u
XRv7p vsb v7p vss rppd w=1u l=6.91u b=0
XRv7n vsb v7n vss rppd w=1u l=6.91u b=0
XMv7p v7p vg4 v7p vss sg13_lv_nmos w=19u l=0.2u ng=19 as=5.7p ad=5.7p ps=22.8u pd=22.8u rfmode=1
XMv7n v7n vg4 v7n vss sg13_lv_nmos w=19u l=0.2u ng=19 as=5.7p ad=5.7p ps=22.8u pd=22.8u rfmode=1
* slice 8: step near 1.1 V, whose lower half holds the top of the window, 81 fF, 1.9 kOhm, 18 fingers
XCv8p tankp v8p cap_cmim w=7.272u l=7.272u
XCv8n tankn v8n cap_cmim w=7.272u l=7.272u
XRv8p vsb v8p vss rppd w=1u l=7.01u b=0
XRv8n vsb v8n vss rppd w=1u l=7.01u b=0
XMv8p v8p vg5 v8p vss sg13_lv_nmos w=18u l=0.2u ng=18 as=5.4p ad=5.4p ps=21.6u pd=21.6u rfmode=1
XMv8n v8n vg5 v8n vss sg13_lv_nmos w=18u l=0.2u ng=18 as=5.4p ad=5.4p ps=21.6u pd=21.6u rfmode=1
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
