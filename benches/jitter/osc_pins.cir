* tank held at one instant of the cycle through noiseless sense resistors
* v(tankp,tankn) reads the current into the tank, v(ret) the current that the tank gives the tail

Rsp tankp sp {sense} noisy=0
Rsn tankn sn {sense} noisy=0
Vpp sp ret dc {vpin} ac 1
Vpn sn ret {vnin}
Rret ret 0 {sense} noisy=0
Iin tankn tankp dc 0 ac 1
