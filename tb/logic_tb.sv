`timescale 1ps/1fs

// Self-checking logic bench around the model. One case a run (+case=NAME), one result line.
module logic_tb;

  localparam real FREF_LOW_HZ = 312.5e6;
  localparam real FREF_HIGH_HZ = 322.265625e6;
  localparam int  N = 32;
  localparam real FIRST_EDGE_S = 1.0e-9;
  localparam real RESET_START_S = 2.0e-9;
  localparam real RESET_RELEASE_S = 100.0e-9;
  localparam real POLL_S = 10.0e-9;
  localparam real HOLD_S = 2.0e-6;
  localparam real LOCK_TIME_MAX_S = 20.0e-6;
  localparam real LANDING_LOW_V = 0.35;
  localparam real LANDING_HIGH_V = 0.85;
  localparam real WINDOW_LOW_V = 0.3;
  localparam real WINDOW_HIGH_V = 0.9;

  logic rst_n = 1'b1;
  logic osc_on = 1'b1;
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

  initial begin
    wait (dubcp_model_params::loaded);
    temperature_c = dubcp_model_params::temp_c;
  end

  function automatic real now_s();
    return $realtime * 1.0e-12;
  endfunction

  task automatic wait_until(input real time_s);
    if (time_s > now_s())
      #((time_s - now_s()) * 1.0e12);
  endtask

  // tuning table from the parameter file
  real   mid_tap_v = -1.0;
  int    tune_band[$];
  real   tune_vctrl[$];
  real   tune_freq[$];

  task automatic read_table(input string path);
    integer fd;
    string  line;
    int     band;
    int     sel;
    real    vctrl;
    real    freq;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "logic_tb: cannot read %s", path);
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "tune %d %f %f", band, vctrl, freq) == 3) begin
        tune_band.push_back(band);
        tune_vctrl.push_back(vctrl);
        tune_freq.push_back(freq);
      end else if ($sscanf(line, "preset_tap %d %f", sel, vctrl) == 2) begin
        if (sel == 2)
          mid_tap_v = vctrl;
      end
    end
    $fclose(fd);
    if (mid_tap_v < 0.0)
      $fatal(1, "logic_tb: %s has no preset_tap 2", path);
    for (int b = 0; b < 16; b++)
      if (band_rows(b) < 2)
        $fatal(1, "logic_tb: %s has fewer than two tune rows for band %0d", path, b);
  endtask

  function automatic int band_rows(input int band);
    int count = 0;
    foreach (tune_band[i])
      if (tune_band[i] == band)
        count++;
    return count;
  endfunction

  // Linear in vctrl between rows, held at the ends.
  function automatic real band_freq(input int band, input real vctrl);
    real v_below = -1.0e9, f_below = 0.0, v_above = 1.0e9, f_above = 0.0;
    real v_first = 1.0e9, f_first = 0.0, v_last = -1.0e9, f_last = 0.0;
    foreach (tune_band[i]) begin
      if (tune_band[i] != band)
        continue;
      if (tune_vctrl[i] <= vctrl && tune_vctrl[i] > v_below) begin
        v_below = tune_vctrl[i];
        f_below = tune_freq[i];
      end
      if (tune_vctrl[i] >= vctrl && tune_vctrl[i] < v_above) begin
        v_above = tune_vctrl[i];
        f_above = tune_freq[i];
      end
      if (tune_vctrl[i] < v_first) begin
        v_first = tune_vctrl[i];
        f_first = tune_freq[i];
      end
      if (tune_vctrl[i] > v_last) begin
        v_last = tune_vctrl[i];
        f_last = tune_freq[i];
      end
    end
    if (vctrl <= v_first)
      return f_first;
    if (vctrl >= v_last)
      return f_last;
    if (v_above == v_below)
      return f_below;
    return f_below + (f_above - f_below) * (vctrl - v_below) / (v_above - v_below);
  endfunction

  function automatic real mid_freq(input int band);
    return band_freq(band, mid_tap_v);
  endfunction

  function automatic int nearest_band(input real target_hz);
    int  best = 0;
    real best_error = 1.0e30;
    for (int b = 0; b < 16; b++)
      if ((mid_freq(b) - target_hz) ** 2 < best_error) begin
        best = b;
        best_error = (mid_freq(b) - target_hz) ** 2;
      end
    return best;
  endfunction

  // Band b falls in frequency as b rises, so the gap above band b is to band b - 1.
  function automatic real gap_above(input int band);
    return band > 0 ? mid_freq(band - 1) - mid_freq(band) : mid_freq(band) - mid_freq(band + 1);
  endfunction

  function automatic real gap_below(input int band);
    return band < 15 ? mid_freq(band) - mid_freq(band + 1) : mid_freq(band - 1) - mid_freq(band);
  endfunction

  // Offset that puts the target at a fraction of the gap from band b at the mid tap.
  function automatic real drift_for(input real fref_hz, input int band, input real fraction);
    real table_hz;
    table_hz = mid_freq(band) + fraction * (fraction > 0.0 ? gap_above(band) : gap_below(band));
    return N * fref_hz - table_hz;
  endfunction

  // start and reset
  // The model checks its controls for unknowns on every change, so a case's own oscillator
  // controls are applied only once the reset has made the logic's outputs known.
  localparam real CONTROLS_S = 20.0e-9;

  task automatic start(input real fref_hz, input logic oscillator_on = 1'b1,
                       input logic frozen = 1'b0);
    loop.start_reference(fref_hz, FIRST_EDGE_S);
    wait_until(RESET_START_S);
    rst_n = 1'b0;
    wait_until(CONTROLS_S);
    osc_on = oscillator_on;
    tuning_frozen = frozen;
    wait_until(RESET_RELEASE_S);
    rst_n = 1'b1;
  endtask

  // observation
  real first_lock_s = -1.0;
  real last_search_s = -1.0;

  always @(posedge loop.locked)
    if (first_lock_s < 0.0 && rst_n)
      first_lock_s = now_s();

  always @(posedge loop.clk_dig)
    if (rst_n && loop.state == 3'd2)
      last_search_s = now_s();

  localparam int TIMEOUT = 0, LOCKED = 1, ERROR = 2;

  // Polled in simulated time, so a stopped clk_dig cannot hang a case.
  task automatic wait_outcome(input real limit_s, output int outcome);
    real held_from = -1.0;
    outcome = TIMEOUT;
    while (outcome == TIMEOUT && now_s() < limit_s) begin
      #(POLL_S * 1.0e12);
      if (loop.cal_error) begin
        outcome = ERROR;
      end else if (loop.locked) begin
        if (held_from < 0.0)
          held_from = now_s();
        if (now_s() - held_from >= HOLD_S)
          outcome = LOCKED;
      end else begin
        held_from = -1.0;
      end
    end
  endtask

  function automatic string outcome_name(input int outcome);
    case (outcome)
      LOCKED:  return "lock";
      ERROR:   return "calibration error";
      default: return "neither lock nor calibration error";
    endcase
  endfunction

  function automatic real lock_time_us();
    return (first_lock_s - RESET_RELEASE_S) * 1.0e6;
  endfunction

  function automatic string lock_detail();
    return $sformatf("band %0d code %0d vctrl %.3f V", loop.band, loop.code, loop.vctrl);
  endfunction

  function automatic string landing_problem(input int expected_band);
    if (loop.vctrl < LANDING_LOW_V || loop.vctrl > LANDING_HIGH_V)
      return $sformatf("locked at %.3f V, outside %.2f to %.2f V (band %0d)", loop.vctrl,
                       LANDING_LOW_V, LANDING_HIGH_V, loop.band);
    if (expected_band >= 0 && loop.band != expected_band)
      return $sformatf("band %0d, expected %0d (vctrl %.3f V)", loop.band, expected_band, loop.vctrl);
    return "";
  endfunction

  // result line
  string case_name;

  task automatic report(input string problem, input string detail);
    if (problem == "" && loop.unknown_cycles != 0)
      problem = $sformatf("%0d clk_dig cycles with unknown outputs", loop.unknown_cycles);
    if (problem == "")
      $display("case %s pass %s", case_name, detail);
    else
      $display("case %s FAIL %s", case_name, problem);
    $finish;
  endtask

  // Cold start: lock within 20 us, held, landing inside the window, right band when given.
  task automatic cold_start_case(input real fref_hz, input int expected_band, input real limit_s);
    int outcome;
    string problem;
    start(fref_hz);
    wait_outcome(limit_s, outcome);
    if (outcome != LOCKED)
      report($sformatf("%s within %.0f us", outcome_name(outcome), limit_s * 1.0e6), "");
    problem = landing_problem(expected_band);
    if (problem == "" && lock_time_us() > LOCK_TIME_MAX_S * 1.0e6)
      problem = $sformatf("lock took %.2f us", lock_time_us());
    if (problem == "" && loop.lost_lock)
      problem = "lost_lock set during a cold start";
    if (problem == "" && loop.phase_alarm)
      problem = "phase_alarm set during a cold start";
    report(problem, $sformatf("%s lock %.2f us", lock_detail(), lock_time_us()));
  endtask

  // Targets either side of a band's reach at the mid tap (S2, R5)
  task automatic band_case(input real fref_hz, input int band, input real fraction);
    int expected;
    drift_hz = drift_for(fref_hz, band, fraction);
    expected = nearest_band(N * fref_hz - drift_hz);
    cold_start_case(fref_hz, expected, 40.0e-6);
  endtask

  // Calibration that may fail (R7): lock inside the window or a calibration error with the loop open.
  task automatic ending_case(input bit error_required, input real limit_s);
    int outcome;
    string problem = "";
    wait_outcome(limit_s, outcome);
    case (outcome)
      LOCKED: begin
        if (error_required)
          problem = $sformatf("lock reported where none is possible (%s)", lock_detail());
        else
          problem = landing_problem(-1);
      end
      ERROR: begin
        if (loop.locked)
          problem = "cal_error with locked set";
        else if (loop.state != 3'd7)
          problem = $sformatf("cal_error in state %0d", loop.state);
        else if (loop.pump_en)
          problem = "cal_error with the pump still enabled";
      end
      default:
        problem = $sformatf("neither lock nor calibration error within %.0f us", limit_s * 1.0e6);
    endcase
    report(problem, $sformatf("%s at %.2f us (%s)", outcome_name(outcome), now_s() * 1.0e6,
                              lock_detail()));
  endtask

  // Reference change, recalibration and the sticky lost_lock (S4)
  real relock_s = -1.0;
  real relock_after_s = 1.0e9;

  always @(posedge loop.locked)
    if (now_s() > relock_after_s && relock_s < 0.0)
      relock_s = now_s();

  task automatic reference_change_case();
    int outcome;
    real change_s;
    logic [15:0] value;
    string problem;

    start(FREF_LOW_HZ);
    wait_outcome(30.0e-6, outcome);
    if (outcome != LOCKED)
      report($sformatf("first lock: %s", outcome_name(outcome)), "");
    if (loop.lost_lock)
      report("lost_lock set before the reference change", "");

    change_s = now_s();
    relock_after_s = change_s;
    loop.change_frequency(FREF_HIGH_HZ);
    wait_until(change_s + 5.0e-6);
    if (!loop.lost_lock)
      report("lost_lock not set 5 us after the reference change", "");
    wait_outcome(change_s + 40.0e-6, outcome);
    if (outcome != LOCKED)
      report($sformatf("after the change: %s within 40 us", outcome_name(outcome)), "");
    if (last_search_s < change_s)
      report("relocked without a new band search", "");
    problem = landing_problem(-1);
    if (problem != "")
      report(problem, "");
    if (!loop.lost_lock)
      report("lost_lock cleared by the recalibration", "");

    // writes that must leave lost_lock alone
    loop.host_write(loop.STATUS, 16'h0000);
    loop.host_write(loop.STATUS, 16'hfffd);
    loop.host_write(loop.CTRL, 16'h0001);
    loop.host_write(loop.FREQ_COUNT, 16'hffff);
    loop.host_write(loop.TRIM, 16'hffff);
    loop.host_write(3'd6, 16'hffff);
    loop.host_write(3'd7, 16'hffff);
    loop.host_read(loop.STATUS, value);
    loop.host_read(loop.STATUS, value);
    if (!value[1])
      report($sformatf("lost_lock cleared by another write or a read (STATUS %h)", value), "");
    if (!value[0] || value[2] || value[7:5] != 3'd6)
      report($sformatf("writes that clear nothing disturbed the loop (STATUS %h)", value), "");

    // the one write that clears it
    loop.host_write(loop.STATUS, 16'h0002);
    loop.host_read(loop.STATUS, value);
    if (value[1])
      report($sformatf("write of one to STATUS bit 1 left lost_lock set (STATUS %h)", value), "");
    if (!value[0] || value[2] || value[7:5] != 3'd6)
      report($sformatf("clearing lost_lock changed other STATUS bits (STATUS %h)", value), "");
    report("", $sformatf("relocked %.2f us after the change, %s", (relock_s - change_s) * 1.0e6,
                         lock_detail()));
  endtask

  // Loss of lock on a reference step that the locked band cannot follow (R18). The drift
  // comparators are forced in range, so that only the window detector can see it. With enable
  // set the logic must recalibrate, and with it clear it must open the loop and wait in idle.
  localparam real LOSS_TIME_MAX_S = 5.0e-6;
  localparam real RELOCK_TIME_MAX_S = 40.0e-6;

  real lost_s = -1.0;

  always @(posedge loop.lost_lock)
    if (lost_s < 0.0)
      lost_s = now_s();

  // Looks after the step, one character a clk_dig cycle: '-' for a skipped look, '.' for a
  // clean one and the loss count after a flagged one.
  bit    recording = 1'b0;
  string looks = "";

  always @(posedge loop.clk_dig)
    if (recording && loop.digital.sequencer.state_q == 3'd6) begin
      if (!loop.digital.flag_look)
        looks = {looks, "-"};
      else if (!loop.digital.flag_seen)
        looks = {looks, "."};
      else
        looks = {looks, $sformatf("%0d", loop.digital.sequencer.loss_q + 1)};
    end

  localparam real APPROACH_S = 10.0e-6;
  localparam real APPROACH_HOLD_S = 1.0e-6;

  task automatic loss_case(input real from_hz, input real to_hz, input bit enabled,
                           input int step_phase = -1, input real bottom_hz = 0.0,
                           input real approach_v = -1.0);
    int outcome;
    real step_s;
    real lost_us;
    real reach_hz;
    real ramp_start_s;
    real near_hz;
    int band;
    string problem;

    start(from_hz);
    wait_outcome(30.0e-6, outcome);
    if (outcome != LOCKED)
      report($sformatf("first lock: %s", outcome_name(outcome)), "");
    if (loop.lost_lock)
      report("lost_lock set before the step", "");

    // the table is held at its end rows, so these are the band's limits
    band = loop.band;
    reach_hz = (to_hz < from_hz ? band_freq(band, 0.0) : band_freq(band, 10.0)) + drift_hz;
    if (bottom_hz > 0.0 && (reach_hz - bottom_hz) ** 2 > 1.0e6)
      report($sformatf("locked in band %0d, whose bottom is %.5f GHz, not %.5f GHz", band,
                       reach_hz * 1.0e-9, bottom_hz * 1.0e-9), "");
    if (to_hz < from_hz ? reach_hz <= N * to_hz : reach_hz >= N * to_hz)
      report($sformatf("band %0d reaches %.4f GHz, so the step leaves it locked", band,
                       N * to_hz * 1.0e-9), "");

    if (!enabled)
      loop.host_write(loop.CTRL, 16'h0000);
    force loop.model.u_compare.vctrl_low = 1'b0;
    force loop.model.u_compare.vctrl_high = 1'b0;

    // Ramp the reference until the locked band sits near its end at approach_v, so that the
    // step leaves the oscillator at its end already and no pull-in transient comes first.
    if (approach_v >= 0.0) begin
      near_hz = (band_freq(band, approach_v) + drift_hz) / N;
      ramp_start_s = now_s();
      while (now_s() < ramp_start_s + APPROACH_S) begin
        #(POLL_S * 1.0e12);
        loop.change_frequency(from_hz + (near_hz - from_hz) * (now_s() - ramp_start_s) / APPROACH_S);
      end
      loop.change_frequency(near_hz);
      wait_until(now_s() + APPROACH_HOLD_S);
      if (lost_s >= 0.0 || !loop.locked)
        report($sformatf("lost lock while the reference approached %.4f MHz (vctrl %.3f V)",
                         near_hz * 1.0e-6, loop.vctrl), "");
    end

    // The new period starts at the reference edge that clocked clk_dig, or step_phase edges later.
    if (step_phase >= 0) begin
      @(posedge loop.clk_dig);
      repeat (step_phase) @(posedge loop.ref_clk);
    end
    step_s = now_s();
    relock_after_s = step_s;
    lost_s = -1.0;
    $display("step at %.3f us from %.4f MHz, vctrl %.3f V", step_s * 1.0e6,
             1.0e-6 / loop.ref_period_s, loop.vctrl);
    loop.change_frequency(to_hz);
    recording = 1'b1;

    wait_until(step_s + LOSS_TIME_MAX_S);
    recording = 1'b0;
    $display("looks after the step %s", looks);
    if (lost_s < 0.0)
      report($sformatf("no loss of lock within %.0f us of the step from band %0d (state %0d, locked %b, phase_alarm %b, vctrl %.3f V)",
                       LOSS_TIME_MAX_S * 1.0e6, band, loop.state, loop.locked, loop.phase_alarm,
                       loop.vctrl), "");
    lost_us = (lost_s - step_s) * 1.0e6;

    if (enabled) begin
      wait_outcome(step_s + RELOCK_TIME_MAX_S, outcome);
      if (outcome != LOCKED)
        report($sformatf("after the loss: %s within %.0f us", outcome_name(outcome),
                         RELOCK_TIME_MAX_S * 1.0e6), "");
      if (last_search_s < lost_s)
        report("relocked without a new band search", "");
      problem = landing_problem(-1);
      if (problem == "" && !loop.lost_lock)
        problem = "lost_lock cleared by the recalibration";
      report(problem, $sformatf("loss of lock %.2f us after the step from band %0d, relocked %.2f us after it, %s",
                                lost_us, band, (relock_s - step_s) * 1.0e6, lock_detail()));
    end else begin
      wait_until(now_s() + 1.0e-6);
      if (loop.state != 3'd0 || loop.locked)
        problem = $sformatf("state %0d (locked %b) after the loss, not idle", loop.state, loop.locked);
      else if (loop.pump_en || !loop.preset_en)
        problem = "the loop is still closed after the loss";
      else if (!loop.lost_lock)
        problem = "lost_lock not held";
      else if (last_search_s > step_s)
        problem = "a band search started with enable clear";
      report(problem, $sformatf("loss of lock %.2f us after the step from band %0d, loop open in idle",
                                lost_us, band));
    end
  endtask

  // Slow corner, enable clear (R24). Locked at 322.27 MHz, the reference is ramped down until
  // vctrl sits near the band's bottom, and then steps to 312.5 MHz, which the band's bottom
  // misses by an exact fast ratio, so fb slips once every 1 / (1 - 1 / ratio) reference cycles
  // from the step on. The window at slow leaves about five cycles after each slip under it. A
  // direct step from 322.27 MHz flags through its pull-in and loses lock before the slips
  // settle, so it cannot show the slip pattern. Each case is run at one of the four phases of
  // the step against clk_dig. At 101/100 and 117/116 the slip period is 25 and 29 clk_dig cycles
  // (100 and 116 reference cycles), so the slips keep the same place against the looks.
  localparam real SLIP_APPROACH_V = 0.1;

  task automatic slip_case(input real ratio, input int step_phase);
    int band;
    band = nearest_band(N * FREF_HIGH_HZ);
    drift_hz = N * FREF_LOW_HZ * ratio - band_freq(band, 0.0);
    loss_case(FREF_HIGH_HZ, FREF_LOW_HZ, 1'b0, step_phase, N * FREF_LOW_HZ * ratio, SLIP_APPROACH_V);
  endtask

  // Phase alarm: a reference step while locked flags without loss of lock, and only a write of
  // one to STATUS bit 4 clears it
  localparam real ALARM_STEP_S = 300.0e-12;

  task automatic phase_alarm_case();
    int outcome;
    logic [15:0] value;

    start(FREF_LOW_HZ);
    wait_outcome(30.0e-6, outcome);
    if (outcome != LOCKED)
      report($sformatf("lock: %s", outcome_name(outcome)), "");
    loop.host_read(loop.STATUS, value);
    if (value[4])
      report($sformatf("phase_alarm set in a steady lock (STATUS %h)", value), "");

    loop.shift_phase(ALARM_STEP_S);
    wait_until(now_s() + 1.0e-6);
    loop.host_read(loop.STATUS, value);
    if (!value[4])
      report($sformatf("no phase_alarm 1 us after a %.0f ps step (STATUS %h)",
                       ALARM_STEP_S * 1.0e12, value), "");
    if (!value[0] || value[1] || value[2] || value[7:5] != 3'd6)
      report($sformatf("the step disturbed the lock (STATUS %h)", value), "");

    // writes that must leave phase_alarm alone
    loop.host_write(loop.STATUS, 16'h0000);
    loop.host_write(loop.STATUS, 16'hffef);
    loop.host_write(loop.CTRL, 16'h0001);
    loop.host_write(loop.FREQ_COUNT, 16'hffff);
    loop.host_write(loop.TRIM, 16'hffff);
    loop.host_write(3'd6, 16'hffff);
    loop.host_write(3'd7, 16'hffff);
    loop.host_read(loop.STATUS, value);
    if (!value[4])
      report($sformatf("phase_alarm cleared by another write (STATUS %h)", value), "");

    loop.host_write(loop.STATUS, 16'h0010);
    loop.host_read(loop.STATUS, value);
    if (value[4])
      report($sformatf("write of one to STATUS bit 4 left phase_alarm set (STATUS %h)", value), "");
    if (!value[0] || value[1] || value[2] || value[7:5] != 3'd6)
      report($sformatf("clearing phase_alarm changed other STATUS bits (STATUS %h)", value), "");

    wait_until(now_s() + 2.0e-6);
    loop.host_read(loop.STATUS, value);
    if (value[4] || !value[0])
      report($sformatf("phase_alarm set again in a steady lock (STATUS %h)", value), "");
    report("", lock_detail());
  endtask

  // Band 8 drift over temperature applied after lock (S3)
  localparam real DRIFT_SPAN_HZ = 65.0e6;
  localparam real DRIFT_RAMP_S = 30.0e-6;
  localparam int  EITHER = 0, HELD = 1, RECALIBRATED = 2;

  // Designed travel (R19): half a band step, one count of the search (both feedback edges over
  // 512 reference cycles) and band 8's largest drift from -40 to 125 C at tt, with the band plan's
  // 10% to spare. The case lands 0.4 of a step out, where the search surely keeps band 8, and
  // drifts by the rest. Twice that drift must leave the window and recalibrate.
  localparam real TRAVEL_DRIFT_HZ = 21.4e6;
  localparam real TRAVEL_SPARE = 1.1;
  localparam real SEARCH_COUNT_HZ = N * FREF_LOW_HZ / 1024.0;
  localparam real TRAVEL_LANDING = 0.4;

  function automatic real travel_hz(input real direction);
    real step_hz;
    step_hz = direction < 0.0 ? gap_above(8) : gap_below(8);
    return TRAVEL_SPARE * (0.5 * step_hz + SEARCH_COUNT_HZ + TRAVEL_DRIFT_HZ) - TRAVEL_LANDING * step_hz;
  endfunction

  // The travel cases ramp at 0.7 MHz/us, about 8 K/us on band 8's drift, which is far faster
  // than a die's own temperature moves and keeps the cases short.
  localparam real TRAVEL_RATE_HZ_S = 0.7e12;

  task automatic drift_case(input real fraction, input real direction, input real span_hz = DRIFT_SPAN_HZ,
                            input int expected = EITHER);
    int outcome;
    real start_hz;
    real ramp_start_s;
    real lock_v;
    string problem;
    string path;
    real ramp_s;

    ramp_s = expected == EITHER ? DRIFT_RAMP_S : span_hz / TRAVEL_RATE_HZ_S;
    start_hz = drift_for(FREF_LOW_HZ, 8, fraction);
    drift_hz = start_hz;
    start(FREF_LOW_HZ);
    wait_outcome(30.0e-6, outcome);
    if (outcome != LOCKED)
      report($sformatf("first lock: %s", outcome_name(outcome)), "");
    lock_v = loop.vctrl;
    if (expected != EITHER && loop.band != 8)
      report($sformatf("first lock in band %0d, expected 8 (vctrl %.3f V)", loop.band, lock_v), "");

    ramp_start_s = now_s();
    while (now_s() < ramp_start_s + ramp_s) begin
      #(POLL_S * 1.0e12);
      drift_hz = start_hz + direction * span_hz * (now_s() - ramp_start_s) / ramp_s;
    end
    drift_hz = start_hz + direction * span_hz;

    wait_outcome(now_s() + 40.0e-6, outcome);
    if (outcome != LOCKED)
      report($sformatf("after the drift: %s within 40 us", outcome_name(outcome)), "");
    // A lock that held may end anywhere inside the drift thresholds, near either end, while a
    // new calibration must land as a cold start does.
    path = last_search_s > ramp_start_s ? "recalibrated" : "held";
    if (expected == EITHER && path == "recalibrated")
      problem = landing_problem(-1);
    else if (loop.vctrl < WINDOW_LOW_V || loop.vctrl > WINDOW_HIGH_V)
      problem = $sformatf("locked at %.3f V, outside the %.1f to %.1f V window (band %0d)", loop.vctrl,
                          WINDOW_LOW_V, WINDOW_HIGH_V, loop.band);
    else
      problem = "";
    if (problem == "" && expected == HELD && path != "held")
      problem = $sformatf("recalibrated on a %.1f MHz drift from %.3f V, inside the designed travel",
                          span_hz * 1.0e-6, lock_v);
    if (problem == "" && expected == RECALIBRATED && path != "recalibrated")
      problem = $sformatf("held through a %.1f MHz drift from %.3f V, with no recalibration",
                          span_hz * 1.0e-6, lock_v);
    report(problem, $sformatf("locked at %.3f V, %.1f MHz drift, %s (lost_lock %b), %s", lock_v,
                              span_hz * 1.0e-6, path, loop.lost_lock, lock_detail()));
  endtask

  // case table
  initial begin
    string params_path;
    int slip_phase;
    real slip_ratio;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: +case=NAME is required");
    slip_phase = -1;
    slip_ratio = 0.0;
    for (int phase = 0; phase < 4; phase++)
      if (case_name == $sformatf("slow_slip100_phase%0d", phase)) begin
        slip_ratio = 100.0 / 99.0;
        slip_phase = phase;
      end else if (case_name == $sformatf("slow_slip116_phase%0d", phase)) begin
        slip_ratio = 116.0 / 115.0;
        slip_phase = phase;
      end else if (case_name == $sformatf("slow_slip25clk_phase%0d", phase)) begin
        slip_ratio = 101.0 / 100.0;
        slip_phase = phase;
      end else if (case_name == $sformatf("slow_slip29clk_phase%0d", phase)) begin
        slip_ratio = 117.0 / 116.0;
        slip_phase = phase;
      end
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "logic_tb: +params=PATH is required");
    read_table(params_path);

    if (case_name == "cold_start_312")
      cold_start_case(FREF_LOW_HZ, -1, 30.0e-6);
    else if (case_name == "cold_start_322")
      cold_start_case(FREF_HIGH_HZ, -1, 30.0e-6);
    else if (case_name == "band4_inside_high")
      band_case(FREF_LOW_HZ, 4, 0.3);
    else if (case_name == "band4_inside_low")
      band_case(FREF_LOW_HZ, 4, -0.3);
    else if (case_name == "band4_outside_high")
      band_case(FREF_LOW_HZ, 4, 0.7);
    else if (case_name == "band4_outside_low")
      band_case(FREF_LOW_HZ, 4, -0.7);
    else if (case_name == "band8_inside_high")
      band_case(FREF_LOW_HZ, 8, 0.3);
    else if (case_name == "band8_inside_low")
      band_case(FREF_LOW_HZ, 8, -0.3);
    else if (case_name == "band8_outside_high")
      band_case(FREF_LOW_HZ, 8, 0.7);
    else if (case_name == "band8_outside_low")
      band_case(FREF_LOW_HZ, 8, -0.7);
    else if (case_name == "band12_inside_high")
      band_case(FREF_LOW_HZ, 12, 0.3);
    else if (case_name == "band12_inside_low")
      band_case(FREF_LOW_HZ, 12, -0.3);
    else if (case_name == "band12_outside_high")
      band_case(FREF_LOW_HZ, 12, 0.7);
    else if (case_name == "band12_outside_low")
      band_case(FREF_LOW_HZ, 12, -0.7);
    // slow-corner table: 0.95 of a step above a band, and 10 MHz below one
    else if (case_name == "slow_band8_step95_above")
      band_case(FREF_LOW_HZ, 8, 0.95);
    else if (case_name == "slow_band8_10mhz_below")
      band_case(FREF_LOW_HZ, 8, -10.0e6 / gap_below(8));
    else if (case_name == "slow_band5_step95_above")
      band_case(FREF_LOW_HZ, 5, 0.95);
    else if (case_name == "slow_band5_10mhz_below")
      band_case(FREF_LOW_HZ, 5, -10.0e6 / gap_below(5));
    else if (case_name == "feedback_late_3us") begin
      start(FREF_LOW_HZ, 1'b0);
      wait_until(RESET_RELEASE_S + 3.0e-6);
      osc_on = 1'b1;
      ending_case(1'b0, 100.0e-6);
    end else if (case_name == "feedback_never") begin
      start(FREF_LOW_HZ, 1'b0);
      ending_case(1'b1, 100.0e-6);
    end else if (case_name == "tuning_frozen") begin
      start(FREF_LOW_HZ, 1'b1, 1'b1);
      ending_case(1'b1, 100.0e-6);
    end else if (case_name == "target_above_reach") begin
      drift_hz = N * FREF_LOW_HZ - (band_freq(0, WINDOW_HIGH_V) + gap_above(0));
      start(FREF_LOW_HZ);
      ending_case(1'b1, 100.0e-6);
    end else if (case_name == "target_below_reach") begin
      drift_hz = N * FREF_LOW_HZ - (band_freq(15, WINDOW_LOW_V) - gap_below(15));
      start(FREF_LOW_HZ);
      ending_case(1'b1, 100.0e-6);
    end else if (case_name == "reference_change")
      reference_change_case();
    else if (case_name == "reference_down_enabled")
      loss_case(FREF_HIGH_HZ, FREF_LOW_HZ, 1'b1);
    else if (case_name == "reference_down_disabled")
      loss_case(FREF_HIGH_HZ, FREF_LOW_HZ, 1'b0);
    else if (case_name == "reference_up_enabled")
      loss_case(FREF_LOW_HZ, FREF_HIGH_HZ, 1'b1);
    else if (case_name == "reference_up_disabled")
      loss_case(FREF_LOW_HZ, FREF_HIGH_HZ, 1'b0);
    else if (slip_phase >= 0)
      slip_case(slip_ratio, slip_phase);
    else if (case_name == "phase_alarm")
      phase_alarm_case();
    else if (case_name == "drift_low_end_rising")
      drift_case(-0.4, 1.0);
    else if (case_name == "drift_low_end_falling")
      drift_case(-0.4, -1.0);
    else if (case_name == "drift_high_end_rising")
      drift_case(0.4, 1.0);
    else if (case_name == "drift_high_end_falling")
      drift_case(0.4, -1.0);
    else if (case_name == "drift_travel_warming")
      drift_case(TRAVEL_LANDING, -1.0, travel_hz(-1.0), HELD);
    else if (case_name == "drift_travel_cooling")
      drift_case(-TRAVEL_LANDING, 1.0, travel_hz(1.0), HELD);
    else if (case_name == "drift_twice_warming")
      drift_case(TRAVEL_LANDING, -1.0, 2.0 * travel_hz(-1.0), RECALIBRATED);
    else if (case_name == "drift_twice_cooling")
      drift_case(-TRAVEL_LANDING, 1.0, 2.0 * travel_hz(1.0), RECALIBRATED);
    else
      report("no such case", "");
    report("case ended without a verdict", "");
  end

endmodule
