`timescale 1ps/1fs

// Cold start of the closed loop for the model bench
module cold_start_tb;

  localparam real RESET_START_S = 1.0e-9;
  localparam real RESET_RELEASE_S = 100.0e-9;

  // A product such as $realtime * 1.0e-12 loses the fraction of $realtime in Verilator 5.046,
  // so the time goes through a variable.
  function real time_s();
    real now_ps;
    now_ps = $realtime;
    return now_ps * 1.0e-12;
  endfunction

  // Controls are variables with initial values, so no control of the model changes at time 0.
  logic rst_n = 1'b1;
  logic osc_on = 1'b0;
  logic tuning_frozen = 1'b0;
  real  drift_hz = 0.0;

  closed_loop loop (
    .rst_n         (rst_n),
    .osc_on        (osc_on),
    .tuning_frozen (tuning_frozen),
    .drift_hz      (drift_hz)
  );

  real    fref_hz;
  real    ref_phase_s = 1.0e-9;
  real    stop_s;
  string  trace_path;
  integer trace = 0;

  // figures
  bit  lock_seen = 1'b0;
  real lock_time_us;
  real vctrl_lock_v;
  real vctrl_release_v = 0.0;
  bit  release_seen = 1'b0;

  // In Verilator there are no unknown values, so the start is made explicit to run alike in both
  // simulators. The synchronizer's output starts high, so that the reset at RESET_START_S reaches
  // the logic as a falling edge (in Icarus it falls from X). The oscillator starts in the time step
  // in which the reset sets the band, as the unknown band holds it in Icarus. This needs a reset
  // band other than 0.
  initial loop.digital.reset_synchronizer.q = 1'b1;

  initial begin
    @(loop.band);
    osc_on = 1'b1;
  end

  initial begin
    if (!$value$plusargs("fref_hz=%f", fref_hz))
      $fatal(1, "cold_start_tb: +fref_hz is required");
    if (!$value$plusargs("stop_s=%f", stop_s))
      $fatal(1, "cold_start_tb: +stop_s is required");
    void'($value$plusargs("ref_phase_s=%f", ref_phase_s));
    void'($value$plusargs("drift_hz=%f", drift_hz));
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "cold_start_tb: cannot write %s", trace_path);
    end
    if (fref_hz <= 0.0 || stop_s <= RESET_RELEASE_S)
      $fatal(1, "cold_start_tb: +fref_hz must be positive and +stop_s after the reset release");

    loop.start_reference(fref_hz, ref_phase_s);
    #(RESET_START_S * 1.0e12) rst_n = 1'b0;
    #((RESET_RELEASE_S - RESET_START_S) * 1.0e12) rst_n = 1'b1;
  end

  // The preset releases for the last time before lock at the close-loop step.
  always @(negedge loop.preset_en)
    if (rst_n && !lock_seen) begin
      vctrl_release_v = loop.vctrl;
      release_seen = 1'b1;
    end

  always @(posedge loop.locked)
    if (!lock_seen && rst_n) begin
      lock_seen = 1'b1;
      lock_time_us = (time_s() - RESET_RELEASE_S) * 1.0e6;
      vctrl_lock_v = loop.vctrl;
    end

  always @(posedge loop.clk_dig)
    if (trace != 0)
      $fdisplay(trace, "%.6e %0d %0d %0d %.5f %.5f %0d", time_s(), loop.state,
                loop.band, loop.code, loop.vctrl, loop.vc1, loop.locked);

  logic [15:0] trim;

  initial begin
    #(stop_s * 1.0e12);
    loop.host_read(loop.TRIM, trim);
    if (trace != 0)
      $fclose(trace);

    $display("locked = %0d", loop.locked);
    if (lock_seen) begin
      $display("lock_time_us = %.4f", lock_time_us);
      $display("vctrl_lock_v = %.5f", vctrl_lock_v);
    end else begin
      $display("lock_time_us = nan");
      $display("vctrl_lock_v = nan");
    end
    $display("band = %0d", loop.band);
    $display("code = %0d", loop.code);
    if (release_seen)
      $display("vctrl_release_v = %.5f", vctrl_release_v);
    else
      $display("vctrl_release_v = nan");
    $display("cal_error = %0d", loop.cal_error);
    $display("trim_low = %0d", $signed(trim[7:0]));
    $display("trim_high = %0d", $signed(trim[15:8]));
    $finish;
  end

endmodule
