* behavioural tri-state PFD and charge pump, loop stand-in only
.subckt pfd_pump_behav ref fb vctrl vdd vss icp=200u treset=150p
Aref [ref] [refd] tobits
Afb [fb] [fbd] tobits
Aup one refd zero rst upd upnot latch
Adn one fbd zero rst dnd dnnot latch
Aand [upd dnd] rst0 both
Adly rst0 rst delay
Aout [upd dnd] [up dn] toanalog
Aone one pullup
Azero zero pulldown
.model tobits adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model latch d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model both d_and(rise_delay=30p fall_delay=30p)
.model delay d_buffer(rise_delay={treset} fall_delay=30p)
.model pullup d_pullup
.model pulldown d_pulldown
Bpump vss vctrl I={icp}*(v(up)-v(dn))
.ends pfd_pump_behav
