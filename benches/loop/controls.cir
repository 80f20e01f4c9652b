* loop bench supplies, reference and static controls
* needs .param fref tref_delay trelease hold b3 b2 b1 b0 c4 c3 c2 c1 c0 s1 s0

* reference, 50 ohm source with 50 ps edges
Vref refsrc 0 pulse(0 {vdd} {tref_delay} 50p 50p {0.5/fref-50p} {1/fref})
Rref refsrc ref_in 50

.include benches/loop/static.cir
