* cml2cmos and tspc_div2 for the noise of their stages, fb loaded by the PFD
* the bench drives d4p and d4n

Vcc vcc 0 dc {vcc} ac 0
Vdd vdd 0 dc {vdd} ac 0
Xbias vb vcc 0 bias
Xconv d4p d4n fbclk vb vcc vdd 0 cml2cmos
Xtspc fbclk fb fbb fb_logic vdd 0 tspc_div2
XCfbl fb_logic 0 cparasitic c=20f

* the PFD's fb input with ref low
Vrefl refl 0 0
Xpfd refl fb up upb dn dnb vdd 0 pfd
