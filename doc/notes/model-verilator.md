# Cold starts in Verilator

The model bench runs its 128 cold starts (`cold_plan`, two references, eight start phases, eight
targets across a band step) in Verilator 5.046 and keeps the step check in Icarus 13. The
testbench is built once per bench run into `cold/obj_dir` with `verilator --binary --timing -j 2`,
from the same sources and in the same order as the Icarus build. The logic bench and the pytest
tests of the model still run in Icarus, and both simulators run every source unchanged.

## Comparison

We ran every case of the plan on the tt parameter file of the model bench run
`build/signoff/dubcp.sim.model/spec/model/tt`, in both simulators, two cases at a time, and
compared the nine printed lines of `cold_start_tb` as text.

| Run | Build CPU | Run CPU, 128 cases | Per case | Printed lines that differ from Icarus at 2f8f05d |
|---|---|---|---|---|
| Icarus, sources at 2f8f05d | 0.05 s | 880 s | 4.4 to 7.9 s | (reference) |
| Icarus, present sources | 0.1 s | 814 s | 4.5 to 8.5 s | none |
| Verilator, present sources, as built by the bench | 60 s | 33 s | 0.2 to 0.3 s | none |

The figures are equal as text, which is tighter than any tolerance we would have set (the lock
time is printed to 0.1 ns and vctrl to 10 uV). Both simulators do the same double-precision
arithmetic in the same order, so an exact match is what we expect, and a tolerance would only hide
a change in the order of events. The trace of the traced case (2345 lines) is identical as well.
One corner of the bench now costs about 1.5 min of CPU for the cold starts instead of 13 min.

## What differed first, and the fixes

The first Verilator build stopped in the parameter reader, and once that was fixed it ran but
disagreed with Icarus in 50 of the 128 cases (trims in all 50, code in 9, band in 4), and the
lock times of 126 cases were up to 704 ns apart. It was also no faster on average (373 s of CPU), with the 312.5 MHz cases ten
times slower than the others. Three causes were found.

1. `$sscanf` returns -1 in Verilator when the text ends before the format, where Icarus returns
   the items read. The reader checked for a trailing word with one `%s` too many, so every line
   failed. The reader now splits each line into words itself, checks the count, and reads one
   number a word after checking that the word is exactly a number.
2. A product such as `$realtime * PS` drops the fraction of `$realtime` in Verilator 5.046, so
   every model time was cut to whole picoseconds. The oscillator then woke before each crossing
   it had scheduled and rescheduled itself in fractions of a picosecond (4.1 million wakes in a
   312.5 MHz run against 29 thousand in Icarus). Each module now reads the time through a small
   function that copies `$realtime` into a variable first, which gives the same bits in Icarus.
3. Verilator has no unknown values. In Icarus the reset synchronizer's output falls from X at the
   reset (1 ns), and the oscillator waits for the band that the reset sets. In Verilator the
   output was already 0, so the logic reset only at the first `clk_dig` edge, and the oscillator
   ran in band 0 from time 0. `cold_start_tb` now starts the synchronizer's output high and raises
   `osc_on` when the reset sets the band, in the same time step. Icarus gives the same figures as
   before because nothing in it changes before 1 ns.

A comment that begins with the word Verilator is read by Verilator as a pragma and stops the build
(BADVLTPRAGMA), so no comment in the sources starts that way.

## Running it by hand

```
verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module cold_start_tb \
  --Mdir obj_dir <model packages, model, rtl> tb/closed_loop.sv tb/cold_start_tb.sv
obj_dir/Vcold_start_tb +params=model.params +fref_hz=312500000.0 +ref_phase_s=1e-09 \
  +drift_hz=0.0 +stop_s=3e-05
```

A `$fatal` or `$error` prints a line with `%Fatal` or `%Error` and exits non-zero, and the bench
fails the case on either. If the bench is changed to give cases other plusargs, or the model gains
new uses of `$realtime`, the comparison above should be run again on all 128 cases.
