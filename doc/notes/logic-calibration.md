# Calibration logic

The logic in `rtl/` runs from clk_dig (the reference divided by 4, 78.1 or 80.6 MHz) and
calibrates the loop by itself after reset. It holds vctrl and the C1 node at the mid tap, finds
the band by counting feedback edges, trims the pump code from two counts at the ends of the
control window, closes the loop and waits until the window detector stays quiet. After that it
watches for loss of lock and for vctrl drifting out of the range where the trim holds.

| File | Module | Contents |
|---|---|---|
| `rtl/dubcp_logic.sv` | dubcp_logic | top level with the fixed ports |
| `rtl/dubcp_sequencer.sv` | dubcp_sequencer | states, band search, trim decisions, lock, drift |
| `rtl/dubcp_edge_count.sv` | dubcp_edge_count | counts of both fb edges and their gate |
| `rtl/dubcp_gray_count.sv` | dubcp_gray_count | free-running Gray counter of one clock edge and its synchronizer |
| `rtl/dubcp_freq_monitor.sv` | dubcp_freq_monitor | frequency monitor on fb_monitor (doc/notes/logic-monitor.md) |
| `rtl/dubcp_gain_code.sv` | dubcp_gain_code | pump code from the trim difference |
| `rtl/dubcp_window_sample.sv` | dubcp_window_sample | window flag sampling and window_clear |
| `rtl/dubcp_regs.sv` | dubcp_regs | host registers |
| `rtl/dubcp_sync.sv` | dubcp_sync | two-flop synchronizer |

## Sequence and time budget

Times are given at 312.5 MHz (12.8 ns a clk_dig cycle) and at 322.27 MHz (12.41 ns). The
preset state and both trim taps wait 56 cycles after the tap select changes. The output
register and the synchronizer take three of them, so a count opens 53 cycles after the tap
changes. A tap drives 50 pF through about 2.3 kOhm (tau near 0.12 us), so that is 5.5 tau at
the faster reference and leaves about 2.5 mV of a 0.6 V step, or 0.2 count at the trim. After
a band change the count opens 3 cycles later.

| State (STATUS.state) | What is driven | Cycles | 312.5 MHz | 322.27 MHz |
|---|---|---|---|---|
| idle (0) | pump off, preset on at the mid tap | 1 after reset | | |
| preset (1) | band 8, mid tap, pump off | 56 | 0.72 us | 0.70 us |
| search (2) | 4 steps of 6 cycles band settling, a 128-cycle gate and a decision | 540 | 6.91 us | 6.70 us |
| trim (3) | low tap, 56 + 256 cycles, high tap, 56 + 256 cycles, a decision | 625 | 8.00 us | 7.76 us |
| close (4) | final band and code, mid tap holds, pump off | 84 | 1.08 us | 1.04 us |
| settle (5) | preset off, pump on, until 65 clean looks at the window flag | 40 to 60 + 68 | 1.4 to 1.6 us | 1.3 to 1.6 us |
| locked (6) | loop closed | | | |
| sum | | 1414 to 1434 | 18.1 to 18.4 us | 17.5 to 17.8 us |

The settle row allows 0.5 to 0.75 us from release to lock. With an ideal stand-in that locks
at release we measured 17.65 us from reset release to locked at 312.5 MHz. Around the
real-number model (`tb/cold_start_tb.sv`) with the synthetic, unfitted parameter file
`tests/cases/model_synthetic.params`, 20 cold starts (both references, targets moved by -60 to
+60 MHz, two start phases) locked in 17.24 to 18.35 us. That leaves about 1.6 us to the
cold-start limit of 20 us. A trim that finds the target outside the window costs one more trim
(8 us), so that case exceeds 20 us. The search's smallest-error choice is there to keep it
rare.

## Counting

Two Gray counters in the fb domain count the rising and the falling edges of fb_logic. They
run free, and each one crosses into clk_dig through its own two-flop synchronizer. A count is
the difference of two samples taken exactly one gate apart, so both gate ends are asynchronous
to fb and each count is within 1 of the true edge count. The sum of both counts is used, 1024
nominal in a 128-cycle search gate and 2048 in a 256-cycle trim gate. There is no handshake
with the fb domain, so a stopped fb simply reads zero.

The counters are cleared asynchronously from a clk_dig flop whenever no count is in progress
(idle, close, settle, locked, error) and once right after reset. The clear works with fb
stopped, and it also keeps the counters from toggling while locked. It is released at least
56 cycles before the first gate opens, so the one edge that may meet the release in a recovery
window is never inside a gate.

## Band search

The search starts at band 8 and takes four binary steps (8, then plus or minus 4, 2 and 1).
Frequency falls as band rises, so a count above 1024 moves to a higher band. We keep the band
with the smallest absolute count error over all four steps and end on it, with ties going to
the earlier step. Note that band 0 is never a search step, so it is reached only by the trim's
band step.

The first count (band 8) must lie between 768 and 1280, and fb must have moved in the five
cycles before the gate opened. Otherwise band 8 is counted again, five times at most, and then
the calibration ends in error. The second condition is needed because a feedback that starts
inside the gate gives a short count that can still look plausible (872 for a start 4.5 us after
reset), and its direction would send the search into the wrong half. A feedback that starts up
to 7.6 us after reset release still locks, 3 us late costs 3.5 us (two more counts), and a
later start ends in error after 9.4 us.

## Gain trim

The trim counts over 256 cycles at the low tap (sel 01, 0.3 V) and then at the high tap (sel
11, 0.9 V). The target must lie at least two counts inside, that is low + 2 <= 2048 <= high - 2.
If the target is below the low-tap count the band steps up by one, if it is above the high-tap
count it steps down by one, and the trim runs again. The pump code is the nearest integer to
K / D with D = high - low and K = 660 (code 17 at D = 38, which is Kvco 310 MHz/V over the
0.6 V span at 312.5 MHz). K was first 811, code 20 at 330 MHz/V for a pump of code x 10 uA. The
model bench then measured the pump's charge near lock at 1.17 to 1.45 times code x 10 uA at tt,
which put the widest trimmed loop at 4.10 MHz (tt), 3.91 MHz (slow) and 4.12 MHz (fast), so K was
lowered to 610. With the attempt-7 PFD and the extracted pump that left the narrowest loop at
2.31 MHz (fast), so K was raised to 660, which the model bench puts at 2.42 to 3.24 MHz over the
three corners.
The code comes from comparing D with the constants 2K / (2c - 1), so no divider is needed. Near
the top of the range code 27 falls between thresholds and is never chosen, a step of 7% at most.
The resulting ranges are:

| Code | D | Code | D | Code | D |
|---|---|---|---|---|---|
| 1 | 441 to 1320 | 2 | 265 to 440 | 3 | 189 to 264 |
| 4 | 147 to 188 | 5 | 121 to 146 | 6 | 102 to 120 |
| 7 | 89 to 101 | 8 | 78 to 88 | 9 | 70 to 77 |
| 10 | 63 to 69 | 11 | 58 to 62 | 12 | 53 to 57 |
| 13 | 49 to 52 | 14 | 46 to 48 | 15 | 43 to 45 |
| 16 | 41 to 42 | 17 | 38 to 40 | 18 | 36 to 37 |
| 19 | 34 to 35 | 20 | 33 | 21 | 31 to 32 |
| 22 | 30 | 23 | 29 | 24 | 27 to 28 |
| 25 | 26 | 26 | 25 | 27 | none |
| 28 | 24 | 29 | 23 | 30 | 22 |
| 31 | 21 |  |  |  |  |

A difference of zero or less, a D outside 21 to 1320 (a code outside 1 to 31) or a target
outside the window is a failed try. A settle that times out is a failed try too, and it
repeats the trim. The third failed try ends in error with the loop open (pump off, preset at
the mid tap).

## Lock detection and the window cell

The window cell holds window_flag until window_clear. We pass the flag through a two-flop
synchronizer and look at it every cycle. When the flag is seen, window_clear goes high for one
cycle (a registered output, 12.4 to 12.8 ns), and the next three cycles are not looked at. Two
of them hold samples taken before the clear, and the third holds the sample taken while the clear
was still high. The cell reads clear then even when the offset persists, because an event that
ends during the clear is lost (doc/notes/logic-loss-of-lock.md). The cell must clear within the
pulse and set again on any event after it ends. The loop is locked after 65 clean looks in a
row, which span 64 cycles or 256 reference cycles, and settling has a limit of 512 cycles.

The cell's window must meet these widths at every corner, measured with the clk_dig sampling
flop:

| Width | Value | Reason |
|---|---|---|
| minimum | 50 ps | the worst static phase error is 30 ps, and 20 ps more covers the cell's own offset and the small cycle-to-cycle ripple, so a good lock never flags |
| maximum | 150 ps | a loop that stays inside 150 ps for 256 reference cycles is within 2 x 150 ps / 819 ns = 366 ppm of its target, so a slipping loop always flags, and a settling loop at 2.9 MHz falls from 150 ps to 30 ps within about 0.2 us of being reported locked |

While locked, every flagged look also sets STATUS.phase_alarm, which stays set until the host
writes a one to it (a flag in the same cycle wins). It reports a static phase error wider than
the window and does not take part in lock or loss of lock. One flagged look is enough, so a
phase step wider than the window sets it too (doc/notes/logic-monitor.md).

While locked, loss of lock is the flag seen in 8 looks in a row. A flagged look is followed
by three skipped cycles, so the eight looks span 29 cycles with no clean look, about 0.37 us.
A 200 ps phase step stays above 50 ps for roughly 0.12 us at our bandwidth, 2 or 3 looks, so a
step does not count as loss of lock.

## Loss of lock and drift

Both loss of lock and drift start a new calibration while CTRL.enable is set, and both set
STATUS.lost_lock, because either one drops the output clock for a whole calibration. The bit stays
set until the host writes a one to it. Without enable a
loss of lock opens the loop and waits in idle, and drift is ignored.

The trim measures the average gain over 0.3 to 0.9 V, and the varactor's local gain is held
near that average over the whole window (R13). A lock that drifts out of the window (with
temperature, for example) would soon lose the pump's headroom, so we recalibrate instead of
waiting for loss of lock. The comparators (vctrl_low below the preset ladder's 0.3 V tap and
vctrl_high above its 0.9 V tap, so both follow vdd as the trim's taps do) are synchronized and
must read out of range for 128 cycles in a row (1.6 us), which is three times the loop's
settling, so an acquisition or a phase step never triggers it. The model bench writes the two
tap voltages it measures at its corner as the model's comparator thresholds.

A lock that lands outside the window would come back to the same point after every
recalibration, so the drift check arms only after vctrl has been inside the window once.

The band plan has to leave room for the drift of a frozen band over temperature (R19), so that
a lock made at one end of the range holds to the other. The logic bench checks that from band 8
of the typical table. Its travel cases land 0.4 of a step from the mid tap and then drift by
the rest of half a step, one search count (9.8 MHz) and 57.5 MHz of band drift at 2 K/us, and
fail on a recalibration. Two more cases drift by another 57.5 MHz and must recalibrate and lock
inside the window. With the present varactor the travel cases still recalibrate (see
osc-temperature-travel.md), so they stand in signoff/pending as listed misses.

## Bounded calibration

Every count lasts a fixed number of cycles and every wait has a limit, so a late, dead or
stuck oscillator ends in the error state. Times are from the start of a calibration.

| Case | Path | Cycles | 312.5 MHz |
|---|---|---|---|
| fb dead | preset, band 8 counted five times, all implausible | 731 | 9.4 us |
| tuning frozen | search, three trims with D = 0 | 2471 | 31.6 us |
| flag never clears | search, three times trim, close and settle timeout | 4259 | 54.5 us |
| longest path | as above with four plausibility retries | 4799 | 61.4 us |
| watchdog | hard bound on any calibration | 5120 | 65.5 us |

The error state holds until the host writes CTRL.calibrate.

## Clock crossings

fb and its falling edge clock only the two counters. Everything that leaves them is Gray coded
and passes a two-flop synchronizer into clk_dig, so the flow must not treat those paths as
false paths without a bound. The Gray buses need a maximum datapath delay of one fb period (2.8
ns at the fastest feedback) so that only one bit is in flight. The counter clear is a clk_dig
flop that resets the fb-domain flops asynchronously, and its release may fall in their recovery
window, which is harmless because it is released 56 cycles before a gate opens. fb_monitor
clocks only the frequency monitor's counter, which crosses in the same way
(doc/notes/logic-monitor.md). window_flag, vctrl_low and vctrl_high are asynchronous inputs
with their own synchronizers.

## Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | enable[0] (reset 1), calibrate[1] (write 1 to start, reads 0), force_band[2], force_code[3], monitor_enable[4] |
| 1 | BAND | [3:0] forced value on write, the band driven on read |
| 2 | CODE | [4:0] forced value on write, the code driven on read |
| 3 | STATUS | locked[0], lost_lock[1] (write 1 to clear), cal_error[2], freq_alarm[3] (last finished monitor count 7 or more from 4096), phase_alarm[4] (write 1 to clear), state[7:5] |
| 4 | FREQ_COUNT | [14:0] last finished monitor count, 4096 nominal, 0 after reset |
| 5 | TRIM | high-tap count - 2048 [15:8], low-tap count - 2048 [7:0], signed and saturated |

With force_band set the search is skipped and the trim never steps the band. With force_code
set the trim is skipped. Writing CTRL.calibrate starts a calibration in any state and with
enable clear as well. Clearing enable does not stop a calibration that is running. rdata is
combinational from addr.

## Checks

Each check is an Icarus testbench (`iverilog -g2012`, then `vvp -n`) that prints one
`case NAME pass` or `case NAME FAIL why` line a case and stops with an error on any failure.

| Testbench | Sources | Cases | Result |
|---|---|---|---|
| `tb/counter_check.sv` | `rtl/dubcp_edge_count.sv`, `rtl/dubcp_gray_count.sv`, `rtl/dubcp_sync.sv` | 16 phases of fb against clk_dig in a search gate and in a trim gate, an exact ratio of 4, a clear and a gate with fb stopped, fb starting inside a gate | 41 pass |
| `tb/trim_check.sv` | `rtl/dubcp_gain_code.sv` | D one below, at and one above each of the 32 thresholds, moving the high and the low count, known answers, D of zero or less | 36 pass |
| `tb/reset_tb.sv` | `rtl/*.sv` | fb and fb_monitor running, stopped low and stopped high, 107 checks of every output bit (rdata at all six addresses) through the first monitor gate, the error state with fb stopped, and the monitor's count (4096, or 0 with freq_alarm) | `reset_unknown_outputs = 0` |
| `tb/monitor_tb.sv` | model and `rtl/*.sv` | the frequency monitor at 19 deviations and 4 start phases for each reference (doc/notes/logic-monitor.md) | `monitor_missed = 0`, `monitor_false = 0` |

In the counter check fb runs about 3% off the nominal ratio with a 40% high time, so the
counts move between 528 and 529 (993 and 994 in the trim gate) with phase, and the rising and
falling counts differ at some phases. Each count is compared with the edges the testbench
recorded between the two clk_dig edges at which the first synchronizer flop sampled. A gate
one cycle early or late fails 15 of its cases, and swapped rising and falling counts or a
doubled rising count in place of the sum fail 19.
