`timescale 1ps/1fs

// Window detector: flags a pulse of up or dn that stays alone longer than its side's window
// (window_up_s for a lone UP, window_dn_s for a lone DN) and holds the flag until window_clear.
// A pulse that stays alone flags without waiting for its partner, so a stopped feedback is caught.
// Clear wins as in the cell: the flag is low while window_clear is high, and a pulse that ends
// during the clear is lost. Only a lone pulse still running past its window when the clear falls
// flags at once, because the cell's set device is still on then.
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
  real lone_window_s = 0.0;
  int  pulse_id = 0;

  function bit alone_too_long();
    return (up ^ dn) && (time_s() - first_edge_s > lone_window_s);
  endfunction

  task automatic first_edge(input real window_length_s);
    int id;
    pulse_id++;
    id = pulse_id;
    first_edge_s = time_s();
    lone_window_s = window_length_s;
    #(window_length_s / PS + 1.0);
    if (id == pulse_id && alone_too_long() && !window_clear) window_flag = 1'b1;
  endtask

  task second_edge();
    pulse_id++;
    if (time_s() - first_edge_s > lone_window_s && !window_clear) window_flag = 1'b1;
  endtask

  initial window_flag = 1'b0;

  always @(posedge up)
    if (dn) second_edge();
    else first_edge(window_up_s);

  always @(posedge dn)
    if (up) second_edge();
    else first_edge(window_dn_s);

  always @(posedge window_clear) window_flag = 1'b0;

  always @(negedge window_clear)
    if (alone_too_long()) window_flag = 1'b1;

endmodule
