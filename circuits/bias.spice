* bias reference for the HBT tails
.subckt bias vb vcc vss
* reference current, about 200 uA at typical
XRref vcc vb vss rppd w=1u l=22u b=0
* diode-connected reference, one emitter, 0.5 V of degeneration
XQref vb vb e1 vss npn13G2 Nx=1
XRe e1 vss vss rppd w=1u l=9.6u b=0
* wire load of the vb line to four dividers and the buffers
XCw vb vss cparasitic c=50f
.ends bias
