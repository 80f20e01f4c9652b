`timescale 1ps/1fs
// Calibration and control logic of dubcp, clocked by clk_dig (ref / 4)
module dubcp_logic (
  input  logic        clk_dig,
  input  logic        rst_n,
  input  logic        fb,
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

  logic enable, calibrate, force_band, force_code;
  logic [3:0] band_forced;
  logic [4:0] code_forced;
  logic counter_clear, gate_start, gate_end, gate_mark, fb_running;
  logic [11:0] rise_count, fall_count;
  logic [12:0] edge_count, trim_low, trim_high;
  logic flag_look, flag_seen, vctrl_low_sync, vctrl_high_sync;
  logic [2:0] state;
  logic locked, cal_error, lost_lock_set;

  dubcp_edge_count #(.WIDTH(12)) edge_counter (
    .clk_dig, .rst_n, .fb, .clear(counter_clear), .gate_start, .gate_end, .mark(gate_mark),
    .running(fb_running), .rise_count, .fall_count, .edge_count
  );

  dubcp_window_sample window_sample (
    .clk_dig, .rst_n, .window_flag, .window_clear, .look(flag_look), .seen(flag_seen)
  );

  dubcp_sync #(.WIDTH(2)) vctrl_synchronizer (
    .clk(clk_dig), .rst_n, .d({vctrl_high, vctrl_low}), .q({vctrl_high_sync, vctrl_low_sync})
  );

  dubcp_sequencer sequencer (
    .clk_dig, .rst_n, .enable, .calibrate, .force_band, .force_code, .band_forced, .code_forced,
    .edge_count, .fb_running, .flag_look, .flag_seen, .vctrl_low(vctrl_low_sync), .vctrl_high(vctrl_high_sync),
    .counter_clear, .gate_start, .gate_end, .gate_mark, .state, .locked, .cal_error, .lost_lock_set,
    .trim_low, .trim_high, .band, .code, .pump_en, .preset_en, .preset_sel
  );

  dubcp_regs registers (
    .clk_dig, .rst_n, .addr, .wdata, .write, .rdata, .enable, .calibrate, .force_band,
    .force_code, .band_forced, .code_forced, .band, .code, .state, .locked, .cal_error,
    .lost_lock_set, .trim_low, .trim_high
  );

endmodule
