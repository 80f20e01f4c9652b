`timescale 1ps/1fs
// Edge counter check: counts against the exact number of fb edges in the gate
module counter_check;

  localparam int WIDTH = 12;
  localparam realtime CLK_PERIOD = 12800.0;   // 312.5 MHz / 4
  localparam int PHASES = 16;
  localparam int SYNC_DELAY = 2;              // first synchronizer flop samples two edges early

  logic clk_dig = 1'b0;
  logic rst_n = 1'b0;
  logic fb = 1'b0;
  logic clear = 1'b0;
  logic gate_start = 1'b0;
  logic gate_end = 1'b0;
  logic mark = 1'b0;
  logic running;
  logic [WIDTH-1:0] rise_count, fall_count;
  logic [WIDTH:0] edge_count;

  dubcp_edge_count #(.WIDTH(WIDTH)) dut (
    .clk_dig, .rst_n, .fb, .clear, .gate_start, .gate_end, .mark, .running, .rise_count,
    .fall_count, .edge_count
  );

  always #(CLK_PERIOD / 2) clk_dig = ~clk_dig;

  // fb edge times
  realtime rise_times[$];
  realtime fall_times[$];

  always @(posedge fb) rise_times.push_back($realtime);
  always @(negedge fb) fall_times.push_back($realtime);

  // stand-in feedback: period, high time and start delay set by each case
  realtime fb_period = 3200.0;
  realtime fb_high = 1280.0;
  realtime fb_delay = 0.0;
  bit fb_run = 1'b0;
  event fb_restart;

  always begin
    @(fb_restart);
    fb = 1'b0;
    #(fb_delay);
    while (fb_run) begin
      fb = 1'b1;
      #(fb_high);
      fb = 1'b0;
      #(fb_period - fb_high);
    end
  end

  int failures = 0;
  int cases = 0;

  function automatic int edges_between(input bit falling, input realtime from, input realtime upto);
    int total = 0;
    if (falling) begin
      foreach (fall_times[i])
        if (fall_times[i] >= from && fall_times[i] < upto)
          total++;
    end else begin
      foreach (rise_times[i])
        if (rise_times[i] >= from && rise_times[i] < upto)
          total++;
    end
    return total;
  endfunction

  // gate strobes are set after an edge and seen by the counter at the next one,
  // mark three cycles before the gate opens
  task automatic run_gate(input int length, output realtime start_time, output realtime end_time);
    @(posedge clk_dig);
    #1;
    mark = 1'b1;
    @(posedge clk_dig);
    #1;
    mark = 1'b0;
    repeat (2) @(posedge clk_dig);
    #1;
    gate_start = 1'b1;
    @(posedge clk_dig);
    start_time = $realtime;
    #1;
    gate_start = 1'b0;
    repeat (length - 1) @(posedge clk_dig);
    #1;
    gate_end = 1'b1;
    @(posedge clk_dig);
    end_time = $realtime;
    #1;
    gate_end = 1'b0;
    @(posedge clk_dig);
    #1;
  endtask

  task automatic report(input string name, input string why);
    cases++;
    if (why == "") begin
      $display("case %s pass", name);
    end else begin
      failures++;
      $display("case %s FAIL %s", name, why);
    end
  endtask

  task automatic check_gate(input string name, input int length, input realtime period,
                            input realtime high, input realtime delay);
    int rises, falls;
    realtime start_time, end_time, from, upto;
    string why;

    fb_run = 1'b0;
    repeat (2) @(posedge clk_dig);
    fb_period = period;
    fb_high = high;
    fb_delay = delay;
    fb_run = 1'b1;
    -> fb_restart;
    repeat (8) @(posedge clk_dig);

    run_gate(length, start_time, end_time);
    from = start_time - SYNC_DELAY * CLK_PERIOD;
    upto = end_time - SYNC_DELAY * CLK_PERIOD;
    rises = edges_between(1'b0, from, upto);
    falls = edges_between(1'b1, from, upto);

    why = "";
    if ($isunknown(rise_count) || $isunknown(fall_count) || $isunknown(edge_count))
      why = "unknown count";
    else if (upto - from != length * CLK_PERIOD)
      why = $sformatf("gate %0.0f ps, expected %0.0f", upto - from, length * CLK_PERIOD);
    else if (rises == 0 || falls == 0)
      why = "no fb edges in the gate";
    else if (rise_count !== rises)
      why = $sformatf("rising %0d, exact %0d", rise_count, rises);
    else if (fall_count !== falls)
      why = $sformatf("falling %0d, exact %0d", fall_count, falls);
    else if (edge_count !== rises + falls)
      why = $sformatf("sum %0d, exact %0d", edge_count, rises + falls);
    report(name, why);
  endtask

  initial begin
    realtime start_time, end_time, offset;

    // the sequencer clears the counters once after reset, which also covers a reset
    // that never had a falling edge
    repeat (3) @(posedge clk_dig);
    rst_n = 1'b1;
    @(posedge clk_dig);
    #1;
    clear = 1'b1;
    @(posedge clk_dig);
    #1;
    clear = 1'b0;

    // search gate (128 cycles, 1024 edges nominal) and trim gate (256 cycles, 2048 nominal)
    // fb runs about 3% off with a 40% high time, so the counts move with phase, the rising and
    // falling counts differ at some phases, and a gate one cycle early or late shifts the
    // phase by about 0.4 ns
    for (int phase = 0; phase < PHASES; phase++) begin
      offset = (phase + 0.5) * 3200.0 / PHASES;
      check_gate($sformatf("search_phase_%02d", phase), 128, 3100.3, 1240.1, offset);
    end
    for (int phase = 0; phase < PHASES; phase++) begin
      offset = (phase + 0.5) * 3200.0 / PHASES;
      check_gate($sformatf("trim_phase_%02d", phase), 256, 3297.1, 1318.8, offset);
    end

    // exact ratio of four: every phase must read 512 and 512
    for (int phase = 0; phase < PHASES; phase += 5) begin
      offset = (phase + 0.5) * 3200.0 / PHASES;
      check_gate($sformatf("nominal_phase_%02d", phase), 128, 3200.0, 1600.0, offset);
    end
    if (rise_count !== 512 || fall_count !== 512)
      report("nominal_known_answer", $sformatf("read %0d and %0d, expected 512 and 512",
                                               rise_count, fall_count));
    else
      report("nominal_known_answer", "");

    // clear with fb stopped high: the fb-domain counters must return to zero
    fb_run = 1'b0;
    fb = 1'b1;
    repeat (4) @(posedge clk_dig);
    #1;
    clear = 1'b1;
    repeat (4) @(posedge clk_dig);
    if (dut.rise_counter.synced !== '0 || dut.fall_counter.synced !== '0)
      report("stopped_clear", $sformatf("synchronized counts %0h and %0h after clear",
                                         dut.rise_counter.synced, dut.fall_counter.synced));
    else
      report("stopped_clear", "");
    #1;
    clear = 1'b0;

    // a gate with fb stopped reads zero and ends on time
    run_gate(128, start_time, end_time);
    if (end_time - start_time != 128 * CLK_PERIOD)
      report("stopped_gate", $sformatf("gate of %0.0f ps", end_time - start_time));
    else if (rise_count !== '0 || fall_count !== '0 || edge_count !== '0)
      report("stopped_gate", $sformatf("read %0d and %0d with fb stopped", rise_count, fall_count));
    else
      report("stopped_gate", "");

    // fb starting inside the gate must read as not running, fb running before it as running
    fb_period = 3200.0;
    fb_high = 1600.0;
    fb_delay = 40.0 * CLK_PERIOD;
    fb_run = 1'b1;
    -> fb_restart;
    run_gate(128, start_time, end_time);
    if (running !== 1'b0)
      report("started_in_gate", $sformatf("running read %b for a count of %0d", running, edge_count));
    else
      report("started_in_gate", "");
    run_gate(128, start_time, end_time);
    if (running !== 1'b1 || edge_count !== 1024)
      report("running_before_gate", $sformatf("running read %b for a count of %0d", running,
                                               edge_count));
    else
      report("running_before_gate", "");

    $display("counter_check cases = %0d", cases);
    $display("counter_check failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "counter_check failed");
    $finish;
  end

endmodule
