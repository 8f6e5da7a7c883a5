// =============================================================================
// tb_train.sv                Training engine on sixteen table-driven lanes
// =============================================================================

`timescale 1ps/1ps

// The stand-ins come from the logic testbench, read from the repository root.
`include "benches/logic/tb_tables.sv"
`include "benches/logic/lane_standin.sv"

module tb_train;

  import tb_tables::*;

  localparam real SER_PS     = 500.0;
  localparam real WORD_PS    = 2000.0;
  localparam int  MOVE_STEPS = 3;
  localparam int  CAL_BIT    = 5;
  localparam real UI_SHARE   = 0.15;   // measured UI against the table's slope

  // ===========================================================================
  // Settings
  // ===========================================================================

  string python;
  string tables;
  string only;
  int    limit_words;
  int    coarse_step;
  int    failures = 0;
  int    timeouts = 0;

  // ===========================================================================
  // Clocks and reset
  // ===========================================================================

  logic tx_clk_ser;
  logic rx_clk_rd;
  logic rx_clk_word;
  logic rst_n;

  initial begin
    tx_clk_ser = 1'b0;
    #300;
    forever begin tx_clk_ser = 1'b1; #(SER_PS / 2); tx_clk_ser = 1'b0; #(SER_PS / 2); end
  end

  initial begin
    rx_clk_rd = 1'b0;
    rx_clk_word = 1'b0;
    #1137;
    fork
      forever begin rx_clk_rd = 1'b1;   #(SER_PS / 2);  rx_clk_rd = 1'b0;   #(SER_PS / 2);  end
      forever begin rx_clk_word = 1'b1; #(WORD_PS / 2); rx_clk_word = 1'b0; #(WORD_PS / 2); end
    join
  end

  initial begin
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
  end

  int cycles = 0;

  always @(posedge rx_clk_word) cycles++;

  // ===========================================================================
  // PRBS7 on every lane, four symbols a serial clock, d[0] first
  // ===========================================================================

  logic [15:0][3:0] d;
  logic [15:0][6:0] source;

  initial begin
    d = '0;
    for (int lane = 0; lane < 16; lane++) source[lane] = 7'(7'h11 + 5 * lane);
  end

  always @(posedge tx_clk_ser)
    for (int lane = 0; lane < 16; lane++)
      for (int k = 0; k < 4; k++) begin
        d[lane][k] = source[lane][0] ^ source[lane][1];
        source[lane] = {d[lane][k], source[lane][6:1]};
      end

  // ===========================================================================
  // Engine and lanes
  // ===========================================================================

  logic              start = 1'b0;
  logic              first = 1'b0;
  logic              busy;
  logic              done;
  logic              fail;
  logic [15:0][15:0] train_word;
  logic [15:0][7:0]  deskew_code;
  logic [15:0][3:0]  dcd;
  logic [15:0][6:0]  trim_a;
  logic [15:0][6:0]  trim_b;
  logic [15:0]       deskew_en;
  logic [15:0]       cal_en;
  logic              realign;
  logic [15:0]       cal_fail_a;
  logic [15:0]       cal_fail_b;
  logic [15:0]       deskew_fail;
  logic [15:0]       dcd_fail;
  logic [15:0]       prbs_fail;
  logic [15:0]       moved;
  logic [15:0][7:0]  ui_measured;
  logic [3:0]        lane_now;
  logic [3:0]        step_now;
  logic [15:0]       bclk;
  logic [15:0][3:0]  q;
  int                lane_failures [16];

  lobvane_train dut (
    .clk          (rx_clk_word),
    .rst_n,
    .start,
    .first,
    .busy,
    .done,
    .fail,
    .cal_count    (5'd8),
    .cal_settle   (8'd16),
    .retry        (4'd3),
    .gate_wait    (8'd4),
    .restart_wait (8'd4),
    .lock_wait    (8'd4),
    .count_words  (8'd4),
    .min_width    (8'd8),
    .guard        (8'd8),
    .track_span   (4'd4),
    .coarse_step  (4'(coarse_step)),
    .train_word,
    .deskew_code,
    .dcd,
    .trim_a,
    .trim_b,
    .deskew_en,
    .cal_en,
    .realign,
    .cal_fail_a,
    .cal_fail_b,
    .deskew_fail,
    .dcd_fail,
    .prbs_fail,
    .moved,
    .ui_measured,
    .lane_now,
    .step_now
  );

  // realign pulse and word phase in clk_rd
  logic rst_read_n;
  logic rst_word_n;
  logic hand_over;
  logic realign_level;
  logic realign_seen;
  logic realign_rd;

  lobvane_reset_sync reset_read (.clk(rx_clk_rd),   .rst_n, .rst_sync_n(rst_read_n));
  lobvane_reset_sync reset_word (.clk(rx_clk_word), .rst_n, .rst_sync_n(rst_word_n));

  lobvane_word_phase word_phase (
    .clk_word (rx_clk_word),
    .rst_word_n,
    .clk_fast (rx_clk_rd),
    .rst_fast_n (rst_read_n),
    .strobe   (hand_over)
  );

  lobvane_sync2 realign_sync (.clk(rx_clk_rd), .rst_n(rst_read_n), .d(realign), .q(realign_level));

  always_ff @(posedge rx_clk_rd or negedge rst_read_n)
    if (!rst_read_n) begin
      realign_seen <= 1'b0;
      realign_rd   <= 1'b0;
    end else begin
      realign_seen <= realign_level;
      realign_rd   <= realign_level && !realign_seen;
    end

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    logic [3:0] nibble;
    logic       slip;

    lane_standin #(.LANE(lane)) standin (
      .clk_ser       (tx_clk_ser),
      .d             (d[lane]),
      .deskew_code   (deskew_code[lane]),
      .deskew_en     (deskew_en[lane]),
      .dcd           (dcd[lane]),
      .tn_a          (7'd64 + trim_a[lane]),
      .tp_a          (7'd64 - trim_a[lane]),
      .tn_b          (7'd64 + trim_b[lane]),
      .tp_b          (7'd64 - trim_b[lane]),
      .cal_en        (cal_en[lane]),
      .divider_start (1'(lane % 3 == 1)),
      .seed          (64'd7),
      .bclk          (bclk[lane]),
      .q             (q[lane]),
      .failures      (lane_failures[lane])
    );

    lobvane_elastic elastic (
      .bclk    (bclk[lane]),
      .rst_n,
      .q       (q[lane]),
      .clk_rd  (rx_clk_rd),
      .rst_read_n,
      .realign (realign_rd),
      .nibble,
      .slip
    );

    lobvane_gather gather (
      .clk_rd   (rx_clk_rd),
      .clk_word (rx_clk_word),
      .hand_over,
      .nibble,
      .offset   (4'd0),
      .raw      (train_word[lane])
    );
  end

  // ===========================================================================
  // Checks
  // ===========================================================================

  function automatic void fail_check(input string message);
    $display("bench: %s", message);
    failures++;
  endfunction

  function automatic int trim_value(input logic [6:0] code);
    return int'($signed(code));
  endfunction

  // Codes per UI from the delay table's slope over 33 codes about the code
  function automatic real ui_reference(input int lane, input int code);
    int  low;
    int  high;
    low  = code < 16 ? 0 : code - 16;
    high = code > 239 ? 255 : code + 16;
    return ui_ps * real'(high - low) / (delay_ps[lane][high] - delay_ps[lane][low]);
  endfunction

  // Codes of every lane against the model's: deskew +-1, dcd +-2, trims +-1
  task automatic check_codes(input string what);
    for (int lane = 0; lane < 16; lane++) begin
      int code_error;
      int dcd_error;
      int trim_a_error;
      int trim_b_error;
      code_error   = int'(deskew_code[lane]) - model_code[lane];
      dcd_error    = int'(dcd[lane]) - model_dcd[lane];
      trim_a_error = trim_value(trim_a[lane]) - model_trim_a[lane];
      trim_b_error = trim_value(trim_b[lane]) - model_trim_b[lane];
      $display("%s lane %0d code %0d model %0d dcd %0d model %0d trim_a %0d model %0d trim_b %0d model %0d ui %0d",
               what, lane, deskew_code[lane], model_code[lane], dcd[lane], model_dcd[lane],
               trim_value(trim_a[lane]), model_trim_a[lane], trim_value(trim_b[lane]), model_trim_b[lane],
               ui_measured[lane]);
      if (trim_a_error > 1 || trim_a_error < -1) fail_check($sformatf("%s: lane %0d trim A %0d off", what, lane, trim_a_error));
      if (trim_b_error > 1 || trim_b_error < -1) fail_check($sformatf("%s: lane %0d trim B %0d off", what, lane, trim_b_error));
      if (model_code[lane] < 0) continue;
      if (code_error > 1 || code_error < -1) fail_check($sformatf("%s: lane %0d deskew code %0d off", what, lane, code_error));
      if (dcd_error > 2 || dcd_error < -2) fail_check($sformatf("%s: lane %0d dcd %0d off", what, lane, dcd_error));
      else if (dcd_error == 2 || dcd_error == -2)
        $display("%s lane %0d dcd differs from the model's by %0d", what, lane, dcd_error);
    end
  endtask

  // Only the visited lane is ever gated or calibrated
  int lane_control_errors = 0;

  always @(posedge rx_clk_word)
    if (rst_n && ((~deskew_en & ~(16'd1 << lane_now)) != '0 || (cal_en & ~(16'd1 << lane_now)) != '0)) begin
      if (lane_control_errors < 4)
        $display("bench: deskew_en %h cal_en %h while lane %0d is visited", deskew_en, cal_en, lane_now);
      lane_control_errors++;
    end

  task automatic check_ui(input string what);
    for (int lane = 0; lane < 16; lane++) begin
      real reference;
      real share;
      if (model_code[lane] < 0) continue;
      reference = ui_reference(lane, int'(deskew_code[lane]));
      share = (real'(ui_measured[lane]) - reference) / reference;
      $display("%s lane %0d ui_measured %0d reference %0.1f", what, lane, ui_measured[lane], reference);
      if (share > UI_SHARE || share < -UI_SHARE)
        fail_check($sformatf("%s: lane %0d measured UI %0d codes, the line's is %0.1f", what, lane, ui_measured[lane],
                             reference));
    end
  endtask

  task automatic check_flags(input string what, input logic [15:0] cal_a_expected);
    if (cal_fail_a != cal_a_expected) fail_check($sformatf("%s: cal_fail_a %h, expected %h", what, cal_fail_a, cal_a_expected));
    if (cal_fail_b != '0) fail_check($sformatf("%s: cal_fail_b %h", what, cal_fail_b));
    if (deskew_fail != '0) fail_check($sformatf("%s: deskew_fail %h", what, deskew_fail));
    if (dcd_fail != '0) fail_check($sformatf("%s: dcd_fail %h", what, dcd_fail));
    if (prbs_fail != '0) fail_check($sformatf("%s: prbs_fail %h", what, prbs_fail));
    if (fail) fail_check($sformatf("%s: the engine reports a failure", what));
  endtask

  // One training, start to done, within limit_words word cycles. Returns
  // its length in word cycles, or -1.
  task automatic train(input string what, input bit bring_up, output int length);
    int begun;
    @(negedge rx_clk_word);
    first = bring_up;
    start = 1'b1;
    @(negedge rx_clk_word);
    start = 1'b0;
    begun = cycles;
    length = -1;
    forever begin
      @(posedge rx_clk_word);
      #1;
      if (done) begin
        length = cycles - begun;
        $display("%s_words = %0d", what, length);
        return;
      end
      if (cycles - begun > limit_words) begin
        fail_check($sformatf("%s: no done after %0d word cycles, lane %0d step %0d", what, limit_words, lane_now,
                             step_now));
        timeouts++;
        return;
      end
    end
  endtask

  task automatic load(input string folder, input bit every_bit);
    if (read_set(folder, every_bit) != 0) $fatal(1, "bench: table set %s cannot be used", folder);
  endtask

  // Table sets of one characterisation, exported once per run
  task automatic export_tables(input string name, input string corner, input string options);
    string command;
    command = $sformatf("PYTHONPATH=. %s -m model tables --characterisation tests/cases/logic/%s.json --dir %s/%s %s > %s/%s.log 2>&1",
                        python, corner, tables, name, options, tables, name);
    if ($system(command) != 0) $fatal(1, "bench: table export failed: %s", command);
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  // A retrain on each set of a growing or falling skew of bit 14. The model
  // moves by one UI where its code jumps by more than half a UI of delay.
  task automatic move_sets(input string what, input string folder);
    int length;
    int previous;
    int model_moves;
    int logic_moves;
    real jump;
    model_moves = 0;
    logic_moves = 0;
    for (int index = 0; index < MOVE_STEPS; index++) begin
      string name;
      name = $sformatf("%s_%0d", what, index);
      previous = model_code[14];
      load($sformatf("%s/move_%03d", folder, index), 0);
      train(name, 0, length);
      if (length < 0) return;
      check_codes(name);
      check_flags(name, '0);
      jump = delay_ps[14][model_code[14]] - delay_ps[14][previous];
      if (jump > ui_ps / 2 || jump < -ui_ps / 2) model_moves++;
      if (moved != '0 && moved != 16'h4000) fail_check($sformatf("%s: lanes %h moved", name, moved));
      if (moved[14]) logic_moves++;
      if (moved[14] != (jump > ui_ps / 2 || jump < -ui_ps / 2))
        fail_check($sformatf("%s: lane 14 moved %0d, the model's code jumps %0.1f ps", name, moved[14], jump));
    end
    $display("%s_moves = %0d", what, logic_moves);
    $display("%s_model_moves = %0d", what, model_moves);
  endtask

  task automatic corner_cases(input string corner);
    int length;
    load({tables, "/", corner, "/nominal"}, 1);
    $display("corner %s at %0.1f C", corner, set_temp_c);
    train({corner, "_bring_up"}, 1, length);
    if (length < 0) return;
    check_codes({corner, "_bring_up"});
    check_ui({corner, "_bring_up"});
    check_flags({corner, "_bring_up"}, '0);

    train({corner, "_retrain"}, 0, length);
    if (length < 0) return;
    check_codes({corner, "_retrain"});
    check_flags({corner, "_retrain"}, '0);
    if (moved != '0) fail_check($sformatf("%s: a retrain on the same tables moved lanes %h", corner, moved));

    move_sets({corner, "_growing"}, {tables, "/", corner});

    load({tables, "/", corner, "_falling/nominal"}, 1);
    train({corner, "_falling_bring_up"}, 1, length);
    if (length < 0) return;
    check_codes({corner, "_falling_bring_up"});
    move_sets({corner, "_falling"}, {tables, "/", corner, "_falling"});
  endtask

  // A slicer beyond the trim range is flagged and left at its failing end
  task automatic calibration();
    int length;
    logic [15:0] expected;
    load({tables, "/cal/nominal"}, 1);
    train("cal_bring_up", 1, length);
    if (length < 0) return;
    expected = '0;
    for (int lane = 0; lane < 16; lane++)
      if (model_trim_a[lane] == -63 || model_trim_a[lane] == 63) expected[lane] = 1'b1;
    $display("cal_fail_a = %h", cal_fail_a);
    if (expected != 16'(1 << CAL_BIT)) fail_check($sformatf("the cal tables flag slicers %h", expected));
    if (cal_fail_a != expected) fail_check($sformatf("cal: cal_fail_a %h, expected %h", cal_fail_a, expected));
    if (cal_fail_b != '0) fail_check($sformatf("cal: cal_fail_b %h", cal_fail_b));
    check_codes("cal");
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    if (!$value$plusargs("python=%s", python)) python = ".venv/bin/python";
    if (!$value$plusargs("tables=%s", tables)) tables = "build/logic_unit/tb_train_tables";
    if (!$value$plusargs("limit=%d", limit_words)) limit_words = 100000;
    if (!$value$plusargs("only=%s", only)) only = "";
    if (!$value$plusargs("coarse_step=%d", coarse_step)) coarse_step = 8;
    $display("coarse_step = %0d", coarse_step);
    if ($system($sformatf("mkdir -p %s", tables)) != 0) $fatal(1, "bench: cannot make %s", tables);
    foreach (lane_failures[lane]) lane_failures[lane] = 0;

    if (!$test$plusargs("keep_tables")) begin
      for (int k = 0; k < 3; k++) begin
        string corner;
        corner = k == 0 ? "tt" : k == 1 ? "slow_hot" : "fast_cold";
        export_tables(corner, corner, "--move-bit 14 --move-ps 40 --move-steps 3");
        export_tables({corner, "_falling"}, corner, "--move-bit 14 --move-ps -40 --move-steps 3");
      end
      export_tables("cal", "tt", "--offset-mv 5:a:160");
    end

    @(posedge rst_n);
    repeat (8) @(posedge rx_clk_word);

    if (only == "" || only == "tt")        corner_cases("tt");
    if (only == "" || only == "slow_hot")  corner_cases("slow_hot");
    if (only == "" || only == "fast_cold") corner_cases("fast_cold");
    if (only == "" || only == "cal")       calibration();

    for (int lane = 0; lane < 16; lane++) failures += lane_failures[lane];
    failures += lane_control_errors;
    failures += tb_tables::problems;
    $display("sim_time_us = %0.3f", $realtime / 1e6);
    $display("timeouts = %0d", timeouts);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS tb_train");
    else               $display("FAIL tb_train: %0d failures", failures);
    $finish;
  end

endmodule
