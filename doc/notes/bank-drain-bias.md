# The bank's off-state drain bias sags as bits turn on

The bank bench (schematic, commit 9a6ae3e) shows bit 0's step shrinking as the code rises. At tt it adds 10.9 fF between codes 0 and 1 but 9.4 fF between codes 14 and 15, and every bit behaves the same way, so the 15 steps spread from 9.38 to 10.97 fF about a 10.04 fF mean. The largest deviation is 9.2% of the mean step at tt, 8.7% at slow and 10.2% at fast.

The cause is the shared drain bias. The off bits' drains are held from vsw, a vdd/2 divider of two 38-square rppd resistors (19 squares Thevenin). An on bit's shunts hold its drains at 0 V, so its two bias resistors load vsw. With an operating-point print added to a copy of the bank deck, vsw reads 0.60 V at code 0, 0.40 V at code 1, 0.14 V at code 7 and 0.080 V at code 14 at tt (0.63, 0.42, 0.15 and 0.084 V at fast). The off bits' drain junctions therefore lose most of their reverse bias at the high codes, and their off capacitance grows.

No row fails. The steps hold the bank_step_deviation row with more than twice its margin, and the osc bench's band overlap includes the effect. Note that an off bit's drain follows 0.71 to 0.78 of its tank side's swing (.ac at 10 GHz), so with about 0.25 V a side the drain swings near 0.19 V peak. At code 14 the off LSB's drains then dip to about -0.11 V, which gives its series switch 0.11 V of gate-source drive and its drain junctions 0.11 V forward. This is an estimate from the operating point and the .ac ratio, not from a transient, and it stays well below threshold.

A fix, not applied, is a per-bit bias that falls to 0 V with its own bit, so that no bit loads another's. A follower on vsw would also work but costs more, because it would have to source about 0.9 mA into the on bits' resistors at code 15 (estimated from the rppd sheet resistance). Either must keep the band settling time of 0.8 ns.
