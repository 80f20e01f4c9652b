`timescale 1ps/1fs
// Feedback edge counter for the calibration counts.
// We count the rising and the falling edges of fb in two free-running Gray counters in the fb
// domain. Each one crosses into clk_dig through its own two-flop synchronizer and is sampled at
// both ends of the gate, so both gate ends are asynchronous to fb and each count is within one
// edge of the true count. There is no handshake with the fb domain, so a stopped fb reads zero.
// running tells whether fb moved between mark and gate_start, which rejects a count that a
// late oscillator started inside the gate.
module dubcp_edge_count #(
  parameter int WIDTH = 12
) (
  input  logic             clk_dig,
  input  logic             rst_n,
  input  logic             fb,
  input  logic             clear,
  input  logic             gate_start,
  input  logic             gate_end,
  input  logic             mark,
  output logic             running,
  output logic [WIDTH-1:0] rise_count,
  output logic [WIDTH-1:0] fall_count,
  output logic [WIDTH:0]   edge_count
);

  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // fb domain
  // clear must come straight from a clk_dig flop: it resets these counters asynchronously,
  // which is what makes it work with fb stopped.
  logic fb_rst_n;
  logic [WIDTH-1:0] rise_binary, rise_gray, fall_binary, fall_gray;

  assign fb_rst_n = rst_n & ~clear;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray   <= to_gray(rise_binary + 1'b1);
    end
  end

  always_ff @(negedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 1'b1;
      fall_gray   <= to_gray(fall_binary + 1'b1);
    end
  end

  // clk_dig domain
  logic [WIDTH-1:0] rise_sync, fall_sync, rise_now, fall_now, rise_start, fall_start, rise_mark;

  dubcp_sync #(.WIDTH(WIDTH)) rise_synchronizer (
    .clk(clk_dig), .rst_n(rst_n), .d(rise_gray), .q(rise_sync)
  );

  dubcp_sync #(.WIDTH(WIDTH)) fall_synchronizer (
    .clk(clk_dig), .rst_n(rst_n), .d(fall_gray), .q(fall_sync)
  );

  assign rise_now = from_gray(rise_sync);
  assign fall_now = from_gray(fall_sync);

  // gate ends
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      rise_mark  <= '0;
      running    <= 1'b0;
      rise_start <= '0;
      fall_start <= '0;
      rise_count <= '0;
      fall_count <= '0;
    end else begin
      if (mark)
        rise_mark <= rise_now;
      if (gate_start) begin
        running    <= rise_now != rise_mark;
        rise_start <= rise_now;
        fall_start <= fall_now;
      end
      if (gate_end) begin
        rise_count <= rise_now - rise_start;
        fall_count <= fall_now - fall_start;
      end
    end
  end

  assign edge_count = {1'b0, rise_count} + {1'b0, fall_count};

endmodule
