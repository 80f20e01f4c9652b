* loop bench supplies and static controls
* needs .param trelease hold b3 b2 b1 b0 c4 c3 c2 c1 c0 s1 s0

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* band, code and tap select through 1 kOhm
Vb3 b3s 0 {b3*vdd}
Rb3 b3s band3 1k
Vb2 b2s 0 {b2*vdd}
Rb2 b2s band2 1k
Vb1 b1s 0 {b1*vdd}
Rb1 b1s band1 1k
Vb0 b0s 0 {b0*vdd}
Rb0 b0s band0 1k
Vc4 c4s 0 {c4*vdd}
Rc4 c4s code4 1k
Vc3 c3s 0 {c3*vdd}
Rc3 c3s code3 1k
Vc2 c2s 0 {c2*vdd}
Rc2 c2s code2 1k
Vc1 c1s 0 {c1*vdd}
Rc1 c1s code1 1k
Vc0 c0s 0 {c0*vdd}
Rc0 c0s code0 1k
Vsel1 sel1s 0 {s1*vdd}
Rsel1 sel1s sel1 1k
Vsel0 sel0s 0 {s0*vdd}
Rsel0 sel0s sel0 1k

* preset held until release, then the pump takes over with a 100 ps edge
Vpre pres 0 pwl(0 {hold*vdd} {trelease} {hold*vdd} {trelease+100p} 0)
Rpre pres preset_en 1k
Ven ens 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
Ren ens pump_en 1k
