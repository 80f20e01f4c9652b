# Loop gain near lock about twice the pump's DC current

## What was seen

The trim sets the pump code so that code times 12 uA (at 1.2 V, scaled with vdd) times the band's
tuning gain stays at its target, and the filter was sized for that gain. The gain bench holds vctrl
with a source, steps the feedback edge at the PFD in 5 ps steps over -25 to +25 ps and at +-75 and
+-150 ps, integrates the source's current over each reference cycle and fits a line through the
points within 10 ps of the zero of net charge, which is where the loop sits. At codes 12 to 17 and
0.3, 0.6 and 0.9 V (`signoff sim signoff/dubcp.toml gain`, schematic blocks with the extracted
pump, CI run of commit af96dee, the same figures as the design runs of commit 8f37a49) it reads:

| Corner | Slope over code x 12 uA x vdd/1.2 V | Zero of net charge | Bandwidth after trim | Least margin |
|---|---|---|---|---|
| tt | 1.27 to 2.01 | -11.2 to +7.3 ps | 3.39 to 5.75 MHz | 53.0 deg |
| slow | 1.13 to 1.87 | -5.6 to +3.7 ps | 3.33 to 5.65 MHz | 49.7 deg |
| fast | 1.42 to 2.31 | -15.0 to +7.8 ps | 3.41 to 5.95 MHz | 55.7 deg |

The pump's DC current (UP alone) is about 10.3 uA a code at tt, so near lock the loop runs at 1.3
(0.3 V) to 2.2 (0.6 to 0.9 V) times it. The slope over +-150 ps is about two thirds of the
near-lock slope at 0.6 V. The bandwidth and margin above take Kvco from the trim's rule at either
end of each code's rounding and C2 from the loaded vctrl node.

## Why the benches passed

The model bench used to fit its pulsed current through -75, 0 and +75 ps and count the charge on
C1 and C2 of the pulse deck's node, so it took a secant across the flatter outer part of the curve
(1.17 to 1.45 times code x 10 uA). The 200 ps phase step that compares the model with the
transistors runs mostly on that outer part, so it agreed within 20% all the same.

## Cause

The PFD's output drivers, not the pump, make the width difference grow faster than the offset.
The first stage of each driver (mpu1/mnu1 and mpd5/mnd5, 3 um and 1.5 um) drives the second
inverter and, through the always-on pass gate, the 9 um or 18 um inverter that feeds the pump's
switches. During the roughly 200 ps latch pulse it never settles (u1 peaks at 0.97 V, d1 at 0.94
V and d3 behind the pass gate at 0.75 V), so a slightly longer pulse gets much further and comes
out much longer. The UP minus DN width grows per ps of offset as follows (tt, code 15, 0.6 V):

| Node pair | Width gain |
|---|---|
| qbu, qbd (latch) | 0.93 |
| u1, d1 | 1.32 |
| u3, d3 | 1.61 |
| up, dn at the pump | 1.85 to 2.03 |

The pump turns width into charge at about its DC current, so the slope comes out near twice that.
Driven by copies of the output stage whose first node is driven hard, so that the pulse shape does
not depend on its width, the same pump gives 157, 125 and 133 uA at 0.3, 0.6 and 0.9 V against
about 150 uA of DC current. The switch pairs read the distorted pulses at thresholds that move
with vctrl (the PMOS pair is the source follower at 0.3 V, the NMOS pair at 0.9 V), so the excess
differs across the window. The output gate also lets the out node swing by up to 76 mV at 0.6 V,
which makes the UP charge depend on when DN switches by about -45 uA a ps at 0.6 and 0.9 V.
The pump's internal nodes recover within 1 ns and do not depend on the offset. These figures come
from scratch decks built like the gain bench's, run once outside CI at tt (schematic pump unless
stated).

## Repair

Centring K and the filter on the measured gain cannot close the rows alone. The near-lock gain
spans 1.13 to 2.31 times its target over codes 12 to 17, the window and the corners, a ratio of
2.05, and the bandwidth after trim spans 3.33 to 5.95 MHz, a ratio of 1.79, against the 1.67 that
2.25 to 3.75 MHz allows. The spread has to come out of the drivers first.

Attempt 1 (not adopted): the PFD's first driver stage three times wider (9 um and 4.5 um). The
near-lock slope falls to 0.89 to 0.99 of the DC current at tt, flat in vctrl (120, 122 and 120 uA
at code 12, 174, 155 and 153 uA at code 17), and with the pump's output gate four times wider as
well it reads 0.96 to 1.00. The PFD's dynamic nodes no longer overshoot to 1.34 V (1.296 V at
most). But with the slope halved, the pump's own UP/DN charge imbalance of 6 to 9 fC sets the zero
of net charge at -30 ps (0.3 V) to +52 ps (0.6 to 0.9 V) at tt, +57 ps with the extracted pump and
+90 ps at slow. The base PFD's doubled gain had halved those offsets in ps. With them the static
phase error row (30 ps with mismatch) cannot hold, so the wider stage waits for a fix of the
imbalance. The effective widths (charge over DC current) show where it sits. UP and DN both arrive
about 226 ps wide, the UP side delivers 199 to 207 ps, and the DN side 208 ps at 0.3 V but 239 to
243 ps at 0.6 to 0.9 V, with fixed-shape drive as well, so the excess belongs to the pump's NMOS
side. Its cause was not found. Extra capacitance at xn or xp and a wider output gate changed the
charge at zero offset by less than 1.2 fC.

Attempt 2 (not adopted) went after that imbalance. In attempt 1 dnb leads dn by about 15 ps at
both edges, so at the start of DN the NMOS pair breaks before it makes. At 0.3 V the dump switch snd
is deep in triode and holds on while dnb falls, but at 0.6 to 0.9 V it works as a source follower
and lets go as soon as dnb leaves the rail. mno then pulls its current out of xn, which falls 120
mV instead of 72 mV, and sno makes up that charge from the output later. About 6 fC of extra DN
charge appears at the turn-on edge at 0.6 and 0.9 V against 0.3 V, more than half of it before dn
starts to rise. The rule is that the NMOS pair switches when whichever gate moves first crosses a
level that rises with vctrl. So we let dn lead instead. The down driver's pass gate (mtnd/mtpd)
went from 3/6 um to 1/2 um and its first stage to 7.5/4.5 um (the up side keeps attempt 1's 9/4.5
um), which makes dn lead dnb by 48 ps at the start and 30 ps at the end. Sixteen variants were run.

| Run (tt unless stated) | Slope over DC current, codes 12 and 17 | Zero of net charge |
|---|---|---|
| PFD alone, schematic pump | 0.79 to 1.10 | -3.0 to +13.6 ps |
| PFD alone, extracted pump | 0.81 to 0.94 | -14.1 to +12.2 ps |
| PFD and a four-times-wider output gate, schematic pump | 1.05 to 1.12 | -3.1 to +8.4 ps |
| same, slow | 1.01 to 1.12 | -11.8 to +22.8 ps |
| same, fast | 1.08 to 1.13 | -2.0 to +9.4 ps |

The project's pump bench with the PFD alone and the extracted pump (12 mismatch samples at tt, run
once outside CI in a scratch copy) reads a worst static phase error of 27.81 ps, and one standard
deviation of mismatch moves the zero by 5.3 to 7.0 ps. The worst samples sit at 0.3 V, where the
mean zero is already -11 to -16 ps. Three things keep this attempt out. The slope at code 12 falls
to 0.79 of the DC current at 0.6 V without the wider output gate, which is a pump change and needs
a new layout. The slow corner keeps +22 ps at 0.9 V with it. And up and dn now overshoot to 1.33 V
at fast (mnu3 and mnd7 at 1.329 V), on top of the latch and reset devices that already read up to
1.52 V (pfd_stress). Noise, spur, dead zone and lock were not run with either attempt. With the
slope at about the DC current, K would also have to rise by about a sixth to bring the loop back to
12 uA a code, and the pump and spur benches would move to the codes that follow.

Attempt 3 (not adopted) shortened the latch pulse instead, so that the static offsets shrink in
ps while the drivers still settle. It keeps attempt 2's drivers (up first stage 9/4.5 um, down
first stage 8.6/4.5 um, down pass gate 1/2 um), drops the two delay inverters and the 2 kOhm rppd,
so that the NOR drives the reset gates itself, and widens the pump's output gate to 64 um (8
fingers). That gate fits in the present pump outline (73588 um2), and the regenerated layout
passes DRC, LVS and extraction (`signoff run signoff/dubcp_pump.toml --only drc,lvs,pex`). We
call the variant r14. Its pulses at the pump are 144, 199 and 104 ps wide at tt, slow and fast,
against 213, 289 and 158 ps in attempt 2. Scratch decks (gain-bench offsets, codes 12 and 17, 0.3
to 0.9 V, schematic pump with the wider gate) and the project's gain and pump benches in a scratch
copy (extracted pump with the wider gate, run once outside CI) read:

| Run | tt | slow | fast |
|---|---|---|---|
| Near-lock slope over the DC current (scratch) | 1.29 to 1.55 | 1.13 to 1.50 | 1.38 to 1.70 |
| Zero of net charge (scratch) | -5.0 to 0.0 ps | -9.6 to +11.6 ps | -7.5 to +0.6 ps |
| Pump bench, worst of 12 samples | 20.91 ps | 25.24 ps | 18.07 ps |
| Pump bench, overlap at code 13, 0.6 V | 133 to 144 ps | 185 to 197 ps | 95 to 104 ps |
| Gain bench, bandwidth after trim (K = 660) | 2.72 to 3.72 MHz | 2.38 to 3.24 MHz | 3.02 to 4.07 MHz |
| Gain bench, least margin | 57.37 deg | 57.46 deg | 57.72 deg |

The static phase error now holds at every corner, and the margin is well inside its row. But the
bandwidth spans 2.38 to 4.07 MHz, a ratio of 1.71, so no K brings both ends inside 2.25 to 3.75
MHz. About 1.26 of that ratio lies between the corners (their geometric centres are 2.78 MHz at slow
and 3.50 MHz at fast). Part of it is the near-lock excess, which
is largest where the pulses are shortest (fast). The other part is the pump's DC current, which
does not track the filter's rppd as intended. At code 12 and 0.6 V, the UP current times the
gain bench's fitted filter R over vdd is 0.923 of tt at slow and 1.060 at fast. An operating point with monitors in
the reference path splits this into the reference amplifier's offset (s sits 7.9 mV above vref at slow
and 5.8 mV below it at fast, so the reference current is 2.8% low and 1.8% high), the ratio of mcopy to mvi (0.924, 0.962 and 0.970 at slow, tt
and fast, because mcopy's drain sits at vbd, about 0.4 V below mvi's), and the output mirror
(2.11, 2.14 and 2.19 times the master). Doubling the length of mvi and mcopy moved the slow figure
by less than 0.1%, so it is not the fix.

Variants around r14 show the trade. A more linear down path (pass gate 1.2/2.4 or 1.4/2.8 um)
narrows the slope spread but raises the slow zero at 0.9 V to +22 to +32 ps. Putting an rppd of 2
to 6 kOhm back between the NOR and the reset gates makes the slope 0.96 to 1.18 of the DC current
(a bandwidth spread of about 1.35, estimated from the slopes, the
filter R and the trim's rounding, not run in the gain bench), but lengthens the pulses and moves the
slow zero to +28 to +43 ps. Attempt 2's drivers with the old reset path, only the rppd
removed and the wider output gate read 1.03 to 1.27 of the DC current at all corners, but the pump bench puts its slow
corner at 45.82 ps.

What remained was the pump's current across corners. With the DC current tracking the filter R
within about 2%, r14's spread was estimated to fall to about 1.55, inside the 1.67 allowed.

Attempt 4 (not adopted) keeps r14 and changes the pump's reference path. A DC operating point of the
pump with UP on and vctrl held at 0.6 V (code 12, schematic pump, scratch decks at tt, slow and
fast) showed why the five-transistor amplifier had so much offset: its output gvi sat 144 mV above
the diode node oa at slow and 125 mV below it at fast, and the amplifier's gain was only about 18
at slow (its PMOS load near the edge of saturation at 1.14 V). Longer loads or pair, or a wider mvi
alone, moved the offset from one corner to the other (up to -42 mV at fast) but did not remove
it. A symmetrical amplifier fixes it: the pair works into two PMOS diodes, whose mirrors drive gvi
up and, through a long NMOS mirror (4/4 um), down, so the pair's drains sit at the same voltage
whatever gvi is. mvi and mcopy are two fingers wide (2.4/3 um), which lowers gvi by 0.15 to 0.20 V
and keeps mcopy saturated with its drain on vbd, and the follower's tail mftn keeps 25 times mvi
(50 fingers). Of 84 variants of the amplifier and mirror sizes, the chosen one reads:

| Part of the UP current x filter R / vdd, slow and fast over tt | r14 | Attempt 4 |
|---|---|---|
| Amplifier offset, s - vref | +7.9, -5.8 mV | +3.6, +1.9 mV (tt +2.6) |
| mcopy over mvi | 0.924, 0.970 (tt 0.962) | 0.952, 0.962 (tt 0.957) |
| Reference current x R / vdd | 0.935, 1.030 | 0.990, 1.009 |
| Whole UP current x R / vdd | 0.922, 1.060 | 0.972, 1.040 |

The rest is the output mirror: mnr's drain sits 0.22 to 0.33 V above mnm's in weak inversion, and
its ratio reads 2.100, 2.129 and 2.177 at slow, tt and fast. Longer sinks (5 to 8 um) improved the whole
ratio by at most 1.2%, and at the present area they lose up to a fifth of the DN current at 0.3 V
(code 20), so they were not taken. The reference loop settles a 4 uA, 20 ns kick on s with one undershoot and no ringing
at every corner (scratch transient). The new devices fit the generated layout, which grows to
396.5 by 252.5 um (100110 um2) and passes DRC, LVS and extraction (`signoff run
signoff/dubcp_pump.toml --only drc,lvs,pex`); the planted crossed-replica fault still fails LVS.

With the filter R at 6.0 kOhm the gain bench (`signoff sim signoff/dubcp.toml gain --corner
tt,slow,fast`, extracted pump, scratch copy) read 2.45 to 3.99 MHz, a spread of 1.633. Centring
by a longer Rvi (a 7 to 8% smaller current) narrowed the low end in proportion but the high end
less (2.29 to 3.77 MHz at 8%), because part of the near-lock excess does not scale with the
current, so the spread grew to 1.648. Centring by the filter R scales both ends alike, and R =
5.55 kOhm (2 by 42.68 um) gives 2.265 to 3.729 MHz with at least 58.4 degrees of margin in the
same bench. The pump bench with the 6.0 kOhm filter read a worst static phase error of 26.56 ps
(slow), with the overlap at 133 to 144 ps (tt), 184 to 198 ps (slow) and 94 to 103 ps (fast).

In the gain bench the rows close with little room: 0.7% at the low end and 0.6% at the high end. The
spread that is left is mostly within each corner (1.36 to 1.37), from the near-lock excess that
does not scale with the code (largest at 0.3 V: about 82 uA at tt against 23 uA at 0.9 V, from a
line through codes 12 to 17) and from the trim's rounding at the low codes (12/11.5 against
17/17.5).

The PFD's new drivers also moved its DN edge: with ref and fb aligned it now rises 6 to 11 ps
before UP (a transient of the model bench's window deck at tt, slow and fast), where it rose about
25 ps after it, so the window detector, whose up inverter was made the slower to centre it, read
133 and 61 ps (UP and DN leading) at tt and did not flag an UP lead of 197 ps at slow, and the
model bench stopped there. Its up inverter's pull-down is now 1 um and its dn inverter's 0.7 um,
and a window deck with 20 ps steps of offset flags both sides between 80 and 101 ps at tt, 120
and 140 ps at slow and 60 and 80 ps at fast.

The whole design with the re-centred window (commit fe34736) went through `.ci/run` in a clean
clone, which was stopped after 87 minutes, before its pump bench had finished and before the spur,
drift, gain, window and later benches had started.
The model bench had finished at every corner. Its bandwidth after trim reads 2.48 to 3.30 MHz
(tt), 2.48 to 3.08 (slow) and 2.60 to 3.55 (fast), the drifted lock points 2.36 to 3.73 MHz, and
the least margin 58.66 degrees, so those rows held. Two things kept the attempt out when it was
reverted.

- The loop bench's 10 ps phase step no longer agrees with the model: 57.31% at tt and 21.57% at
  slow (fast had not finished), against 20% and the 9.15% and 8.33% of the design in use. The
  200 ps step agrees within 3.13% and 3.60%.
- The CI run was over 80 minutes, which at the time was put down to the new circuits. Its loop bench
  printed 12.0 and 12.4 s of CPU a simulated ns at tt and slow (the 200 ps step took 1562, 1592 and
  2079 s of analysis at tt, slow and fast, the 10 ps step 1328, 1258 and 1681 s). A later check
  shows it is mostly the machine. The tt step decks of this run and of the CI run of the design in
  use (commit 686a1b2, same machine, stopped unfinished), cut to 12 ns and run side by side with
  nothing else on the machine, took 117.2 and 113.2 s of analysis for the same 6079 time points. A
  mismatch sample of the unchanged pump bench took 183 s of CPU on this machine (two such runs at
  once, nothing else running), against 1.4 to 1.6 minutes in the CI run of commit af96dee, so the
  machine ran about twice as slow as it did for that run. On the same machine the design in use took
  74.2 and 71.5 minutes of loop-bench CPU at tt and slow (CI run of commit c28f575), where this
  attempt took 80.3 and 77.4, about 8% more, and the whole of CI took 5954 s (`ci-time.md`).

Why the 10 ps step disagrees, read from the run's own files afterwards. The loop bench places the
reference so that the transistors start with fb on ref (0 ps), and the model's run first settles
600 cycles to its own lock. The pump's zero of net charge at the lock point, which the model takes
from the loop bench's own pulsed charge at code 20, lies at -9.97 ps at tt (0.3507 V) and -0.15 ps
at slow (0.6222 V). A pulse deck with 1 ps steps of offset (code 20, 0.35 V, tt, scratch) reads a
straight line of 271 uA through -20 to +9 ps with its zero at -8.4 ps (the design in use: 353 uA,
zero at -1.8 ps), so there is no dead zone.

- At tt the transistors started 9.8 ps off their zero of net charge, so before the step they were
  already moving toward it, and the step took them to -10.8 ps, about 0.8 ps past it. They then
  recovered 1.1 ps in 24 cycles, where the model, stepped 10 ps away from its own zero, recovered
  7.0 ps. The same 10 ps step deck was run again with every reference edge 9.8 ps later (scratch,
  once): the transistors then sit still at -10.0 to -10.2 ps before the step, step to -20.2 ps and
  recover to -11.1 ps in 24 cycles, and the comparison reads 19.91% (a difference of 2.02 ps on a
  peak of 10.15 ps at cycle 23). The start accounts for most of the 57.31%. What is left is a
  transistor loop that recovers about 1.3 times faster than the model near lock, just inside the
  20% row.
- At slow the transistors started on their zero, but moved +0.45 ps a cycle before the step, and
  vctrl fell 0.9 mV between the first two cycles after the pump's release (the cause of that fall
  was not looked at). The difference builds up to about 1.5 ps over the first 13 cycles after the
  step and ends at 2.03 ps; how much of it that drift makes was not separated.

One repair tried is to place the reference at the pump's zero of net charge at the lock point, as
the model bench's step check already starts its model, which needs the loop bench's pulsed charge
before its step runs. That version of the loop bench is on the branch loop-start-on-zero (commit
f3adc7e) and has not been through CI. With attempt 4's circuits it was run once outside CI (`signoff
sim signoff/dubcp.toml loop --corner tt,slow,fast -j 3`, schematic blocks with the extracted pump,
the three corners side by side). It started the transistors at -9.97, -0.15 and -3.39 ps, and their
drift before the step read -0.020 ps a cycle at tt (0.449 at slow, 0.120 at fast). The 10 ps
comparison read 21.29%, 22.20% and 2.87% at tt, slow and fast, and the 200 ps one 3.17%, 3.60% and
2.64%. The start removes most of the tt figure, but tt and slow still miss the 20% row, so attempt 4
is still not adopted. At tt the transistors recover 9.2 of their 10.1 ps in 24 cycles after the
step, where the model recovers 7.0 of 10.0. At slow the drift before the step is unchanged. Neither
cause is found yet. The same branch with the design in use, run the same way, started at -3.07,
+1.90 and +0.13 ps and read 25.03%, 27.18% and 13.71% at tt, slow and fast (200 ps: 3.03%, 4.33% and
3.00%), against 9.15%, 8.33% and 12.22% when it starts on fb (CI run of commit af96dee). So starting
on the zero does not by itself bring the 10 ps comparison in: with either design the figure moves
with the start by more than the row allows, and why the transistor loop's response to a 10 ps step
depends so much on where in the pump's curve it starts has not been found. The branch is therefore
not merged.

The loop bench also read the largest LV MOS voltage in the PFD at 1.467 V (tt) and 1.375 V (slow),
in the pump at 1.411 and 1.379 V, and in the window detector at 1.275 and 1.201 V. The window
bench (scratch copy) read 1.327 V in the window detector at fast, against 1.318 V before, and its
cause was not looked at.

## Why the 10 ps figure moved with the start

The loop was not at fault but the comparison was. Neither run starts at rest. After the pump's
release the transistors' error moves by itself, and the model, started at the transistors' first
error a few ps off its own zero of net charge, drifts by 0.1 to 0.5 ps a cycle. The excursion form
took away only the mean error before the step, so whatever the unstepped error did after the step
was counted as disagreement, and a different start gave a different unstepped motion and a
different figure. With attempt 4 at tt the transistors start at -0.17 ps, 9.8 ps off their zero,
and without a step their error runs on to -7.3 ps over the next 28 cycles. At slow it climbs from
-0.09 to +2.9 ps in 15 cycles and turns back, because the release kicks vctrl down by about 0.9 mV
(pump_enable_step in `signoff/pending`).

The loop bench now makes a third whole-deck run that starts like the 10 ps run but takes no step,
and runs the model with and without the step from the transistors' start. Each side's response is
its error with the step less its error without it (`stepcompare.compare_responses`), and the
transistor pair agrees to within 0.0001 ps before the step, so the two runs are one run until
then. At tt the transistors' response falls from 10.0 to 2.3 ps in 24 cycles and the model's to
3.0 ps. Run once outside CI (`signoff sim signoff/dubcp.toml loop --corner tt,slow,fast`,
schematic blocks with the extracted pump):

| Design | 10 ps step, tt | slow | fast | 200 ps step, tt | slow | fast |
|---|---|---|---|---|---|---|
| Attempt 4 | 7.14% | 1.37% | 2.26% | 3.13% | 3.60% | 2.61% |
| Design of commit af96dee | 1.68% | 11.35% | not run | 2.91% | 4.31% | not run |

The gain bench on attempt 4 with the re-centred window reads 2.265 to 3.729 MHz with at least 58.40
degrees, as before the window change (`signoff sim signoff/dubcp.toml gain --corner tt,slow,fast`).
With the comparison made on responses, attempt 4 is the design in use. Its CI run (commit 412103f,
clean clone) read the same loop and gain figures, and the model bench 2.48 to 3.55 MHz after trim
(2.36 to 3.73 MHz at the drifted lock points) with at least 58.66 degrees. The static phase error
reads 18.6, 26.7 and 16.0 ps at tt, slow and fast (worst of 12 samples), the spur -86.45 dBc, the
cold starts 18.53 us at worst, and the jitter estimate 0.209, 0.345 and 0.130 ps. The overlap is
still under 120 ps at fast (93 to 103 ps, `pfd_overlap`).

The third run adds 8.5 to 11.4 minutes of CPU a corner to the loop bench, which took 44.1 to 54.2
minutes a corner in that run against its budget of 55 (`doc/notes/ci-time.md`).

## What the benches do now

The model bench measures the pulsed charge the same way as the gain bench, at the codes the trim
can pick and five points of the window, and the model's pump takes the near-lock line out to where
it meets a flatter line fitted through +-75 and +-150 ps on each side (`model_fit.two_line_charge`).
The loop bench compares the model with the transistors on a 10 ps step as well as the 200 ps one,
on the responses of runs with and without the step from the same start.
