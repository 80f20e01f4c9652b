# Model bench: a loop that never locks stopped the bench

## What was seen

In the CI run of the drawn pump (commit 506a6c6) the swapped-C2 fault was not counted as caught.
The model bench under the fault printed a phase margin of 0.62 degrees at tt and 0.71 degrees at
slow, but at slow none of the 128 cold starts locked, and the bench stopped with "no cold start
locked" before it finished its report. signoff takes a stopped bench as no value, which is no
catch. In release 0.2 one cold start or more had still locked at every corner under this fault.

## Cause

The report raised an error when no cold start locked, because the landing range has no points
then. That was right for a bench that cannot measure, but here the bench had measured what it
must: the cold-lock figure was already printed at its 30 us bound, and the margin and bandwidth
come from the calibrated cases at their table lock points.

## Fix

With no locked cold start the report now says that there is no landing range and returns, and
the bench goes on to print `step_settled = 0` with the step check not run, as it already did when
no cold start locked at 312.5 MHz. A bench where no cold start calibrated still stops, because
it then has no loop to judge.
