* Second-order loop filter
.subckt filter vctrl vc1 vss
XR1 vctrl vc1 vss rppd w=2u l=46.16u b=0 $ 6.0 kOhm
XC1a vc1 vss cap_cmim w=91.23u l=91.23u $ four plates of 12.5 pF make C1 = 50 pF
XC1b vc1 vss cap_cmim w=91.23u l=91.23u
XC1c vc1 vss cap_cmim w=91.23u l=91.23u
XC1d vc1 vss cap_cmim w=91.23u l=91.23u
XC2 vctrl vss cap_cmim w=50.94u l=50.94u $ 3.9 pF
.ends filter
