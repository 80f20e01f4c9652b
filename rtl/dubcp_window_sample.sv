`timescale 1ps/1fs
// Window detector flag sampling
// The cell holds window_flag until window_clear. We synchronize the flag and pulse window_clear
// for one cycle when it is seen. The next three cycles are not looked at. Two of them hold
// samples taken before the clear, and the third holds the sample taken while the clear was
// still high, which reads a cleared cell even when the offset persists (R18).
// A cell that kept an event arriving during the clear would let us look one cycle sooner, but
// we keep the cell and its window rows as signed off. The extra cycle costs one clk_dig cycle a
// flagged look, so 8 flagged looks in a row span 29 cycles (0.37 us) instead of 22.
module dubcp_window_sample (
  input  logic clk_dig,
  input  logic rst_n,
  input  logic window_flag,
  output logic window_clear,
  output logic look,
  output logic seen
);

  logic flag_sync;
  logic [1:0] blank;

  dubcp_sync #(.WIDTH(1)) flag_synchronizer (
    .clk(clk_dig), .rst_n(rst_n), .d(window_flag), .q(flag_sync)
  );

  assign look = blank == 2'd0;
  assign seen = look && flag_sync;

  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      window_clear <= 1'b0;
      blank        <= 2'd0;
    end else begin
      window_clear <= seen;
      if (seen)
        blank <= 2'd3;
      else if (blank != 2'd0)
        blank <= blank - 2'd1;
    end
  end

endmodule
