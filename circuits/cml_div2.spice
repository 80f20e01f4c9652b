* master-slave CML divide-by-2
.subckt cml_div2 inp inn outp outn vb vcc vss itail=1m
* each latch takes half of itail
.param it={itail/2}
* tail units at the reference density of 200 uA an emitter, clamped to the model's 1 to 10
.param nt={max(1, min(10, floor(it/200u + 0.5)))}

* clock bias at 0.78 vcc, about vcc - 0.55 V
* The clock is AC coupled onto this level instead of going through emitter followers. It leaves
* the clock pair and the tail 0.45 V or more at every corner, where a follower's full Vbe of shift
* would leave the tail in saturation. The clock pair's base current, up to 5 uA a side at the slow
* corner, pulls the level down through the divider and the bias resistors, so both stay low.
XRc1 vcc vcb vss rppd w=0.5u l=21u b=0
XRc2 vcb vss vss rppd w=0.5u l=75u b=0
XCcb vcb vss cap_cmim w=8u l=8u

* AC coupling of the clock
* 200 fF with 20 kohm at 0.5 mA a latch holds 4 ns, ten half periods of the 1.25 GHz clock.
* The bias resistor scales down with the current to hold its base-current drop near 35 mV.
XCkp inp cp cap_cmim w=11.5u l=11.5u
XCkn inn cn cap_cmim w=11.5u l=11.5u
XRkp vcb cp vss rppd w=0.5u l={(10/it - 72)*1.923e-9} b=0
XRkn vcb cn vss rppd w=0.5u l={(10/it - 72)*1.923e-9} b=0

* master loads
* 0.3 V single-ended swing: width follows the latch current at a fixed 2.17 um length
XRmp vcc mp vss rppd w={it*2e-3} l=2.17u b=0
XRmn vcc mn vss rppd w={it*2e-3} l=2.17u b=0

* master, tracks while cp is high
* one emitter a switch, ample: the 3 mA stage still divides 50 GHz at the slow corner
XQmd1 mn outn me vss npn13G2 Nx=1
XQmd2 mp outp me vss npn13G2 Nx=1
XQmx1 mn mp ml vss npn13G2 Nx=1
XQmx2 mp mn ml vss npn13G2 Nx=1
XQmc1 me cp tm vss npn13G2 Nx=1
XQmc2 ml cn tm vss npn13G2 Nx=1
* tail, 0.5 V across the emitter resistor as in the bias reference, width scaled to the current
XQmt tm vb tme vss npn13G2 Nx={nt}
XRmt tme vss vss rppd w={it*5e-3} l=9.6u b=0

* slave loads
XRsp vcc outp vss rppd w={it*2e-3} l=2.17u b=0
XRsn vcc outn vss rppd w={it*2e-3} l=2.17u b=0

* slave, tracks while cn is high
XQsd1 outn mp se vss npn13G2 Nx=1
XQsd2 outp mn se vss npn13G2 Nx=1
XQsx1 outn outp sl vss npn13G2 Nx=1
XQsx2 outp outn sl vss npn13G2 Nx=1
XQsc1 se cn ts vss npn13G2 Nx=1
XQsc2 sl cp ts vss npn13G2 Nx=1
XQst ts vb tse vss npn13G2 Nx={nt}
XRst tse vss vss rppd w={it*5e-3} l=9.6u b=0

* wire loads
XCwmp mp vss cparasitic c=5f
XCwmn mn vss cparasitic c=5f
XCwsp outp vss cparasitic c=10f
XCwsn outn vss cparasitic c=10f
XCwcp cp vss cparasitic c=3f
XCwcn cn vss cparasitic c=3f
XCwme me vss cparasitic c=2f
XCwml ml vss cparasitic c=2f
XCwse se vss cparasitic c=2f
XCwsl sl vss cparasitic c=2f
XCwtm tm vss cparasitic c=2f
XCwts ts vss cparasitic c=2f
.ends cml_div2
