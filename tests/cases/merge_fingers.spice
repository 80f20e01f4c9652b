* three fingers of one pmos, one drawn the other way round, a lone nmos, a longer finger and a
* finger on another gate beside them; written for tests/test_merge_fingers.py
.subckt cell a b g h vdd vss
X0 a g vdd vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=8u w=5u l=1u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=3p pd=10u as=0.5p ps=3u w=5u l=1u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=8u
+ w=5u l=1u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=8u w=5u l=2u pre_layout=0
X4 a h vdd vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=8u w=5u l=1u pre_layout=0
X5 b g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X6 a vss cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
.ends cell
