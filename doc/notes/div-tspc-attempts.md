# TSPC divide-by-2, attempts

The specification names a CMOS TSPC divide-by-2 after the CML chain. The first TSPC stage broke the 1.32 V device limit at the fast corner (div-tspc-overshoot.md), so release 0.1 used a static transmission-gate flip-flop. Three more TSPC stages were drawn for this release. None held the limit, and tspc_div2 keeps the static flip-flop.

Every attempt is the usual nine-transistor positive-edge TSPC flip-flop with its inverted output fed back as data: a clocked PMOS stack (n1 between the two devices) into node a, a precharged stage into b with the stacked NMOS node n2, and the output stage into c with the stacked node n3. c feeds the data input and the same q, ql and qb stages as the static cell, except that q had no wire of its own. Each one was run in the div bench at tt, slow and fast, and at two crossings made with `--at`: slow at -40 C (cold slow) and fast at 125 C with vdd = 1.14 V and vcc = 2.375 V (hot fast, low supply). The div bench loads fb with the PFD and fb_logic with the logic's loads, and reports the largest voltage across any two terminals of every MOS in the converter, the divider, refbuf and div4. The division figures are the fb frequency for 9.4 and 10.9 GHz at the input (293.75 and 340.63 MHz when correct).

## Attempt 1: slower clock edges

The clock is buffered inside the cell by two inverters, the second one with a 0.26 um channel, which gives the stages clock edges of about 80 ps (20 to 80%) at the fast corner. Stage widths are 0.6 um, with 0.3 um for the first stage's NMOS.

| Run | fb at 9.4 / 10.9 GHz | Largest MOS voltage | Where | Divider delay |
|---|---|---|---|---|
| tt | 293.81 / 340.69 MHz | 1.416 V | b to n2 | 438 ps |
| slow | 293.62 / 340.56 MHz | 1.324 V | b to n2 | 623 ps |
| fast | 293.70 / 340.67 MHz | 1.496 V | b to n2 | 310 ps |
| cold slow | no operating point | | | |
| hot fast, low supply | 293.81 / 340.55 MHz | 1.280 V | a to vdd | 393 ps |

It divides wherever it runs, but it is over the limit at tt and fast and the cold-slow run found no operating point. In a scratch run at the fast corner n1 rose to 1.47 V and n2 fell to -0.24 V. n1 is kicked up by the data edge (c rising while the clock is high), not by the clock, so slower clock edges cannot help there. n2 floats low while the clock is low and is kicked down when the clock falls.

## Attempt 2: keeper and precharge on the stacked nodes

A 0.15 um PMOS from vdd to n1, clocked by the inverted clock, holds n1 at vdd while the clock is high, when n1 has no function. A 0.15 um PMOS from vdd to n2, clocked by the clock, precharges n2 along with b while the clock is low, so n2 never floats low. The clock buffer is two minimum inverters.

| Run | fb at 9.4 / 10.9 GHz | Largest MOS voltage | Where | Divider delay |
|---|---|---|---|---|
| tt | 293.81 / 340.69 MHz | 1.399 V | a to vdd | 427 ps |
| slow | 293.63 / 340.56 MHz | 1.318 V | a to vdd | 614 ps |
| fast | 293.70 / 340.67 MHz | 1.469 V | a to vdd | 296 ps |
| cold slow | no operating point | | | |
| hot fast, low supply | 293.81 / 340.55 MHz | 1.284 V | a to vdd | 359 ps |

In the scratch run at the fast corner n1 now peaks at 1.31 V and n2 at -0.025 V, but node a dips to -0.21 V. a floats low while both c and the clock are high, and the falling edges of c and of the clock kick it through the first stage's NMOS and clocked PMOS.

## Attempt 3: node capacitance

Attempt 2 with a first stage of 0.3/0.3/0.15 um, to cut the coupling into a, and MOS capacitors of 1/0.5 um on a (a PMOS to vdd, which is in inversion while a is low) and on b (an NMOS to ground).

| Run | fb at 9.4 / 10.9 GHz | Largest MOS voltage | Where | Divider delay |
|---|---|---|---|---|
| tt | 293.81 / 340.69 MHz | 1.282 V | fb to ground | 431 ps |
| slow | 293.63 / 340.56 MHz | 1.220 V | n2 to ground | 615 ps |
| fast | 293.71 / 340.66 MHz | 1.349 V | fb to ground | 308 ps |
| cold slow | 293.63 / 340.49 MHz | 1.249 V | n2 to ground | 612 ps |
| hot fast, low supply | 293.81 / 340.55 MHz | 1.217 V | fb to ground | 385 ps |

Every node now stays within about 80 mV of the rails, but at the fast corner the limit leaves only 60 mV above the 1.26 V supply. The fast run's 1.349 V is fb against ground, kicked by the PFD (div-pfd-input-overshoot.md), and a second fast run that kept the output stages apart put the flip-flop's own nodes at 1.342 V. The scratch run agrees: 1.342 V from b to the clock with b at -0.078 V, and c, n2, the clock and a each 40 to 80 mV past a rail. At the other four runs the own nodes hold the limit. A variant with 1.6 um cap_cmim capacitors on a, b and n2 reached 1.351 V.

## Outcome

Every dynamic node of a TSPC stage floats for part of the cycle and takes a kick of 5 to 20% of the supply from the gate edges around it. Keepers and precharge devices fix one node and leave the kick on the next, and the capacitors tried did not bring every node within the 60 mV that the fast corner leaves. tspc_div2 therefore keeps the static flip-flop, with the new output stages:

| Run | fb at 9.4 / 10.9 GHz | Largest MOS voltage, all cells | Where | Largest in tspc_div2 | Divider delay |
|---|---|---|---|---|---|
| tt | 293.81 / 340.74 MHz | 1.268 V | fb to ground | 1.268 V | 249 ps |
| slow | 293.62 / 340.55 MHz | 1.257 V | ref to ground | 1.198 V | 366 ps |
| fast | 293.70 / 340.67 MHz | 1.341 V | ref to refbuf's inner node | 1.335 V | 176 ps |
| cold slow | 293.59 / 340.45 MHz | 1.240 V | mk to ground | 1.240 V | 352 ps |
| hot fast, low supply | 293.81 / 340.55 MHz | 1.205 V | ref to ground | 1.205 V | 225 ps |

At the fast corner the largest figure inside tspc_div2 is 1.335 V. A scratch run at the fast corner (the converter, the divider and the PFD) puts it on q's output, fb to ground, while the flip-flop's own nodes stay at 1.310 V or below. That overshoot comes from the PFD, which kicks both of its inputs past vdd, and it also puts 1.341 V across refbuf's output stage (div-pfd-input-overshoot.md). The divider delay is from the converter's output to fb with a 10 GHz input.
