`timescale 1ps/1fs
// Feedback edge counter for the calibration counts.
// We count the rising and the falling edges of fb in two free-running Gray counters
// (dubcp_gray_count). Each one is sampled at both ends of the gate in clk_dig, so both gate ends
// are asynchronous to fb and each count is within one edge of the true count. A stopped fb
// reads zero.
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

  // both edges of fb, each with its own counter and synchronizer
  logic [WIDTH-1:0] rise_now, fall_now, rise_start, fall_start, rise_mark;

  dubcp_gray_count #(.WIDTH(WIDTH), .FALLING(1'b0)) rise_counter (
    .clk_dig, .rst_n, .clock(fb), .clear, .value(rise_now)
  );

  dubcp_gray_count #(.WIDTH(WIDTH), .FALLING(1'b1)) fall_counter (
    .clk_dig, .rst_n, .clock(fb), .clear, .value(fall_now)
  );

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
