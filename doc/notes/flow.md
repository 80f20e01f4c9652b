# Logic through the stock OpenROAD flow

`flow/run.sh` takes `dubcp_logic` from `rtl/*.sv` through the stock OpenROAD flow on the
ihp-sg13g2 platform up to detailed routing (`make route`), and then times the routed design
again, one corner at a time. It is the `flow` bench in `signoff/dubcp.toml` and prints
`setup_slack_ns`, `hold_slack_ns` and `route_violations`. Everything it writes goes to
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

The fb and fb_monitor domains meet clk_dig only through the Gray counters' two-flop
synchronizers and through the counters' asynchronous clear, which comes straight from a
clk_dig flop. The SDC declares the three clocks asynchronous (`set_clock_groups
-asynchronous`). A Gray count changes one bit an edge, so the synchronizer reads either the old
or the new count as long as the bits of the bus arrive within one period of the counted clock
of each other. The groups take those wires out of the timing, so we measured them once on the
routed layout at slow, outside the bench, with the groups removed and a bound on the 36 Gray
bits: clock to first synchronizer stage took 0.26 to 0.27 ns with clock latency left out,
against the 2.79 ns fb period. Synthesis merges the top Gray bit of each counter with the top
binary bit, which is why there are 36 rather than 39.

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

The bench was run as `signoff sim signoff/dubcp.toml flow` on the RTL with the frequency
monitor. Every figure is from the routed layout with its RCX extraction.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| setup slack | 0.2869 ns | 1.6488 ns | setup_slack_ns = 0.2869 |
| hold slack | 0.1615 ns | 0.1092 ns | hold_slack_ns = 0.1092 |
| route violations | | | route_violations = 0 |

The worst setup path is the fb rise counter's increment into its Gray register
(`rise_counter.binary[0]` to `gray[9]`) at the 2.79 ns fb period. At the nominal 3.103 ns it
would have about 0.3 ns more. The worst hold path is a clk_dig register looping on itself
(`window_sample.blank[0]`).

| Item | Value |
|---|---|
| cells after synthesis | 2898, 412 of them flip-flops |
| cells after routing, without fill | 2937 |
| die | 396 by 396 um |
| stock flow, synthesis to detailed route | 377 s with NUM_CORES = 2 |
| whole bench | 385 s |
