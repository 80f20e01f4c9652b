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
