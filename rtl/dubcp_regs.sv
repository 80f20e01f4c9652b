`timescale 1ps/1fs
// Host register block on clk_dig
module dubcp_regs (
  input  logic        clk_dig,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        calibrate,
  output logic        force_band,
  output logic        force_code,
  output logic [3:0]  band_forced,
  output logic [4:0]  code_forced,
  output logic        monitor_enable,
  input  logic [3:0]  band,
  input  logic [4:0]  code,
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        cal_error,
  input  logic        lost_lock_set,
  input  logic [12:0] trim_low,
  input  logic [12:0] trim_high,
  input  logic [14:0] freq_count,
  input  logic        freq_alarm,
  input  logic        phase_alarm_set
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_BAND   = 3'd1;
  localparam logic [2:0] ADDR_CODE   = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_FREQ   = 3'd4;
  localparam logic [2:0] ADDR_TRIM   = 3'd5;
  localparam int TRIM_TARGET = 2048;

  // TRIM holds each count as a saturated signed offset from its nominal
  function automatic logic [7:0] offset(input logic [12:0] count);
    if (count > 13'(TRIM_TARGET + 127))
      return 8'h7f;
    else if (count < 13'(TRIM_TARGET - 128))
      return 8'h80;
    else
      return 8'(count - 13'(TRIM_TARGET));
  endfunction

  logic lost_lock, phase_alarm;

  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      calibrate      <= 1'b0;
      force_band     <= 1'b0;
      force_code     <= 1'b0;
      monitor_enable <= 1'b0;
      band_forced    <= 4'd8;
      code_forced    <= 5'd20;
      lost_lock      <= 1'b0;
      phase_alarm    <= 1'b0;
    end else begin
      calibrate <= write && addr == ADDR_CTRL && wdata[1];
      if (write && addr == ADDR_CTRL) begin
        enable         <= wdata[0];
        force_band     <= wdata[2];
        force_code     <= wdata[3];
        monitor_enable <= wdata[4];
      end
      if (write && addr == ADDR_BAND)
        band_forced <= wdata[3:0];
      if (write && addr == ADDR_CODE)
        code_forced <= wdata[4:0];

      // an event in the same cycle as the host's clear wins
      if (lost_lock_set)
        lost_lock <= 1'b1;
      else if (write && addr == ADDR_STATUS && wdata[1])
        lost_lock <= 1'b0;
      if (phase_alarm_set)
        phase_alarm <= 1'b1;
      else if (write && addr == ADDR_STATUS && wdata[4])
        phase_alarm <= 1'b0;
    end
  end

  always_comb begin
    case (addr)
      ADDR_CTRL:   rdata = {11'd0, monitor_enable, force_code, force_band, 1'b0, enable};
      ADDR_BAND:   rdata = {12'd0, band};
      ADDR_CODE:   rdata = {11'd0, code};
      ADDR_STATUS: rdata = {8'd0, state, phase_alarm, freq_alarm, cal_error, lost_lock, locked};
      ADDR_FREQ:   rdata = {1'b0, freq_count};
      ADDR_TRIM:   rdata = {offset(trim_high), offset(trim_low)};
      default:     rdata = 16'd0;
    endcase
  end

endmodule
