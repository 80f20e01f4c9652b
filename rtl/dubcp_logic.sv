`timescale 1ps/1fs
// Calibration and control logic of dubcp, clocked by clk_dig (ref / 4)
module dubcp_logic (
  input  logic        clk_dig,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        fb_monitor,
  input  logic        window_flag,
  output logic        window_clear,
  input  logic        vctrl_low,
  input  logic        vctrl_high,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  output logic [3:0]  band,
  output logic [4:0]  code,
  output logic        pump_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel
);

  logic enable, calibrate, force_band, force_code, monitor_enable;
  logic [3:0] band_forced;
  logic [4:0] code_forced;
  logic counter_clear, gate_start, gate_end, gate_mark, fb_running;
  logic [11:0] rise_count, fall_count;
  logic [12:0] edge_count, trim_low, trim_high;
  logic flag_look, flag_seen, vctrl_low_sync, vctrl_high_sync;
  logic [2:0] state;
  logic locked, cal_error, lost_lock_set;
  logic [14:0] freq_count;
  logic freq_alarm, phase_alarm_set;
  logic reset_n;

  // reset asserts at once and releases on clk_dig, so every flop leaves reset in the same cycle
  dubcp_sync #(.WIDTH(1)) reset_synchronizer (.clk(clk_dig), .rst_n, .d(1'b1), .q(reset_n));

  dubcp_edge_count #(.WIDTH(12)) edge_counter (
    .clk_dig, .rst_n(reset_n), .fb, .clear(counter_clear), .gate_start, .gate_end, .mark(gate_mark),
    .running(fb_running), .rise_count, .fall_count, .edge_count
  );

  dubcp_window_sample window_sample (
    .clk_dig, .rst_n(reset_n), .window_flag, .window_clear, .look(flag_look), .seen(flag_seen)
  );

  dubcp_sync #(.WIDTH(2)) vctrl_synchronizer (
    .clk(clk_dig), .rst_n(reset_n), .d({vctrl_high, vctrl_low}), .q({vctrl_high_sync, vctrl_low_sync})
  );

  dubcp_sequencer sequencer (
    .clk_dig, .rst_n(reset_n), .enable, .calibrate, .force_band, .force_code, .band_forced, .code_forced,
    .edge_count, .fb_running, .flag_look, .flag_seen, .vctrl_low(vctrl_low_sync), .vctrl_high(vctrl_high_sync),
    .counter_clear, .gate_start, .gate_end, .gate_mark, .state, .locked, .cal_error, .lost_lock_set,
    .trim_low, .trim_high, .band, .code, .pump_en, .preset_en, .preset_sel
  );

  dubcp_freq_monitor frequency_monitor (
    .clk_dig, .rst_n(reset_n), .fb_monitor, .enable(monitor_enable), .count(freq_count), .alarm(freq_alarm)
  );

  // a flagged look while locked is a static phase error wider than the window
  assign phase_alarm_set = locked && flag_seen;

  dubcp_regs registers (
    .clk_dig, .rst_n(reset_n), .addr, .wdata, .write, .rdata, .enable, .calibrate, .force_band,
    .force_code, .band_forced, .code_forced, .monitor_enable, .band, .code, .state, .locked,
    .cal_error, .lost_lock_set, .trim_low, .trim_high, .freq_count, .freq_alarm, .phase_alarm_set
  );

endmodule
