* vctrl node admittance: as the top level loads it, and as the pulse deck loads it
* needs .param code; the control section steps Vnode and Vpnode together

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vlow low 0 0
Vhigh high 0 {vdd}
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(code-2*floor(code/2))}

* top level: pump enabled with UP and DN off, idle preset on the mid tap, oscillator, vctrl_mon
* The bank hangs across the tank, which the coil holds at its centre tap, so the band does not
* move this node; band 8 stands for all of them (doc/notes/vctrl-node-load.md).
Xpump low high low high code4 code3 code2 code1 code0 high node nref vdd 0 pump
Xfilter node node1 0 filter
Xpreset node node1 nref high low low nt25 nt75 vdd 0 preset
Xbias vb vcc 0 bias
Xvco tankp tankn ct node high low low low vb vcc vdd 0 vco
Xcoil tankp tankn ct 0 coil
Xvmon node nt25 nt75 nlow nhigh vdd 0 vctrl_mon
Vnode node 0 dc 0.6 ac 1

* the pulse deck's node: pump, filter and preset alone
Xppump low high low high code4 code3 code2 code1 code0 high pnode pref vdd 0 pump
Xpfilter pnode pnode1 0 filter
Xppreset pnode pnode1 pref high low low pt25 pt75 vdd 0 preset
Vpnode pnode 0 dc 0.6 ac 1
