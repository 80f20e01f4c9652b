div bench: CML divider chain to the feedback clock, reference buffer and logic clock divider

* supplies, split so each group's power can be read
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcc1 vcc vcc1 0
Vcc2 vcc vcc2 0
Vcc3 vcc vcc3 0
Vcc4 vcc vcc4 0
Vccconv vcc vccconv 0
Vccbias vcc vccbias 0
Vddconv vdd vddconv 0
Vddtspc vdd vddtspc 0
Vddref vdd vddref 0
Vssc gndc 0 0

* oscillator buffer stand-in: 50 ohm differential source, AC coupled onto vcc - 0.2 V, 0.35 V single-ended
Vinp srcp 0 dc 0 sin(0 0.175 10G)
Vinn srcn 0 dc 0 sin(0 -0.175 10G)
Rsrcp srcp xp 50
Rsrcn srcn xn 50
Cacp xp inp 2p
Cacn xn inn 2p
Vcm cm 0 {vcc-0.2}
Rcmp cm inp 1k
Rcmn cm inn 1k
XCwinp inp 0 cparasitic c=15f
XCwinn inn 0 cparasitic c=15f

* feedback divider as in the top level
* No .ic is needed: the dividers leave their symmetric operating point within the first input cycles.
Xbias vb vccbias 0 bias
Xfbdiv1 inp inn d1p d1n vb vcc1 0 cml_div2 itail=3m
Xfbdiv2 d1p d1n d2p d2n vb vcc2 0 cml_div2 itail=2m
Xfbdiv3 d2p d2n d3p d3n vb vcc3 0 cml_div2 itail=1.5m
Xfbdiv4 d3p d3n d4p d4n vb vcc4 0 cml_div2 itail=1m
Xconv d4p d4n fbclk vb vccconv vddconv gndc cml2cmos
Xtspc fbclk fb fbb fb_logic vddtspc gndc tspc_div2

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

* reference: 50 ohm source, 50 ps edges, 312.5 MHz
Vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p 1.55n 3.2n)
Rref refsrc ref_in 50
XCwref ref_in 0 cparasitic c=20f
Xrefbuf ref_in ref vddref gndc refbuf
Xclkdiv ref clk_dig vddref gndc div4

* the PFD loads both fb and ref, its outputs only with their own wire
Xpfd ref fb up upb dn dnb vdd 0 pfd

* logic clock tree stand-in: one 2/4 um inverter and 30 fF of wire
XMlcn lc clk_dig 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMlcp lc clk_dig vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCwclk clk_dig 0 cparasitic c=30f

.options method=trap

.control
let failed = 0
let vcemax = 0
let vcemin = 10
let mosmax = 0
foreach m maxconv maxtspc maxrefbuf maxdiv4
  let $m = 0
end
set frequencies = ( 9.4e9 10.9e9 10e9 )
set figures = ( fb_mhz_at_9p4 fb_mhz_at_10p9 fb_mhz_at_10p0 )
set stops = ( 17n 15n 36n )
set dividers = ( xfbdiv1 xfbdiv2 xfbdiv3 xfbdiv4 )
set outp = ( d1p d2p d3p d4p )
set outn = ( d1n d2n d3n d4n )
* terminal pairs of every MOS in cml2cmos, tspc_div2, refbuf and div4, and the cell of each
set mosa = ( xconv.vt xconv.vt xconv.ap xconv.ap xconv.gp xconv.ap xconv.gp xconv.an xconv.an xconv.gn xconv.an xconv.gn xconv.bp xconv.bp xconv.bp xconv.bn xconv.bn xconv.bn xconv.bp fbclk fbclk fbclk xconv.dp xconv.dp xconv.dp xtspc.ckb xtspc.ckb xtspc.ckb fbclk xtspc.sk xtspc.sk xtspc.sk xtspc.ckb xtspc.m xtspc.sk xtspc.sk fbclk xtspc.m xtspc.mb xtspc.mb xtspc.mb xtspc.mk xtspc.mk xtspc.mk xtspc.mk xtspc.mk xtspc.mk xtspc.mb xtspc.mb fbclk xtspc.s xtspc.mb xtspc.ckb xtspc.s xtspc.sb xtspc.sb xtspc.sb xtspc.sk xtspc.sk xtspc.qd xtspc.qd xtspc.qd fb fb fb xtspc.ld xtspc.ld xtspc.ld fb_logic fb_logic fb_logic fbb fbb fbb xrefbuf.a xrefbuf.a ref_in xrefbuf.a ref_in ref ref ref xclkdiv.ckba xclkdiv.ckba xclkdiv.ckba xclkdiv.ska xclkdiv.ska xclkdiv.ska xclkdiv.ckba xclkdiv.ma xclkdiv.ska xclkdiv.ska ref xclkdiv.ma xclkdiv.mba xclkdiv.mba xclkdiv.mba xclkdiv.mka xclkdiv.mka xclkdiv.mka xclkdiv.mka xclkdiv.mka xclkdiv.mka xclkdiv.mba xclkdiv.mba ref xclkdiv.sa xclkdiv.mba xclkdiv.ckba xclkdiv.sa xclkdiv.sba xclkdiv.sba xclkdiv.sba xclkdiv.ska xclkdiv.ska xclkdiv.ck2 xclkdiv.ck2 xclkdiv.ck2 xclkdiv.ckbb xclkdiv.ckbb xclkdiv.ckbb xclkdiv.skb xclkdiv.skb xclkdiv.skb xclkdiv.ckbb xclkdiv.mb xclkdiv.skb xclkdiv.skb xclkdiv.ck2 xclkdiv.mb xclkdiv.mbb xclkdiv.mbb xclkdiv.mbb xclkdiv.mkb xclkdiv.mkb xclkdiv.mkb xclkdiv.mkb xclkdiv.mkb xclkdiv.mkb xclkdiv.mbb xclkdiv.mbb xclkdiv.ck2 xclkdiv.sb xclkdiv.mbb xclkdiv.ckbb xclkdiv.sb xclkdiv.sbb xclkdiv.sbb xclkdiv.sbb xclkdiv.skb xclkdiv.skb clk_dig clk_dig clk_dig )
set mosb = ( gndc vddconv xconv.gp gndc gndc vddconv vddconv xconv.gn gndc gndc vddconv vddconv xconv.ap gndc vddconv xconv.an gndc vddconv xconv.bn xconv.bn gndc vddconv xconv.bp gndc vddconv fbclk gndc vddtspc vddtspc xtspc.ckb xtspc.m gndc xtspc.m gndc fbclk vddtspc xtspc.m vddtspc xtspc.m gndc vddtspc xtspc.mb gndc vddtspc fbclk xtspc.m xtspc.ckb fbclk xtspc.s xtspc.s gndc xtspc.ckb xtspc.s vddtspc xtspc.s gndc vddtspc xtspc.sb xtspc.s xtspc.sb gndc vddtspc xtspc.qd gndc vddtspc xtspc.sb gndc vddtspc xtspc.ld gndc vddtspc xtspc.sk gndc vddtspc ref_in gndc gndc vddref vddref xrefbuf.a gndc vddref ref gndc vddref xclkdiv.ckba xclkdiv.ma gndc xclkdiv.ma gndc ref vddref xclkdiv.ma vddref xclkdiv.ma gndc vddref xclkdiv.mba gndc vddref ref xclkdiv.ma xclkdiv.ckba ref xclkdiv.sa xclkdiv.sa gndc xclkdiv.ckba xclkdiv.sa vddref xclkdiv.sa gndc vddref xclkdiv.sba xclkdiv.sa xclkdiv.sba gndc vddref xclkdiv.ck2 gndc vddref xclkdiv.ckbb xclkdiv.mb gndc xclkdiv.mb gndc xclkdiv.ck2 vddref xclkdiv.mb vddref xclkdiv.mb gndc vddref xclkdiv.mbb gndc vddref xclkdiv.ck2 xclkdiv.mb xclkdiv.ckbb xclkdiv.ck2 xclkdiv.sb xclkdiv.sb gndc xclkdiv.ckbb xclkdiv.sb vddref xclkdiv.sb gndc vddref xclkdiv.sbb xclkdiv.sb xclkdiv.sbb gndc vddref )
set mosc = ( maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxconv maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxtspc maxrefbuf maxrefbuf maxrefbuf maxrefbuf maxrefbuf maxrefbuf maxrefbuf maxrefbuf maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 maxdiv4 )
let run = 0

foreach f $frequencies
  let run = run + 1
  alter @vinp[sin] = [ 0 0.175 $f ]
  alter @vinn[sin] = [ 0 -0.175 $f ]
  tran 2p $stops[$&run]
  let half = v(vdd)[0]/2

  * division: two fb periods against the input over 32
  let tfb2 = -1
  let tfb4 = -1
  meas tran tfb2 when v(fb)=$&half rise=2 > /dev/null
  meas tran tfb4 when v(fb)=$&half rise=4 > /dev/null
  let fbmhz = 2/(tfb4 - tfb2)/1e6
  let expect = $f/32/1e6
  if (tfb2 le 0) or (tfb4 le tfb2) or (abs(fbmhz/expect - 1) gt 1e-3)
    echo "error: fb at $f Hz runs at $&fbmhz MHz, not $&expect MHz"
    let failed = 1
  end
  echo "$figures[$&run] = $&fbmhz"

  * Vce of every HBT: switching pairs, clock pairs, tails, reference, and the lowest of clock pairs and tails
  let j = 0
  foreach x $dividers
    let j = j + 1
    let mhi = (v({$x}.mp) + v({$x}.mn) + abs(v({$x}.mp) - v({$x}.mn)))/2
    let mlo = (v({$x}.me) + v({$x}.ml) - abs(v({$x}.me) - v({$x}.ml)))/2
    let mce = (v({$x}.me) + v({$x}.ml) + abs(v({$x}.me) - v({$x}.ml)))/2
    let shi = (v($outp[$&j]) + v($outn[$&j]) + abs(v($outp[$&j]) - v($outn[$&j])))/2
    let slo = (v({$x}.se) + v({$x}.sl) - abs(v({$x}.se) - v({$x}.sl)))/2
    let sce = (v({$x}.se) + v({$x}.sl) + abs(v({$x}.se) - v({$x}.sl)))/2
    let vce1 = mhi - mlo
    let vce2 = mce - v({$x}.tm)
    let vce3 = v({$x}.tm) - v({$x}.tme)
    let vce4 = shi - slo
    let vce5 = sce - v({$x}.ts)
    let vce6 = v({$x}.ts) - v({$x}.tse)
    foreach g vce1 vce2 vce3 vce4 vce5 vce6
      let top = vecmax($g)
      if top gt vcemax
        let vcemax = top
      end
    end
    let low1 = vecmin(mlo - v({$x}.tm))
    let low2 = vecmin(slo - v({$x}.ts))
    foreach g low1 low2 vce3 vce6
      let bottom = vecmin($g)
      if bottom lt vcemin
        let vcemin = bottom
      end
    end
  end
  let top = vecmax(v(vb) - v(xbias.e1))
  if top gt vcemax
    let vcemax = top
  end

  * largest voltage across any two terminals of every MOS
  let i = 0
  foreach a $mosa
    let i = i + 1
    let top = vecmax(abs(v($a) - v($mosb[$&i])))
    if top gt $mosc[$&i]
      let $mosc[$&i] = top
    end
    if top gt mosmax
      let mosmax = top
      set mosworst = "$a $mosb[$&i]"
    end
  end
end

* power over two fb periods of the last run
let vccv = v(vcc)[0]
let vddv = v(vdd)[0]
foreach m i1 i2 i3 i4 iconvcc iconvdd ibias itspc iref vbavg
  let $m = -1
end
meas tran i1 avg i(vcc1) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran i2 avg i(vcc2) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran i3 avg i(vcc3) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran i4 avg i(vcc4) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran iconvcc avg i(vccconv) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran iconvdd avg i(vddconv) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran ibias avg i(vccbias) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran itspc avg i(vddtspc) from=$&tfb2 to=$&tfb4 > /dev/null
meas tran vbavg avg v(vb) from=$&tfb2 to=$&tfb4 > /dev/null
let pdiv1 = vccv*i1*1e3
let pdiv2 = vccv*i2*1e3
let pdiv3 = vccv*i3*1e3
let pdiv4 = vccv*i4*1e3
let pdiv = pdiv1 + pdiv2 + pdiv3 + pdiv4
let pconv = (vccv*iconvcc + vddv*iconvdd)*1e3
let pbias = vccv*ibias*1e3
if (i1 le 0) or (i2 le 0) or (i3 le 0) or (i4 le 0) or (ibias le 0) or (iconvdd le 0) or (itspc le 0) or (vbavg le 0)
  echo "error: a supply current is missing"
  let failed = 1
end
echo "power_div1_mw = $&pdiv1"
echo "power_div2_mw = $&pdiv2"
echo "power_div3_mw = $&pdiv3"
echo "power_div4_mw = $&pdiv4"
echo "power_div_mw = $&pdiv"
echo "power_conv_mw = $&pconv"
echo "power_bias_mw = $&pbias"
echo "vb_v = $&vbavg"

* logic clock: two periods against ref/4
let tclk1 = -1
let tclk5 = -1
meas tran tclk1 when v(clk_dig)=$&half cross=1 > /dev/null
meas tran tclk5 when v(clk_dig)=$&half cross=5 > /dev/null
let clkmhz = 2/(tclk5 - tclk1)/1e6
if (tclk1 le 0) or (tclk5 le tclk1) or (abs(clkmhz/78.125 - 1) gt 1e-3)
  echo "error: clk_dig runs at $&clkmhz MHz, not 78.125 MHz"
  let failed = 1
end
echo "clk_dig_mhz = $&clkmhz"
meas tran iref avg i(vddref) from=$&tclk1 to=$&tclk5 > /dev/null
let pcmos = vddv*(itspc + iref)*1e3
if iref le 0
  echo "error: no vdd current in the CMOS cells"
  let failed = 1
end
echo "power_cmos_mw = $&pcmos"

* delays at 10 GHz to a rising fb edge, each stage from the input crossing that moves it
let vin = v(inp) - v(inn)
let vd1 = v(d1p) - v(d1n)
let vd2 = v(d2p) - v(d2n)
let vd3 = v(d3p) - v(d3n)
let vd4 = v(d4p) - v(d4n)
let t4 = -1
let t3 = -1
let t2 = -1
let t1 = -1
let t0 = -1
let tck = -1
let tfb = -1
meas tran tfb when v(fb)=$&half rise=1 td=8n > /dev/null
let td = tfb - 1.2n
meas tran tck when v(fbclk)=$&half rise=1 td=$&td > /dev/null
let td = tck - 0.8n
meas tran t4 when vd4=0 rise=1 td=$&td > /dev/null
let td = t4 - 400p
meas tran t3 when vd3=0 cross=1 td=$&td > /dev/null
let td = t3 - 200p
meas tran t2 when vd2=0 cross=1 td=$&td > /dev/null
let td = t2 - 100p
meas tran t1 when vd1=0 cross=1 td=$&td > /dev/null
let td = t1 - 50p
meas tran t0 when vin=0 cross=1 td=$&td > /dev/null
let dcml = (t4 - t0)*1e12
let dconv = (tck - t4)*1e12
let dtspc = (tfb - tck)*1e12
let dfb = (tfb - t0)*1e12
if (t0 le 0) or (t1 le t0) or (t2 le t1) or (t3 le t2) or (t4 le t3) or (dconv le 0) or (dconv ge 800) or (dtspc le 0) or (dtspc ge 1200)
  echo "error: feedback path delays out of range"
  let failed = 1
end
echo "delay_cml_ps = $&dcml"
echo "delay_conv_ps = $&dconv"
echo "delay_tspc_ps = $&dtspc"
echo "delay_fb_ps = $&dfb"

let tr = -1
let tri = -1
let tcd = -1
let trc = -1
meas tran tr when v(ref)=$&half rise=1 td=8n > /dev/null
let td = tr - 1.6n
meas tran tri when v(ref_in)=$&half rise=1 td=$&td > /dev/null
meas tran tcd when v(clk_dig)=$&half rise=1 td=8n > /dev/null
let td = tcd - 1.6n
meas tran trc when v(ref)=$&half rise=1 td=$&td > /dev/null
let dref = (tr - tri)*1e12
let dclk = (tcd - trc)*1e12
if (tri le 0) or (dref le 0) or (dref ge 1600) or (trc le 0) or (dclk le 0) or (dclk ge 1600)
  echo "error: reference path delays out of range"
  let failed = 1
end
echo "delay_ref_ps = $&dref"
echo "delay_clk_dig_ps = $&dclk"

* headroom over all three runs
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
echo "mos_max_v = $&mosmax"
echo "largest MOS voltage between $mosworst"
echo "mos_max_conv_v = $&maxconv"
echo "mos_max_tspc_v = $&maxtspc"
echo "mos_max_refbuf_v = $&maxrefbuf"
echo "mos_max_div4_v = $&maxdiv4"
if failed gt 0
  echo "error: div bench failed"
end
rusage
.endc
.end
