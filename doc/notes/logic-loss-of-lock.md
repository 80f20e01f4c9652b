# Loss of lock on a reference step

## Failure

At release 1.0 a locked loop whose band could not follow a reference step never declared loss
of lock. With the reference stepped from 322.265625 to 312.5 MHz while locked in band 5 at about
0.65 V, band 5 cannot go below 10.105 GHz (its tt table at 0.1 V), so fb runs 1% fast and DN
leads by 33 ps more every reference cycle. The window cell flags nearly every cycle, but STATUS
stayed locked and no calibration started.

The logic pulsed window_clear for one clk_dig cycle after a flagged look and blanked the next
two looks. A flag sampled at clock edge k is seen in the look of cycle k + 1, clear is high from
edge k + 2 to edge k + 3, and the look of cycle k + 4 reads the sample taken at edge k + 3, while
the clear was still high. The cell is held clear while window_clear is high, and a lone pulse
that ends during the clear is lost, so that look is clean and resets the loss counter. The next
look flags again, and the counter alternates between 0 and 1.

The logic bench did not see it, for two reasons. The model's window set its flag on an event
during the clear and kept it once the clear fell, unlike the cell. It also used one 100 ps
window at every corner, against 67 to 141 ps for the cell.

## Fix

The logic now blanks three looks after a flagged look, so the first look after the blanking
reads a sample taken one whole clk_dig cycle (four reference cycles) after the clear fell. Eight
flagged looks in a row then span 29 cycles instead of 22. The other fix, a cell that keeps an
event arriving during the clear, was not taken, because the cell and its window rows stay as
signed off.

The model window now follows the cell. Clear wins, an event that ends during the clear is lost,
and each side has its own window (window_up_s, window_dn_s), which the model bench measures on
the transistor cell at its corner (model-overview.md).

## Test

Four logic-bench cases step the reference while locked, with the drift comparators forced in
range so that only the window can see the step:

| Case | Step | CTRL.enable | Must happen |
|---|---|---|---|
| reference_down_enabled | 322.265625 to 312.5 MHz | set | loss of lock within 5 us, then a new band search and a lock |
| reference_down_disabled | 322.265625 to 312.5 MHz | clear | loss of lock within 5 us, then idle with the loop open and lost_lock set |
| reference_up_enabled | 312.5 to 322.265625 MHz | set | as reference_down_enabled |
| reference_up_disabled | 312.5 to 322.265625 MHz | clear | as reference_down_disabled |

Each case first checks that the locked band cannot reach the new target anywhere in its table,
so that the step really leaves the loop unlocked.

## Results

From `signoff sim signoff/dubcp.toml logic`, the model with the RTL, on model/nominal.params
with the windows measured at tt (95.6 ps UP and 96.0 ps DN leading).

With the release 1.0 `rtl/dubcp_window_sample.sv` (two looks blanked) in a scratch copy, and
everything else as now, the four cases fail and every other case passes (failures = 4):

```
case reference_down_enabled FAIL no loss of lock within 5 us of the step from band 5 (state 6, locked 1, phase_alarm 1)
case reference_down_disabled FAIL no loss of lock within 5 us of the step from band 5 (state 6, locked 1, phase_alarm 1)
case reference_up_enabled FAIL no loss of lock within 5 us of the step from band 8 (state 6, locked 1, phase_alarm 1)
case reference_up_disabled FAIL no loss of lock within 5 us of the step from band 8 (state 6, locked 1, phase_alarm 1)
```

With three looks blanked the bench has no failure:

```
case reference_down_enabled pass loss of lock 0.41 us after the step from band 5, relocked 18.68 us after it, band 8 code 17 vctrl 0.582 V
case reference_down_disabled pass loss of lock 0.89 us after the step from band 5, loop open in idle
case reference_up_enabled pass loss of lock 0.40 us after the step from band 8, relocked 17.96 us after it, band 5 code 16 vctrl 0.654 V
case reference_up_disabled pass loss of lock 0.39 us after the step from band 8, loop open in idle
```

## Slips at the slow corner (R24)

### Failure

The design review (R24) found a hole in the count at the slow corner, where the window is
about 140 ps (model/slow.params: 142.1 ps UP, 139.6 ps DN
leading). With fb 1.0101% fast at 312.5 MHz the advance grows by 32 ps a reference cycle and fb
slips every 100 cycles, so the five cycles after each slip (advances of 0 to 128 ps) stay under
the window. With three blanked looks, flagged looks come 16 reference cycles apart, and 100 is
four cycles past a multiple of 16. When a look happens to read a clk_dig cycle that lies inside
those five cycles, it is clean and resets the count at 6, the next look comes one clk_dig cycle
later, and the same alignment comes back at every slip. Eight flagged looks in a row then never
happen, and with CTRL.enable clear nothing else opens the loop. At 0.8696% fast (a slip every
116 cycles, six cycles under the window) the count resets at 7 in the same way.

### Fix

The loss count is now cleared only by two clean looks in a row. A single clean look between
flagged looks leaves the count where it is (`clean_q` in `rtl/dubcp_sequencer.sv`), so the slips
above reach eight flagged looks 30 clk_dig cycles after the first. A healthy lock reads clean looks
back to back, so it clears the count as before.

### Test

Eight logic-bench cases run the model on model/slow.params with CTRL.enable clear and the drift
comparators forced in range. After the first lock at 322.265625 MHz (band 1), drift_hz is set so
that the band's bottom row (0.1 V, where the table is held) sits exactly at the case's ratio above
32 x 312.5 MHz. The reference is ramped down over 10 us until vctrl sits at the band's bottom,
held for 1 us, and then steps to 312.5 MHz, starting at the reference edge that clocked clk_dig
or one to three edges later. Each case must see STATUS.lost_lock within 5 us of the step, and
then idle with the loop open.

| Case | fb fast by | Slip period |
|---|---|---|
| slow_slip100_phase0 to 3 | 1.0101% (10.101 GHz) | 100 reference cycles |
| slow_slip116_phase0 to 3 | 0.8696% (10.087 GHz) | 116 reference cycles |

The ramp matters. A direct step from 322.27 MHz leaves fb about 3% fast while vctrl pulls in,
the looks flag back to back, and every phase loses lock 0.40 to 0.63 us after the step on the
release 1.1 RTL (the same cases stepped directly, commit 15199cf). So a direct step cannot show
the slip pattern.

### Results

The model with the RTL, on model/slow.params. The looks line of each case log shows one
character a clk_dig cycle while locked, '-' for a blanked look, '.' for a clean one and the
count after a flagged one.

With the release 1.1 sequencer (cases of commit 4d1f050, run one by one with vvp on the bench's
own compile) every case still reaches loss of lock within 5 us, so none fails:

| Case | Loss of lock after the step | Looks after the step |
|---|---|---|
| slow_slip100_phase0 | 0.73 us | `..1---2---3---4---5---6---.1---2---3---4---5---6---7---8` |
| slow_slip100_phase1 | 1.05 us | two resets at 6, then 8 |
| slow_slip100_phase2 | 1.36 us | three resets at 6, then 8 |
| slow_slip100_phase3 | 0.41 us | `...1---2---3---4---5---6---7---8` |
| slow_slip116_phase0 | 0.78 us | one reset at 7, then 8 |
| slow_slip116_phase1 | 1.15 us | two resets at 7, then 8 |
| slow_slip116_phase2 | 1.52 us | three resets at 7, then 8 |
| slow_slip116_phase3 | 0.41 us | `...1---2---3---4---5---6---7---8` |

The reset at 6 (1.0101%) and at 7 (0.8696%) after a clean look one clk_dig cycle before the next
flagged look is the pattern R24 describes, in three of the four phases at both ratios. It does
not hold, though. The clean look moves by one position against the slip at every slip, so after
one to three resets it misses the cycles under the window and the count reaches 8. We did not
trace why the slip moves against the look grid in the model while the oscillator sits at its
bottom row, and a transistor-level run of the slips at slow has not been made. The prediction of
two failing phases at 1.0101% and three at 0.8696% is therefore not reproduced by the model, and
the eight cases pass on both RTLs. They still bound the time, and with the release 1.1 rule a
lock can stay up to 1.5 us on a slipping loop.

With two clean looks required (`signoff sim signoff/dubcp.toml logic`, commit b2855d1,
DUBCP_RUNS=1) all eight cases lose lock 0.41 to 0.42 us after the step, with the clean look
no longer resetting the count (`..1---2---3---4---5---6---.7---8` at 1.0101%,
`..1---2---3---4---5---6---7---.8` at 0.8696%). Every other case of the bench passes as before,
and the two drift travel cases stay listed misses. reference_down_disabled now loses lock after
0.42 us instead of 0.89 us.

### Slip periods of a whole number of clk_dig cycles

The slip cases above slip every 99 and 115 reference cycles, which are not whole clk_dig cycles,
so the slip walks against the looks. R24's hole needs a slip period that is a whole number of
clk_dig cycles and one more than a multiple of four of them, the spacing of flagged looks. Eight
more cases therefore set the band's bottom at 1.0000% fast (101/100, a slip every 100 reference
cycles or 25 clk_dig cycles) and 0.8621% fast (117/116, every 116 reference cycles or 29 clk_dig
cycles), at the same four phases and otherwise as the cases above.

| Case | fb fast by | Slip period |
|---|---|---|
| slow_slip25clk_phase0 to 3 | 1.0000% (10.100 GHz) | 100 reference cycles, 25 clk_dig cycles |
| slow_slip29clk_phase0 to 3 | 0.8621% (10.086 GHz) | 116 reference cycles, 29 clk_dig cycles |

With the release 1.1 sequencer (`git show b127fe1:rtl/dubcp_sequencer.sv` in a scratch copy of
commit 4e620ca, `benches/logic.py --cases` with DUBCP_RUNS=1) all eight fail, with the count
reset at 6 and at 7 after every slip for the whole 5 us:

```
case slow_slip25clk_phase0 FAIL no loss of lock within 5 us of the step from band 1 (state 6, locked 1, phase_alarm 1, vctrl 0.000 V)
looks after the step ..1---2---3---4---5---6---.1---2---3---4---5---6---.1---2---3---4---5---6---.1 ...
case slow_slip29clk_phase0 FAIL no loss of lock within 5 us of the step from band 1 (state 6, locked 1, phase_alarm 1, vctrl 0.000 V)
looks after the step ..1---2---3---4---5---6---7---.1---2---3---4---5---6---7---.1---2---3---4 ...
```

Phases 1 and 2 print the same looks, and phase 3 only starts one look later (`...1---2`). So
every phase fails, not two of four at 1.0% and three of four at 0.86% as R24 predicted. R24
counted five clean reference cycles after a slip (lone DN pulses of 0 to 128 ps under the 139.6 ps
window). In the model the clean run is longer, because the feedback edges that come while the
PFD is still in reset after the previous reference edge are lost. Printing the DN pulses of
slow_slip25clk_phase2 shows four pulses of 164 ps after each slip (the 164 ps overlap of
model/slow.params, with nothing alone), then lone pulses of 25, 57, 89 and 120 ps, so eight
clean cycles in a row. At 0.8621% there are five lost edges and then 12 to 122 ps, ten clean
cycles. Any clk_dig cycle fits inside such a run, so the clean look after the blanking comes back
at every slip whatever the phase of the step. This is the model's PFD. The transistor PFD has
its own reset time, and a transistor-level run of the slips at slow has not been made.

With two clean looks required (commit 4e620ca, the same command) all eight pass and lose lock
0.42 to 0.43 us after the step, with `..1---2---3---4---5---6---.7---8` at 1.0000% and
`..1---2---3---4---5---6---7---.8` at 0.8621%.

## Bench time

The whole bench with the sixteen slip cases (`signoff sim signoff/dubcp.toml logic`,
DUBCP_RUNS=1, commit 4e620ca, on an 8-core machine with a load of about 7) took 283.7 s of wall
time and 282.5 s of CPU. Each run's time, from the log times of that run:

| Runs | Each | Together |
|---|---|---|
| monitor, 312.5 and 322.27 MHz | 32.7, 28.9 s | 61.6 s |
| drift_twice_warming, drift_twice_cooling | 24.7, 21.6 s | 46.3 s |
| drift_travel_warming, drift_travel_cooling | 15.6, 13.7 s | 29.3 s |
| drift at the window's ends, four cases | 5.5 to 6.4 s | 23.2 s |
| slip cases, sixteen | 3.3 to 6.7 s | 62.7 s |
| other closed-loop cases, 29 | 0.6 to 4.1 s | 56.6 s |
| trim, counter and reset checks | 0.0 to 2.3 s | 2.8 s |

The slip cases' 10 us ramp cannot be shortened. With a 6 us or a 3 us ramp every one of the
sixteen cases lost lock during the approach (vctrl about 0.57 V, `--cases` with DUBCP_RUNS=1), so
the ramp stays at 10 us.

The bench now starts the drift cases right after the monitor runs, and every run after its
first waits for a free core as the ngspice benches do (`tools/cores.py`), so the default of three
runs never loads a full machine past its cores. From the run times above, three runs take about
95 s of wall time on free cores (102 s in the old order) and two take 143 s. The whole bench
after the change, DUBCP_RUNS=1, is in the table below.

| Run | Order | Wall | CPU | failures | listed misses |
|---|---|---|---|---|---|
| before, commit 4e620ca | list order | 283.7 s | 282.5 s | 0 | 2 |
| after, commit 6d39e26 | drift cases first | 250.4 s | 249.8 s | 0 | 2 |

Both are `signoff sim signoff/dubcp.toml logic` with DUBCP_RUNS=1, so the difference in time is
the machine's load, not the bench. Every case line, looks line and monitor line of the two runs is
the same, character for character. The two drift travel cases stay listed misses, and every
loss case loses lock at the same time: 0.39 to 0.42 us for the four reference cases and 0.41 to
0.43 us for the sixteen slip cases.
