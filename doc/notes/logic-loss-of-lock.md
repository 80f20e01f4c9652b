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
