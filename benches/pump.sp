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

* feedback from tspc_div2, clocked at twice the rate from a 50 ohm source with 50 ps edges
* The clock edge at t - lead sets the rising fb edge of the cycle at t, and the one halfway to
* the next cycle sets the falling edge. lead is the divider's delay less refbuf's, read from a
* short run at the start of each sample, so the offsets hold at the PFD pins. Vckrun keeps the
* clock going in step with ref after the sixth cycle for the enable run.
.param lead=0 extra=1
.param t1=2.0n t2=5.2n t3={8.4n+dlt} t4={11.6n-dlt} t5={14.8n+big} t6={18.0n-big} t7=21.2n
Vck cksrc ckmid PWL(0 0
+ {0.5n-25p} 0 {0.5n+25p} {vdd*extra} {1.0n-25p} {vdd*extra} {1.0n+25p} 0
+ {t1-lead-25p} 0 {t1-lead+25p} {vdd} {0.75*t1+0.25*t2-lead-25p} {vdd} {0.75*t1+0.25*t2-lead+25p} 0
+ {0.5*t1+0.5*t2-lead-25p} 0 {0.5*t1+0.5*t2-lead+25p} {vdd} {0.25*t1+0.75*t2-lead-25p} {vdd} {0.25*t1+0.75*t2-lead+25p} 0
+ {t2-lead-25p} 0 {t2-lead+25p} {vdd} {0.75*t2+0.25*t3-lead-25p} {vdd} {0.75*t2+0.25*t3-lead+25p} 0
+ {0.5*t2+0.5*t3-lead-25p} 0 {0.5*t2+0.5*t3-lead+25p} {vdd} {0.25*t2+0.75*t3-lead-25p} {vdd} {0.25*t2+0.75*t3-lead+25p} 0
+ {t3-lead-25p} 0 {t3-lead+25p} {vdd} {0.75*t3+0.25*t4-lead-25p} {vdd} {0.75*t3+0.25*t4-lead+25p} 0
+ {0.5*t3+0.5*t4-lead-25p} 0 {0.5*t3+0.5*t4-lead+25p} {vdd} {0.25*t3+0.75*t4-lead-25p} {vdd} {0.25*t3+0.75*t4-lead+25p} 0
+ {t4-lead-25p} 0 {t4-lead+25p} {vdd} {0.75*t4+0.25*t5-lead-25p} {vdd} {0.75*t4+0.25*t5-lead+25p} 0
+ {0.5*t4+0.5*t5-lead-25p} 0 {0.5*t4+0.5*t5-lead+25p} {vdd} {0.25*t4+0.75*t5-lead-25p} {vdd} {0.25*t4+0.75*t5-lead+25p} 0
+ {t5-lead-25p} 0 {t5-lead+25p} {vdd} {0.75*t5+0.25*t6-lead-25p} {vdd} {0.75*t5+0.25*t6-lead+25p} 0
+ {0.5*t5+0.5*t6-lead-25p} 0 {0.5*t5+0.5*t6-lead+25p} {vdd} {0.25*t5+0.75*t6-lead-25p} {vdd} {0.25*t5+0.75*t6-lead+25p} 0
+ {t6-lead-25p} 0 {t6-lead+25p} {vdd} {0.75*t6+0.25*t7-lead-25p} {vdd} {0.75*t6+0.25*t7-lead+25p} 0
+ {0.5*t6+0.5*t7-lead-25p} 0 {0.5*t6+0.5*t7-lead+25p} {vdd} {0.25*t6+0.75*t7-lead-25p} {vdd} {0.25*t6+0.75*t7-lead+25p} 0
+ )
Vckrun ckmid 0 PULSE(0 {vdd} {t7-lead-25p} 50p 50p 0.75n 1.6n)
Rck cksrc fbclk 50
XCwck fbclk 0 cparasitic c=5f
Xfbdiv fbclk fb fbb fb_logic vdd 0 tspc_div2

* logic loads on fb_logic: two flop clock pins (the first two clock inverters of the kit's
* sg13g2_dfrbp_1, 0.74/1.12 um), the monitor's div4 and 20 fF of wire
XMf1n f1 fb_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf1p f1 fb_logic vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg1n g1 f1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg1p g1 f1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMf2n f2 fb_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf2p f2 fb_logic vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg2n g2 f2 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg2p g2 f2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
Xmondiv fb_logic fb_mon vdd 0 div4
XCwfbl fb_logic 0 cparasitic c=20f

* detector, pump, filter and preset
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd 0 pump
Xfilter vctrl vc1 0 filter
Xpreset vctrl vc1 vref sel1 sel0 preset_en pre_t25 pre_t75 vdd 0 preset

* window detector, the PFD's second load, its clear held low by the logic
* placed last so that the other devices keep their mismatch draws
Xwindow up dn window_clear window_flag vdd 0 window
Vclear clears 0 0
Rclear clears window_clear 1k
XCwflag window_flag 0 cparasitic c=20f
* With fb high at the operating point, the down latch starts as if that edge had already been
* seen and reset. Otherwise it fires at once and the long DN pulse leaves vctrl off vc1 for
* the whole run.
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.au)={vdd} v(xpfd.ad)={vdd*(1-extra)}
.ic v(vctrl)={vset} v(vc1)={vset}
.ic v(xwindow.qn)={vdd} v(xwindow.q)=0

* cap corner, read back for the charge arithmetic
Vcscale cscale 0 {cap_carea/1.5e-15}
Rcscale cscale 0 1meg

* The operating point goes straight to gmin stepping, because the direct attempt failed in
* every nominal run at tt, slow and fast and spent about 100 iterations before giving up.
.options method=trap reltol=1e-4 noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let failed = 0

* The divider's state at the operating point is not set by its ports. When fb starts high, an
* extra clock pulse before the first cycle puts its rising edges on the intended clock edges.
* Each run keeps the previous run's choice and is repeated with the other one only when fb at its
* own operating point disagrees, which saves a separate operating-point run for every run. The
* first run tries the extra pulse, since fb starts high at tt, slow and fast without mismatch.
set extra = 1

* lead, from the second cycle at code 20 and 0.6 V
* The deck is loaded with these values, so the first pass needs no reset, which would parse the
* whole netlist again (about 1.3 s).
let passes = 0
repeat 2
  if passes gt 0
    reset
  end
  let passes = passes + 1
  tran 5p 6.4n 0 20p
  if v(fb)[0] gt v(vdd)[0]/2
    set fbhigh = 1
  else
    set fbhigh = 0
  end
  if $fbhigh eq $extra
    break
  end
  set extra = $fbhigh
  alterparam extra=$fbhigh
end
let half = v(vdd)[0]/2
let tref = -1
let tfb = -1
meas tran tref when v(ref)=$&half rise=2 > /dev/null
meas tran tfb when v(fb)=$&half rise=1 td=4.4n > /dev/null
let skew = tfb - tref
if (tref lt 5e-9) or (tfb lt 5e-9) or (abs(skew) gt 0.8e-9)
  echo "error: no fb edge near the second ref edge, skew $&skew s"
  let failed = 1
end
let fbpre = -1
meas tran fbpre find v(fb) at=1.2n > /dev/null
if (fbpre lt -0.1) or (fbpre gt half)
  echo "error: fb is not low before the first cycle"
  let failed = 1
end
alterparam lead=$&skew
let leadps = skew*1e12
echo "lead_ps = $&leadps"

if failed eq 0
  foreach code 13 17
    foreach vs 0.3 0.6 0.9
      alterparam code=$code
      alterparam vset=$vs
      repeat 2
        reset
        tran 5p 20.6n 0 20p
        if v(fb)[0] gt v(vdd)[0]/2
          set fbhigh = 1
        else
          set fbhigh = 0
        end
        if $fbhigh eq $extra
          break
        end
        set extra = $fbhigh
        alterparam extra=$fbhigh
      end
      let half = v(vdd)[0]/2
      let fbpre = -1
      meas tran fbpre find v(fb) at=1.2n > /dev/null
      if (fbpre lt -0.1) or (fbpre gt half)
        echo "error: fb is not low before the first cycle, code $code vset $vs"
        quit 1
      end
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

  * enable run: ref and fb aligned, en rising at 7.6 ns after one cycle with the pump off, and
  * vctrl read at the first idle instant 30 ns later (39.6 ns), which needs the ref edge at 40.4 ns
  alterparam code=20
  alterparam vset=0.6
  alterparam dlt=0
  alterparam big=0
  alterparam enstart=0
  alterparam ton=7.6n
  repeat 2
    reset
    * A looser truncation tolerance for this run alone, set after the reset, which restores the
    * deck's options. Its figures move by 0.12 mV or less, and trtol=20 moved them by up to 0.7 mV.
    option trtol=10
    tran 10p 40.8n 0 40p
    if v(fb)[0] gt v(vdd)[0]/2
      set fbhigh = 1
    else
      set fbhigh = 0
    end
    if $fbhigh eq $extra
      break
    end
    set extra = $fbhigh
    alterparam extra=$fbhigh
  end
  let half = v(vdd)[0]/2
  let fbpre = -1
  meas tran fbpre find v(fb) at=1.2n > /dev/null
  if (fbpre lt -0.1) or (fbpre gt half)
    echo "error: fb is not low before the first cycle in the enable run"
    quit 1
  end
  let ref = v(ref)
  let en = v(en)
  let vctrl = v(vctrl)
  let vddv = v(vdd)
  wrdata pump_enable.dat ref en vctrl vddv
  echo enable run done
end
.endc
.end
