# Slip cases that lose lock on their approach

## Failure

The logic bench's slip cases at slow (`doc/notes/logic-loss-of-lock.md`) lock at 322.27 MHz in
band 1, ramp the reference down over 10 us until vctrl sits at the band's bottom row (0.1 V), hold
it there for 1 us and only then step to 312.5 MHz. With model/slow.params regenerated from the
design of commit 412103f (`tools/nominal_params.py`), 12 of the 16 cases fail before their step
with "lost lock while the reference approached" (slow_slip116, slow_slip25clk and slow_slip29clk,
every phase). slow_slip100_phase0 to 3 still pass. With the former parameter file every case
passed.

## Cause

A trace of slow_slip25clk_phase0 (a scratch copy of the bench with a print every 0.25 us of the
ramp) shows the loop locked and vctrl falling steadily through the whole ramp, to 0.111 V at 9.75
us, and the loss comes in the last quarter microsecond of the ramp or in the hold. Below 0.1 V the
model holds its tuning table flat, so its gain is zero there. The former file put the loop at about
twice the bandwidth (4.6 to 5.4 MHz at slow, the pump's gain near lock before the repair), and the
same trace on it sat at 0.069 V at the end of the hold, still locked. The new file puts it at 2.5 to
3.1 MHz, so the loop lags the ramp by about three times as much (the lag goes as one over the square
of the natural frequency) and overshoots into the flat part when the ramp stops. That the overshoot
is the cause is inferred from the trace and the loop's bandwidth and was not separated.

## Status

The 12 cases stay in the bench as listed misses (`logic_case_*` rows in `signoff/pending`). A
real loop never works at 0.1 V, because the drift comparators, which these cases force in range,
recalibrate it near 0.3 V. A fix would end the approach inside the table, or ramp more slowly,
and has not been made.
