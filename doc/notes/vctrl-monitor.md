# vctrl monitor

`circuits/vctrl_mon.spice` holds the two comparators that tell the logic when vctrl has left the
control window. vctrl_high is high while vctrl is above the preset ladder's t75 tap (0.75 vdd,
0.9 V), and vctrl_low is high while vctrl is below t25 (0.25 vdd, 0.3 V). Both taps are ports of
`preset` now, so the thresholds follow the same ladder that the trim counts at.

## Design

Each comparator is a differential pair with a mirror load, a second gain stage and a switched
hysteresis current. The high one has an nmos pair, since a pmos pair at 0.9 V would need its tail
above vdd. The low one has a pmos pair. vctrl drives the input on the diode side of the mirror,
whose drain moves only a few mV when the output switches, and sees gates only. Its load is about
30 to 43 fF with the 5 fF of wire (read from the ramp current in the tt run below), about 1% of C2.

Hysteresis comes from a small current, mirrored from the bias, that is added on both sides. A
fixed half step into the diode side shifts the threshold one way. A full step onto the first
stage's output, switched on by the second stage once the output has flipped, shifts it back past
the tap by the same amount. So the two thresholds sit about 5 mV either side of the tap and the
switch is part of the positive feedback that makes the output snap.

The bias is one rppd of about 310 kOhm into a long nmos diode (about 2.2 uA at tt), copied into a
pmos diode. Each tail takes one bias current and each second stage half of one.

| Device | Size | Reason |
|---|---|---|
| XMh1, XMh2 | 2/1 um | nmos pair, narrow enough that the tail sits low and the pair keeps its drain headroom at 125 C |
| XMhd, XMhm | 6/1 um | pmos mirror, wide so that dh sits high (same reason) |
| XMl1, XMl2 | 8/1 um | pmos pair in weak inversion at 0.3 V |
| XMld, XMlm | 1/2 um | nmos mirror, long for gain |
| XMhg, XMlg | twice the load | second stage, carries twice its sink at balance, so it flips just past balance |
| XMhf, XMlf | about 4% of the tail | fixed half step of hysteresis |
| XMhs, XMls | twice XMhf, XMlf | switched full step |

## Figures

All from the schematic, bench `benches/vctrl_mon.sp` with `tools/vctrl_mon_post.py`, run as
`signoff sim signoff/dubcp.toml vctrl_mon --corner X` (the temperature rows with
`--corner tt --at temp=-40,125`). The error is the threshold less the tap voltage measured at the
same instant. The kick is the largest excursion of the charge into the comparators' vctrl pin
within 1 us of an output crossing, less the ramp's own gate current, and the step is that charge
on C2 alone.

| Corner | High rising, falling (V) | Low falling, rising (V) | Worst error (mV) | Hysteresis high, low (mV) | Supply (uA) | Kick (fC) | Step (mV) | MOS max (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9066, 0.8967 | 0.2932, 0.3034 | 6.73 | 9.93, 10.20 | 11.27 | 0.109 | 0.028 | 1.22 |
| slow | 0.8624, 0.8528 | 0.2777, 0.2877 | 7.36 | 9.57, 10.00 | 9.28 | 0.082 | 0.019 | 1.17 |
| fast | 0.9520, 0.9404 | 0.3081, 0.3193 | 6.95 | 11.53, 11.25 | 14.29 | 0.158 | 0.045 | 1.28 |
| tt, -40 C | 0.9058, 0.8968 | 0.2944, 0.3027 | 5.76 | 8.95, 8.38 | 10.85 | 0.093 | 0.024 | 1.22 |
| tt, 125 C | 0.9079, 0.8968 | 0.2918, 0.3038 | 8.15 | 11.12, 11.93 | 11.97 | 0.121 | 0.031 | 1.22 |

The ramp crosses each tap at 2 mV/us, so the comparators' delay adds a little to every
threshold's distance from the tap. The largest MOS voltage is on the flop D-pin load at fast
(1.28 V, vdd is 1.26 V there); inside the cell it is 1.26 V.

## Failures found

- An inverter on the high comparator's first-stage output tripped about 130 mV below the tap.
  That output cannot fall below the tail node, and the tail follows vctrl, so the output only
  reached an inverter's threshold far from balance. The fix is the second gain stage (a pmos the
  size of two loads with the load's own gate voltage at balance) in both comparators.
- At slow (125 C) the high comparator's rising threshold sat 15 mV above the tap in a DC sweep
  of the cell alone on ideal taps (a scratch deck, not kept in the tree),
  because the pair's drains were only 60 to 80 mV above its tail and the pair ran in triode with a
  gain of about 5. A narrower pair (4 to 2 um) and a wider, shorter load (2/2 to 6/1 um) give
  about 0.19 V of headroom, and the error at slow is now 7.4 mV.
- The first hysteresis step (about 7% of the tail) gave 17 to 24 mV of hysteresis. Half of it gives
  about 10 mV.

## Thresholds in the model

The model bench writes the preset taps it measures at its corner as the model's comparator
thresholds (`vctrl_low_v` and `vctrl_high_v`, 0.3006 and 0.8993 V at tt and 0.2858 and 0.8541 V
at slow in `model/nominal.params` and `model/slow.params`). The model leaves out the cell's 10 mV
of hysteresis and its 5 to 9 mV of offset, which move the drift check by far less than a band's
drift.

## Crossings

The bench was also run once outside CI at the crossings of the specification's ranges, by
ngspice on copies of signoff's slow and fast run decks with the corner lines changed and the
post script run on their output (schematic).

| Crossing | Worst error (mV) | Hysteresis high / low (mV) | Supply (uA) | Step (mV) | MOS max (V) |
|---|---|---|---|---|---|
| ss, 1.14 V, -40 C | 4.91 | 7.04 / 5.94 | 8.21 | 0.017 | 1.161 |
| ff, 1.14 V, 125 C | 8.92 | 12.26 / 13.12 | 13.32 | 0.043 | 1.201 |
| ss MOS, fast passives and HBT, 1.14 V, 125 C | 7.64 | 9.97 / 10.33 | 10.83 | 0.027 | 1.163 |
| ff MOS, slow passives and HBT, 1.26 V, -40 C | 6.75 | 11.27 / 11.07 | 12.12 | 0.034 | 1.318 |

Both rows hold at every crossing. The 1.318 V of the last one is the high output's nmos (xmhon)
drain to gate as the output switches at 1.26 V, inside 1.32 V by less than 2 mV.

## Spur bench with the cell as a load

`benches/spur/lock.cir` carries vctrl_mon on vctrl and the preset taps, its outputs into flop
D pins and 10 fF of wire. `signoff sim signoff/dubcp.toml spur --corner slow` (pump extracted,
the other blocks schematics) reads a worst spur of -87.19 dBc, at code 31 and 0.3 V.
