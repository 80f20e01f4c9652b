# Monitor testbench run time

The first monitor testbench ran the whole closed-loop harness (`tb/closed_loop.sv`) with the
oscillator frozen, so that the loop could not pull it. A 4096-cycle gate then took 3.4 s of CPU
in Icarus, because the logic's error state keeps the preset on and the filter model steps every
400 ps. The 152 gates of both references would have taken about 520 s, against the logic
bench's budget of 3 minutes.

We now put dubcp_logic on the model's oscillator and dividers alone, with the oscillator at a
fixed band and vctrl (`tb/monitor_tb.sv`). A run of 21 gates then took 14.3 s (0.68 s a gate).
About 0.1 s a gate was in the Gray-to-binary function of the counters, which Icarus evaluates
as a loop on every change of the synchronized bus. The conversion is now a parity of the bits
at and above each bit (`rtl/dubcp_gray_count.sv`), the same logic in synthesis, and the same
run took 12.0 s. With 77 gates (four start phases) a monitor run takes about 36 s of CPU for
each reference.

The whole logic bench then reported 156.8, 205.8 and 178.2 s of simulator CPU in three runs of
`signoff sim signoff/dubcp.toml logic` on a shared machine, so it sits at or just above its
budget of 3 minutes. The same command took 103 s of user CPU before the monitor and 158 to
207 s with it.
