* loop bench loads and oscillator start-up

* serializer clock input and logic clock
XCoutp outp 0 cparasitic c=60f
XCoutn outn 0 cparasitic c=60f
XCdig clk_dig 0 cparasitic c=20f
XCfbl fb_logic 0 cparasitic c=20f

.save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.vc1) v(xdut.tankp) v(xdut.tankn) i(vdd) i(vcc)

* tank kick, 0.5 mA for 20 ps
Ikick 0 xdut.tankp pulse(0 0.5m 0.5n 10p 10p 20p 1)
