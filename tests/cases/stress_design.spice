* stress known-answer design, two levels below chip, sources set every device net
.subckt chip in vdd vss
Xcore in mid vdd vss core
Xbip vdd vss bip
Xpad in vss pad
.ends chip

.subckt pad a vss
Xr a vss vss rppd w=1u l=1u b=0
.ends pad

.subckt core in out vdd vss
Xinner in out vdd vss inner
.ends core

* m1 sees 1.5 V drain to bulk at 1 ns, m2 1.3 V drain to source at 5 ns
.subckt inner g out vdd vss
Xm1 dr g src vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm2 out g2 vdd vdd sg13_lv_pmos w={2*1u} l=0.13u ng=1
Vdr dr 0 pwl(0 0 1n 1.5 2n 0)
Vsrc src 0 0.2
Vg2 g2 0 0.6
Vout out 0 pwl(0 0.6 4n 0.6 5n -0.1 6n 0.6)
.ends inner

* q1 reaches Vce = 1.4 V at 2 ns, q2 1.1 V at 3.5 ns and -1.55 V at 5.5 ns
.subckt bip vcc vss
XQ1 c1 b1 e1 vss npn13G2 Nx=1
XQ2 c2 b2 e2 vss npn13G2 Nx=1
Vc1 c1 0 pwl(0 1.0 1.5n 1.0 2n 1.45 2.5n 1.0)
Ve1 e1 0 0.05
Vb1 b1 0 0.8
Vc2 c2 0 pwl(0 0 3n 0 3.5n 1.2 4n 0)
Ve2 e2 0 pwl(0 0.1 5n 0.1 5.5n 1.55 6n 0.1)
Vb2 b2 0 0.8
.ends bip
