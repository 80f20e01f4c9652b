# From the behavioural loop to transistors

The loop was first closed with behavioural stand-ins only (`benches/loop_behav.sp`: a phase-domain
oscillator and divider, an XSPICE PFD and a current-source pump, around the filter). It locked at
typical from vctrl 50 mV off and a 100 ps phase error in about 0.5 us, which set the length of
the later runs.

The reference buffer, PFD, pump, filter and preset then went in as transistors around the same
phase-domain oscillator (the settling run of the loop bench). Two things failed first: the run
started from zero volts (`loop-settling-start.md`), and the pump's bias collapsed while it was
disabled, so vctrl fell by about 40 mV after each release (`pump-enable-transient.md`). The
oscillator and dividers went in last, as the whole transistor deck. Its tuning curve did not
match a three-point fit of the osc bench (`loop-tuning-fit.md`), and its run time ruled out a
whole transistor loop in CI (`loop-run-time.md`).
