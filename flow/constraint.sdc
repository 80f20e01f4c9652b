# dubcp_logic timing constraints
current_design dubcp_logic

# clocks
# clk_dig is ref/4 at the 322.265625 MHz reference.
create_clock -name clk_dig -period 12.412 [get_ports clk_dig]

# The fb counters are timed at 358 MHz rather than the nominal 322 MHz, because the band
# search runs the oscillator up to its highest band (11.42 GHz at fast, 357 MHz after N = 32).
create_clock -name fb -period 2.790 -waveform {0 1.395} [get_ports fb]

create_clock -name fb_monitor -period 11.160 -waveform {0 5.580} [get_ports fb_monitor]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clock crossings
# The fb domains reach clk_dig only as Gray counts through two-flop synchronizers. A Gray count
# changes one bit an edge, so the first stage reads the old or the new count as long as every
# bit of the bus arrives within one period of the counted clock, which is the bound below. It
# is taken from the launching flop to the first stage with clock latency left out, and the hold
# check is dropped, because clk_dig has no phase relation to the counted clock.
set fb_gray_sync [get_pins {edge_counter.*_counter.synchronizer.meta*/D}]
set_max_delay 2.790 -ignore_clock_latency -from [get_clocks fb] -to $fb_gray_sync
set_false_path -hold -from [get_clocks fb] -to $fb_gray_sync

set monitor_gray_sync [get_pins {frequency_monitor.monitor_counter.synchronizer.meta*/D}]
set_max_delay 11.160 -ignore_clock_latency -from [get_clocks fb_monitor] -to $monitor_gray_sync
set_false_path -hold -from [get_clocks fb_monitor] -to $monitor_gray_sync

# clk_dig reaches the fb domains only through the counters' asynchronous reset (clear and the
# synchronized reset), which works with the counted clock stopped. The release comes in PRESET
# (calibration) or four cycles before the first gate (monitor), so an fb edge that meets it can
# only spoil a count that is never read. Recovery and removal are not checked on it.
set_false_path -from [get_clocks clk_dig] -to [get_clocks {fb fb_monitor}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register port, synchronous to clk_dig
set host_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock clk_dig -max 3.7 $host_inputs
set_input_delay -clock clk_dig -min 0.3 $host_inputs

set_output_delay -clock clk_dig -max 3.7 [all_outputs]
set_output_delay -clock clk_dig -min 0.0 [all_outputs]

# The comparator flags come from the analog side with no clock, and each one enters a two-flop
# synchronizer. We bound their wire to the first stage and drop the hold check.
set analog_flags [get_ports {window_flag vctrl_low vctrl_high}]
set_input_delay -clock clk_dig 0.0 $analog_flags
set_max_delay 2.0 -ignore_clock_latency -from $analog_flags
set_false_path -hold -from $analog_flags

# rst_n only enters the reset synchronizer, whose flops it sets and clears asynchronously. The
# synchronized reset that the other flops see is timed on clk_dig like any other path.
set_input_delay -clock clk_dig 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The flow repairs against the same 5% derate that the post-route timing applies.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
