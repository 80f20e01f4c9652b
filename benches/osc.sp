* osc bench: oscillator, coil and buffers, every band at 0.3, 0.6 and 0.9 V, bands 0, 8 and 15 in 0.05 V steps

* supplies, one a block so each block's power can be read
Vccv vccv 0 {vcc}
Vccb vccb 0 {vcc}
Vcco vcco 0 {vcc}
Vccx vccx 0 {vcc}
Vccl vccl 0 {vcc}
Vddv vddv 0 {vdd}

* control voltage and band code
* points are 5 ns apart after a 3 ns start, bands in Gray order, each band at 0.3, 0.6 then 0.9 V
* bands 0, 15 and 8 (the fastest, the slowest and the last) also stop every 0.05 V from 0.4 to 0.8 V
* for the local gain, so their 0.6 and 0.9 V points come after a smaller step than the others'
* vctrl ramps over 1.5 ns, as a loop filter would move it, and the bits switch in 50 ps
Vctl vc0 0 PWL(0.000n 0.3 8.000n 0.3 9.500n 0.4 13.000n 0.4 14.500n 0.45 18.000n 0.45 19.500n 0.5 23.000n 0.5 24.500n 0.55 28.000n 0.55 29.500n 0.6 33.000n 0.6 34.500n 0.65 38.000n 0.65 39.500n 0.7 43.000n 0.7 44.500n 0.75 48.000n 0.75 49.500n 0.8 53.000n 0.8 54.500n 0.9 58.000n 0.9 59.500n 0.3 63.000n 0.3 64.500n 0.6 68.000n 0.6 69.500n 0.9 73.000n 0.9 74.500n 0.3 78.000n 0.3 79.500n 0.6 83.000n 0.6 84.500n 0.9 88.000n 0.9 89.500n 0.3 93.000n 0.3 94.500n 0.6 98.000n 0.6 99.500n 0.9 103.000n 0.9 104.500n 0.3 108.000n 0.3 109.500n 0.6 113.000n 0.6 114.500n 0.9 118.000n 0.9 119.500n 0.3 123.000n 0.3 124.500n 0.6 128.000n 0.6 129.500n 0.9 133.000n 0.9 134.500n 0.3 138.000n 0.3 139.500n 0.6 143.000n 0.6 144.500n 0.9 148.000n 0.9 149.500n 0.3 153.000n 0.3 154.500n 0.6 158.000n 0.6 159.500n 0.9 163.000n 0.9 164.500n 0.3 168.000n 0.3 169.500n 0.6 173.000n 0.6 174.500n 0.9 178.000n 0.9 179.500n 0.3 183.000n 0.3 184.500n 0.6 188.000n 0.6 189.500n 0.9 193.000n 0.9 194.500n 0.3 198.000n 0.3 199.500n 0.4 203.000n 0.4 204.500n 0.45 208.000n 0.45 209.500n 0.5 213.000n 0.5 214.500n 0.55 218.000n 0.55 219.500n 0.6 223.000n 0.6 224.500n 0.65 228.000n 0.65 229.500n 0.7 233.000n 0.7 234.500n 0.75 238.000n 0.75 239.500n 0.8 243.000n 0.8 244.500n 0.9 248.000n 0.9 249.500n 0.3 253.000n 0.3 254.500n 0.6 258.000n 0.6 259.500n 0.9 263.000n 0.9 264.500n 0.3 268.000n 0.3 269.500n 0.6 273.000n 0.6 274.500n 0.9 278.000n 0.9 279.500n 0.3 283.000n 0.3 284.500n 0.6 288.000n 0.6 289.500n 0.9 293.000n 0.9 294.500n 0.3 298.000n 0.3 299.500n 0.6 303.000n 0.6 304.500n 0.9 308.000n 0.9 309.500n 0.3 313.000n 0.3 314.500n 0.4 318.000n 0.4 319.500n 0.45 323.000n 0.45 324.500n 0.5 328.000n 0.5 329.500n 0.55 333.000n 0.55 334.500n 0.6 338.000n 0.6 339.500n 0.65 343.000n 0.65 344.500n 0.7 348.000n 0.7 349.500n 0.75 353.000n 0.75 354.500n 0.8 358.000n 0.8 359.500n 0.9)
Vb3 b3 0 PWL(0.000n 0 163.000n 0 163.050n {vdd})
Vb2 b2 0 PWL(0.000n 0 103.000n 0 103.050n {vdd} 263.000n {vdd} 263.050n 0)
Vb1 b1 0 PWL(0.000n 0 73.000n 0 73.050n {vdd} 133.000n {vdd} 133.050n 0 193.000n 0 193.050n {vdd} 293.000n {vdd} 293.050n 0)
Vb0 b0 0 PWL(0.000n 0 58.000n 0 58.050n {vdd} 88.000n {vdd} 88.050n 0 118.000n 0 118.050n {vdd} 148.000n {vdd} 148.050n 0 178.000n 0 178.050n {vdd} 248.000n {vdd} 248.050n 0 278.000n 0 278.050n {vdd} 308.000n {vdd} 308.050n 0)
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
.save v(xvco.emit) v(xvco.te) v(xvco.vsa) v(xvco.vsb) v(xvco.vg3) v(xvco.vg4) v(xvco.vg5)
.save v(xvco.vt1) v(xvco.vt2) v(xvco.vt3) v(xvco.vt4) v(xvco.vt5) v(xvco.vtd)
.save v(xvco.n1) v(xvco.pg) v(xvco.e2) v(xvco.st) v(xvco.s3)
.save v(xvco.v1p) v(xvco.v1n) v(xvco.v2p) v(xvco.v2n) v(xvco.v3p) v(xvco.v3n) v(xvco.v4p) v(xvco.v4n) v(xvco.v5p) v(xvco.v5n) v(xvco.v6p) v(xvco.v6n) v(xvco.v7p) v(xvco.v7n) v(xvco.v8p) v(xvco.v8n)
.save v(xvco.d0p) v(xvco.d0n) v(xvco.d1p) v(xvco.d1n) v(xvco.d2p) v(xvco.d2n) v(xvco.d3p) v(xvco.d3n)
.save v(bufp) v(bufn) v(xbuf.cfp) v(xbuf.fp) v(xbuf.cfn) v(xbuf.fn) v(xbuf.sp) v(xbuf.sep) v(xbuf.sn) v(xbuf.sen) v(xbuf.ce) v(xbuf.te)
.save v(outp) v(outn) v(xout.cfp) v(xout.fp) v(xout.cfn) v(xout.fn) v(xout.sp) v(xout.sep) v(xout.sn) v(xout.sen) v(xout.ce) v(xout.te)

.tran 2p 363n 0 2p
.options method=trap klu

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
echo "points 72" >> osc_schedule.txt
echo "gain_bands 0 8 15" >> osc_schedule.txt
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
let x = vecmax(v(xvco.n1))
echo "hbt xvco.xqr1 $&x" >> osc_stress.txt
let x = vecmax(v(xvco.pg) - v(xvco.e2))
echo "hbt xvco.xqr2 $&x" >> osc_stress.txt

* tap reference: delta-VBE, ladder feed drop and start-up node, first point, lowest and last
let last = length(v(xvco.e2)) - 1
let x = v(xvco.e2)[0]
let y = vecmin(v(xvco.e2))
let z = v(xvco.e2)[last]
echo "reference delta_vbe_v $&x $&y $&z" > osc_reference.txt
let feed = v(vccv) - v(xvco.s3)
let x = feed[0]
let y = vecmin(feed)
let z = feed[last]
echo "reference feed_drop_v $&x $&y $&z" >> osc_reference.txt
let x = v(xvco.st)[0]
let y = vecmax(v(xvco.st))
let z = v(xvco.st)[last]
echo "reference startup_v $&x $&y $&z" >> osc_reference.txt

* largest voltage between any two terminals of every LV MOS (bulk is vss)
* tap diode: gate and drain on vtd, source on vss
let x = vecmax(abs(v(xvco.vtd)))
echo "mos xvco.xmtd $&x" >> osc_stress.txt
* varactor slices: source and drain are one node, the gate sits on a tap
let y = vecmax(abs(v(xvco.vt1)))
let x = vecmax(abs(v(xvco.vt1) - v(xvco.v1p)))
let z = vecmax(abs(v(xvco.v1p)))
echo "mos xvco.xmv1p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vt1) - v(xvco.v1n)))
let z = vecmax(abs(v(xvco.v1n)))
echo "mos xvco.xmv1n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vt2)))
let x = vecmax(abs(v(xvco.vt2) - v(xvco.v2p)))
let z = vecmax(abs(v(xvco.v2p)))
echo "mos xvco.xmv2p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vt2) - v(xvco.v2n)))
let z = vecmax(abs(v(xvco.v2n)))
echo "mos xvco.xmv2n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vt3)))
let x = vecmax(abs(v(xvco.vt3) - v(xvco.v3p)))
let z = vecmax(abs(v(xvco.v3p)))
echo "mos xvco.xmv3p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vt3) - v(xvco.v3n)))
let z = vecmax(abs(v(xvco.v3n)))
echo "mos xvco.xmv3n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vt4)))
let x = vecmax(abs(v(xvco.vt4) - v(xvco.v4p)))
let z = vecmax(abs(v(xvco.v4p)))
echo "mos xvco.xmv4p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vt4) - v(xvco.v4n)))
let z = vecmax(abs(v(xvco.v4n)))
echo "mos xvco.xmv4n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vt5)))
let x = vecmax(abs(v(xvco.vt5) - v(xvco.v5p)))
let z = vecmax(abs(v(xvco.v5p)))
echo "mos xvco.xmv5p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vt5) - v(xvco.v5n)))
let z = vecmax(abs(v(xvco.v5n)))
echo "mos xvco.xmv5n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vg3)))
let x = vecmax(abs(v(xvco.vg3) - v(xvco.v6p)))
let z = vecmax(abs(v(xvco.v6p)))
echo "mos xvco.xmv6p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vg3) - v(xvco.v6n)))
let z = vecmax(abs(v(xvco.v6n)))
echo "mos xvco.xmv6n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vg4)))
let x = vecmax(abs(v(xvco.vg4) - v(xvco.v7p)))
let z = vecmax(abs(v(xvco.v7p)))
echo "mos xvco.xmv7p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vg4) - v(xvco.v7n)))
let z = vecmax(abs(v(xvco.v7n)))
echo "mos xvco.xmv7n $&x $&y $&z" >> osc_stress.txt
let y = vecmax(abs(v(xvco.vg5)))
let x = vecmax(abs(v(xvco.vg5) - v(xvco.v8p)))
let z = vecmax(abs(v(xvco.v8p)))
echo "mos xvco.xmv8p $&x $&y $&z" >> osc_stress.txt
let x = vecmax(abs(v(xvco.vg5) - v(xvco.v8n)))
let z = vecmax(abs(v(xvco.v8n)))
echo "mos xvco.xmv8n $&x $&y $&z" >> osc_stress.txt
* control follower a: drain on vdd, gate on vctrl, source on vsa
let a = vecmax(abs(v(vddv) - v(vctrl)))
let b = vecmax(abs(v(vddv) - v(xvco.vsa)))
let c = vecmax(abs(v(vctrl) - v(xvco.vsa)))
let x = vecmax(abs(v(vddv)))
let y = vecmax(abs(v(vctrl)))
let z = vecmax(abs(v(xvco.vsa)))
echo "mos xvco.xmfa $&a $&b $&c $&x $&y $&z" >> osc_stress.txt
* control follower b: drain on vdd, gate on vctrl, source on vsb
let a = vecmax(abs(v(vddv) - v(vctrl)))
let b = vecmax(abs(v(vddv) - v(xvco.vsb)))
let c = vecmax(abs(v(vctrl) - v(xvco.vsb)))
let x = vecmax(abs(v(vddv)))
let y = vecmax(abs(v(vctrl)))
let z = vecmax(abs(v(xvco.vsb)))
echo "mos xvco.xmfb $&a $&b $&c $&x $&y $&z" >> osc_stress.txt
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
