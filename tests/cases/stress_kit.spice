* stand-ins for the kit cells, so that the known-answer design runs without the PDK
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
R1 d s 1g
R2 g b 1g
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
R1 d s 1g
R2 g b 1g
.ends sg13_lv_pmos
.subckt npn13G2 c b e bn Nx=1
R1 c e 1g
R2 b bn 1g
.ends npn13G2
.subckt rppd a b bn w=1u l=1u b=0
R1 a b 1meg
.ends rppd
