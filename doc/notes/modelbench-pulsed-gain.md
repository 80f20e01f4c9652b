# Model bench: pulsed pump gain above code times 10 uA, bandwidth over 3.75 MHz

## What was seen

The model bench measures the pulsed charge of the transistor PFD, pump and filter at every code
the trim can pick, with the feedback edge 150 and 75 ps early, on time, and 75 and 150 ps late.
At tt (schematic) the charge is not a straight line in the offset. At code 20 and 0.6 V it gains
22.6 fC from 0 to +75 ps and 19.1 fC from -75 to 0 ps, but only 13.3 fC from +75 to +150 ps.
Around zero offset, where the loop works in lock, the pump behaves like 235 to 289 uA at code 20
(0.3 to 0.9 V), which is 1.17 to 1.45 times the 200 uA that the trim assumes. A line through all
five offsets gives 12 to 20% less than the inner three.

With that gain the model bench at tt (`signoff sim` of the model bench, 128 cold starts, model
fitted to the schematic) reads a closed-loop bandwidth of 3.59 to 4.10 MHz, against at most 3.75
MHz. The widest case locks in band 5 at code 20 and 0.654 V at 322.27 MHz, where the local tuning
gain is 351 MHz/V and the pulsed current 272 uA. The margin stays at 59 degrees.

At slow the same run reads 3.31 to 3.91 MHz. There the pulsed current at code 20 is 201 to 220
uA, closer to its design value, and the widest case (band 1, code 19, 0.492 V at 322.27 MHz)
combines a pulsed current of 207 uA (9% over code times 10 uA), a local gain of 397 MHz/V (3% over
the band's 386 MHz/V between the trim taps) and the trim's rounding up to code 19.

## Cause

The PFD resets later when both edges arrive together than when one follows the other. With the
edges aligned the DN pulse is 107 ps wide, and with fb 74 ps late it is 78 ps, so the UP minus DN
width moves 120 ps for a 75 ps change of the offset near zero. At DC the pump gives 199 to 204
uA up and 189 to 203 uA down at code 20 between 0.3 and 0.9 V, so the extra gain comes from the
pulse widths, not from the current sources.

## Fix

The fix is not in the bench. Either the PFD's reset delay must stop depending on the order of its
inputs, or the trim must aim at the pulsed gain rather than at code times 10 uA (the trim
constant K in the gain-code logic). The second only helps where the ratio is steady: it moves by
about 20% across the control window at code 20. The bench uses the inner three offsets (within
100 ps) for the effective current, because that is the slope the loop sees in lock, and prints
the ratio to the five-offset line as `pulse_inner_over_wide_min` and `_max`.
