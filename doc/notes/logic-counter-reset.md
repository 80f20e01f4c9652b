# Feedback counters unknown with fb stopped

The first version held the counter clear high from reset until the preset state. A testbench
that starts with rst_n low at time zero gives the fb-domain flops no falling edge on their
asynchronous reset, and with fb stopped they also get no clock, so they stayed unknown. Icarus
takes the else branch of an unknown condition, so the search ran on unknown counts and went on
to the trim instead of failing the plausibility check, while every output still read known.
A stand-in run with the oscillator off reached the error state only after 31.5 us, through
three trims.

The clear now resets low and is raised in the first cycle after reset, which resets the
counters through a real edge whether fb runs or not. The same run now ends in error once its
plausibility retries run out, 731 cycles (9.4 us) after the calibration starts. `tb/reset_tb.sv` checks that both stopped-fb cases reach the error state,
and fails on the old version.
