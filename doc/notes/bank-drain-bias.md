# The bank's off-state drain bias sags as bits turn on

The bank bench (schematic, commit 9a6ae3e) shows bit 0's step shrinking as the code rises. At tt it adds 10.9 fF between codes 0 and 1 but 9.4 fF between codes 14 and 15, and every bit behaves the same way, so the 15 steps spread from 9.38 to 10.97 fF about a 10.04 fF mean. The largest deviation is 9.2% of the mean step at tt, 8.7% at slow and 10.2% at fast.

The cause is the shared drain bias. The off bits' drains are held from vsw, a vdd/2 divider of two 38-square rppd resistors (19 squares Thevenin). An on bit's shunts hold its drains at 0 V, so its two bias resistors load vsw. With an operating-point print added to a copy of the bank deck, vsw reads 0.60 V at code 0, 0.40 V at code 1, 0.14 V at code 7 and 0.080 V at code 14 at tt (0.63, 0.42, 0.15 and 0.084 V at fast). The off bits' drain junctions therefore lose most of their reverse bias at the high codes, and their off capacitance grows.

No row fails. The steps hold the bank_step_deviation row with more than twice its margin, and the osc bench's band overlap includes the effect. Note that an off bit's drain follows 0.71 to 0.78 of its tank side's swing (.ac at 10 GHz), so with about 0.25 V a side the drain swings near 0.19 V peak. At code 14 the off LSB's drains then dip to about -0.11 V, which gives its series switch 0.11 V of gate-source drive and its drain junctions 0.11 V forward. This is an estimate from the operating point and the .ac ratio, not from a transient, and it stays well below threshold.

A fix, not applied, is a per-bit bias that falls to 0 V with its own bit, so that no bit loads another's. A follower on vsw would also work but costs more, because it would have to source about 0.9 mA into the on bits' resistors at code 15 (estimated from the rppd sheet resistance). Either must keep the band settling time of 0.8 ns.

## Crossings

The bank bench was also run once outside CI at the crossings of the specification's ranges, at commit 10a7bf6 on the schematic. The first two crossings change only supply and temperature, so signoff ran them directly, for example `signoff sim signoff/dubcp.toml bank --corner fast --at vdd=1.14 --at vcc=2.375 --at temp=125`. The other two swap the process against the passives and HBT. For those we copied signoff's run deck from a plain `--corner slow` or `--corner fast` run, changed the res, cap and hbt library sections, ran ngspice on the copy and then `tools/bank_post.py` on its output. The diode section stays with the MOS process, as in signoff's own headers. An unchanged copy of the slow deck, run the same way, reads the CI figure of 8.69%.

| Crossing | Step deviation | Mean step | Code 0 to 15 | Worst step |
|---|---|---|---|---|
| ss, 1.14 V, 2.375 V, -40 C, wcs | 8.14% | 11.21 fF | 520.3 to 688.5 fF | code 1 to 2 |
| ff, 1.14 V, 2.375 V, 125 C, bcs | 10.05% | 8.82 fF | 449.4 to 581.7 fF | code 1 to 2 |
| ss MOS, bcs passives and HBT, 1.14 V, 2.375 V, 125 C | 10.06% | 8.74 fF | 445.3 to 576.4 fF | code 1 to 2 |
| ff MOS, wcs passives and HBT, 1.26 V, 2.625 V, -40 C | 8.78% | 11.33 fF | 529.7 to 699.6 fF | code 1 to 2 |

The row holds at every crossing with the same margin as at the corners (25% allowed, 10.06% at worst). The step size follows the cap corner, and the deviation follows it too, a little over 10% with bcs capacitors and under 9% with wcs. The MOS process, supply and temperature move it by a few tenths of a percent.
