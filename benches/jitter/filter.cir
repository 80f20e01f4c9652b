* filter: admittance seen from vctrl, and the open-circuit noise of its resistor on vctrl

Xfa fa fa1 0 filter
Vfa fa 0 dc 0.6 ac 1

* a 100 GOhm noiseless bias only gives vctrl its DC level, its pole is near 0.03 Hz
Xfn fn fn1 0 filter
Rbias fn bias 100g noisy=0
Vbias bias 0 dc 0.6 ac 0
