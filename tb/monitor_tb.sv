`timescale 1ps/1fs

// Frequency monitor: dubcp_logic on the model's reference divider, oscillator and monitor
// divider, with the oscillator open-loop at a set deviation
module monitor_tb;
  import dubcp_model_params::*;

  localparam int    N = 32;
  localparam int    NOMINAL = 4096;
  localparam int    LIMIT = 7;
  localparam int    GATE = 4096;
  localparam int    SYNC_DELAY = 2;    // the first synchronizer flop samples two edges early
  localparam int    PHASES = 4;
  localparam real   FIRST_EDGE_S = 1.0e-9;
  localparam real   RESET_START_S = 2.0e-9;
  localparam real   RESET_RELEASE_S = 100.0e-9;
  localparam real   TUNING_V = 0.6;
  localparam logic [3:0] OSC_BAND = 4'd8;
  localparam int    DEVIATIONS = 19;
  int    ppm_list [DEVIATIONS] = '{0, 500, -500, 999, -999, 1000, -1000, 1500, -1500, 1999,
                                -1999, 2000, -2000, 2001, -2001, 2500, -2500, 5000, -5000};

  localparam logic [15:0] MONITOR_ON = 16'h0010;
  localparam logic [15:0] MONITOR_OFF = 16'h0000;

  // reference source
  logic ref_clk = 1'b0;
  real  ref_period_s = 3.2e-9;
  real  ref_edge_s = 0.0;
  bit   ref_running = 1'b0;

  initial begin
    wait (ref_running);
    forever begin
      if (ref_edge_s * 1.0e12 > $realtime)
        #(ref_edge_s * 1.0e12 - $realtime);
      ref_clk = 1'b1;
      #(ref_period_s * 0.5e12);
      ref_clk = 1'b0;
      ref_edge_s += ref_period_s;
    end
  end

  // The oscillator sits at a fixed band and vctrl, so the logic's calibration cannot move it.
  // Its calibration ends in error, which is harmless to the monitor.
  logic rst_n = 1'b1;
  logic osc_on = 1'b1;
  real  drift_hz = 0.0;
  real  tuning_v = TUNING_V;
  real  osc_hz;
  logic fb, fb_logic, clk_dig, fb_monitor;

  model_div4 reference_div4 (.clk_in(ref_clk), .clk_out(clk_dig));

  model_osc oscillator (
    .vctrl(tuning_v), .vctrl_mean(tuning_v), .band(OSC_BAND), .osc_on(osc_on),
    .tuning_frozen(1'b0), .drift_hz(drift_hz), .fb(fb), .fb_logic(fb_logic), .freq_hz(osc_hz)
  );

  model_div4 monitor_div4 (.clk_in(fb_logic), .clk_out(fb_monitor));

  logic [2:0]  addr = 3'd3;
  logic [15:0] wdata = 16'h0000;
  logic        write = 1'b0;
  logic [15:0] rdata;
  logic        window_clear, pump_en, preset_en;
  logic [3:0]  band;
  logic [4:0]  code;
  logic [1:0]  preset_sel;

  dubcp_logic digital (
    .clk_dig, .rst_n, .fb(fb_logic), .fb_monitor, .window_flag(1'b0), .window_clear,
    .vctrl_low(1'b0), .vctrl_high(1'b0), .addr, .wdata, .write, .rdata, .band, .code, .pump_en,
    .preset_en, .preset_sel
  );

  // host port
  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd3, FREQ_COUNT = 3'd4;

  task automatic host_write(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_dig);
    addr = address;
    wdata = data;
    write = 1'b1;
    @(negedge clk_dig);
    write = 1'b0;
    wdata = 16'h0000;
    addr = STATUS;
  endtask

  task automatic host_read(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_dig);
    addr = address;
    @(negedge clk_dig);
    data = rdata;
    addr = STATUS;
  endtask

  function automatic real now_s();
    return $realtime * 1.0e-12;
  endfunction

  task automatic wait_until(input real time_s);
    if (time_s > now_s())
      #((time_s - now_s()) * 1.0e12);
  endtask

  // edge records
  real clock_edges[$];
  real monitor_edges[$];
  real gate_open_s = -1.0;

  always @(posedge clk_dig) clock_edges.push_back(now_s());
  always @(posedge fb_monitor) monitor_edges.push_back(now_s());

  // the first sample of a gate, taken from inside the monitor only to check the count exactly
  always @(posedge digital.frequency_monitor.started) gate_open_s = now_s();

  // rising edges of fb_monitor between the clk_dig edges that the two samples of a gate saw
  task automatic exact_count(input real open_s, output int count, output string why);
    int first;
    real from_s, upto_s;
    why = "";
    count = -1;
    first = -1;
    foreach (clock_edges[i])
      if (clock_edges[i] == open_s)
        first = i;
    if (first < SYNC_DELAY || first + GATE >= clock_edges.size()) begin
      why = "gate edges not recorded";
      return;
    end
    from_s = clock_edges[first - SYNC_DELAY];
    upto_s = clock_edges[first + GATE - SYNC_DELAY];
    count = 0;
    foreach (monitor_edges[i])
      if (monitor_edges[i] >= from_s && monitor_edges[i] < upto_s)
        count++;
  endtask

  // oscillator at N x fref x (1 + ppm), from its tuning table and drift_hz
  real table_hz = -1.0;

  task automatic set_deviation(input real fref_hz, input int ppm, output string why);
    real target_hz;
    target_hz = N * fref_hz * (1.0 + ppm * 1.0e-6);
    if (table_hz < 0.0)
      table_hz = osc_hz - drift_hz;
    drift_hz = target_hz - table_hz;
    #1;
    why = "";
    if (osc_hz - target_hz > 1.0 || target_hz - osc_hz > 1.0)
      why = $sformatf("oscillator at %.1f Hz, expected %.1f", osc_hz, target_hz);
  endtask

  // Moves the reference later until a clk_dig edge falls at fraction of an fb_monitor period
  // after an fb_monitor edge.
  task automatic set_phase(input real fraction);
    real monitor_period_s, offset, shift;
    repeat (4) @(posedge fb_monitor);
    @(posedge clk_dig);
    monitor_period_s = monitor_edges[monitor_edges.size() - 1]
                       - monitor_edges[monitor_edges.size() - 2];
    offset = (clock_edges[clock_edges.size() - 1] - monitor_edges[monitor_edges.size() - 1])
             / monitor_period_s;
    shift = fraction - (offset - $floor(offset));
    shift = shift - $floor(shift);
    ref_edge_s += shift * monitor_period_s;
    repeat (2) @(posedge clk_dig);
  endtask

  // start phase of the gate that opened at open_s, in fb_monitor periods
  function automatic real gate_phase(input real open_s);
    real before_s, after_s;
    before_s = -1.0;
    after_s = -1.0;
    foreach (clock_edges[i])
      if (clock_edges[i] == open_s && i >= SYNC_DELAY)
        open_s = clock_edges[i - SYNC_DELAY];
    foreach (monitor_edges[i])
      if (monitor_edges[i] <= open_s)
        before_s = monitor_edges[i];
      else if (after_s < 0.0)
        after_s = monitor_edges[i];
    if (before_s < 0.0 || after_s < 0.0)
      return -1.0;
    return (open_s - before_s) / (after_s - before_s);
  endfunction

  // results
  string reference_name;
  int    measured = 0;
  string count_problem = "";
  string rule_problem = "";
  string hold_problem = "";
  string setup_problem = "";
  logic [15:0] count_word = 16'd0;
  logic [15:0] status_word = 16'd0;

  function automatic bit rule(input int count);
    return count >= NOMINAL + LIMIT || count <= NOMINAL - LIMIT;
  endfunction

  task automatic note(inout string problem, input string why);
    if (problem == "" && why != "")
      problem = why;
  endtask

  // one gate: the monitor is switched off and on, so its first gate opens at the set phase
  task automatic measure(input real fref_hz, input int ppm, input int phase,
                         input bit listed = 1'b1);
    logic [15:0] held_count, held_status;
    int exact;
    real open_s;
    string why;

    host_write(CTRL, MONITOR_OFF);
    host_read(FREQ_COUNT, held_count);
    host_read(STATUS, held_status);
    if (measured > 0 && (held_count !== count_word || held_status[3] !== status_word[3]))
      note(hold_problem, $sformatf("switching off changed FREQ_COUNT %0d to %0d", count_word,
                                   held_count));
    set_deviation(fref_hz, ppm, why);
    note(setup_problem, why);
    set_phase((phase + 0.5) / PHASES);

    clock_edges.delete();
    monitor_edges.delete();
    gate_open_s = -1.0;
    host_write(CTRL, MONITOR_ON);
    repeat (GATE + 8) @(posedge clk_dig);
    host_read(FREQ_COUNT, count_word);
    host_read(STATUS, status_word);
    open_s = gate_open_s;

    exact_count(open_s, exact, why);
    if (open_s < 0.0)
      why = "the gate never opened";
    if (why == "" && count_word !== 16'(exact))
      why = $sformatf("FREQ_COUNT %0d, exact %0d", count_word, exact);
    if (why != "")
      note(count_problem, $sformatf("%0d ppm phase %0d: %s", ppm, phase, why));
    if ($isunknown(status_word[3]) || status_word[3] !== rule(int'(count_word)))
      note(rule_problem, $sformatf("%0d ppm phase %0d: freq_alarm %b for a count of %0d", ppm,
                                   phase, status_word[3], count_word));
    if (listed)
      $display("monitor reference=%s ppm=%0d phase=%0d start=%.3f count=%0d alarm=%0d",
               reference_name, ppm, phase, gate_phase(open_s), count_word, status_word[3]);
    measured++;
  endtask

  task automatic report(input string name, input string problem);
    if (problem == "")
      $display("case %s_%s pass", name, reference_name);
    else
      $display("case %s_%s FAIL %s", name, reference_name, problem);
  endtask

  initial begin
    real fref_hz;
    logic [15:0] value;
    string problem, path;

    if (!$value$plusargs("fref_hz=%f", fref_hz))
      $fatal(1, "monitor_tb: +fref_hz is required");
    if (!$value$plusargs("reference=%s", reference_name))
      $fatal(1, "monitor_tb: +reference=NAME is required");
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "monitor_tb: +params=PATH is required");
    load(path);

    ref_period_s = 1.0 / fref_hz;
    ref_edge_s = FIRST_EDGE_S;
    ref_running = 1'b1;
    wait_until(RESET_START_S);
    rst_n = 1'b0;
    wait_until(RESET_RELEASE_S);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_dig);

    // registers after reset
    problem = "";
    host_read(FREQ_COUNT, value);
    if (value !== 16'd0)
      problem = $sformatf("FREQ_COUNT %h after reset", value);
    host_read(STATUS, value);
    if (value[4:3] !== 2'b00)
      note(problem, $sformatf("STATUS %h after reset", value));
    host_write(CTRL, MONITOR_ON);
    host_read(CTRL, value);
    if (value !== MONITOR_ON)
      note(problem, $sformatf("CTRL reads %h after a write of %h", value, MONITOR_ON));
    report("monitor_registers", problem);

    for (int phase = 0; phase < PHASES; phase++)
      for (int d = 0; d < DEVIATIONS; d++)
        measure(fref_hz, ppm_list[d], phase);
    report("monitor_counts", count_problem);
    report("monitor_alarm_rule", rule_problem);
    report("monitor_hold", hold_problem);
    report("monitor_setup", setup_problem);

    // a stopped fb_monitor reads zero and flags, and a good gate clears the alarm again
    problem = "";
    host_write(CTRL, MONITOR_OFF);
    osc_on = 1'b0;
    host_write(CTRL, MONITOR_ON);
    repeat (GATE + 8) @(posedge clk_dig);
    host_read(FREQ_COUNT, count_word);
    host_read(STATUS, status_word);
    if (count_word !== 16'd0)
      problem = $sformatf("FREQ_COUNT %0d with fb_monitor stopped", count_word);
    if (status_word[3] !== 1'b1)
      note(problem, $sformatf("no freq_alarm with fb_monitor stopped (STATUS %h)", status_word));
    osc_on = 1'b1;
    measure(fref_hz, 0, 0, 1'b0);
    if (count_word !== 16'(NOMINAL) || status_word[3] !== 1'b0)
      note(problem, $sformatf("FREQ_COUNT %0d and freq_alarm %b at 0 ppm after the stop",
                              count_word, status_word[3]));
    report("monitor_stopped", problem);

    $finish;
  end

endmodule
