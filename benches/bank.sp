bank bench: tank capacitance of the oscillator in each of the 16 band codes, by .ac near 10 GHz

* supplies as in the osc bench
Vccv vccv 0 {vcc}
Vccb vccb 0 {vcc}
Vcco vcco 0 {vcc}
Vccx vccx 0 {vcc}
Vccl vccl 0 {vcc}
Vddv vddv 0 {vdd}

* control voltage at mid-window, band bits through 1 kOhm, set for each code by the control loop
Vctl vc0 0 0.6
Rctl vc0 vctrl 50
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Rb3 b3 band3 1k
Rb2 b2 band2 1k
Rb1 b1 band1 1k
Rb0 b0 band0 1k

* device under test, loaded as in the osc bench
Xbias vb vccx 0 bias
Xvco tankp tankn ct vctrl band3 band2 band1 band0 vb vccv vddv 0 vco
Xcoil tankp tankn ct 0 coil
Xbuf tankp tankn bufp bufn vb vccb 0 vcobuf
Xout tankp tankn outp outn vb vcco 0 outbuf
XCop outp 0 cap_cmim w=6.3u l=6.3u
XCon outn 0 cap_cmim w=6.3u l=6.3u
Xdiv bufp bufn d1p d1n vb vccl 0 cml_div2 itail=3m
XCd1p d1p 0 cparasitic c=20f
XCd1n d1n 0 cparasitic c=20f

* Measurement: 1 A of AC into tankp and out of tankn makes v(tankp, tankn) the impedance of the
* whole tank, coil included. A second coil alone, driven the same way, gives the coil's admittance.
* At the frequency f0 where the whole tank's susceptance crosses zero, the rest of the tank
* cancels the coil's susceptance exactly, so C = -Im(Y_coil(f0)) / (2 pi f0) is the capacitance
* that tunes the tank, free of the coil's loss and of its oxide capacitance (tools/bank_post.py).
* The pair sits at its balanced operating point, so C includes its small-signal capacitance.
Itank tankn tankp dc 0 ac 1
* the drive is balanced, so neither coil's centre tap carries AC current
Xcref refp refn 0 0 coil
Iref refn refp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let high = @vddv[dc]
echo "* code, high level, then band3 to band0 as set" > bank_codes.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alter vb3 dc = bit3 * high
  alter vb2 dc = bit2 * high
  alter vb1 dc = bit1 * high
  alter vb0 dc = bit0 * high
  let set3 = @vb3[dc]
  let set2 = @vb2[dc]
  let set1 = @vb1[dc]
  let set0 = @vb0[dc]
  echo "$c $&high $&set3 $&set2 $&set1 $&set0" >> bank_codes.txt

  * 10 MHz steps, wide enough for every code at every corner
  ac lin 701 7g 14g
  let zr = real(v(tankp) - v(tankn))
  let zi = imag(v(tankp) - v(tankn))
  let cr = real(v(refp) - v(refn))
  let ci = imag(v(refp) - v(refn))
  wrdata bank_ac_code$c zr zi cr ci
end
.endc
.end
