# PFD device stress, attempts

Whole-deck stress runs (`tools/stress.py`, doc/notes/stress-bench.md) put LV MOS voltages above the 1.32 V limit inside the PFD at every corner, and at the fast corner also on the devices that drive or read ref and fb. None of the versions below holds 1.32 V at the fast corner, so `circuits/pfd.spice` is unchanged. This note records what each try did and what it showed, so that the next one can start from here.

## Why the release 0.1 PFD breaks the limit

Every one of these nodes is left floating or lightly driven and then kicked by a fast edge through a gate capacitance:

| Node | When it floats | What kicks it | Worst at tt / fast |
|---|---|---|---|
| nr1, between the series NOR pull-ups | qbu and qbd both high | both gates rising after each reset | 1.483 / 1.543 V on mpr2 |
| n1u, n1d, between the precharge pair | ref (fb) high | rst rising through mp2u (mp2d) | 1.52 V on mp2u at fast |
| rst0, rd1 | driven, but far smaller than what drives them | qbu and qbd rising, rst0 rising | 1.45 V at fast |
| au, ad | always dynamic | ref rising (above vdd), rst falling (below ground) | 1.41 V at fast |
| ref, fb | driven by refbuf and tspc_div2 | qbu (qbd) restored while ref (fb) is high, through the channel of mn5u (mn5d) | 1.335 V at fast |

The last row needs a closer look. In the evaluate stack mn5u (gate ref) sits on top of mn6u (gate au). While qbu is restored, au is low, so n2u is only held by mn5u and rises with qbu to about 0.7 V. The whole channel of mn5u moves with it, and its gate-channel capacitance, not just the overlap, pushes ref up.

## Attempts

Every stress figure is the largest LV MOS terminal-pair voltage from `tools/stress.py` on the schematic, with signoff's loop header and cells for the corner and the PFD cell swapped for the one under test: tt in band 9 from 0.857 V, fast in band 15 from 0.870 V, slow in band 4 from 0.665 V, the pump released at 1 ns, 20 ns. The release 0.1 cell reads the same in this setup as in stress-bench.md (tt 1.483 V, fast 1.543 V). The pump figures are nominal runs (no mismatch) of the pump bench, `signoff sim signoff/dubcp.toml pump --corner C --samples 0`, over the six points (codes 20 and 31 at 0.3, 0.6 and 0.9 V).

| Try | Change | PFD tt | PFD fast | ref and fb devices, fast | Pump, nominal |
|---|---|---|---|---|---|
| release 0.1 | | 1.483 | 1.543 | 1.335 | overlap 105 to 115 ps (tt), 148 to 173 (slow), 77 to 85 (fast); error -13.1 to -0.7, -16.8 to +10.4, -14.8 to -1.7 ps |
| A | nr1 pulled to ground by an NMOS gated by qbu; rst-gated PMOS moved to the top of the precharge pair with an NMOS to ground, so n1u is a static copy of rst; evaluate stack swapped (au on top); half keepers on qbu and qbd | 1.406 | 1.477 | 1.318 | not run |
| B | A with the reset taken as a NAND of the first driver stages (u1, d1) and one inverter, with a PMOS holding the NAND's inner node high; 10 fF on au and ad | 1.341 | 1.475 | 1.310 | overlap 256 to 264 ps (tt), 368 to 380 (slow), 187 to 190 (fast); error up to +41, +101, +26 ps |
| C | B with more capacitance on au and n2u | not run | | | |
| D | evaluate stack back in its first order; the NAND fed by two small inverters of qbu and qbd instead of u1 and d1; 20 fF on au, 10 fF on n1u | 1.363 | 1.415 | 1.329 | overlap 116 to 121 ps (tt), 172 to 185 (slow), 84 to 86 (fast); error -12.7 to +7.0, -12.8 to +29.2, -14.1 to +2.8 ps |
| E | D with half-size NAND input inverters, a stronger holder and 6 fF on the inner node, 6 fF on rd1, 2 um reset pull-downs on au and ad | 1.278 | 1.368 | 1.328 | not run |
| F | E with 15 fF on n2u and n2d, 1.5 um precharge devices and a weaker rst pull-down | 1.264 | 1.345 | 1.320 | overlap 250 to 256 ps (tt); error -13.6 to +42.3 ps |
| G1 | F without the rd1 cap and the input-inverter caps, 3 um au pull-down, 3.5 um restore devices | 1.287 | 1.351 | 1.317 | not run |
| G2 | G1 with 3.8 fF on the input-inverter outputs and 3 um restore devices | not run | 1.352 | 1.312 | overlap 241 to 249 ps (tt); error -14.2 to +37.4 ps |
| H | G2 with 0.5 um rst-gated precharge devices and 7 fF on the input-inverter outputs | 1.282 | 1.354 | 1.312 | not run |
| I | F with a holder on au and ad (an inverter of au driving a 0.5 um NMOS to ground) and 10 fF on au and ad | 1.289 | 1.299 | 1.310 | not run, the PFD does not work |

Try I is the only one that meets 1.32 V at fast, and only because it does not work. The 1.5 um precharge PMOS, in series with the rst-gated device, cannot pull au past the 0.5 um holder, so au stays at 0.35 V, neither latch ever fires and nothing in the PFD switches. Every other try was checked for reset events in its stress run, and B, D, F and G2 also in the pump bench. Try C was written and dropped before it ran, because B's pump run showed that the reset through u1 and d1 was far too slow. At the slow corner the largest figure of F is 1.226 V (shared by refbuf, div4 and the PFD), and that of D is 1.290 V.

## What the tries show

The tt and slow corners can be met. Every try from E on that was run at tt stays below 1.29 V in every block, and F reads 1.264 V at tt and 1.226 V at slow, although its overlap is too long (below). The fast corner is the hard one, because vdd is 1.26 V there and so any node may only overshoot the supply or undershoot ground by 60 mV. The structural changes remove the large excursions: nr1 and rst0 are gone with the NOR, and n1u no longer floats. What is left at fast is 25 to 34 mV over the limit in several places at once:

- au and ad fall to about -0.09 V after each reset. The rst falling edge injects the channel charge of mn3u into a node that floats low while ref is still high. 20 fF on au and a slower rst fall only take it from -0.13 V (try A) to -0.07 to -0.09 V.
- The reset path's own nodes (the outputs of the NAND input inverters, rd1, the NAND's inner node) overshoot by 70 to 95 mV when qbu and qbd are restored, because the restore edge is fast and these nodes are small.
- qbu and qbd still reach 1.33 V while they float high, even with the half keepers.

Capacitance on these nodes and softer restore edges cure each of them, but every picosecond they add to the reset loop comes back as overlap, and the overlap moves the static phase error. In the stress run at tt the reset loop (fb rising to u1 falling) is 307 ps in the release 0.1 cell and 311 ps in try D, and 397 ps and 403 ps in B and F. D lengthens the overlap by up to 24 ps (most at slow) and already moves the 0.6 V and 0.9 V points up by 4 to 19 ps against the release 0.1 cell (slow, code 31, 0.9 V: +29.2 ps against +10.4 ps). B, F and G2, with 240 to 265 ps of overlap at tt, put every 0.6 V and 0.9 V point at +31 to +42 ps. At those points the bench's pulsed up current also reads 2 to 18% below the down current. The shift is not simply overlap times that difference, because B shows the same shift with only 2 to 8% of difference, and we have not separated the cause. Until it is found, a longer overlap is not free, and the PFD's reset loop should stay near 310 ps.

Two of the changes are worth keeping whatever comes next. Swapping the evaluate stack (au on top, ref at the bottom) pins n2u at ground during the restore and takes the kick off ref and fb (1.296 V and 1.318 V at fast in try A, against 1.335 V), but au then drops by up to 0.45 V when ref rises, and n2u is kicked 0.15 to 0.2 V below ground when ref falls. With the first order, 15 fF on n2u does nearly the same for ref (1.312 to 1.320 V at fast). It should cost little evaluate speed, because n2u sits at ground whenever ref rises, but it adds about 9 ps to the restore, which is inside the loop (au falling to qbu rising, 46 ps in E and 55 ps in F). Taking the reset as a NAND of two small inverters of qbu and qbd, with a PMOS that holds the inner node at vdd while its lower input is low, leaves no floating node in the reset path and keeps the loop delay of the NOR.

## What would close it

- Keep the reset loop of try D (about 310 ps at tt) and take the remaining fast-corner overshoot out with capacitance only where it is off the loop: au and ad (the au fall is in the loop, so a smaller mn3u injection is better there, for example a shorter or narrower device with a matching rise in rst drive), n1u and n1d, n2u and n2d.
- Give au and ad a holder, so the rst falling edge has no floating node to kick. An inverter of au driving an NMOS to ground cannot set UP again, but try I shows that the precharge path must then be sized to overcome it (a holder with a long channel, or a stronger precharge pair), and the run must show the PFD switching before its stress figure means anything.
- Slow only the restore edge of qbu and qbd, not the evaluate edge, and buy the delay back in the NAND (wider devices) so the loop stays near 310 ps.
- Run every candidate at fast first. It is the only corner that still fails, and one whole-deck run there takes about 100 to 130 s of CPU.

None of these versions was run with mismatch samples.
