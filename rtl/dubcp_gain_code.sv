`timescale 1ps/1fs
// Pump code from the two trim counts
// The code is the nearest integer to K / D, where D is the high-tap count minus the low-tap
// count. We decide it by comparing D with a constant table, D <= 2K / (2c - 1) for c = 1 to 32,
// which is the same as K / D >= c - 1/2. A raw result of 0 or 32 is out of range.
module dubcp_gain_code #(
  parameter int WIDTH = 13
) (
  input  logic [WIDTH-1:0] low_count,
  input  logic [WIDTH-1:0] high_count,
  output logic [4:0]       code,
  output logic             rising,
  output logic             in_range
);

  // code 17 at D = 38 (310 MHz/V over the 0.6 V span, both edges over 1024 cycles), for a loop
  // gain of 12 uA a code at 1.2 V
  localparam int K = 660;

  logic signed [WIDTH+1:0] difference;
  logic [32:1] reached;
  logic [5:0] raw;

  assign difference = $signed({2'b00, high_count}) - $signed({2'b00, low_count});
  assign rising = difference > 0;

  for (genvar c = 1; c <= 32; c++) begin : g_threshold
    localparam int LIMIT = (2 * K) / (2 * c - 1);
    assign reached[c] = rising && difference <= LIMIT;
  end

  always_comb begin
    raw = '0;
    for (int c = 1; c <= 32; c++)
      raw = raw + {5'b0, reached[c]};
  end

  assign in_range = raw >= 1 && raw <= 31;
  assign code = in_range ? raw[4:0] : 5'd0;

endmodule
