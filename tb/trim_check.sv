`timescale 1ps/1fs
// Gain trim code check: counts one apart around every threshold
module trim_check;

  // design point: code 17 at a difference of 38 counts
  localparam real K = 660.0;
  localparam int LOW_BASE = 2028;
  localparam int HIGH_BASE = 2068;

  logic [12:0] low_count, high_count;
  logic [4:0] code;
  logic rising, in_range;

  dubcp_gain_code #(.WIDTH(13)) dut (
    .low_count, .high_count, .code, .rising, .in_range
  );

  int failures = 0;
  int cases = 0;

  // nearest integer to K / D, 0 where the trim must fail
  function automatic int expected_code(input int difference);
    int nearest;
    if (difference <= 0)
      return 0;
    nearest = $rtoi(K / difference + 0.5);
    return (nearest >= 1 && nearest <= 31) ? nearest : 0;
  endfunction

  // the largest difference that still reaches code c: K / D >= c - 1/2
  function automatic int threshold(input int c);
    int difference = 1;
    while (K / (difference + 1) >= c - 0.5)
      difference++;
    return difference;
  endfunction

  // apply the counts, return "" when the code is right
  task automatic try_counts(input int low, input int high, inout string why);
    int wanted;
    low_count = 13'(low);
    high_count = 13'(high);
    #10;
    wanted = expected_code(high - low);
    if ($isunknown(code) || $isunknown(in_range) || $isunknown(rising)) begin
      if (why == "")
        why = $sformatf("unknown output at low %0d, high %0d", low, high);
    end else if (wanted == 0 && in_range !== 1'b0) begin
      if (why == "")
        why = $sformatf("D = %0d gave code %0d, expected a failed trim", high - low, code);
    end else if (wanted != 0 && (in_range !== 1'b1 || code !== 5'(wanted))) begin
      if (why == "")
        why = $sformatf("D = %0d gave code %0d (in range %b), expected %0d",
                        high - low, code, in_range, wanted);
    end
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

  initial begin
    string why;
    int limit;

    // around every threshold, moving the high count and then the low count
    for (int c = 1; c <= 32; c++) begin
      limit = threshold(c);
      why = "";
      for (int step = -1; step <= 1; step++) begin
        try_counts(LOW_BASE, LOW_BASE + limit + step, why);
        try_counts(HIGH_BASE - limit - step, HIGH_BASE, why);
      end
      report($sformatf("threshold_%02d", c), why);
    end

    // known answers
    why = "";
    try_counts(2028, 2066, why);
    try_counts(2028, 2067, why);
    if (why == "" && code !== 5'd17)
      why = $sformatf("D = 39 gave code %0d, expected 17", code);
    report("design_point", why);

    why = "";
    try_counts(2035, 2056, why);
    if (why == "" && (code !== 5'd31 || in_range !== 1'b1))
      why = $sformatf("D = 21 gave code %0d, expected 31", code);
    try_counts(2035, 2055, why);
    if (why == "" && in_range !== 1'b0)
      why = "D = 20 was accepted";
    report("highest_code", why);

    why = "";
    try_counts(1000, 2320, why);
    if (why == "" && (code !== 5'd1 || in_range !== 1'b1))
      why = $sformatf("D = 1320 gave code %0d, expected 1", code);
    try_counts(1000, 2321, why);
    if (why == "" && in_range !== 1'b0)
      why = "D = 1321 was accepted";
    report("lowest_code", why);

    // a difference of zero or less is never a code
    why = "";
    try_counts(2048, 2048, why);
    if (why == "" && (rising !== 1'b0 || in_range !== 1'b0))
      why = "D = 0 was accepted";
    try_counts(2068, 2028, why);
    if (why == "" && (rising !== 1'b0 || in_range !== 1'b0))
      why = "swapped counts (D = -40) were accepted";
    try_counts(4000, 100, why);
    if (why == "" && (rising !== 1'b0 || in_range !== 1'b0))
      why = "D = -3900 was accepted";
    report("not_rising", why);

    $display("trim_check cases = %0d", cases);
    $display("trim_check failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "trim_check failed");
    $finish;
  end

endmodule
