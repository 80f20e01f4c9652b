dubcp behavioural loop at the plan's values
.include benches/behav/phase_osc.spice
.include benches/behav/pfd_pump.spice

Vdd vdd 0 {vdd}
Vref refi 0 pulse(0 {vdd} 0 50p 50p {0.5/312.5meg-50p} {1/312.5meg})
Rref refi ref 50
* 2.9 pF is what the pump, the oscillator's tuning input and vctrl_mon add to vctrl at tt and 0.6 V
* (filter bench), which the behavioural pump leaves out
Xosc vctrl fb vdd 0 phase_osc phi0=0.031 cin=2.9p
Xpp ref fb vctrl vdd 0 pfd_pump_behav
Xfilter vctrl vc1 0 filter
.ic v(vctrl)=0.65 v(vc1)=0.65

.tran 10p 1.3u uic
.csparam vdd_v={vdd}
.control
set wr_singlescale
set wr_vecnames
run
let ref = v(ref)
let fb = v(fb)
let vctrl = v(vctrl)
wrdata loop.dat ref fb vctrl
echo "vdd = $&vdd_v" > loop.env
echo "window_ps = 30" >> loop.env
echo "hold_cycles = 64" >> loop.env
echo "t_preset_release = 0" >> loop.env
.endc
.end
