// =============================================================================
// tb_deskew_loop.sv          Window choice, dcd and moves of one lane
// =============================================================================

`timescale 1ns / 1ps

module tb_deskew_loop;

  import lobvane_regs_pkg::*;

  logic          clk = 1'b0;
  logic          rst_n = 1'b0;
  logic          command_valid = 1'b0;
  loop_command_t command = LOOP_CLEAR;
  logic [7:0]    step = '0;
  logic          load = 1'b0;
  logic          evaluate = 1'b0;
  logic          finish = 1'b0;
  logic [7:0]    errors_a = '0;
  logic [7:0]    errors_b = '0;
  logic [6:0]    span = 7'd48;
  logic [7:0]    min_width = 8'd8;
  logic [7:0]    ui_codes = 8'd50;
  logic [7:0]    code;
  logic [3:0]    dcd;
  logic          found;
  logic          need_full;
  logic          dcd_fail;
  logic          busy;
  logic          move_later;
  logic          move_earlier;
  logic [7:0]    ui_measured;

  always #1 clk = ~clk;

  lobvane_deskew_loop dut (
    .clk, .rst_n, .command_valid, .command, .step, .load, .evaluate, .finish,
    .errors_a, .errors_b, .span, .min_width, .ui_codes,
    .code, .dcd, .found, .need_full, .dcd_fail, .busy, .move_later, .move_earlier, .ui_measured
  );

  // ---------------------------------------------------------------------------
  // Pass patterns
  // ---------------------------------------------------------------------------

  int scenario;

  function automatic bit inside_run(input int value, input int first, input int last);
    return value >= first && value <= last;
  endfunction

  // slicer A, every dcd
  function automatic bit pass_a(input int value);
    case (scenario)
      1: return inside_run(value, 0, 12)    || inside_run(value, 40, 70)   || inside_run(value, 85, 115) ||
                inside_run(value, 124, 130) || inside_run(value, 141, 171) || inside_run(value, 196, 226) ||
                inside_run(value, 240, 255);
      2: return inside_run(value, 43, 73)   || inside_run(value, 88, 118)  || inside_run(value, 127, 132) ||
                inside_run(value, 144, 174);
      3: return inside_run(value, 5, 35)    || inside_run(value, 60, 90)   || inside_run(value, 100, 104) ||
                inside_run(value, 112, 142) || inside_run(value, 170, 200);
      4: return inside_run(value, 0, 10)    || inside_run(value, 175, 205) || inside_run(value, 250, 255);
      5: return inside_run(value, 70, 100)  || inside_run(value, 250, 255);
      6: return inside_run(value, 1, 20)    || inside_run(value, 70, 100);
      7: return inside_run(value, 100, 140);
      8: return inside_run(value, 0, 30)    || inside_run(value, 100, 105) || inside_run(value, 240, 255);
      9: return inside_run(value, 20, 50);
      default: return 1'b0;
    endcase
  endfunction

  // slicer B at dcd 0 and 15; other dcd codes fail
  function automatic bit pass_b(input int value, input int trim);
    case (scenario)
      1: if (trim == 0)
           return inside_run(value, 45, 58) || inside_run(value, 80, 110) || inside_run(value, 135, 160);
         else if (trim == 15)
           return inside_run(value, 60, 66) || inside_run(value, 97, 126) || inside_run(value, 140, 170);
         else
           return 1'b0;
      7: return trim == 15 && inside_run(value, 110, 130);
      default: return 1'b0;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Drivers, as the sequencer runs them
  // ---------------------------------------------------------------------------

  int errors = 0;
  int low_seen;
  int high_seen;
  int dcd_seen;
  int later_count;
  int earlier_count;
  int later_total = 0;
  int earlier_total = 0;

  always @(posedge clk) begin
    if (move_later)   later_total   <= later_total + 1;
    if (move_earlier) earlier_total <= earlier_total + 1;
  end

  task automatic send(input loop_command_t which);
    @(negedge clk);
    command       = which;
    command_valid = 1'b1;
    @(negedge clk) command_valid = 1'b0;
  endtask

  task automatic sweep(input loop_command_t which, input int steps);
    send(which);
    low_seen  = 255;
    high_seen = 0;
    dcd_seen  = -1;
    for (int k = 0; k < steps; k++) begin
      step = 8'(k);
      load = 1'b1;
      @(negedge clk) load = 1'b0;
      if (int'(code) < low_seen)  low_seen  = int'(code);
      if (int'(code) > high_seen) high_seen = int'(code);
      if (k == 0) dcd_seen = int'(dcd);
      else if (int'(dcd) != dcd_seen) dcd_seen = -2;
      errors_a = pass_a(int'(code)) ? 8'd0 : 8'd1;
      errors_b = pass_b(int'(code), int'(dcd)) ? 8'd0 : 8'd3;
      repeat (2) @(negedge clk);
      evaluate = 1'b1;
      @(negedge clk) evaluate = 1'b0;
    end
    finish = 1'b1;
    @(negedge clk) finish = 1'b0;
  endtask

  task automatic compute(input loop_command_t which);
    later_count   = later_total;
    earlier_count = earlier_total;
    send(which);
    for (int k = 0; k < 300 && busy; k++) @(negedge clk);
    @(negedge clk);
    later_count   = later_total - later_count;
    earlier_count = earlier_total - earlier_count;
    if (busy) begin
      $display("FAIL %s stays busy", which.name());
      errors = errors + 1;
    end
  endtask

  task automatic apply_final;
    step = 8'd0;
    load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  task automatic check(input string name, input int got, input int want);
    if (got != want) begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      errors = errors + 1;
    end else begin
      $display("ok   %s: %0d", name, got);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    scenario = 0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check("reset code", int'(code), 128);
    check("reset dcd", int'(dcd), 8);

    // First training: ends, a sliver at 127 and windows at 55, 100, 156, 211
    scenario = 1;
    send(LOOP_CLEAR);
    sweep(LOOP_FULL, 256);
    check("full sweep range low", low_seen, 0);
    check("full sweep range high", high_seen, 255);
    check("full sweep dcd", dcd_seen, 0);
    check("found", int'(found), 1);
    check("UI between the chosen and the next window", int'(ui_measured), 56);

    sweep(LOOP_B0, 97);
    check("B at dcd 0 range low", low_seen, 52);
    check("B at dcd 0 range high", high_seen, 148);
    check("B at dcd 0 dcd", dcd_seen, 0);
    sweep(LOOP_B15, 97);
    check("B at dcd 15 dcd", dcd_seen, 15);
    compute(LOOP_DCD);
    apply_final;
    check("first training code", int'(code), 100);
    check("first training dcd, B centres 95 and 112", int'(dcd), 4);
    check("dcd flag", int'(dcd_fail), 0);

    // Retrain inside the present window
    scenario = 2;
    sweep(LOOP_LOCAL_A, 97);
    check("local range low", low_seen, 52);
    check("local range high", high_seen, 148);
    check("local dcd held", dcd_seen, 4);
    check("local need_full", int'(need_full), 0);
    compute(LOOP_MOVE);
    apply_final;
    check("local code", int'(code), 103);
    check("local moves", later_count + earlier_count, 0);

    // A sliver holds the present code, so the full sweep decides
    scenario = 3;
    sweep(LOOP_LOCAL_A, 97);
    check("sliver need_full", int'(need_full), 1);
    sweep(LOOP_FULL_PRESENT, 256);
    check("present full need_full", int'(need_full), 0);
    check("present full UI", int'(ui_measured), 58);
    compute(LOOP_MOVE);
    apply_final;
    check("nearest to the present code", int'(code), 127);
    check("no move within half a UI", later_count + earlier_count, 0);

    // One window only: the last measured UI decides one later move
    scenario = 4;
    sweep(LOOP_LOCAL_A, 97);
    check("open run need_full", int'(need_full), 1);
    sweep(LOOP_FULL_PRESENT, 256);
    check("single window keeps the UI", int'(ui_measured), 58);
    compute(LOOP_MOVE);
    apply_final;
    check("single window code", int'(code), 190);
    check("later moves", later_count, 1);
    check("earlier moves", earlier_count, 0);

    // Nothing in the local span, then two earlier moves
    scenario = 5;
    sweep(LOOP_LOCAL_A, 97);
    check("empty span need_full", int'(need_full), 1);
    sweep(LOOP_FULL_PRESENT, 256);
    compute(LOOP_MOVE);
    apply_final;
    check("far window code", int'(code), 85);
    check("later moves", later_count, 0);
    check("earlier moves", earlier_count, 2);

    // Span clamped at code 1
    scenario = 6;
    span = 7'd100;
    sweep(LOOP_LOCAL_A, 201);
    check("clamped range low", low_seen, 1);
    check("clamped range high", high_seen, 185);
    check("clamped need_full", int'(need_full), 0);
    apply_final;
    check("clamped code", int'(code), 85);
    span = 7'd48;

    // No valid window, then a retry with one, and B found at dcd 15 only
    scenario = 8;
    send(LOOP_CLEAR);
    sweep(LOOP_FULL, 256);
    check("no window found", int'(found), 0);
    scenario = 7;
    sweep(LOOP_FULL, 256);
    check("retry found", int'(found), 1);
    sweep(LOOP_B0, 97);
    sweep(LOOP_B15, 97);
    compute(LOOP_DCD);
    apply_final;
    check("retry code", int'(code), 120);
    check("dcd without B windows", int'(dcd), 8);
    check("dcd flag", int'(dcd_fail), 1);

    // Never a UI measured since the clear, so the UI register decides
    scenario = 9;
    ui_codes = 8'd100;
    sweep(LOOP_LOCAL_A, 97);
    check("far window need_full", int'(need_full), 1);
    sweep(LOOP_FULL_PRESENT, 256);
    check("no UI measured", int'(ui_measured), 0);
    compute(LOOP_MOVE);
    apply_final;
    check("far window code", int'(code), 35);
    check("later moves with the UI register", later_count, 0);
    check("earlier moves with the UI register", earlier_count, 1);

    if (errors == 0) $display("PASS tb_deskew_loop");
    else             $display("FAIL tb_deskew_loop: %0d errors", errors);
    $finish;
  end

endmodule
