* bias reference for the HBT tails
.subckt bias vb vcc vss

* reference, 600 uA at typical, 200 uA an emitter
* three units keep the base current of about 20 mA of tails to a few percent
XRref vcc vb vss rppd w=3u l=22u b=0
XQref vb vb e1 vss npn13G2 Nx=3
* 0.5 V of degeneration, so a tail at 200 uA an emitter across 2.5 kohm/Nx copies it
XRe e1 vss vss rppd w=3u l=9.6u b=0

* 0.5 pF holds vb against the tails' switching
XCvb vb vss cap_cmim w=18u l=18u
* wire load of the vb line to four dividers and the buffers
XCw vb vss cparasitic c=50f
.ends bias
