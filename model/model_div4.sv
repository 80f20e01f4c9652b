`timescale 1ps/1fs

// Logic clock: the reference divided by 4, div4_delay_s after the reference edge
module model_div4 (
  input  logic ref_clk,
  output logic clk_dig
);
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;

  logic [1:0] count = 2'd0;

  initial clk_dig = 1'b0;

  always @(posedge ref_clk) begin
    count = count + 2'd1;
    clk_dig <= #(div4_delay_s / PS) count[1];
  end

endmodule
