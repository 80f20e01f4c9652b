`timescale 1ps/1fs
// Reset test of dubcp_logic: no output bit may be X or Z, with fb and fb_monitor running or stopped
module reset_tb;

  localparam realtime CLK_PERIOD = 12800.0;
  localparam realtime FB_PERIOD = 3200.0;
  localparam realtime MONITOR_OFFSET = 3100.0;
  localparam int CASES = 3;
  localparam int ADDRESSES = 6;
  localparam int MONITOR_CYCLES = 4200;

  // one instance a case: both clocks running, both stopped low, both stopped high
  string names [CASES] = '{"fb_running", "fb_stopped_low", "fb_stopped_high"};
  string monitor_names [CASES] = '{"monitor_running", "monitor_stopped_low",
                                   "monitor_stopped_high"};

  logic clk_dig = 1'b0;
  logic rst_n = 1'b0;
  logic fb_running = 1'b0;
  logic monitor_running = 1'b0;
  logic [CASES-1:0] fb, fb_monitor;
  logic [2:0] addr = 3'd0;
  logic [15:0] wdata = 16'd0;
  logic write = 1'b0;

  wire [CASES-1:0] window_clear, pump_en, preset_en;
  wire [15:0] rdata [CASES];
  wire [3:0] band [CASES];
  wire [4:0] code [CASES];
  wire [1:0] preset_sel [CASES];

  always #(CLK_PERIOD / 2) clk_dig = ~clk_dig;
  always #(FB_PERIOD / 2) fb_running = ~fb_running;

  // fb / 4, away from the clk_dig edges
  initial begin
    #(MONITOR_OFFSET);
    forever #(2 * FB_PERIOD) monitor_running = ~monitor_running;
  end

  assign fb = {1'b1, 1'b0, fb_running};
  assign fb_monitor = {1'b1, 1'b0, monitor_running};

  for (genvar i = 0; i < CASES; i++) begin : g_case
    dubcp_logic dut (
      .clk_dig, .rst_n, .fb(fb[i]), .fb_monitor(fb_monitor[i]), .window_flag(1'b0),
      .window_clear(window_clear[i]), .vctrl_low(1'b0), .vctrl_high(1'b0), .addr, .wdata, .write,
      .rdata(rdata[i]), .band(band[i]), .code(code[i]), .pump_en(pump_en[i]),
      .preset_en(preset_en[i]), .preset_sel(preset_sel[i])
    );
  end

  int unknown [CASES];
  int stopped_error [CASES];
  logic [15:0] monitor_count [CASES];
  logic [15:0] monitor_status [CASES];
  int checks = 0;
  int failures = 0;

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int total = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        total++;
    return total;
  endfunction

  // every output bit, rdata at all six addresses
  task automatic check_outputs;
    for (int a = 0; a < ADDRESSES; a++) begin
      addr = 3'(a);
      #100;
      for (int i = 0; i < CASES; i++)
        unknown[i] += unknown_bits(64'(rdata[i]), 16);
    end
    for (int i = 0; i < CASES; i++) begin
      unknown[i] += unknown_bits(64'(window_clear[i]), 1);
      unknown[i] += unknown_bits(64'(pump_en[i]), 1);
      unknown[i] += unknown_bits(64'(preset_en[i]), 1);
      unknown[i] += unknown_bits(64'(band[i]), 4);
      unknown[i] += unknown_bits(64'(code[i]), 5);
      unknown[i] += unknown_bits(64'(preset_sel[i]), 2);
    end
    checks++;
  endtask

  initial begin
    int total;

    foreach (unknown[i]) begin
      unknown[i] = 0;
      stopped_error[i] = 0;
    end

    // rst_n is low from time zero with no falling edge, the harder case in simulation
    repeat (4) @(posedge clk_dig);
    #(CLK_PERIOD / 4);
    check_outputs();

    @(negedge clk_dig);
    rst_n = 1'b1;
    @(posedge clk_dig);
    #(CLK_PERIOD / 4);
    check_outputs();

    // enable and monitor_enable, once the reset synchronizer has released the registers
    repeat (2) @(posedge clk_dig);
    @(negedge clk_dig);
    addr = 3'd0;
    wdata = 16'h0011;
    write = 1'b1;
    @(negedge clk_dig);
    write = 1'b0;
    wdata = 16'd0;

    // through preset, the search counts and, with fb stopped, the error state
    for (int cycle = 1; cycle <= 800; cycle++) begin
      @(posedge clk_dig);
      #(CLK_PERIOD / 4);
      if (cycle % 16 == 0)
        check_outputs();
    end

    // with fb stopped every search count reads zero, so the first count is implausible and
    // the logic must be in its error state by now
    addr = 3'd3;
    #100;
    for (int i = 1; i < CASES; i++) begin
      if (rdata[i][2] === 1'b1 && rdata[i][7:5] === 3'd7)
        stopped_error[i] = 1;
    end

    // through the first monitor gate
    for (int cycle = 800; cycle < MONITOR_CYCLES; cycle++) begin
      @(posedge clk_dig);
      #(CLK_PERIOD / 4);
      if (cycle % 64 == 0)
        check_outputs();
    end
    addr = 3'd4;
    #100;
    for (int i = 0; i < CASES; i++)
      monitor_count[i] = rdata[i];
    addr = 3'd3;
    #100;
    for (int i = 0; i < CASES; i++)
      monitor_status[i] = rdata[i];

    // reset again while running
    @(negedge clk_dig);
    rst_n = 1'b0;
    #(CLK_PERIOD / 4);
    check_outputs();
    repeat (4) @(posedge clk_dig);
    #(CLK_PERIOD / 4);
    check_outputs();

    total = 0;
    for (int i = 0; i < CASES; i++) begin
      total += unknown[i];
      if (unknown[i] == 0)
        $display("case %s pass", names[i]);
      else
        $display("case %s FAIL %0d unknown output bits over %0d checks", names[i], unknown[i], checks);
    end
    for (int i = 1; i < CASES; i++) begin
      if (stopped_error[i] == 1) begin
        $display("case %s_error pass", names[i]);
      end else begin
        failures++;
        $display("case %s_error FAIL no calibration error 800 cycles after reset", names[i]);
      end
    end
    // a running fb_monitor at exactly a quarter of fb counts 4096, a stopped one 0 with the alarm
    if (monitor_count[0] === 16'd4096 && monitor_status[0][3] === 1'b0) begin
      $display("case %s pass", monitor_names[0]);
    end else begin
      failures++;
      $display("case %s FAIL FREQ_COUNT %0d, STATUS %h", monitor_names[0], monitor_count[0],
               monitor_status[0]);
    end
    for (int i = 1; i < CASES; i++) begin
      if (monitor_count[i] === 16'd0 && monitor_status[i][3] === 1'b1) begin
        $display("case %s pass", monitor_names[i]);
      end else begin
        failures++;
        $display("case %s FAIL FREQ_COUNT %0d, STATUS %h", monitor_names[i], monitor_count[i],
                 monitor_status[i]);
      end
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", total);
    if (total != 0 || failures != 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
