`timescale 1ps/1fs
// Frequency monitor on fb_monitor, the feedback divided by 4.
// While enable is set we count the rising edges of fb_monitor over back-to-back gates of 4096
// clk_dig cycles (16384 reference cycles), so the nominal count is 4096. The counter is a
// free-running Gray counter sampled at both gate ends, as for the calibration counts, so a
// count is within one edge of the true count and a stopped fb_monitor reads zero. A count 7 or
// more away from 4096 raises alarm, and count and alarm hold the last finished gate.
module dubcp_freq_monitor (
  input  logic        clk_dig,
  input  logic        rst_n,
  input  logic        fb_monitor,
  input  logic        enable,
  output logic [14:0] count,
  output logic        alarm
);

  localparam int GATE    = 4096;
  localparam int NOMINAL = 4096;
  localparam int LIMIT   = 7;
  // The first gate opens four cycles after enable, so the one fb_monitor edge that may meet
  // the release of the clear falls before it.
  localparam int START_WAIT = 4;

  logic clear, started;
  logic [11:0] timer;
  logic [14:0] now, gate_start_value, gate_count;

  dubcp_gray_count #(.WIDTH(15), .FALLING(1'b0)) monitor_counter (
    .clk_dig, .rst_n, .clock(fb_monitor), .clear, .value(now)
  );

  assign gate_count = now - gate_start_value;

  // gates
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      clear            <= 1'b0;
      started          <= 1'b0;
      timer            <= '0;
      gate_start_value <= '0;
      count            <= '0;
      alarm            <= 1'b0;
    end else begin
      // held clear while disabled; it also rises in the first cycle after reset
      clear <= !enable;
      timer <= timer + 12'd1;
      if (!enable) begin
        started <= 1'b0;
        timer   <= '0;
      end else if (!started) begin
        if (timer == 12'(START_WAIT - 1)) begin
          started          <= 1'b1;
          timer            <= '0;
          gate_start_value <= now;
        end
      end else if (timer == 12'(GATE - 1)) begin
        gate_start_value <= now;
        count            <= gate_count;
        alarm            <= gate_count >= 15'(NOMINAL + LIMIT)
                            || gate_count <= 15'(NOMINAL - LIMIT);
      end
    end
  end

endmodule
