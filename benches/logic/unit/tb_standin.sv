// =============================================================================
// tb_standin.sv              Lane stand-in errors against the model's tables
// =============================================================================

`timescale 1ps/1ps

// The set folder, the forced trim step and whether it must give errors are
// plusargs.
// verilator lint_off ZERODLY

module tb_standin;

  import tb_tables::*;

  localparam real SER_PS = 500.0;

  string       sets;
  int          trim_step;
  int          decisions = 0;
  int          expect_errors;
  int          failures = 0;

  logic        clk_ser = 1'b0;
  logic [3:0]  d = '0;
  logic [7:0]  deskew_code = '0;
  logic        deskew_en = 1'b0;
  logic [3:0]  dcd = '0;
  logic [6:0]  tn_a = 7'd64;
  logic [6:0]  tp_a = 7'd64;
  logic [6:0]  tn_b = 7'd64;
  logic [6:0]  tp_b = 7'd64;
  logic        bclk;
  logic [3:0]  q;
  int          lane_failures;

  lane_standin #(.LANE(0)) lane (
    .clk_ser, .d, .deskew_code, .deskew_en, .dcd, .tn_a, .tp_a, .tn_b, .tp_b,
    .cal_en(1'b0), .divider_start(1'b0), .seed(64'h0000_0000_0001_2345), .bclk, .q, .failures(lane_failures)
  );

  function automatic void fail(input string message);
    $display("bench: %s", message);
    failures++;
  endfunction

  // ===========================================================================
  // Errors worked out against the error columns
  // ===========================================================================

  // Every code of every lane at the model's own codes. The stand-in
  // interpolates the log of the error between grid times, which is exact
  // enough for traffic but not in the far tail nor at the cap of one half,
  // so it must agree within 2 % or 0.03 from 1e-3 up and 30 % from 1e-6 up,
  // and be below 1e-9 where the table has 0.
  function automatic int compare_tables();
    int  compared;
    int  misses;
    real mine;
    real written;
    real ratio;
    bit  near;
    compared = 0;
    misses = 0;
    for (int lane = 0; lane < LANES; lane++)
      for (int side = 0; side < 2; side++)
        for (int code = 0; code < CODES; code++) begin
          if (side == 0) begin
            written = error_a[lane][code];
            mine = slicer_error(lane, 0, model_trim_a[lane] + 63, offset_ps[lane][code]);
          end else begin
            written = error_b[lane][code][model_dcd[lane]];
            mine = slicer_error(lane, 1, model_trim_b[lane] + 63,
                                offset_ps[lane][code] + shift_ps[lane][model_dcd[lane]]);
          end
          compared++;
          ratio = written > 0.0 ? mine / written : 0.0;
          near = mine - written <= 0.03 && written - mine <= 0.03;
          if ((written == 0.0 && mine > 1e-9)
              || (written >= 1e-3 && (ratio < 0.98 || ratio > 1.02) && !near)
              || (written >= 1e-6 && (ratio < 0.7 || ratio > 1.3))) begin
            if (misses < 8)
              $display("lane %0d slicer %s code %0d: table %0.4e, stand-in %0.4e", lane, side == 1 ? "B" : "A", code,
                       written, mine);
            misses++;
          end
          if (lane == 0 && side == 0 && code % 16 == 0)
            $display("lane 0 slicer A code %3d: table %0.4e, stand-in %0.4e", code, written, mine);
        end
    $display("error_compared = %0d", compared);
    return misses;
  endfunction

  // ===========================================================================
  // Traffic through the stand-in
  // ===========================================================================

  // PRBS7 on the symbols, d0 first. Every second symbol of a PRBS7 is the
  // same sequence, so each slicer's decisions are checked on their own by
  // the recurrence x[n] = x[n-6] ^ x[n-7].
  logic [6:0] sent = 7'h7F;

  always #(SER_PS / 2) clk_ser = ~clk_ser;

  always @(posedge clk_ser) begin
    logic [3:0] nibble;
    for (int k = 0; k < 4; k++) begin
      nibble[k] = sent[6] ^ sent[5];
      sent = {sent[5:0], nibble[k]};
    end
    d <= nibble;
  end

  logic [6:0] seen_a = '0;
  logic [6:0] seen_b = '0;
  int         count_a = 0;
  int         count_b = 0;
  int         misses_a = 0;
  int         misses_b = 0;
  bit         counting = 0;

  // 1 when a decision breaks the recurrence of its slicer's history
  function automatic bit breaks(input logic [6:0] seen, input int count, input logic value);
    return count >= 7 && value != (seen[5] ^ seen[6]);
  endfunction

  // q holds, oldest first, b_older, a_last, b_last and a
  always @(posedge bclk)
    if (counting) begin
      if (breaks(seen_b, count_b, q[0])) misses_b++;
      seen_b = {seen_b[5:0], q[0]};
      if (breaks(seen_b, count_b + 1, q[2])) misses_b++;
      seen_b = {seen_b[5:0], q[2]};
      count_b += 2;
      if (breaks(seen_a, count_a, q[1])) misses_a++;
      seen_a = {seen_a[5:0], q[1]};
      if (breaks(seen_a, count_a + 1, q[3])) misses_a++;
      seen_a = {seen_a[5:0], q[3]};
      count_a += 2;
    end

  task automatic run_traffic(input string what, output int slicer_a, output int slicer_b);
    counting = 1;
    count_a = 0;
    count_b = 0;
    misses_a = 0;
    misses_b = 0;
    wait (count_a >= decisions);
    counting = 0;
    slicer_a = misses_a;
    slicer_b = misses_b;
    $display("%s: %0d decisions a slicer, recurrence misses A %0d, B %0d", what, count_a, misses_a, misses_b);
  endtask

  function automatic logic [6:0] tn_of(input int code);
    return 7'(64 + code);
  endfunction

  function automatic logic [6:0] tp_of(input int code);
    return 7'(64 - code);
  endfunction

  // ===========================================================================
  // Flow
  // ===========================================================================

  // limit on the whole run, in serial clock cycles
  initial begin
    wait (decisions > 0);
    repeat (8 * decisions + 100000) @(posedge clk_ser);
    $fatal(1, "bench: the stand-in made too few decisions");
  end

  initial begin
    int misses;
    int good_a;
    int good_b;
    int off_a;
    int off_b;
    int forced;

    if (!$value$plusargs("sets=%s", sets)) $fatal(1, "bench: no +sets=FOLDER");
    if (!$value$plusargs("trim_step=%d", trim_step)) trim_step = 20;
    if (!$value$plusargs("decisions=%d", decisions)) decisions = 4000;
    if (!$value$plusargs("expect_errors=%d", expect_errors)) expect_errors = 1;
    if (read_set(sets, 1) != 0) $fatal(1, "bench: table set %s cannot be used", sets);

    misses = compare_tables();
    $display("error_mismatches = %0d", misses);
    failures += misses;

    // codes before the first edge, then the line enabled
    deskew_code = 8'(model_code[0]);
    dcd = 4'(model_dcd[0]);
    tn_a = tn_of(model_trim_a[0]);
    tp_a = tp_of(model_trim_a[0]);
    tn_b = tn_of(model_trim_b[0]);
    tp_b = tp_of(model_trim_b[0]);
    deskew_en = 1'b1;
    #100000;

    run_traffic("model's trims", good_a, good_b);
    forced = model_trim_a[0] + trim_step;
    if (forced > 63) forced = 63;
    if (forced < -63) forced = -63;
    tn_a = tn_of(forced);
    tp_a = tp_of(forced);
    #10000;
    run_traffic($sformatf("trim A forced to %0d", forced), off_a, off_b);

    $display("misses_model_trims = %0d", good_a + good_b);
    $display("misses_forced_trim_a = %0d", off_a);
    $display("misses_forced_trim_b = %0d", off_b);
    if (good_a + good_b != 0) fail("the model's own trims give errors");
    if (off_b != 0) fail("slicer B errs with only slicer A's trim forced");
    if (expect_errors != 0 && off_a == 0) fail("slicer A makes no error with its trim forced");
    if (expect_errors == 0 && off_a != 0) fail("slicer A errs with its trim forced where none is expected");
    failures += lane_failures + tb_tables::problems;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// verilator lint_on ZERODLY
