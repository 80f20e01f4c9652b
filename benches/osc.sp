* osc bench: oscillator, coil and buffers, every band at 0.3, 0.6 and 0.9 V, band 8 also at 0.45 and 0.75 V

* supplies, one a block so each block's power can be read
Vccv vccv 0 {vcc}
Vccb vccb 0 {vcc}
Vcco vcco 0 {vcc}
Vccx vccx 0 {vcc}
Vccl vccl 0 {vcc}
Vddv vddv 0 {vdd}

* control voltage and band code
* points are 5 ns apart after a 3 ns start, bands in Gray order, each band at 0.3, 0.6 then 0.9 V
* band 8 comes last and also stops at 0.45 and 0.75 V for the local gain
* every point is reached the same way, so what has not settled is alike in every band
* vctrl ramps over 1.5 ns, as a loop filter would move it, and the bits switch in 50 ps
Vctl vc0 0 PWL(0.000n 0.3 8.000n 0.3 9.500n 0.6 13.000n 0.6 14.500n 0.9 18.000n 0.9 19.500n 0.3 23.000n 0.3 24.500n 0.6 28.000n 0.6 29.500n 0.9 33.000n 0.9 34.500n 0.3 38.000n 0.3 39.500n 0.6 43.000n 0.6 44.500n 0.9 48.000n 0.9 49.500n 0.3 53.000n 0.3 54.500n 0.6 58.000n 0.6 59.500n 0.9 63.000n 0.9 64.500n 0.3 68.000n 0.3 69.500n 0.6 73.000n 0.6 74.500n 0.9 78.000n 0.9 79.500n 0.3 83.000n 0.3 84.500n 0.6 88.000n 0.6 89.500n 0.9 93.000n 0.9 94.500n 0.3 98.000n 0.3 99.500n 0.6 103.000n 0.6 104.500n 0.9 108.000n 0.9 109.500n 0.3 113.000n 0.3 114.500n 0.6 118.000n 0.6 119.500n 0.9 123.000n 0.9 124.500n 0.3 128.000n 0.3 129.500n 0.6 133.000n 0.6 134.500n 0.9 138.000n 0.9 139.500n 0.3 143.000n 0.3 144.500n 0.6 148.000n 0.6 149.500n 0.9 153.000n 0.9 154.500n 0.3 158.000n 0.3 159.500n 0.6 163.000n 0.6 164.500n 0.9 168.000n 0.9 169.500n 0.3 173.000n 0.3 174.500n 0.6 178.000n 0.6 179.500n 0.9 183.000n 0.9 184.500n 0.3 188.000n 0.3 189.500n 0.6 193.000n 0.6 194.500n 0.9 198.000n 0.9 199.500n 0.3 203.000n 0.3 204.500n 0.6 208.000n 0.6 209.500n 0.9 213.000n 0.9 214.500n 0.3 218.000n 0.3 219.500n 0.6 223.000n 0.6 224.500n 0.9 228.000n 0.9 229.500n 0.3 233.000n 0.3 234.500n 0.45 238.000n 0.45 239.500n 0.6 243.000n 0.6 244.500n 0.75 248.000n 0.75 249.500n 0.9)
Vb3 b3 0 PWL(0.000n 0 123.000n 0 123.050n {vdd})
Vb2 b2 0 PWL(0.000n 0 63.000n 0 63.050n {vdd} 183.000n {vdd} 183.050n 0)
Vb1 b1 0 PWL(0.000n 0 33.000n 0 33.050n {vdd} 93.000n {vdd} 93.050n 0 153.000n 0 153.050n {vdd} 213.000n {vdd} 213.050n 0)
Vb0 b0 0 PWL(0.000n 0 18.000n 0 18.050n {vdd} 48.000n {vdd} 48.050n 0 78.000n 0 78.050n {vdd} 108.000n {vdd} 108.050n 0 138.000n 0 138.050n {vdd} 168.000n {vdd} 168.050n 0 198.000n 0 198.050n {vdd} 228.000n {vdd} 228.050n 0)
Rctl vc0 vctrl 50
Rb3 b3 band3 1k
Rb2 b2 band2 1k
Rb1 b1 band1 1k
Rb0 b0 band0 1k

* device under test
Xbias vb vccx 0 bias
Xvco tankp tankn ct vctrl band3 band2 band1 band0 vb vccv vddv 0 vco
Xcoil tankp tankn ct 0 coil
Xbuf tankp tankn bufp bufn vb vccb 0 vcobuf
Xout tankp tankn outp outn vb vcco 0 outbuf

* serializer clock input, 60 fF a side with its wire
XCop outp 0 cap_cmim w=6.3u l=6.3u
XCon outn 0 cap_cmim w=6.3u l=6.3u

* first divider, on its own supply, with the wire to the second
Xdiv bufp bufn d1p d1n vb vccl 0 cml_div2 itail=3m
XCd1p d1p 0 cparasitic c=20f
XCd1n d1n 0 cparasitic c=20f

* small imbalance about the tank bias to start the oscillator
.ic v(tankp)={vcc-0.28} v(tankn)={vcc-0.36}

* keep only what the control section reads
.save v(tankp) v(tankn) v(vc0) v(b3) v(b2) v(b1) v(b0) v(vctrl) v(band3) v(band2) v(band1) v(band0)
.save v(vccv) i(vccv) v(vddv) i(vddv) v(vccb) i(vccb) v(vcco) i(vcco) v(vb) v(xbias.e1)
.save v(xvco.emit) v(xvco.te) v(xvco.shp) v(xvco.shn) v(xvco.slp) v(xvco.sln) v(xvco.vgt) v(xvco.vgl)
.save v(xvco.d0p) v(xvco.d0n) v(xvco.d1p) v(xvco.d1n) v(xvco.d2p) v(xvco.d2n) v(xvco.d3p) v(xvco.d3n)
.save v(bufp) v(bufn) v(xbuf.cfp) v(xbuf.fp) v(xbuf.cfn) v(xbuf.fn) v(xbuf.sp) v(xbuf.sep) v(xbuf.sn) v(xbuf.sen) v(xbuf.ce) v(xbuf.te)
.save v(outp) v(outn) v(xout.cfp) v(xout.fp) v(xout.cfn) v(xout.fn) v(xout.sp) v(xout.sep) v(xout.sn) v(xout.sen) v(xout.ce) v(xout.te)

.tran 2p 253n 0 2p
.options method=trap

.control
run

set wr_singlescale
set wr_vecnames
option numdgt=10
let vd = v(tankp) - v(tankn)
let vctrl_set = v(vc0)
let band3_set = v(b3)
let band2_set = v(b2)
let band1_set = v(b1)
let band0_set = v(b0)
let p_vco = -(v(vccv) * i(vccv) + v(vddv) * i(vddv))
let p_vcobuf = -v(vccb) * i(vccb)
let p_outbuf = -v(vcco) * i(vcco)
wrdata osc_wave.txt vd vctrl_set band3_set band2_set band1_set band0_set p_vco p_vcobuf p_outbuf

* schedule for the post script
echo "start_s 3e-9" > osc_schedule.txt
echo "slot_s 5e-9" >> osc_schedule.txt
echo "settle_s 3.5e-9" >> osc_schedule.txt
echo "points 50" >> osc_schedule.txt
let x = vecmax(v(b3))
echo "band_high_v $&x" >> osc_schedule.txt

* largest collector-emitter voltage of every HBT
let x = vecmax(v(tankp) - v(xvco.emit))
echo "hbt xvco.xq1 $&x" > osc_stress.txt
let x = vecmax(v(tankn) - v(xvco.emit))
echo "hbt xvco.xq2 $&x" >> osc_stress.txt
let x = vecmax(v(xvco.emit) - v(xvco.te))
echo "hbt xvco.xqt $&x" >> osc_stress.txt
let x = vecmax(v(xbuf.cfp) - v(xbuf.fp))
echo "hbt xbuf.xqfp $&x" >> osc_stress.txt
let x = vecmax(v(xbuf.cfn) - v(xbuf.fn))
echo "hbt xbuf.xqfn $&x" >> osc_stress.txt
let x = vecmax(v(xbuf.sp) - v(xbuf.sep))
echo "hbt xbuf.xqsp $&x" >> osc_stress.txt
let x = vecmax(v(xbuf.sn) - v(xbuf.sen))
echo "hbt xbuf.xqsn $&x" >> osc_stress.txt
let x = vecmax(v(bufn) - v(xbuf.ce))
echo "hbt xbuf.xqcp $&x" >> osc_stress.txt
let x = vecmax(v(bufp) - v(xbuf.ce))
echo "hbt xbuf.xqcn $&x" >> osc_stress.txt
let x = vecmax(v(xbuf.ce) - v(xbuf.te))
echo "hbt xbuf.xqt $&x" >> osc_stress.txt
let x = vecmax(v(xout.cfp) - v(xout.fp))
echo "hbt xout.xqfp $&x" >> osc_stress.txt
let x = vecmax(v(xout.cfn) - v(xout.fn))
echo "hbt xout.xqfn $&x" >> osc_stress.txt
let x = vecmax(v(xout.sp) - v(xout.sep))
echo "hbt xout.xqsp $&x" >> osc_stress.txt
let x = vecmax(v(xout.sn) - v(xout.sen))
echo "hbt xout.xqsn $&x" >> osc_stress.txt
let x = vecmax(v(outn) - v(xout.ce))
echo "hbt xout.xqcp $&x" >> osc_stress.txt
let x = vecmax(v(outp) - v(xout.ce))
echo "hbt xout.xqcn $&x" >> osc_stress.txt
let x = vecmax(v(xout.ce) - v(xout.te))
echo "hbt xout.xqt $&x" >> osc_stress.txt
let x = vecmax(v(vb) - v(xbias.e1))
echo "hbt xbias.xqref $&x" >> osc_stress.txt

* largest voltage between any two terminals of every LV MOS (bulk is vss)
* varactors: source and drain are one node, the gate sits on a tap
let y = vecmax(abs(v(xvco.vgt)))
let x = vecmax(abs(v(xvco.vgt) - v(xvco.shp)))
let z = vecmax(abs(v(xvco.shp)))
echo "mos xvco.xmvhp $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vgt) - v(xvco.shn)))
let z = vecmax(abs(v(xvco.shn)))
echo "mos xvco.xmvhn $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vgl)))
let x = vecmax(abs(v(xvco.vgl) - v(xvco.slp)))
let z = vecmax(abs(v(xvco.slp)))
echo "mos xvco.xmvlp $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vgl) - v(xvco.sln)))
let z = vecmax(abs(v(xvco.sln)))
echo "mos xvco.xmvln $&x $&y $&z" >> osc_stress.txt
* bit 0: series switch and its two shunts
let a = vecmax(abs(v(xvco.d0p) - v(xvco.d0n)))
let b = vecmax(abs(v(band0) - v(xvco.d0p)))
let c = vecmax(abs(v(band0) - v(xvco.d0n)))
let x = vecmax(abs(v(xvco.d0p)))
let y = vecmax(abs(v(xvco.d0n)))
let z = vecmax(abs(v(band0)))
echo "mos xvco.xmb0 $&a $&b $&c $&x $&y $&z" >> osc_stress.txt
echo "mos xvco.xmb0p $&b $&x $&z" >> osc_stress.txt
echo "mos xvco.xmb0n $&c $&y $&z" >> osc_stress.txt
* bit 1: series switch and its two shunts
let a = vecmax(abs(v(xvco.d1p) - v(xvco.d1n)))
let b = vecmax(abs(v(band1) - v(xvco.d1p)))
let c = vecmax(abs(v(band1) - v(xvco.d1n)))
let x = vecmax(abs(v(xvco.d1p)))
let y = vecmax(abs(v(xvco.d1n)))
let z = vecmax(abs(v(band1)))
echo "mos xvco.xmb1 $&a $&b $&c $&x $&y $&z" >> osc_stress.txt
echo "mos xvco.xmb1p $&b $&x $&z" >> osc_stress.txt
echo "mos xvco.xmb1n $&c $&y $&z" >> osc_stress.txt
* bit 2: series switch and its two shunts
let a = vecmax(abs(v(xvco.d2p) - v(xvco.d2n)))
let b = vecmax(abs(v(band2) - v(xvco.d2p)))
let c = vecmax(abs(v(band2) - v(xvco.d2n)))
let x = vecmax(abs(v(xvco.d2p)))
let y = vecmax(abs(v(xvco.d2n)))
let z = vecmax(abs(v(band2)))
echo "mos xvco.xmb2 $&a $&b $&c $&x $&y $&z" >> osc_stress.txt
echo "mos xvco.xmb2p $&b $&x $&z" >> osc_stress.txt
echo "mos xvco.xmb2n $&c $&y $&z" >> osc_stress.txt
* bit 3: series switch and its two shunts
let a = vecmax(abs(v(xvco.d3p) - v(xvco.d3n)))
let b = vecmax(abs(v(band3) - v(xvco.d3p)))
let c = vecmax(abs(v(band3) - v(xvco.d3n)))
let x = vecmax(abs(v(xvco.d3p)))
let y = vecmax(abs(v(xvco.d3n)))
let z = vecmax(abs(v(band3)))
echo "mos xvco.xmb3 $&a $&b $&c $&x $&y $&z" >> osc_stress.txt
echo "mos xvco.xmb3p $&b $&x $&z" >> osc_stress.txt
echo "mos xvco.xmb3n $&c $&y $&z" >> osc_stress.txt
.endc
.end
