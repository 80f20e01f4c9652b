`timescale 1ps/1fs

// Closed-loop harness: reference source, dubcp_model, dubcp_logic and the host port
module closed_loop (
  input logic rst_n,
  input logic osc_on,
  input logic tuning_frozen,
  input real  drift_hz,
  input real  temperature_c
);

  // reference source
  logic ref_clk = 1'b0;
  real  ref_period_s = 3.2e-9;
  real  ref_edge_s = 0.0;
  bit   ref_running = 1'b0;

  task automatic start_reference(input real frequency_hz, input real first_edge_s);
    ref_period_s = 1.0 / frequency_hz;
    ref_edge_s = first_edge_s;
    ref_running = 1'b1;
  endtask

  // The new period applies from the next rising edge on, so the phase stays continuous.
  task automatic change_frequency(input real frequency_hz);
    ref_period_s = 1.0 / frequency_hz;
  endtask

  task automatic shift_phase(input real delay_s);
    ref_edge_s += delay_s;
  endtask

  // Edge times are kept as absolute reals, so rounding never accumulates over a long run.
  initial begin
    wait (ref_running);
    forever begin
      if (ref_edge_s * 1.0e12 > $realtime)
        #(ref_edge_s * 1.0e12 - $realtime);
      ref_clk = 1'b1;
      #(ref_period_s * 0.5e12);
      ref_clk = 1'b0;
      ref_edge_s += ref_period_s;
    end
  end

  // analog side
  logic [3:0] band;
  logic [4:0] code;
  logic       pump_en;
  logic       preset_en;
  logic [1:0] preset_sel;
  logic       window_clear;
  logic       fb;
  logic       fb_logic;
  logic       clk_dig;
  logic       fb_monitor;
  logic       window_flag;
  logic       vctrl_low;
  logic       vctrl_high;
  real        vctrl;
  real        vc1;
  real        phase_error_s;

  dubcp_model model (
    .ref_clk       (ref_clk),
    .band          (band),
    .code          (code),
    .pump_en       (pump_en),
    .preset_en     (preset_en),
    .preset_sel    (preset_sel),
    .window_clear  (window_clear),
    .osc_on        (osc_on),
    .tuning_frozen (tuning_frozen),
    .drift_hz      (drift_hz),
    .temperature_c (temperature_c),
    .fb            (fb),
    .fb_logic      (fb_logic),
    .clk_dig       (clk_dig),
    .fb_monitor    (fb_monitor),
    .window_flag   (window_flag),
    .vctrl_low     (vctrl_low),
    .vctrl_high    (vctrl_high),
    .vctrl         (vctrl),
    .vc1           (vc1),
    .phase_error_s (phase_error_s)
  );

  // logic
  logic [2:0]  addr = 3'd3;
  logic [15:0] wdata = 16'h0000;
  logic        write = 1'b0;
  logic [15:0] rdata;

  dubcp_logic digital (
    .clk_dig      (clk_dig),
    .rst_n        (rst_n),
    .fb           (fb_logic),
    .fb_monitor   (fb_monitor),
    .window_flag  (window_flag),
    .window_clear (window_clear),
    .vctrl_low    (vctrl_low),
    .vctrl_high   (vctrl_high),
    .addr         (addr),
    .wdata        (wdata),
    .write        (write),
    .rdata        (rdata),
    .band         (band),
    .code         (code),
    .pump_en      (pump_en),
    .preset_en    (preset_en),
    .preset_sel   (preset_sel)
  );

  // host port
  localparam logic [2:0] CTRL = 3'd0, BAND = 3'd1, CODE = 3'd2, STATUS = 3'd3,
                         FREQ_COUNT = 3'd4, TRIM = 3'd5;

  task automatic host_write(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_dig);
    addr = address;
    wdata = data;
    write = 1'b1;
    @(negedge clk_dig);
    write = 1'b0;
    wdata = 16'h0000;
    addr = STATUS;
  endtask

  // One whole cycle on the address serves a registered rdata as well as a combinational one.
  task automatic host_read(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_dig);
    addr = address;
    @(negedge clk_dig);
    data = rdata;
    addr = STATUS;
  endtask

  // STATUS while the port rests on it
  logic [15:0] status = 16'h0000;
  int unsigned rest_cycles = 0;

  always @(posedge clk_dig) begin
    if (addr == STATUS && !write) begin
      if (rest_cycles >= 1)
        status <= rdata;
      rest_cycles <= rest_cycles + 1;
    end else begin
      rest_cycles <= 0;
    end
  end

  wire       locked = status[0];
  wire       lost_lock = status[1];
  wire       cal_error = status[2];
  wire       freq_alarm = status[3];
  wire       phase_alarm = status[4];
  wire [2:0] state = status[7:5];

  // unknown outputs, counted once reset has been asserted
  bit          reset_seen = 1'b0;
  int unsigned unknown_cycles = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk_dig)
    if (reset_seen && $isunknown({band, code, pump_en, preset_en, preset_sel, window_clear, rdata}))
      unknown_cycles <= unknown_cycles + 1;

endmodule
