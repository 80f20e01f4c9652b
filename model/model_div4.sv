`timescale 1ps/1fs

// Divide-by-4 cell: clk_out is bit 1 of a count of clk_in's rising edges, div4_delay_s after the
// edge. It makes the logic clock from the reference and fb_monitor from fb_logic.
module model_div4 (
  input  logic clk_in,
  output logic clk_out
);
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;

  logic [1:0] count = 2'd0;

  initial clk_out = 1'b0;

  always @(posedge clk_in) begin
    count = count + 2'd1;
    clk_out <= #(div4_delay_s / PS) count[1];
  end

endmodule
