`timescale 1ps/1fs

// Loop filter: R in series with C1, and C2, from vctrl to ground, with the preset tap driving
// vctrl and the C1 node through its source resistance. C2 is the whole vctrl node's, which
// follows vctrl through the node table. The state moves by the exact solution
// for constant inputs, x(t + h) = x + F(h) (A x + b) with F(h) the integral of exp(A s) over
// the step, at every change of the pump current or the preset and on a fixed tick while the
// filter is not settled.
// For the oscillator, vtune forecasts vctrl at the middle of the coming tick, and vmean is the
// trapezoid mean of vctrl over the step just ended, which may have been cut short by an input.
module model_filter #(
  parameter real TICK_S = 400.0e-12
) (
  input  real        i_in,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  output real        vctrl,
  output real        vc1,
  output real        vtune,
  output real        vmean
);
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;
  localparam real SETTLED_V = 1.0e-6;
  localparam real SAME_STEP_S = 1.0e-17;
  localparam real C2_STEP = 2.0e-2;
  localparam real C2_MOVE_V = 20.0e-3;

  // A product such as $realtime * PS loses the fraction of $realtime in Verilator 5.046, so the
  // time goes through a variable.
  function real time_s();
    real now_ps;
    now_ps = $realtime;
    return now_ps * PS;
  endfunction

  real state_vctrl = 0.0;
  real state_vc1 = 0.0;
  real state_time_s = 0.0;
  real current = 0.0;
  bit  preset_on = 0;
  real tap_voltage = 0.0;
  real tap_resistance = 1.0;
  bit  active = 0;
  real now_s = 0.0;
  real step_start_v = 0.0;

  // system matrix, drive and eigenvalues
  real a11, a12, a21, a22, b1, b2, lambda1, lambda2;
  real eigen_for_r = -1.0;
  bit  eigen_for_preset = 0;
  real c2_now = 1.0;
  real c2_taken_v = -1.0;
  real eigen_for_c2 = -1.0;

  // F of a tick and of half a tick, in scalars because arrays are slow to read in Icarus
  bit  tick_cached = 0;
  bit  half_cached = 0;
  real tick_f11, tick_f12, tick_f21, tick_f22;
  real half_f11, half_f12, half_f21, half_f22;

  // (exp(lambda h) - 1) / lambda
  function real grow(input real lambda, input real h);
    real x;
    x = lambda * h;
    if (x < 1.0e-6 && x > -1.0e-6) return h * (1.0 + x / 2.0 + x * x / 6.0);
    return ($exp(x) - 1.0) / lambda;
  endfunction

  // the cached steps hold until the preset changes the system matrix
  task build_system();
    real half_trace, root;
    a11 = -1.0 / (r_ohm * c2_now);
    a12 = 1.0 / (r_ohm * c2_now);
    a21 = 1.0 / (r_ohm * c1_f);
    a22 = -1.0 / (r_ohm * c1_f);
    b1 = current / c2_now;
    b2 = 0.0;
    if (preset_on) begin
      a11 -= 1.0 / (tap_resistance * c2_now);
      a22 -= 1.0 / (tap_resistance * c1_f);
      b1 += tap_voltage / (tap_resistance * c2_now);
      b2 += tap_voltage / (tap_resistance * c1_f);
    end
    if (preset_on != eigen_for_preset || tap_resistance != eigen_for_r || c2_now != eigen_for_c2) begin
      half_trace = (a11 + a22) / 2.0;
      root = $sqrt(half_trace * half_trace - (a11 * a22 - a12 * a21));
      lambda1 = half_trace + root;
      lambda2 = half_trace - root;
      eigen_for_preset = preset_on;
      eigen_for_r = tap_resistance;
      eigen_for_c2 = c2_now;
      tick_cached = 0;
      half_cached = 0;
    end
  endtask

  // F(h) by Sylvester's formula; the eigenvalues of an RC network are real and distinct
  task step_matrix(input real h, output real f11, output real f12, output real f21,
                   output real f22);
    real g1, g2;
    g1 = grow(lambda1, h);
    g2 = grow(lambda2, h);
    f11 = (g1 * (a11 - lambda2) - g2 * (a11 - lambda1)) / (lambda1 - lambda2);
    f22 = (g1 * (a22 - lambda2) - g2 * (a22 - lambda1)) / (lambda1 - lambda2);
    f12 = (g1 - g2) * a12 / (lambda1 - lambda2);
    f21 = (g1 - g2) * a21 / (lambda1 - lambda2);
  endtask

  // state after h at the present inputs
  task propagate(input real h, inout real v_out, inout real v_c1);
    real f11, f12, f21, f22, d1, d2;
    if (h - TICK_S < SAME_STEP_S && TICK_S - h < SAME_STEP_S) begin
      if (!tick_cached) begin
        step_matrix(TICK_S, tick_f11, tick_f12, tick_f21, tick_f22);
        tick_cached = 1;
      end
      f11 = tick_f11; f12 = tick_f12; f21 = tick_f21; f22 = tick_f22;
    end else if (h - TICK_S / 2.0 < SAME_STEP_S && TICK_S / 2.0 - h < SAME_STEP_S) begin
      if (!half_cached) begin
        step_matrix(TICK_S / 2.0, half_f11, half_f12, half_f21, half_f22);
        half_cached = 1;
      end
      f11 = half_f11; f12 = half_f12; f21 = half_f21; f22 = half_f22;
    end else
      step_matrix(h, f11, f12, f21, f22);
    d1 = a11 * v_out + a12 * v_c1 + b1;
    d2 = a21 * v_out + a22 * v_c1 + b2;
    v_out += f11 * d1 + f12 * d2;
    v_c1 += f21 * d1 + f22 * d2;
  endtask

  // C2 is read again once vctrl has moved by C2_MOVE_V, and the system is rebuilt once C2 has
  // moved by C2_STEP, so the C2 in use stays within about 2% of the table. Following it more
  // closely made the logic bench's runs a fifth slower.
  task follow_c2();
    real c2;
    if (state_vctrl - c2_taken_v < C2_MOVE_V && c2_taken_v - state_vctrl < C2_MOVE_V) return;
    c2_taken_v = state_vctrl;
    c2 = c2_at(state_vctrl);
    if (c2 - c2_now > C2_STEP * c2_now || c2_now - c2 > C2_STEP * c2_now) begin
      c2_now = c2;
      build_system();
    end
  endtask

  task advance();
    real h;
    now_s = time_s();
    h = now_s - state_time_s;
    state_time_s = now_s;
    step_start_v = state_vctrl;
    if (h > 0.0) propagate(h, state_vctrl, state_vc1);
    follow_c2();
  endtask

  task publish();
    real middle, middle_c1;
    active = current != 0.0 || preset_on || state_vctrl - state_vc1 > SETTLED_V
             || state_vc1 - state_vctrl > SETTLED_V;
    middle = state_vctrl;
    middle_c1 = state_vc1;
    if (active) propagate(TICK_S / 2.0, middle, middle_c1);
    vmean = (step_start_v + state_vctrl) / 2.0;
    vctrl = state_vctrl;
    vc1 = state_vc1;
    vtune = middle;
  endtask

  task take_inputs();
    current = i_in;
    preset_on = preset_en === 1'b1;
    if (preset_on) begin
      tap_voltage = tap_v[preset_sel];
      tap_resistance = tap_r[preset_sel];
    end
    if (c2_taken_v < 0.0) begin
      c2_taken_v = state_vctrl;
      c2_now = c2_at(state_vctrl);
    end
    build_system();
  endtask

  // start the two nodes at given voltages
  task set_state(input real v_vctrl, input real v_c1);
    state_vctrl = v_vctrl;
    state_vc1 = v_c1;
    state_time_s = time_s();
    step_start_v = v_vctrl;
    follow_c2();
    publish();
  endtask

  // vctrl at this moment, between steps
  task sample(output real v_vctrl);
    real v_c1;
    v_vctrl = state_vctrl;
    v_c1 = state_vc1;
    if (time_s() > state_time_s) propagate(time_s() - state_time_s, v_vctrl, v_c1);
  endtask

  initial begin
    vctrl = 0.0;
    vc1 = 0.0;
    vtune = 0.0;
    vmean = 0.0;
    wait (loaded);
    state_time_s = time_s();
    step_start_v = state_vctrl;
    take_inputs();
    publish();
  end

  always @(i_in, preset_en, preset_sel)
    if (loaded) begin
      advance();
      take_inputs();
      publish();
    end

  always begin
    wait (active);
    #(TICK_S / PS);
    advance();
    publish();
  end

endmodule
