pump bench: static phase error of pfd, pump and filter across the control window

* the deck is run once a sample; every point starts from an operating point with
* vctrl and the C1 node set by .ic, then steps the fb offset 0, +dlt, -dlt each cycle
.param vset=0.6 code=20 dlt=50p skew=-80p

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre preset_en 0 0
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(code-2*floor(code/2))}

* reference, 50 ohm source with 50 ps edges into refbuf, loaded by the PFD and div4
Vref refsrc 0 PULSE(0 {vdd} {2.0n-25p} 50p 50p 1.55n 3.2n)
Rref refsrc ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xclkdiv ref clk_dig vdd 0 div4

* feedback, 625 MHz clock through 50 ohm into the TSPC divider; each fb cycle owns two
* clock cycles, both shifted by that cycle's offset
Vclk clksrc 0 PWL(0 0
+ {0.4n+skew-25p} 0 {0.4n+skew+25p} {vdd} {0.4n+skew+775p} {vdd} {0.4n+skew+825p} 0
+ {2.0n+skew-25p} 0 {2.0n+skew+25p} {vdd} {2.0n+skew+775p} {vdd} {2.0n+skew+825p} 0
+ {3.6n+skew-25p} 0 {3.6n+skew+25p} {vdd} {3.6n+skew+775p} {vdd} {3.6n+skew+825p} 0
+ {5.2n+skew-25p} 0 {5.2n+skew+25p} {vdd} {5.2n+skew+775p} {vdd} {5.2n+skew+825p} 0
+ {6.8n+skew+dlt-25p} 0 {6.8n+skew+dlt+25p} {vdd} {6.8n+skew+dlt+775p} {vdd} {6.8n+skew+dlt+825p} 0
+ {8.4n+skew+dlt-25p} 0 {8.4n+skew+dlt+25p} {vdd} {8.4n+skew+dlt+775p} {vdd} {8.4n+skew+dlt+825p} 0
+ {10.0n+skew-dlt-25p} 0 {10.0n+skew-dlt+25p} {vdd} {10.0n+skew-dlt+775p} {vdd} {10.0n+skew-dlt+825p} 0
+ {11.6n+skew-dlt-25p} 0 {11.6n+skew-dlt+25p} {vdd} {11.6n+skew-dlt+775p} {vdd} {11.6n+skew-dlt+825p} 0
+ {13.2n+skew-25p} 0 {13.2n+skew+25p} {vdd} {13.2n+skew+775p} {vdd} {13.2n+skew+825p} 0
+ {14.8n+skew-25p} 0 {14.8n+skew+25p} {vdd} {14.8n+skew+775p} {vdd} {14.8n+skew+825p} 0
+ )
Rclk clksrc fbclk 50
Xtspc fbclk fb fbb vdd 0 tspc_div2
.ic v(xtspc.x3)=0
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.au)={vdd} v(xpfd.ad)=0

* detector, pump, filter and preset
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en vdd 0 preset
XCwctrl vctrl 0 cparasitic c=20f
.ic v(vctrl)={vset} v(vc1)={vset}

* cap corner, read back for the charge arithmetic
Vcscale cscale 0 {cap_carea/1.5e-15}
Rcscale cscale 0 1meg

.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach code 20 31
  foreach vs 0.3 0.6 0.9
    alterparam code=$code
    alterparam vset=$vs
    reset
    tran 5p 17.4n 0 20p
    let ref = v(ref)
    let fb = v(fb)
    let up = v(up)
    let dn = v(dn)
    let vctrl = v(vctrl)
    let vc1 = v(vc1)
    let cscale = v(cscale)
    let vddv = v(vdd)
    wrdata pump_c{$code}_v{$vs}.dat ref fb up dn vctrl vc1 cscale vddv
    echo point code $code vset $vs done
  end
end
.endc
.end
