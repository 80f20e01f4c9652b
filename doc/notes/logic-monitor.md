# Frequency monitor and phase alarm

The frequency monitor (`rtl/dubcp_freq_monitor.sv`) counts the rising edges of fb_monitor,
the transistor divide-by-4 of fb_logic. Its nominal frequency is fref / 4 (78.1 or 80.6 MHz),
the same as clk_dig. The count runs in a free-running 15-bit Gray counter clocked by
fb_monitor, which crosses into clk_dig through a two-flop synchronizer and is sampled at both
ends of the gate. This is the same counter as for the calibration counts (`rtl/dubcp_gray_count.sv`,
which `dubcp_edge_count` instantiates once for each edge of fb), so both gate ends are
asynchronous to fb_monitor and a count is within one edge of the true count. A stopped
fb_monitor gives two equal samples and reads zero.

| Signal or register | Meaning |
|---|---|
| fb_monitor (port of dubcp_logic) | fb_logic / 4 from the div4 cell, counted on its rising edge |
| CTRL.monitor_enable (bit 4) | gates run back to back while set; while clear the counter is held in clear |
| FREQ_COUNT (address 4) | [14:0] count of the last finished gate, 0 after reset |
| STATUS.freq_alarm (bit 3) | the count of the last finished gate is 7 or more away from 4096, 0 after reset |
| STATUS.phase_alarm (bit 4) | a window flag was seen while locked, sticky, write 1 to clear |

## Gates

A gate lasts 4096 clk_dig cycles (16384 reference cycles, 52.4 us at 312.5 MHz and 50.8 us at
322.27 MHz), so the nominal count is 4096. The first gate opens four cycles after
monitor_enable is set. The counter's clear is released one cycle after enable, and the one
fb_monitor edge that may meet that release is then counted before the first sample. The end
sample of a gate is also the start sample of the next one, so there is no dead time and a new
result comes every 4096 cycles. Clearing monitor_enable stops the gates and keeps FREQ_COUNT
and freq_alarm at their last values.

The counter is 15 bits wide, so a count up to 32767 (eight times the nominal feedback) is read
without wrapping. The oscillator cannot get near that.

## Threshold

The count compares the feedback with the reference itself, so an error of the reference
cancels and only the ratio of the oscillator to N x fref matters. A deviation of d ppm moves
the ideal count by 4096 x d x 1e-6 edges, and a reading is the ideal count rounded down or up,
depending on where the gate starts against the fb_monitor edges.

| Deviation | Ideal offset | Reading | Flagged (offset 7 or more) |
|---|---|---|---|
| 0 | 0 | 0 | no |
| 999 ppm | 4.09 | 4 or 5 | no |
| 1000 ppm | 4.10 | 4 or 5 | no |
| 1500 ppm | 6.14 | 6 or 7 | at some start phases |
| 2000 ppm | 8.19 | 8 or 9 | yes |
| 2001 ppm | 8.20 | 8 or 9 | yes |

The same holds for negative deviations. So the limit of 7 spares 1000 ppm by two counts and
catches 2000 ppm by one count, which is the quantization of one edge at either side.

## Phase alarm

The window detector's flag is synchronized, looked at every clk_dig cycle and cleared after
it is seen (`rtl/dubcp_window_sample.sv`). phase_alarm is set by any flagged look while the
sequencer is in the locked state, and it stays set until the host writes a one to STATUS bit 4.
A flag in the same cycle as that write wins. The alarm is not fed back to the sequencer, so
lock and loss of lock work exactly as before. Because one look is enough, a phase step wider
than the window sets phase_alarm even though it is too short to count as loss of lock (8 looks
in a row). With the window's required width of 50 to 150 ps, a static phase error below 50 ps
never sets it and one above 150 ps always does.

## Clock crossing

fb_monitor is a clock of its own, rising edge only. Its Gray bus
(`frequency_monitor.monitor_counter`) needs the same bound as the bus of fb, a maximum datapath
delay of one fb_monitor period (11.2 ns with the oscillator in its highest band at the fast
corner, 11.42 GHz / 128).
Its clear (`frequency_monitor.clear`) is a clk_dig flop that resets the fb_monitor flops
asynchronously.

## Testbench

The monitor has its own testbench, `tb/monitor_tb.sv`, which the logic bench runs once for
each reference (`monitor_tb_312`, `monitor_tb_322`). It puts dubcp_logic on the model's
reference divider, the model's oscillator and a second model div4 (the one that makes
fb_monitor in `dubcp_model`). The oscillator stays in band 8 at a fixed 0.6 V, open-loop, and
drift_hz moves it to exactly 32 x fref x (1 + d). The logic's own calibration then ends in
error, which does not touch the monitor. Every register is read through the host port.

Each gate switches the monitor off, sets the deviation and shifts the reference so that a
clk_dig edge falls at 1/8, 3/8, 5/8 or 7/8 of an fb_monitor period after an fb_monitor edge,
and then switches the monitor on. The deviations are 0 and 500, 999, 1000, 1500, 1999, 2000,
2001, 2500 and 5000 ppm of both signs, at all four start phases, which is 76 gates for each
reference. Every gate prints one line:

```
monitor reference=312 ppm=-2000 phase=3 start=0.863 count=4088 alarm=1
```

start is the measured phase of the gate's first synchronizer sample, in fb_monitor periods.
`benches/logic.py` reads these lines (a missing, repeated or garbled line is an error, and then
neither figure is printed) and prints `monitor_missed` (unflagged gates beyond 2000 ppm) and
`monitor_false` (flagged gates under 1000 ppm). Gates at 1000 to 2000 ppm are printed but judged
by neither figure.

The testbench also reports its own cases, which count in `failures` like those of the other
checks:

| Case | Checks |
|---|---|
| monitor_registers | FREQ_COUNT and both alarms read 0 after reset, CTRL reads back monitor_enable |
| monitor_counts | every FREQ_COUNT equals the fb_monitor edges recorded between the two clk_dig edges at which the first synchronizer flop sampled |
| monitor_alarm_rule | every freq_alarm matches its count (offset 7 or more) |
| monitor_hold | switching the monitor off keeps FREQ_COUNT and freq_alarm |
| monitor_setup | the oscillator sits within 1 Hz of its target |
| monitor_stopped | with the oscillator off a gate reads 0 and flags, and a gate at 0 ppm afterwards reads 4096 and clears it |

The reset test runs fb_monitor too (running at exactly fb / 4, stopped low, stopped high) with
the monitor enabled through its first gate, and checks FREQ_COUNT 4096 without the alarm, or 0
with it. The closed-loop case `phase_alarm` locks at 312.5 MHz, checks that the alarm is clear,
moves the reference by 300 ps, and checks that the alarm is set while the loop stays locked
without lost_lock. It then writes to STATUS without bit 4 and to every other address, and
only a write of 0x0010 may clear it. Every cold start also fails if phase_alarm is set.

## Results

`signoff sim signoff/dubcp.toml logic` (model at its nominal parameters, RTL in Icarus) gave
`monitor_missed = 0`, `monitor_false = 0`, `failures = 0` and `reset_unknown_outputs = 0`. Both
references read the same counts, since only the ratio matters. The four numbers are the counts
at the four start phases.

| Deviation | Counts, + | Alarms, + | Counts, - | Alarms, - |
|---|---|---|---|---|
| 0 | 4096 4096 4096 4096 | 0000 | | |
| 500 ppm | 4098 4098 4098 4098 | 0000 | 4094 4094 4094 4094 | 0000 |
| 999 ppm | 4100 4100 4100 4100 | 0000 | 4092 4092 4092 4092 | 0000 |
| 1000 ppm | 4100 4100 4100 4100 | 0000 | 4092 4092 4092 4092 | 0000 |
| 1500 ppm | 4102 4102 4102 4103 | 0001 | 4089 4090 4090 4090 | 1000 |
| 1999 ppm | 4104 4104 4104 4105 | 1111 | 4087 4088 4088 4088 | 1111 |
| 2000 ppm | 4104 4104 4104 4105 | 1111 | 4087 4088 4088 4088 | 1111 |
| 2001 ppm | 4104 4104 4104 4105 | 1111 | 4087 4088 4088 4088 | 1111 |
| 2500 ppm | 4106 4106 4106 4107 | 1111 | 4085 4086 4086 4086 | 1111 |
| 5000 ppm | 4116 4116 4117 4117 | 1111 | 4075 4075 4076 4076 | 1111 |

A monitor run takes about 36 s of CPU, most of it in the oscillator model and the 4096-cycle
gates, so four start phases were chosen over eight to keep the logic bench near its budget.
