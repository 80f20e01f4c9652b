# Window detector, failed versions

The window bench (`signoff sim signoff/dubcp.toml window --corner C`, schematic) and a cell-alone
scratch deck (lone UP or DN pulses of a swept width from 100 ohm sources, 10 ps steps) were used
for every version below. The cell that stands is described in window-detector.md.

## RC filter into an inverter and a NAND latch

The first cell made the lone pulses with NAND gates, charged a 9 fF cap_cmim through 10 kOhm of
rppd, and set a NAND latch from an inverter on the filter node. At tt the UP side flagged only
at 197 ps of offset and the DN side not even at 250 ps. The filter node rose slowly, so the
inverter after it was slow too, and the latch needed its set input low for about 80 ps. The
node was emptied as soon as the pulse ended, before the latch had caught it. We now let the
filter node drive the set NMOS directly and cut the RC to a quarter.

## Floating stack nodes in the NAND gates

With the filter fixed, the stack node between the two series NMOS of each NAND was left
floating whenever its lower gate fell with the upper device off. At tt it went to -0.24 V, which
put 1.44 V across the upper device, and the NAND3 latch had the same fault at 1.43 V. The lone
pulses are now made with pass gates and single pull-ups, and the latch sets and clears through
single devices.

## Window off centre

The NAND version read 43 ps with UP leading and 102 ps with DN leading at tt. The PFD's DN
rises about 26 ps after its UP when ref and fb cross vdd/2 together, so a lone UP of 26 ps is
there at zero offset. The up input inverter is now half the size of the dn one, which leaves
9 to 20 ps between the two sides over the corners.

## Kicks from the pass-gate PMOS

With the pass-gate PMOS gated by up and dn themselves, the pass gate turned off before the
pull-up beside it was on, and edb went 96 mV above vdd at tt (1.296 V across the pass NMOS).
The PMOS is now gated from ur and dr, one inverter after ua and dl. As minimum inverters those
were pulled 0.24 V below ground through the pass PMOS channel at slow (1.383 V across xmurp).
At 0.5/1 um they hold, but their own input edge now lifts dr above vdd, by 0.15 V at fast.

## Stress at the fast corner

The version before the present one (ur and dr inverters at 0.5/1 um with no cap, 1 um pull-ups
on eub and edb, no cap there) read 1.351 V at tt, 1.277 V at slow and 1.414 V at fast, each time
on xmdrn with dr above vdd, for a window of 90.0/99.8, 127.0/141.2 and 66.7/72.2 ps. Putting
3.4 fF of cap_cmim on ur and dr with 0.3/0.6 um inverters, and 1.5 fF on eub and edb with
0.6 um pull-ups, brought it to 1.292 V at tt and 1.221 V at slow, but 1.366 V remained at fast
(xmtun, eub 106 mV above vdd). In the scratch deck, larger caps on eub and edb and caps on ua,
dl, q and qn reached 1.325 V at fast, but the window grew by 40 to 60 ps and the slow corner's
estimate went past 150 ps. That version was not run on the window bench.

The waveforms of the bench's fast caught run showed where the 1.366 V came from. At reset dn
falls, so dl rises and turns the pull-up on eub off. The pass PMOS only turns on when dr falls,
one loaded inverter (about 35 ps) later, and the pass NMOS cannot pull eub up, so eub floats
high in that gap. dl's edge then couples into it through the pull-up's gate-drain overlap and
channel charge and the pass NMOS overlap. edb takes ua's edge the same way. The fix is a second
pull-up on each node, gated from dl (or ua) two inverters later, which holds the node through
the edge and is off during every lone pulse. With that, the other nodes (dr, ur, dl, q, qn) came
out 60 to 90 mV past a rail, each from its own input edge or from the pass PMOS gate, and they
were taken down one at a time.

Every row below is the bench's fast caught deck (cell stress) and its fast search decks (flag or
not at one commanded offset) re-run with the changed cell, schematic. The present cell flagged
between 68.4 and 70.3 ps with DN leading and between 58.6 and 60.5 ps with UP leading at fast.

| Version | Change | Worst at fast | Window at fast | Kept |
|---|---|---|---|---|
| c1 | reset-edge pull-ups on eub and edb (0.6 um, from a 0.15/0.3 inverter on dr and ur) | 1.343 V, dr 83 mV below ground (xmdrp) | DN between 70.3 and 72.3 ps | yes |
| c2 | c1 with 0.6 um NMOS in the ur and dr inverters | 1.342 V, ur 81 mV above vdd | not run | no, too little |
| c3 | c1 with 0.3 um pass PMOS and 1.5 fF on q | 1.350 V, the new node dx 90 mV above vdd | DN above 70.3 ps | partly |
| c4 | c3 with 1 fF on qn | 1.350 V (dx), qn down from 66 to 58 mV below ground | not run | partly |
| c5 | c3 with 0.5 um filter empty devices in place of a qn cap | 1.352 V (dx), eub 70 mV below ground | not run | no |
| c6 | c4 with 6 fF on ur and dr, 1 fF on dx and ux, 1.5 fF on qn, 2.2 fF on q, 1.8 fF on eub and edb, 0.5 um pull-ups, 0.4 and 0.7 fF on ua and dl | 1.322 V, dl 62 mV above vdd | DN between 70.3 and 78.1 ps | partly |
| c6b | c6 without the ua and dl caps | 1.324 V (dl) | not run | no |
| c7 | c6 with the pass PMOS back at 0.5 um and a 1.2 um dl PMOS | 1.326 V, dr 66 mV below ground | DN between 71.3 and 72.3 ps | partly |
| c8 | c7 with both pass PMOS at 0.3 um, a 0.4 um eub pass NMOS, 2.2 fF on eub and 1.5 fF on dx and ux | 1.319 V (dl) | DN above 72.3 ps, UP above 62.5 ps | no, window |
| c9 | c7 with only the eub pass PMOS at 0.3 um, the eub pass NMOS at 0.4 um, 2.2 fF on eub, 1.5 fF on dx and ux, xd cap at 1.3 x 1.3 | 1.319 V, dl 59 mV above vdd | DN between 71.3 and 72.3 ps | yes |
| c9b | c9 with a 1 um dl PMOS, on the window bench at slow | 1.192 V at slow (fast not run) | UP 160.2 ps, DN 147.0 ps at slow | no, UP window past 150 ps |
| c10 | c9b with the eub pass gate and cap back at 0.5 / 0.5 um and 1.8 fF, and 9.4 fF on dr | 1.320 V, eub 60 mV below ground as dl falls | at slow, UP between 133 and 141 ps, DN at most 144.5 ps | partly |
| c11 | c10 with 0.4 um pull-ups on eub and edb, on the window bench at fast | 1.32001 V, eub 60 mV below ground as dl falls, with ua 46 mV below ground beside it | UP 64.8 ps, DN 68.4 ps at fast | no, 6 uV over |
| c12 | c11 with 2 fF on eub, 0.5 fF on ua and 1 fF on dl, on the window bench at all three corners | 1.318 V at fast, 1.252 V at tt, 1.187 V at slow | UP/DN 66.7/68.4 (fast), 93.9/95.9 (tt), 138.7/141.2 ps (slow) | yes, the present cell |

The slow-corner rows of c10 are the bench's slow search decks re-run with the changed cell. A
smaller pass gate and more cap on eub or edb look cheap at fast but cost most at slow. With both
pass PMOS at 0.3 um (c8) the DN threshold at fast moved past 72.3 ps, against 71.3 to 72.3 ps at
0.5 um (c7), and the 0.4 / 0.3 um eub pass gate with 2.2 fF on eub (c9b) moved the UP window at
slow from 123 to 160 ps. Both pass gates stay at 0.5 um.
