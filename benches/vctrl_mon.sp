vctrl_mon bench: comparator thresholds against the preset taps, hysteresis, supply, stress and switching kick

Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* preset ladder, switches off as in lock, its taps into the comparators
Vpre preset_en 0 0
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}
Xpreset vctrl vc1 vref sel1 sel0 preset_en t25 t75 vdd 0 preset

* vctrl through the loop filter from a ramp behind 20 kOhm
* The ramp moves at 2 mV/us within 50 mV of each tap and fast elsewhere: up past 0.75 vdd,
* down past 0.25 vdd and back to mid-window.
Vramp ramp 0 PWL(0 {0.5*vdd} 2u {0.5*vdd} 7u {0.75*vdd-0.05} 57u {0.75*vdd+0.05} 107u {0.75*vdd-0.05}
+ 117u {0.25*vdd+0.05} 167u {0.25*vdd-0.05} 217u {0.25*vdd+0.05} 222u {0.5*vdd} 224u {0.5*vdd})
Rramp ramp vctrl 20k
Xfilter vctrl vc1 0 filter

* the comparators' input current is read across Vsense for the kick
Vsense vctrl vin 0
Xdut vin t25 t75 vctrl_low vctrl_high vddm 0 vctrl_mon

* each output into a synchronizer flop's D pin (the kit's sg13g2_dfrbp_1 input inverter,
* 0.74/1.12 um) and 10 fF of wire
XMdln dlb vctrl_low 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdlp dlb vctrl_low vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMdhn dhb vctrl_high 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdhp dhb vctrl_high vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XCwl vctrl_low 0 cparasitic c=10f
XCwh vctrl_high 0 cparasitic c=10f

* cap corner, for the kick's step on C2
Vcscale cscale 0 {cap_carea/1.5e-15}
Rcscale cscale 0 1meg

.ic v(vctrl)={0.5*vdd} v(vc1)={0.5*vdd}
.options method=trap reltol=1e-4 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2n 224u 0 20n
let isense = i(vsense)
let iddm = i(vddm)
let cscale_v = v(cscale)
wrdata vctrl_mon.dat vctrl t25 t75 vctrl_low vctrl_high isense iddm cscale_v vddm
write vctrl_mon.raw
.endc
.end
