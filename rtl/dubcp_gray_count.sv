`timescale 1ps/1fs
// Free-running Gray counter of one edge of a clock, read in the clk_dig domain.
// The counter runs in binary in the counted clock's domain and registers the Gray code of its
// next value, so the bus that crosses into clk_dig changes in one bit an edge and a two-flop
// synchronizer reads either the old or the new value. There is no handshake, so a stopped
// clock simply holds its value.
module dubcp_gray_count #(
  parameter int WIDTH   = 12,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk_dig,
  input  logic             rst_n,
  input  logic             clock,
  input  logic             clear,
  output logic [WIDTH-1:0] value
);

  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // counted domain
  // clear must come straight from a clk_dig flop: it resets the counter asynchronously, which
  // is what makes it work with the clock stopped.
  logic counter_rst_n;
  logic [WIDTH-1:0] binary, gray, synced;

  assign counter_rst_n = rst_n & ~clear;

  if (FALLING) begin : g_falling
    always_ff @(negedge clock or negedge counter_rst_n) begin
      if (!counter_rst_n) begin
        binary <= '0;
        gray   <= '0;
      end else begin
        binary <= binary + 1'b1;
        gray   <= to_gray(binary + 1'b1);
      end
    end
  end else begin : g_rising
    always_ff @(posedge clock or negedge counter_rst_n) begin
      if (!counter_rst_n) begin
        binary <= '0;
        gray   <= '0;
      end else begin
        binary <= binary + 1'b1;
        gray   <= to_gray(binary + 1'b1);
      end
    end
  end

  // clk_dig domain
  dubcp_sync #(.WIDTH(WIDTH)) synchronizer (
    .clk(clk_dig), .rst_n(rst_n), .d(gray), .q(synced)
  );

  // Gray to binary: each bit is the parity of the Gray bits at and above it
  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign value[i] = ^synced[WIDTH-1:i];
  end

endmodule
