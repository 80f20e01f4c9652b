* isf test deck, writes isf_noise_ngspice.raw (tests/test_isf.py runs it with ngspice -b in a temporary folder)
* A real noise file beside the synthetic ones that isf_raw.py writes: one kit HBT and one kit
* resistor under the names the oscillator gives them, so the parser sees every part that
* ngspice lists for VBIC and r3_cmc.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.subckt vco out b vcc
XQ1 out b e 0 npn13G2 Nx=4
XRt e 0 0 rppd w=5u l=1.95u b=0
XRl vcc out 0 rppd w=2u l=4u b=0
.ends

Vcc vcc 0 2.0
Vb vbias 0 0.9
XRb vbias b 0 rppd w=2u l=4u b=0
Iin 0 b dc 0 ac 1
Xvco out b vcc vco

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set filetype=ascii
noise v(out) iin lin 2 1e3 1e6 1
setplot noise1
write isf_noise_ngspice.raw
.endc
.end
