// =============================================================================
// tb_trim_cal.sv             Trim search against slicers of known threshold
// =============================================================================

`timescale 1ns / 1ps

module tb_trim_cal;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        sample = 1'b0;
  logic        decide = 1'b0;
  logic [15:0] raw;
  logic [4:0]  cal_count = 5'd8;   // 64 decisions
  logic [3:0]  retry = 4'd3;
  logic [6:0]  code_a;
  logic [6:0]  code_b;
  logic        done_a;
  logic        done_b;
  logic        fail_a;
  logic        fail_b;

  always #1 clk = ~clk;

  lobvane_trim_cal #(.SLICER_B(1'b0)) dut_a (
    .clk, .rst_n, .start, .raw, .sample, .decide, .cal_count, .retry,
    .code(code_a), .done(done_a), .cal_fail(fail_a)
  );

  lobvane_trim_cal #(.SLICER_B(1'b1)) dut_b (
    .clk, .rst_n, .start, .raw, .sample, .decide, .cal_count, .retry,
    .code(code_b), .done(done_b), .cal_fail(fail_b)
  );

  // ---------------------------------------------------------------------------
  // Slicer model
  // ---------------------------------------------------------------------------

  // Ones in 64 decisions fall by 4 a code: 32 - 4 (c - threshold) - bias.
  // A raised threshold gives fewer ones, as a positive trim code does.
  int threshold_a;
  int threshold_b;
  int bias_a;
  int bias_b;
  int word_index;
  int glitch_low_b;   // trials at -63 that answer no ones before the slicer behaves

  function automatic int ones_of(input logic [6:0] code, input int threshold, input int bias);
    int value;
    value = 32 - 4 * (int'($signed(code)) - threshold) - bias;
    if (value < 0)  value = 0;
    if (value > 64) value = 64;
    return value;
  endfunction

  function automatic logic [7:0] word_of(input int ones, input int index);
    int count;
    logic [7:0] bits;
    count = (ones * (index + 1)) / 8 - (ones * index) / 8;
    bits  = '0;
    for (int k = 0; k < 8; k++) bits[k] = k < count;
    return bits;
  endfunction

  logic [7:0] bits_a;
  logic [7:0] bits_b;
  int         ones_b;

  always_comb begin
    ones_b = ones_of(code_b, threshold_b, bias_b);
    if (glitch_low_b > 0 && code_b == 7'h41) ones_b = 0;
    bits_a = word_of(ones_of(code_a, threshold_a, bias_a), word_index);
    bits_b = word_of(ones_b, word_index);
    for (int k = 0; k < 8; k++) begin
      raw[2 * k + 1] = bits_a[k];
      raw[2 * k]     = bits_b[k];
    end
  end

  // ---------------------------------------------------------------------------
  // Trial driver, as the sequencer runs it
  // ---------------------------------------------------------------------------

  int errors = 0;
  int trials;

  task automatic run_search(output int trial_count);
    trial_count = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!(done_a && done_b) && trial_count < 64) begin
      repeat (4) @(negedge clk);
      for (int k = 0; k < 8; k++) begin
        word_index = k;
        sample     = 1'b1;
        @(negedge clk);
      end
      sample = 1'b0;
      decide = 1'b1;
      @(negedge clk) decide = 1'b0;
      if (code_b == 7'h41 && glitch_low_b > 0) glitch_low_b = glitch_low_b - 1;
      trial_count = trial_count + 1;
    end
  endtask

  task automatic expect_code(input string name, input logic [6:0] code, input int want,
                             input logic fail, input logic want_fail);
    if (int'($signed(code)) != want || fail !== want_fail) begin
      $display("FAIL %s: code %0d cal_fail %b, expected %0d cal_fail %b", name, $signed(code), fail, want, want_fail);
      errors = errors + 1;
    end else begin
      $display("ok   %s: code %0d cal_fail %b", name, $signed(code), fail);
    end
  endtask

  task automatic expect_trials(input string name, input int got, input int want);
    if (got != want) begin
      $display("FAIL %s: %0d trials, expected %0d", name, got, want);
      errors = errors + 1;
    end else begin
      $display("ok   %s: %0d trials", name, got);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    word_index   = 0;
    glitch_low_b = 0;
    threshold_a  = 0;
    threshold_b  = 0;
    bias_a       = 0;
    bias_b       = 0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // after reset
    expect_code("reset A", code_a, 0, fail_a, 1'b0);
    expect_code("reset B", code_b, 0, fail_b, 1'b0);

    // A: 35 ones at +19, 31 at +20, so +20; B: 33 at -38, 29 at -37, so -38
    threshold_a = 20;  bias_a = 1;
    threshold_b = -37; bias_b = 3;
    run_search(trials);
    expect_code("positive threshold, A", code_a, 20, fail_a, 1'b0);
    expect_code("negative threshold, B", code_b, -38, fail_b, 1'b0);
    expect_trials("bisection", trials, 9);

    // the slicers swapped, so a slicer read at the wrong positions shows
    threshold_a = -37; bias_a = 3;
    threshold_b = 20;  bias_b = 1;
    run_search(trials);
    expect_code("negative threshold, A", code_a, -38, fail_a, 1'b0);
    expect_code("positive threshold, B", code_b, 20, fail_b, 1'b0);

    // A: exactly half at -5; B: 34 at +44 and 30 at +45, a tie that takes +45
    threshold_a = -5; bias_a = 0;
    threshold_b = 45; bias_b = 2;
    run_search(trials);
    expect_code("half at the code, A", code_a, -5, fail_a, 1'b0);
    expect_code("tie, B", code_b, 45, fail_b, 1'b0);

    // ends of the range: +62 and -63 still trim
    threshold_a = 62;  bias_a = 1;
    threshold_b = -62; bias_b = 3;
    run_search(trials);
    expect_code("near the top, A", code_a, 62, fail_a, 1'b0);
    expect_code("at the bottom, B", code_b, -63, fail_b, 1'b0);

    // exactly half at the ends: +63 still passes its check, -63 fails its own
    threshold_a = 63;  bias_a = 0;
    threshold_b = -63; bias_b = 0;
    run_search(trials);
    expect_code("half at +63, A", code_a, 63, fail_a, 1'b0);
    expect_code("half at -63, B", code_b, -63, fail_b, 1'b1);

    // beyond the range: A above +63, B below -63
    threshold_a = 70;  bias_a = 0;
    threshold_b = -70; bias_b = 0;
    run_search(trials);
    expect_code("beyond +63, A", code_a, 63, fail_a, 1'b1);
    expect_code("beyond -63, B", code_b, -63, fail_b, 1'b1);
    expect_trials("failing ends, four attempts of A", trials, 8);

    // B's low end answers wrongly twice, then the retry succeeds
    threshold_a = 3;  bias_a = 1;
    threshold_b = -9; bias_b = 1;
    glitch_low_b = 2;
    run_search(trials);
    expect_code("after retries, A", code_a, 3, fail_a, 1'b0);
    expect_code("after retries, B", code_b, -9, fail_b, 1'b0);
    expect_trials("two retries of B", trials, 11);

    // no retry allowed
    retry = 4'd0;
    threshold_a = 10;  bias_a = 1;
    threshold_b = -80; bias_b = 0;
    run_search(trials);
    expect_code("no retry, A", code_a, 10, fail_a, 1'b0);
    expect_code("no retry, B", code_b, -63, fail_b, 1'b1);

    if (errors == 0) $display("PASS tb_trim_cal");
    else             $display("FAIL tb_trim_cal: %0d errors", errors);
    $finish;
  end

endmodule
