`timescale 1ps/1fs

// The model alone, started in lock, with the reference moved later by step_s from step_cycle on.
// Writes one line a reference cycle: cycle, ref_edge_s, fb_edge_s, error_s, vctrl at the ref edge.
module step_tb;
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;
  localparam int MAX_CYCLES = 100000;

  logic       ref_clk = 1'b0;
  logic [3:0] band;
  logic [4:0] code;
  logic       fb, fb_logic, clk_dig, fb_monitor, window_flag, vctrl_low, vctrl_high;
  real        vctrl, vc1, phase_error_s;
  real        drift_hz = 0.0;
  real        temperature_c = 27.0;

  real fref_hz, vctrl0, error0_s, step_s, period_s, first_ref_s;
  int  band_arg, code_arg, step_cycle, cycles;
  string out_path;

  real ref_edges[0:MAX_CYCLES-1];
  real ref_vctrl[0:MAX_CYCLES-1];
  real fb_edges[0:MAX_CYCLES+15];
  int  ref_count = 0;
  int  fb_count = 0;

  dubcp_model dut (
    .ref_clk(ref_clk), .band(band), .code(code), .pump_en(1'b1), .preset_en(1'b0),
    .preset_sel(2'b10), .window_clear(1'b0), .osc_on(1'b1), .tuning_frozen(1'b0),
    .drift_hz(drift_hz), .temperature_c(temperature_c), .fb(fb), .fb_logic(fb_logic), .clk_dig(clk_dig),
    .fb_monitor(fb_monitor), .window_flag(window_flag), .vctrl_low(vctrl_low),
    .vctrl_high(vctrl_high), .vctrl(vctrl), .vc1(vc1), .phase_error_s(phase_error_s)
  );

  task automatic require_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "step_tb: no +%s given", name);
  endtask

  task automatic require_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "step_tb: no +%s given", name);
  endtask

  always @(posedge ref_clk) begin
    real v;
    dut.u_filter.sample(v);
    ref_edges[ref_count] = $realtime * PS;
    ref_vctrl[ref_count] = v;
    ref_count++;
  end

  always @(posedge fb)
    if (fb_count < MAX_CYCLES + 16) begin
      fb_edges[fb_count] = $realtime * PS;
      fb_count++;
    end

  initial begin
    int out, nearest, settled;
    real error_s;

    require_real("fref_hz", fref_hz);
    require_int("band", band_arg);
    require_int("code", code_arg);
    require_real("vctrl0", vctrl0);
    require_real("error0_s", error0_s);
    require_real("step_s", step_s);
    require_int("step_cycle", step_cycle);
    require_int("cycles", cycles);
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "step_tb: no +out given");
    if (fref_hz <= 0.0 || cycles < 1 || cycles > MAX_CYCLES)
      $fatal(1, "step_tb: fref_hz must be positive and cycles 1 to %0d", MAX_CYCLES);
    if (band_arg < 0 || band_arg > 15 || code_arg < 0 || code_arg > 31)
      $fatal(1, "step_tb: band %0d or code %0d out of range", band_arg, code_arg);
    band = band_arg[3:0];
    code = code_arg[4:0];

    // start in lock: both filter nodes at vctrl0, first fb edge error0_s after the first ref edge
    wait (loaded);
    temperature_c = temp_c;
    period_s = 1.0 / fref_hz;
    if (error0_s <= -period_s / 2.0 || error0_s >= period_s / 2.0)
      $fatal(1, "step_tb: +error0_s must be within half a reference period");
    first_ref_s = div_delay_s + period_s / 4.0 + ((error0_s < 0.0) ? -error0_s : 0.0);
    dut.u_filter.set_state(vctrl0, vctrl0);
    dut.u_osc.place_edge(first_ref_s + error0_s);

    for (int k = 0; k < cycles; k++) begin
      real edge_s;
      edge_s = first_ref_s + k * period_s + ((k >= step_cycle) ? step_s : 0.0);
      #((edge_s - $realtime * PS) / PS) ref_clk = 1'b1;
      #(period_s / 2.0 / PS) ref_clk = 1'b0;
    end
    #(period_s / PS);

    // each reference edge with its nearest feedback edge
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "step_tb: cannot write %s", out_path);
    $fdisplay(out, "# cycle ref_edge_s fb_edge_s error_s vctrl");
    nearest = 0;
    settled = 0;
    for (int k = 0; k < ref_count; k++) begin
      while (nearest + 1 < fb_count
             && $abs(fb_edges[nearest + 1] - ref_edges[k]) < $abs(fb_edges[nearest] - ref_edges[k]))
        nearest++;
      error_s = fb_edges[nearest] - ref_edges[k];
      $fdisplay(out, "%0d %.15e %.15e %.9e %.9f", k, ref_edges[k], fb_edges[nearest], error_s,
                ref_vctrl[k]);
      // a late fb is an UP-leading cycle
      if (k == ref_count - 1)
        settled = fb_count > 0 && (error_s >= 0.0 ? error_s <= window_up_s : -error_s <= window_dn_s);
    end
    $fclose(out);

    // lock assertion: the loop is back inside the window at the end of the run
    $display("step_settled = %0d", settled);
    if (step_cycle < cycles && !settled)
      $error("step_tb: the error is outside the window (%.1f ps UP, %.1f ps DN leading) at the last cycle",
             window_up_s / PS, window_dn_s / PS);
    $finish;
  end

endmodule
