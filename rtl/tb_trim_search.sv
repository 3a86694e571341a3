// Self-checking testbench for trim_search against a behavioural comparator

`timescale 1ns / 1ps

module tb_trim_search;

  localparam real CLOCK_PERIOD = 5000.0;
  localparam int  MAX_CLOCKS   = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp;
  logic       load = 1'b0;
  logic [6:0] code_in = 7'd0;
  logic [6:0] trim;
  logic       half;
  logic       hyst_en;
  logic       done;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  trim_search dut (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Unknown outputs after reset
  // Icarus 13 takes $isunknown() as true inside a condition, so a reduction
  // XOR is used to catch x and z instead.
  always @(negedge clk) begin
    if (rst_n && ^{trim, half, hyst_en, done} === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %0t ns: trim=%b half=%b hyst_en=%b done=%b",
               $time, trim, half, hyst_en, done);
    end
  end

  function automatic logic [6:0] expected_code(real needed);
    int magnitude;
    logic sign;

    sign = needed > 0.0;
    if (sign) magnitude = int'($ceil(needed)) - 1;
    else      magnitude = int'($floor(-needed));
    if (magnitude > 63) magnitude = 63;
    return {sign, 6'(magnitude)};
  endfunction

  function automatic real correction(logic [6:0] code, logic half_on);
    real value;

    value = real'(code[5:0]) + (half_on ? 0.5 : 0.0);
    return code[6] ? value : -value;
  endfunction

  // Behavioural comparator
  // offset is the correction in LSB that would put the trip on the input.
  // cmp stays high while the applied correction falls short of it.
  real offset = 0.0;

  assign #20 cmp = correction(trim, half) < offset;

  task automatic report(string name, bit ok, string detail);
    if (ok) passed++;
    else    failed++;
    $display("%-4s %-22s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // One search with a start pulse of one clock
  task automatic run_search(real needed);
    int clocks;
    bit ok;
    bit hysteresis_dropped;
    logic [6:0] expected;
    real residual;
    string name;

    offset = needed;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    hysteresis_dropped = !hyst_en && !done && !half;

    clocks = 1;
    while (!done && clocks < MAX_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end

    expected = expected_code(needed);
    residual = correction(trim, half) - needed;
    ok = done && half && hyst_en && hysteresis_dropped && trim === expected
         && clocks >= 8 && clocks <= 9;
    if ((needed <= 63.5) && (needed >= -63.5))
      ok = ok && (residual <= 0.5) && (residual >= -0.5);

    $sformat(name, "offset %+0.2f LSB", needed);
    report(name, ok, $sformatf("code %s%0d expected %s%0d, residual %+0.2f LSB, %0d clocks",
                               trim[6] ? "+" : "-", trim[5:0],
                               expected[6] ? "+" : "-", expected[5:0], residual, clocks));
  endtask

  real offsets[] = '{1.45, -1.45, 0.25, -0.25, 0.75, -0.75, 3.75, -3.75, -17.25, 17.25,
                     31.6, -40.1, 62.75, -63.25, 0.0, 70.0, -70.0};

  initial begin
    logic [6:0] stored;
    int clocks;
    bit ok;

    // Reset values
    #(CLOCK_PERIOD * 1.3);
    report("reset", trim === 7'd0 && half === 1'b0 && hyst_en === 1'b1 && done === 1'b0,
           $sformatf("trim=%b half=%b hyst_en=%b done=%b", trim, half, hyst_en, done));
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // Searches back to back, each after the last one's done
    foreach (offsets[i]) run_search(offsets[i]);

    // A start held high runs one search and then holds
    offset = -5.5;
    @(negedge clk) start = 1'b1;
    @(negedge clk);
    clocks = 1;
    while (!done && clocks < MAX_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    stored = trim;
    repeat (12) @(negedge clk);
    start = 1'b0;
    report("held start", done && trim === expected_code(-5.5) && trim === stored,
           $sformatf("code %s%0d, done=%b", trim[6] ? "+" : "-", trim[5:0], done));

    // Reset, then restore a stored code
    stored = 7'b1010110;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk);
    ok = trim === 7'd0 && !done && hyst_en && !half;
    rst_n = 1'b1;
    @(negedge clk) begin
      load = 1'b1;
      code_in = stored;
    end
    @(negedge clk) load = 1'b0;
    ok = ok && trim === stored && half && hyst_en && done;
    repeat (3) @(negedge clk);
    ok = ok && trim === stored && half && hyst_en && done;
    report("reset and load", ok, $sformatf("code %s%0d, half=%b hyst_en=%b done=%b",
                                           trim[6] ? "+" : "-", trim[5:0], half, hyst_en, done));

    // A search after a load starts afresh
    run_search(-2.3);

    report("no unknown outputs", unknown_outputs == 0, $sformatf("%0d seen", unknown_outputs));

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule
