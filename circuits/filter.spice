* Second-order loop filter
* C2 is sized with the rest of vctrl: the pump's output and dump-node follower and the
* oscillator's tuning input add 2.3 to 3.1 pF, so the node holds about 4.3 to 5.5 pF in all.
.subckt filter vctrl vc1 vss
XR1 vctrl vc1 vss rppd w=2u l=42.68u b=0 $ 5.55 kOhm
XC1a vc1 vss cap_cmim w=93.04u l=93.04u $ five plates of 13 pF make C1 = 65 pF, the zero below crossover with C2 of the whole node
XC1b vc1 vss cap_cmim w=93.04u l=93.04u
XC1c vc1 vss cap_cmim w=93.04u l=93.04u
XC1d vc1 vss cap_cmim w=93.04u l=93.04u
XC1e vc1 vss cap_cmim w=93.04u l=93.04u
XC2 vctrl vss cap_cmim w=36.46u l=36.46u $ 2.0 pF, keeps a vctrl_mon kick under 0.1 mV with no other load
.ends filter
