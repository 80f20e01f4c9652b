`timescale 1ps/1fs

// Window detector: flags a cycle whose up and dn widths differ by more than window_s, and holds
// the flag until window_clear. A pulse that stays alone longer than window_s flags without
// waiting for its partner, so a stopped feedback is caught too.
module model_window (
  input  logic up,
  input  logic dn,
  input  logic window_clear,
  output logic window_flag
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

  real first_edge_s = 0.0;
  int  pulse_id = 0;

  function bit alone_too_long();
    return (up ^ dn) && (time_s() - first_edge_s > window_s);
  endfunction

  task automatic first_edge();
    int id;
    pulse_id++;
    id = pulse_id;
    first_edge_s = time_s();
    #(window_s / PS + 1.0);
    if (id == pulse_id && alone_too_long()) window_flag = 1'b1;
  endtask

  task second_edge();
    pulse_id++;
    if (time_s() - first_edge_s > window_s) window_flag = 1'b1;
  endtask

  initial window_flag = 1'b0;

  always @(posedge up)
    if (dn) second_edge();
    else first_edge();

  always @(posedge dn)
    if (up) second_edge();
    else first_edge();

  always @(posedge window_clear) window_flag = 1'b0;

  always @(negedge window_clear)
    if (alone_too_long()) window_flag = 1'b1;

endmodule
