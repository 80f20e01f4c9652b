# Model bench: tuning table read low on a rising staircase

## What was seen

The first tuning deck of the model bench stepped vctrl up through a band in 0.05 V steps and read
the frequency in a window after each step. On band 8 at tt (schematic of release 0.1), a 0.6 ns
settle read up to 7.6 MHz below a point held for 25 ns, and the slope between 0.30 and 0.35 V came
out at 277 MHz/V where the held points give 329 MHz/V (16% low). Even a 5 ns settle stayed 2 MHz
low at 0.4 V. A table like that would hand the model a wrong local gain, which is what R14 is
about.

## Cause

The varactor's source-drain nodes settle through their bias resistors in about 0.35 ns, but part of
the tuning follows much more slowly (the gate taps and their 2 pF hold the charge of the varactors
for tens of nanoseconds). On a staircase that only rises, every window sees the slow part still
behind the set voltage, so the whole table lags by roughly the sweep rate times that time constant.

## Fix

The fine pass now walks each band up from 0.1 V to 1.1 V and back down on the same 0.05 V staircase
(0.6 ns settle, 1 ns window) and keeps the mean of the two readings of every point, so the lag
cancels to first order. On band 8 at tt this came within 1.1 MHz of the 25 ns points and its slopes
within 5% between 0.25 and 0.5 V (the largest error, -4.8%, is between 0.30 and 0.35 V). The coarse
pass, which only places the bands, still rises once. The bench prints the largest difference
between the two readings of a point as `tuning_up_down_max_mhz`, so a slower varactor shows up in
every run.

Faster sweeps were tried on the same band and dropped. A continuous triangle at 0.05 V/ns read up
and down 26 MHz apart and its mean slopes came out 8 to 10% low, and a pure delay fitted to its two
branches did not bring them together (4.3 MHz rms left). At 0.0125 V/ns the triangle was within
3.4% but took four times as long, more than the bench can spend per corner.
