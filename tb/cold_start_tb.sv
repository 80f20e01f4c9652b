`timescale 1ps/1fs

// Cold start of the closed loop for the model bench, and with +drift_to_c a temperature ramp after it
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
  real  temperature_c = 27.0;

  closed_loop loop (
    .rst_n         (rst_n),
    .osc_on        (osc_on),
    .tuning_frozen (tuning_frozen),
    .drift_hz      (drift_hz),
    .temperature_c (temperature_c)
  );

  real    fref_hz;
  real    ref_phase_s = 1.0e-9;
  real    stop_s;
  string  trace_path;
  integer trace = 0;

  // temperature ramp from the end of the cold start, stop_s
  real start_temp_c;
  real drift_to_c;
  real ramp_s = 0.0;
  real hold_s = 0.0;
  bit  start_temp_given = 1'b0;
  bit  drifting = 1'b0;
  localparam real RAMP_STEP_S = 10.0e-9;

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
    start_temp_given = $value$plusargs("temp_c=%f", start_temp_c);
    drifting = $value$plusargs("drift_to_c=%f", drift_to_c);
    if (drifting) begin
      if (!$value$plusargs("ramp_s=%f", ramp_s) || !$value$plusargs("hold_s=%f", hold_s))
        $fatal(1, "cold_start_tb: +drift_to_c needs +ramp_s and +hold_s");
      if (ramp_s < RAMP_STEP_S || hold_s <= 0.0)
        $fatal(1, "cold_start_tb: +ramp_s must be at least %g s and +hold_s positive", RAMP_STEP_S);
    end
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

  // the tables are read at time 0, and the run starts at their temperature unless told otherwise
  initial begin
    wait (dubcp_model_params::loaded);
    temperature_c = start_temp_given ? start_temp_c : dubcp_model_params::temp_c;
    if (!start_temp_given) start_temp_c = temperature_c;
  end

  // drift figures: the lock point before the ramp, then every exit from LOCKED and loss of lock
  int  recalibrations = 0;
  int  losses = 0;
  bit  ramping = 1'b0;
  int  band_before, code_before;
  real vctrl_before_v;
  bit  locked_before;

  always @(posedge loop.digital.sequencer.calibrating)
    if (ramping) recalibrations++;

  always @(posedge loop.clk_dig)
    if (ramping && loop.digital.sequencer.lost_lock_set) losses++;

  // The temperature moves in 10 ns steps, each far below a kelvin.
  task automatic ramp_temperature();
    int steps;
    steps = $rtoi(ramp_s / RAMP_STEP_S);
    for (int k = 1; k <= steps; k++) begin
      #(RAMP_STEP_S * 1.0e12);
      temperature_c = start_temp_c + (drift_to_c - start_temp_c) * real'(k) / real'(steps);
    end
  endtask

  logic [15:0] trim;

  initial begin
    #(stop_s * 1.0e12);
    if (drifting) begin
      locked_before = loop.locked;
      band_before = loop.band;
      code_before = loop.code;
      vctrl_before_v = loop.vctrl;
      ramping = 1'b1;
      ramp_temperature();
      #(hold_s * 1.0e12);
      ramping = 1'b0;
    end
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
    if (drifting) begin
      $display("temp_start_c = %.3f", start_temp_c);
      $display("temp_end_c = %.3f", temperature_c);
      $display("locked_before = %0d", locked_before);
      $display("band_before = %0d", band_before);
      $display("code_before = %0d", code_before);
      $display("vctrl_before_v = %.5f", vctrl_before_v);
      $display("vctrl_after_v = %.5f", loop.vctrl);
      $display("recalibrations = %0d", recalibrations);
      $display("losses = %0d", losses);
      $display("lost_lock = %0d", loop.lost_lock);
    end
    $finish;
  end

endmodule
