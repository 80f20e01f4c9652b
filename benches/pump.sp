pump bench: static phase error of pfd, pump and filter across the control window

* the deck is run once a sample; every point starts from an operating point with
* vctrl and the C1 node set by .ic, then steps the fb offset 0, 0, +dlt, -dlt, +big, -big
.param vset=0.6 code=20 dlt=50p big=200p enstart=1 ton=1n

Vdd vdd 0 {vdd}

* en stays high unless enstart=0, then it rises at ton
Ven en 0 PULSE({vdd*enstart} {vdd} {ton} 100p 100p 1 2)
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

* feedback, the same 50 ohm source and input stage as the reference; each fb cycle
* has its own offset, so the PWL lists every edge, and Vfbrun keeps fb aligned with ref
* after the sixth cycle for the enable run
Vfb fbsrc fbmid PWL(0 0
+ {2.0n-25p} 0 {2.0n+25p} {vdd} {2.0n+1575p} {vdd} {2.0n+1625p} 0
+ {5.2n-25p} 0 {5.2n+25p} {vdd} {5.2n+1575p} {vdd} {5.2n+1625p} 0
+ {8.4n+dlt-25p} 0 {8.4n+dlt+25p} {vdd} {8.4n+dlt+1575p} {vdd} {8.4n+dlt+1625p} 0
+ {11.6n-dlt-25p} 0 {11.6n-dlt+25p} {vdd} {11.6n-dlt+1575p} {vdd} {11.6n-dlt+1625p} 0
+ {14.8n+big-25p} 0 {14.8n+big+25p} {vdd} {14.8n+big+1575p} {vdd} {14.8n+big+1625p} 0
+ {18.0n-big-25p} 0 {18.0n-big+25p} {vdd} {18.0n-big+1575p} {vdd} {18.0n-big+1625p} 0
+ )
Vfbrun fbmid 0 PULSE(0 {vdd} {21.2n-25p} 50p 50p 1.55n 3.2n)
Rfb fbsrc fb_in 50
Xfbbuf fb_in fb vdd 0 refbuf

* detector, pump, filter and preset
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en vdd 0 preset
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.au)={vdd} v(xpfd.ad)={vdd}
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
    tran 5p 20.6n 0 20p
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

* enable run: ref and fb aligned, en rising at 30 ns, vctrl read 30 ns later
alterparam code=20
alterparam vset=0.6
alterparam dlt=0
alterparam big=0
alterparam enstart=0
alterparam ton=30n
reset
tran 10p 63.2n 0 40p
let ref = v(ref)
let en = v(en)
let vctrl = v(vctrl)
let vddv = v(vdd)
wrdata pump_enable.dat ref en vctrl vddv
echo enable run done
.endc
.end
