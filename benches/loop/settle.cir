* settling run: transistor reference path, PFD, pump, filter and preset
* around the phase-domain oscillator and dividers fitted at this corner
* needs .func ftune, .param phi0 cin tstop, and the controls' parameters

Xrefbuf ref_in ref vdd 0 refbuf
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 pump_en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en pre_t25 pre_t75 vdd 0 preset
Xosc vctrl fb vdd 0 phase_osc_table phi0={phi0} cin={cin}
XCfb fb 0 cparasitic c=5f
XCdiv4 ref 0 cparasitic c=8f

.save v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn)
.ic v(xosc.phase)={phi0}
.tran 25p {tstop}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
run
rusage trantime
let ref = v(ref)
let fb = v(fb)
wrdata loop.dat ref fb vctrl
.endc
.end
