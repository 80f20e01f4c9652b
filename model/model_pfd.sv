`timescale 1ps/1fs

// Tri-state PFD: ref sets up, fb sets dn, and both clear overlap_s after the later edge.
// Edges that come while the reset is on are lost, as in the flip-flops.
module model_pfd (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn,
  output real  phase_error_s,
  output real  ref_period_s
);
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;

  // A product such as $realtime * PS loses the fraction of $realtime in Verilator 5.046, so the
  // time goes through a variable.
  function real time_s();
    real now_ps;
    now_ps = $realtime;
    return now_ps * PS;
  endfunction

  real ref_edge_s = 0.0;
  real fb_edge_s = 0.0;
  real last_ref_s = -1.0;
  bit  resetting = 0;

  task start_reset();
    resetting = 1;
    phase_error_s = fb_edge_s - ref_edge_s;
    #(overlap_s / PS);
    up = 1'b0;
    dn = 1'b0;
    resetting = 0;
  endtask

  initial begin
    up = 1'b0;
    dn = 1'b0;
    phase_error_s = 0.0;
    ref_period_s = 3.2e-9;  // until two reference edges are seen
  end

  always @(posedge ref_clk) begin
    if (last_ref_s >= 0.0) ref_period_s = time_s() - last_ref_s;
    last_ref_s = time_s();
    if (!resetting && !up) begin
      ref_edge_s = time_s();
      up = 1'b1;
      if (dn) start_reset();
    end
  end

  always @(posedge fb)
    if (!resetting && !dn) begin
      fb_edge_s = time_s();
      dn = 1'b1;
      if (up) start_reset();
    end

endmodule
