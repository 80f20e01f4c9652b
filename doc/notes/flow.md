# Logic through the stock OpenROAD flow

`flow/run.sh` takes `dubcp_logic` from `rtl/*.sv` through the stock OpenROAD flow on the
ihp-sg13g2 platform up to detailed routing (`make route`), and then times the routed design
again, one corner at a time. It is the `flow` bench in `signoff/dubcp.toml` and prints
`setup_slack_ns`, `hold_slack_ns`, `route_violations` and the slack of the Gray crossings
(`crossing_slack_ns`). Everything it writes goes to
`build/flow/`, which it empties first, and under signoff the timing reports and logs are also
copied into the bench's own folder.

The flow reads the SystemVerilog with Yosys's built-in slang frontend
(`SYNTH_HDL_FRONTEND = slang`), so no converted netlist is kept. `CORNERS = slow fast` makes
the flow repair against both Liberty corners of the platform (1.08 V and 125 C, 1.32 V and
-40 C), with 0.1 ns of setup and hold margin.

## Clocks

| Clock | Port | Period | Why |
|---|---|---|---|
| clk_dig | clk_dig | 12.412 ns | ref/4 at 322.265625 MHz, the faster reference |
| fb | fb | 2.790 ns (358 MHz) | the band search visits the top band, 11.42 GHz at fast, 357 MHz after N = 32 |
| fb_monitor | fb_monitor | 11.160 ns | div4 of fb, four times the fb period |

Every clock carries 0.2 ns of setup and 0.05 ns of hold uncertainty for its jitter.

We time fb at 358 MHz rather than the nominal 3.103 ns because the calibration counters must
count correctly at every band the search tries, and the highest band at the fast corner runs
about 11% above the nominal feedback.

## Clock crossings

The fb and fb_monitor domains meet clk_dig only through the Gray counters' two-flop
synchronizers and through the counters' asynchronous reset, which comes from clk_dig flops (the
counter clear and the synchronized reset). A Gray count changes one bit an edge, so the
synchronizer reads either the old or the new count as long as every bit of the bus reaches the
first stage within one period of the counted clock. A bit that arrives a period late is read
with newer lower bits and decodes several counts off (Gray of 2049 with bit 11 still old reads
2046), so the SDC bounds those wires.

| From | To | Constraint |
|---|---|---|
| fb Gray registers, rise and fall counters (24 bits) | their first synchronizer stage | max delay 2.790 ns, clock latency ignored, no hold check |
| fb_monitor Gray register (15 bits) | its first synchronizer stage | max delay 11.160 ns, clock latency ignored, no hold check |
| clk_dig | fb, fb_monitor | false path |

The bound runs from the clock pin of the launching flop to the D pin of the first stage, so
neither clock tree counts, and the capture flop's setup time comes off it. The reset's release
is left untimed because it comes in PRESET, or four clk_dig cycles before the monitor's first
gate, and an fb edge that meets it can only spoil a count that is never read. Synthesis merges
the top Gray bit of each counter with the top binary bit, so 36 flops launch the 39 bits.

Release 1.0 declared the three clocks asynchronous instead (`set_clock_groups
-asynchronous`), which took the Gray wires out of the timing altogether. They had been measured
once outside the bench, at 0.26 to 0.27 ns from clock to first stage at slow.

`flow/timing.tcl` finds the 39 first stages by name (`*_counter.synchronizer.meta*/D`), not
through the SDC, and writes for each one the check that ends there, its launching clock and
that clock's period, the bound and the slack (`slow_crossing.rpt`, `fast_crossing.rpt`). It also
counts every other timed path between two different clocks. `flow/report.py` stops the bench
when a first stage is unconstrained or timed against a clock edge rather than a bound, when a
bound differs from its clock's period by more than 0.5 ps, when fewer than 24 bits from fb or
15 from fb_monitor are found, or when any other crossing is timed. Otherwise it prints the worst
slack of both corners (`crossing_slack_ns`), each corner's worst (`crossing_slack_slow_ns`,
`crossing_slack_fast_ns`) and the number of bounded first stages (`crossing_paths`).

## Ports

Every input is driven by an `sg13g2_buf_4` and every output is loaded with 10 fF.

| Ports | Constraint |
|---|---|
| addr, wdata, write | input delay 3.7 ns max, 0.3 ns min, from clk_dig |
| every output (rdata, band, code, pump_en, preset_en, preset_sel, window_clear) | output delay 3.7 ns max, 0 min, to clk_dig |
| window_flag, vctrl_low, vctrl_high | 2.0 ns max to the first synchronizer flop, clock latency ignored, no hold check |
| rst_n | false path |

The 3.7 ns budgets are 30% of the clk_dig period on each side of the register port. The
comparator flags have no clock, so only their wire to the synchronizer is bounded.

rst_n only reaches the two flops of the reset synchronizer (`reset_synchronizer` in
`rtl/dubcp_logic.sv`). The reset that the other flops see leaves a clk_dig flop, so its release
is timed on clk_dig as recovery and removal. The first flow runs had no synchronizer and left the
release untimed.

## Post-route timing

For each corner `flow/timing.tcl` loads only that corner's Liberty, reads the routed database
(`5_route.odb`) and the committed SDC, propagates the clocks, extracts the wires with OpenRCX
and applies a 5% derate (`set_timing_derate -late 1.05 -early 0.95`) on cells and nets. The SDC
carries the same derate, so the flow's own repair aims at it. Loading one corner at a time
keeps the clock latency of one corner out of the other.

The platform has a single nominal RCX model (`rcx_patterns.rules`). We scale its resistance
and capacitance by 1.10 at slow and by 0.90 at fast (`adjust_rc`) to stand in for the max and
min RC corners.

`flow/report.py` reads the two slack summaries and takes the worst setup and the worst hold of
both. It also requires the `check_setup` and the slew, capacitance and fanout violator reports
of both corners to be empty. The violation count is the detailed router's last `Number of
violations` line, and it must agree with the entries in `5_route_drc.rpt`. A missing report,
an unparsed line or a slack that shows no constrained path stops the bench with a message and
no figures.

## Routing settings

The platform's track grid does not match the cells' 0.48 by 0.42 um grid. `run.sh` writes
tracks on the cells' grid for Metal1 to Metal5 (`MAKE_TRACKS`), and `config.mk` lowers the
global router's layer adjustment to 0.3. The detailed route then took 5.1 minutes instead of
10.1, although the second run also carried the frequency monitor (2932 cells against 2406),
and 3.2 minutes in the final run.

The first run on the new tracks kept one Metal3 spacing violation between the clk_dig pin on
the east edge and the VDD ring from the 4th iteration to the 18th, and we stopped it there.
With the platform's 17.5 um core margin the ring ends about 1 um inside the die edge, and its
via stacks from the Metal1 rails meet the edge pins on Metal3. A core margin of 20 um moves the ring clear, and the
next run routed with no violation.

## Results

The bench was run twice as `signoff sim signoff/dubcp.toml flow` with the Gray crossings
bounded, and both runs gave the same figures. Every figure is from the routed layout with its
RCX extraction.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| setup slack | 0.3199 ns | 1.6651 ns | setup_slack_ns = 0.3199 |
| hold slack | 0.2202 ns | 0.1119 ns | hold_slack_ns = 0.1119 |
| Gray crossing slack | 2.2374 ns | 2.5668 ns | crossing_slack_ns = 2.2374 |
| bounded first stages | 39 | 39 | crossing_paths = 39 |
| route violations | | | route_violations = 0 |

The worst setup path is the fb fall counter's increment into its Gray register
(`fall_counter.binary[2]` to `gray[9]`) at the 2.79 ns fb period. At the nominal 3.103 ns it
would have about 0.3 ns more. The worst hold path is a clk_dig register looping on itself
(`window_sample.blank[0]`). The worst Gray crossing is the fall counter's top bit
(`fall_counter.binary[11]`, which also feeds the counter's own increment) into
`synchronizer.meta[11]`: 0.329 ns from clock pin to D at slow and 0.224 ns of setup time,
against the 2.79 ns bound. The CI run of release 1.0, with the clocks still asynchronous, read
0.333 ns of setup slack, 0.103 ns of hold slack and no violation.

| Item | Value |
|---|---|
| cells after synthesis | 3192 |
| design area after routing | 52197 um2, 39% utilization |
| stock flow, synthesis to detailed route | 1119 s and 997 s with NUM_CORES = 2, on a machine loaded near 10 to 14 on 8 cores |
| whole bench | 18.8 and 16.8 minutes |
