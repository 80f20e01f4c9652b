mondiv bench: the monitor's divide-by-4 on fb_logic at both ends of the oscillator's range

* fb_logic at 270 and 370 MHz, outside the 279 to 358 MHz that the bands reach over the corners
.param fclk=540meg

Vdd vdd 0 {vdd}

* tspc_div2 clocked at twice fb_logic from a 50 ohm source with 50 ps edges
Vck cksrc 0 PULSE(0 {vdd} 0.5n 50p 50p {0.5/fclk-50p} {1/fclk})
Rck cksrc fbclk 50
XCwck fbclk 0 cparasitic c=5f
Xfbdiv fbclk fb fbb fb_logic vdd 0 tspc_div2

* fb into the PFD's gates (about 10 fF) and its wire
XCfb fb 0 cparasitic c=10f

* logic loads on fb_logic: two flop clock pins (the first two clock inverters of the kit's
* sg13g2_dfrbp_1, 0.74/1.12 um) and 20 fF of wire, with the monitor's div4 below
XMf1n f1 fb_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf1p f1 fb_logic vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg1n g1 f1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg1p g1 f1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMf2n f2 fb_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf2p f2 fb_logic vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg2n g2 f2 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg2p g2 f2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XCwfbl fb_logic 0 cparasitic c=20f

* monitor divider, loaded by the monitor counter's clock pin and 20 fF of wire
Xmondiv fb_logic fb_monitor vdd 0 div4
XMf3n f3 fb_monitor 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMf3p f3 fb_monitor vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMg3n g3 f3 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMg3p g3 f3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XCwmon fb_monitor 0 cparasitic c=20f

.options method=trap reltol=1e-4

.control
option numdgt=8
* Each run skips two output cycles of start-up, then averages eight output periods against
* the fb_logic periods over the same span.
foreach fclk 540e6 740e6
  if $fclk lt 600e6
    set end = low
  else
    set end = high
  end
  alterparam fclk=$fclk
  reset
  let tstop = 0.5e-9 + 100/$fclk
  tran 5p $&tstop 0 10p
  let half = v(vdd)[0]/2
  let out0 = -1
  let out8 = -1
  meas tran out0 when v(fb_monitor)=$&half rise=3 > /dev/null
  meas tran out8 when v(fb_monitor)=$&half rise=11 > /dev/null
  if (out0 le 0) or (out8 le out0)
    echo "error: fewer than eleven fb_monitor edges at the $end end"
    quit 1
  else
    let in0 = -1
    let in32 = -1
    meas tran in0 when v(fb_logic)=$&half rise=1 td=$&out0 > /dev/null
    meas tran in32 when v(fb_logic)=$&half rise=33 td=$&out0 > /dev/null
    if (in0 le 0) or (in32 le in0)
      echo "error: fewer than 33 fb_logic edges after the third fb_monitor edge at the $end end"
      quit 1
    else
      let fbl_mhz = 32e-6/(in32 - in0)
      let ratio = 4*(out8 - out0)/(in32 - in0)
      echo "fb_logic_mhz_$end = $&fbl_mhz"
      echo "ratio_$end = $&ratio"
    end
  end
end
.endc
.end
