// =============================================================================
// tb_lobvane.sv              Both dies and sixteen table-driven lanes
// =============================================================================

`timescale 1ps/1ps

// Clock phases and sideband delays are plusargs.
// verilator lint_off ZERODLY

module tb_lobvane;

  import tb_tables::*;
  import lobvane_regs_pkg::*;

  localparam real SER_PS  = 500.0;
  localparam real WORD_PS = 2000.0;

  // status register fields
  localparam int STATUS_READY  = 5;
  localparam int STATUS_FAILED = 7;

  // ===========================================================================
  // Settings
  // ===========================================================================

  string       case_name;
  string       sets;
  string       trace_path;
  int          seed;
  int          words;
  int          limit_words;
  int          retrain_words;
  int          steps;
  int          mix;
  real         tx_phase_ps;
  real         rx_phase_ps;
  real         req_delay_ps;
  real         ack_delay_ps;
  real         tx_release_ps;
  real         rx_release_ps;

  int          failures = 0;
  int          timeouts = 0;
  int          trace    = 0;

  // ===========================================================================
  // Clocks, resets and sideband
  // ===========================================================================

  logic tx_clk_ser;
  logic tx_clk_word;
  logic rx_clk_rd;
  logic rx_clk_word;
  logic tx_rst_n;
  logic rx_rst_n;

  initial begin
    tx_clk_ser = 1'b0;
    tx_clk_word = 1'b0;
    #(tx_phase_ps);
    fork
      forever begin tx_clk_ser = 1'b1;  #(SER_PS / 2);  tx_clk_ser = 1'b0;  #(SER_PS / 2);  end
      forever begin tx_clk_word = 1'b1; #(WORD_PS / 2); tx_clk_word = 1'b0; #(WORD_PS / 2); end
    join
  end

  initial begin
    rx_clk_rd = 1'b0;
    rx_clk_word = 1'b0;
    #(rx_phase_ps);
    fork
      forever begin rx_clk_rd = 1'b1;   #(SER_PS / 2);  rx_clk_rd = 1'b0;   #(SER_PS / 2);  end
      forever begin rx_clk_word = 1'b1; #(WORD_PS / 2); rx_clk_word = 1'b0; #(WORD_PS / 2); end
    join
  end

  // high, low after time 0, then released, each die on its own
  initial begin
    tx_rst_n = 1'b1;
    #1;
    tx_rst_n = 1'b0;
    #(tx_release_ps - 1.0);
    tx_rst_n = 1'b1;
  end

  initial begin
    rx_rst_n = 1'b1;
    #1;
    rx_rst_n = 1'b0;
    #(rx_release_ps - 1.0);
    rx_rst_n = 1'b1;
  end

  logic rx_train_req;
  logic tx_train_req;
  logic tx_train_ack;
  logic rx_train_ack;

  initial begin
    tx_train_req = 1'b0;
    rx_train_ack = 1'b0;
  end

  always @(rx_train_req) begin
    #(req_delay_ps);
    tx_train_req = rx_train_req;
  end

  always @(tx_train_ack) begin
    #(ack_delay_ps);
    rx_train_ack = tx_train_ack;
  end

  // ===========================================================================
  // Dies and lanes
  // ===========================================================================

  logic [15:0][15:0] tx_data;
  logic              tx_accept;
  logic [15:0][3:0]  d;
  logic [15:0]       bclk;
  logic [15:0][3:0]  q;
  logic [15:0][7:0]  deskew_code;
  logic [15:0]       deskew_en;
  logic [15:0][3:0]  dcd;
  logic [15:0][6:0]  tn_a;
  logic [15:0][6:0]  tp_a;
  logic [15:0][6:0]  tn_b;
  logic [15:0][6:0]  tp_b;
  logic [15:0]       cal_en;
  logic [15:0][15:0] rx_data;
  logic              rx_valid;
  logic              ready;
  logic              reg_we;
  logic [7:0]        reg_addr;
  logic [31:0]       reg_wdata;
  logic [31:0]       reg_rdata;
  logic [15:0]       divider_start;
  int                lane_failures [16];

  lobvane_tx tx (
    .clk_ser   (tx_clk_ser),
    .clk_word  (tx_clk_word),
    .rst_n     (tx_rst_n),
    .tx_data,
    .tx_accept,
    .train_req (tx_train_req),
    .train_ack (tx_train_ack),
    .d
  );

  lobvane_rx rx (
    .clk_rd    (rx_clk_rd),
    .clk_word  (rx_clk_word),
    .rst_n     (rx_rst_n),
    .bclk,
    .q,
    .deskew_code,
    .deskew_en,
    .dcd,
    .tn_a,
    .tp_a,
    .tn_b,
    .tp_b,
    .cal_en,
    .train_req (rx_train_req),
    .train_ack (rx_train_ack),
    .rx_data,
    .rx_valid,
    .ready,
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata
  );

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    lane_standin #(.LANE(lane)) standin (
      .clk_ser       (tx_clk_ser),
      .d             (d[lane]),
      .deskew_code   (deskew_code[lane]),
      .deskew_en     (deskew_en[lane]),
      .dcd           (dcd[lane]),
      .tn_a          (tn_a[lane]),
      .tp_a          (tp_a[lane]),
      .tn_b          (tn_b[lane]),
      .tp_b          (tp_b[lane]),
      .cal_en        (cal_en[lane]),
      .divider_start (divider_start[lane]),
      .seed          (64'(seed)),
      .bclk          (bclk[lane]),
      .q             (q[lane]),
      .failures      (lane_failures[lane])
    );
  end

  // ===========================================================================
  // User words
  // ===========================================================================

  // Lane 0 carries the word count, other even lanes offset counts and odd
  // lanes a walking one, so every lane's word tells the count.
  function automatic logic [15:0] user_word(input int lane, input int index);
    if (lane % 2 == 1) return 16'h0001 << ((index + lane) % 16);
    return 16'(index + lane * 16'h0F1D);
  endfunction

  int tx_index     = 0;
  int resume_index = -1;
  bit accepting    = 0;

  always_comb
    for (int lane = 0; lane < 16; lane++) tx_data[lane] = user_word(lane, tx_index);

  always @(posedge tx_clk_word) begin
    if (tx_accept && !accepting) resume_index = tx_index;
    accepting = tx_accept;
    if (tx_accept) tx_index <= tx_index + 1;
  end

  // ===========================================================================
  // Received words
  // ===========================================================================

  int  rx_index      = 0;
  int  words_checked = 0;
  int  word_errors   = 0;
  int  stretches     = 0;
  bit  receiving     = 0;

  always @(posedge rx_clk_word) begin
    if (rx_valid) begin
      if (!receiving) begin
        rx_index = resume_index;
        stretches++;
      end else begin
        rx_index++;
      end
      for (int lane = 0; lane < 16; lane++)
        if (rx_data[lane] !== user_word(lane, rx_index)) begin
          word_errors++;
          if (word_errors <= 8)
            $display("bench: lane %0d word %0d is %h, expected %h", lane, rx_index, rx_data[lane],
                     user_word(lane, rx_index));
        end
      words_checked++;
    end
    receiving = rx_valid;
  end

  // ===========================================================================
  // Register port
  // ===========================================================================

  initial begin
    reg_we = 1'b0;
    reg_addr = REG_STATUS;
    reg_wdata = '0;
  end

  // Each write is read back, since a write lost in reset would pass unseen.
  // The control register's command bits read back as 0.
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge rx_clk_word);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge rx_clk_word);
    reg_we = 1'b0;
    #1;
    if (address != REG_CONTROL && reg_rdata != value)
      fail($sformatf("register %h reads %h after writing %h", address, reg_rdata, value));
    reg_addr = REG_STATUS;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge rx_clk_word);
    reg_addr = address;
    #1;
    value = reg_rdata;
    reg_addr = REG_STATUS;
  endtask

  // ===========================================================================
  // Training trace
  // ===========================================================================

  logic [4:0]       state_seen;
  logic [15:0][7:0] code_seen;
  logic [15:0][3:0] dcd_seen;

  initial begin
    state_seen = '1;
    code_seen = '0;
    dcd_seen = '0;
  end

  always @(posedge rx_clk_word)
    if (trace != 0 && rx_rst_n) begin
      logic [4:0] state;
      state = reg_addr == REG_STATUS ? reg_rdata[4:0] : state_seen;
      for (int lane = 0; lane < 16; lane++)
        if (state != state_seen || deskew_code[lane] != code_seen[lane] || dcd[lane] != dcd_seen[lane])
          $fwrite(trace, "%0.3f %0d %0d %0d %0d\n", $realtime / 1000.0, lane, deskew_code[lane], dcd[lane], state);
      state_seen = state;
      code_seen = deskew_code;
      dcd_seen = dcd;
    end

  // ===========================================================================
  // Checks
  // ===========================================================================

  int rx_cycles = 0;


  always @(posedge rx_clk_word) rx_cycles++;

  function automatic void fail(input string message);
    $display("bench: %s", message);
    failures++;
  endfunction

  // A wait that runs out of word cycles is a hang of the logic or the bench
  function automatic void time_out(input string message);
    fail(message);
    timeouts++;
  endfunction

  function automatic int trim_code(input logic [6:0] tn);
    return int'(tn) - 64;
  endfunction

  // Registers that tell why a training failed, into the log
  task automatic dump_status();
    logic [31:0] value;
    logic [7:0]  address;
    for (int k = 0; k < 6; k++) begin
      case (k)
        0:       address = REG_STATUS;
        1:       address = REG_CAL_FAIL;
        2:       address = REG_LANE_FAIL;
        3:       address = REG_LANE_FLAGS;
        4:       address = REG_MOVES;
        default: address = REG_RETRAINS;
      endcase
      read_register(address, value);
      $display("register %h = %h", address, value);
    end
    for (int lane = 0; lane < 16; lane++) begin
      read_register(REG_LANE_COUNTS + 8'(lane), value);
      $display("lane %0d counts %h codes %0d %0d", lane, value, deskew_code[lane], dcd[lane]);
    end
  endtask

  // Waits for ready with words flowing, or the failed state, within a count
  // of word cycles. Returns 1 when ready.
  task automatic wait_ready(input string what, output bit ok);
    int start;
    start = rx_cycles;
    ok = 0;
    forever begin
      @(posedge rx_clk_word);
      if (ready && rx_valid) begin
        ok = 1;
        $display("%s_ready_words = %0d", what, rx_cycles - start);
        return;
      end
      if (reg_addr == REG_STATUS && reg_rdata[STATUS_FAILED]) begin
        fail($sformatf("%s: the sequencer failed, status %h", what, reg_rdata));
        dump_status();
        return;
      end
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("%s: not ready after %0d word cycles, status %h", what, limit_words, reg_rdata));
        return;
      end
    end
  endtask

  // Waits for the next retrain to start and end
  task automatic wait_retrain(input string what, output bit ok);
    int start;
    start = rx_cycles;
    ok = 0;
    while (rx_valid) begin
      @(posedge rx_clk_word);
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("%s: no retrain after %0d word cycles", what, limit_words));
        return;
      end
    end
    wait_ready(what, ok);
  endtask

  task automatic wait_words(input string what, input int count);
    int start;
    int cycles;
    start = words_checked;
    cycles = rx_cycles;
    while (words_checked - start < count) begin
      @(posedge rx_clk_word);
      if (rx_cycles - cycles > limit_words) begin
        time_out($sformatf("%s: %0d of %0d words after %0d word cycles", what, words_checked - start, count,
                           limit_words));
        return;
      end
      if (!rx_valid && words_checked > start) begin
        fail($sformatf("%s: words stopped after %0d of %0d", what, words_checked - start, count));
        return;
      end
      if (!rx_valid && !ready) begin
        fail($sformatf("%s: not ready while words were expected", what));
        return;
      end
    end
  endtask

  // Codes against the model's, one step of the deskew line or trim. The
  // logic interpolates dcd between two sweeps of slicer B while the model
  // centres slicer B directly, so a dcd two codes off is reported only.
  task automatic check_codes(input string what, input bit all_lanes, input int only_lane);
    for (int lane = 0; lane < 16; lane++) begin
      int code_error;
      int dcd_error;
      int trim_a_error;
      int trim_b_error;
      if (!all_lanes && lane != only_lane) continue;
      code_error   = int'(deskew_code[lane]) - model_code[lane];
      dcd_error    = int'(dcd[lane]) - model_dcd[lane];
      trim_a_error = trim_code(tn_a[lane]) - model_trim_a[lane];
      trim_b_error = trim_code(tn_b[lane]) - model_trim_b[lane];
      $display("%s lane %0d code %0d model %0d dcd %0d model %0d trim_a %0d model %0d trim_b %0d model %0d",
               what, lane, deskew_code[lane], model_code[lane], dcd[lane], model_dcd[lane],
               trim_code(tn_a[lane]), model_trim_a[lane], trim_code(tn_b[lane]), model_trim_b[lane]);
      if (model_code[lane] < 0) continue;
      if (code_error > 1 || code_error < -1) fail($sformatf("%s: lane %0d deskew code %0d off", what, lane, code_error));
      if (dcd_error > 2 || dcd_error < -2) fail($sformatf("%s: lane %0d dcd %0d off", what, lane, dcd_error));
      else if (dcd_error == 2 || dcd_error == -2)
        $display("%s lane %0d dcd differs from the model's by %0d", what, lane, dcd_error);
      if (trim_a_error > 1 || trim_a_error < -1) fail($sformatf("%s: lane %0d trim A %0d off", what, lane, trim_a_error));
      if (trim_b_error > 1 || trim_b_error < -1) fail($sformatf("%s: lane %0d trim B %0d off", what, lane, trim_b_error));
    end
  endtask

  // Flags after a good run, and the slip and move counts
  task automatic check_flags(input string what, input int moves_expected, input logic [31:0] cal_expected);
    logic [31:0] value;
    read_register(REG_CAL_FAIL, value);
    if (value != cal_expected) fail($sformatf("%s: cal_fail %h, expected %h", what, value, cal_expected));
    read_register(REG_LANE_FAIL, value);
    if (value != '0) fail($sformatf("%s: dcd and deskew fail flags %h", what, value));
    read_register(REG_LANE_FLAGS, value);
    if (value != '0) fail($sformatf("%s: elastic slip and PRBS fail flags %h", what, value));
    read_register(REG_MOVES, value);
    $display("%s_slips = %0d", what, value[31:16]);
    $display("%s_moves = %0d", what, value[15:0]);
    if (value[31:16] != 16'd0) fail($sformatf("%s: %0d slips", what, value[31:16]));
    if (moves_expected >= 0 && int'(value[15:0]) != moves_expected)
      fail($sformatf("%s: %0d one-UI moves, the model makes %0d", what, value[15:0], moves_expected));
  endtask

  task automatic load(input string folder, input bit every_bit);
    if (read_set(folder, every_bit) != 0) $fatal(1, "bench: table set %s cannot be used", folder);
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  // First bring-up on the nominal tables
  task automatic bring_up(input string what);
    bit ok;
    wait_ready(what, ok);
    if (!ok) return;
    check_codes(what, 1, 0);
    wait_words(what, words);
    check_flags(what, 0, '0);
  endtask

  // Temperature ramp, one retrain a set. Each set is loaded once words flow
  // after a retrain, so the link runs on it until the next retrain moves the
  // codes.
  task automatic ramp();
    bit ok;
    string folder;
    wait_ready("ramp_000", ok);
    if (!ok) return;
    check_codes("ramp_000", 1, 0);
    for (int index = 1; index < steps; index++) begin
      wait_words("ramp", words);
      folder = $sformatf("%s/ramp_%03d", sets, index);
      load(folder, 1);
      $display("ramp set %0d at %0.1f C", index, set_temp_c);
      wait_retrain($sformatf("ramp_%03d", index), ok);
      if (!ok) return;
      check_codes($sformatf("ramp_%03d", index), 1, 0);
    end
    wait_words("ramp", words);
    check_flags("ramp", 0, '0);
  endtask

  // One lane's trace skew grows a step a retrain. A retrain that takes the
  // model's code more than half a UI along the line is a one-UI move.
  task automatic move();
    bit  ok;
    int  lane;
    int  moves;
    int  previous [16];
    real jump;
    wait_ready("move", ok);
    if (!ok) return;
    check_codes("move", 1, 0);
    lane = -1;
    moves = 0;
    for (int index = 0; index < steps; index++) begin
      wait_words("move", words);
      for (int k = 0; k < 16; k++) previous[k] = model_code[k];
      load($sformatf("%s/move_%03d", sets, index), 0);
      for (int k = 0; k < 16; k++)
        if (set_bits[k]) lane = k;
      if (model_code[lane] >= 0 && previous[lane] >= 0) begin
        jump = delay_ps[lane][model_code[lane]] - delay_ps[lane][previous[lane]];
        if (jump > ui_ps / 2 || jump < -ui_ps / 2) moves++;
      end
      wait_retrain($sformatf("move_%03d", index), ok);
      if (!ok) return;
      check_codes($sformatf("move_%03d", index), 1, 0);
    end
    wait_words("move", words);
    $display("move_lane = %0d", lane);
    $display("move_model_moves = %0d", moves);
    if (moves == 0) fail("the move sets hold no one-UI move of the model");
    check_flags("move", moves, '0);
  endtask

  // A slicer that cannot calibrate: its flag, and a final state in time
  task automatic calibration();
    logic [31:0] value;
    logic [31:0] expected;
    bit          flagged;
    bit          in_cal;
    int          start;
    expected = '0;
    for (int lane = 0; lane < 16; lane++) begin
      if (model_trim_a[lane] == -63 || model_trim_a[lane] == 63) expected[lane] = 1'b1;
      if (model_trim_b[lane] == -63 || model_trim_b[lane] == 63) expected[16 + lane] = 1'b1;
    end
    if (expected == '0) fail("the cal case's tables hold no slicer beyond the trim range");
    flagged = 0;
    in_cal = 0;
    start = rx_cycles;
    forever begin
      @(posedge rx_clk_word);
      if (reg_addr == REG_STATUS && reg_rdata[4:0] == SEQ_CAL) in_cal = 1;
      if (reg_addr == REG_STATUS && in_cal && reg_rdata[4:0] != SEQ_CAL) break;
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("the calibration did not end in %0d word cycles", limit_words));
        break;
      end
    end
    read_register(REG_CAL_FAIL, value);
    $display("cal_fail_register = %h", value);
    if (!in_cal) fail("the calibration never ran");
    else if (value != expected) fail($sformatf("cal_fail %h after the calibration, expected %h", value, expected));
    else flagged = 1;

    forever begin
      @(posedge rx_clk_word);
      if (reg_addr == REG_STATUS && (reg_rdata[STATUS_READY] || reg_rdata[STATUS_FAILED])) break;
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("no final state after %0d word cycles, status %h", limit_words, reg_rdata));
        break;
      end
    end
    $display("cal_final_state = %0d", reg_rdata[4:0]);
    $display("cal_words = %0d", rx_cycles - start);
    if (reg_rdata[STATUS_READY]) begin
      check_codes("cal", 1, 0);
      wait_words("cal", words);
    end
    read_register(REG_CAL_FAIL, value);
    if (value != expected) fail($sformatf("cal_fail %h at the end, expected %h", value, expected));
    $display("cal_fail_flagged = %0d", flagged);
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    string nominal;
    if (!$value$plusargs("case=%s", case_name)) case_name = "tt";
    if (!$value$plusargs("sets=%s", sets)) sets = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("words=%d", words)) words = 256;
    if (!$value$plusargs("limit=%d", limit_words)) limit_words = 100000;
    if (!$value$plusargs("retrain=%d", retrain_words)) retrain_words = 0;
    if (!$value$plusargs("steps=%d", steps)) steps = 0;
    if (!$value$plusargs("mix=%h", mix)) mix = 'h35A6;
    if (!$value$plusargs("tx_phase=%f", tx_phase_ps)) tx_phase_ps = 300.0;
    if (!$value$plusargs("rx_phase=%f", rx_phase_ps)) rx_phase_ps = 1137.0;
    if (!$value$plusargs("req_delay=%f", req_delay_ps)) req_delay_ps = 3000.0;
    if (!$value$plusargs("ack_delay=%f", ack_delay_ps)) ack_delay_ps = 3000.0;
    if (!$value$plusargs("tx_release=%f", tx_release_ps)) tx_release_ps = 20000.0;
    if (!$value$plusargs("rx_release=%f", rx_release_ps)) rx_release_ps = 20000.0;
    divider_start = 16'(mix);
    if (sets == "") $fatal(1, "bench: no table sets given (+sets=DIR)");
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "bench: cannot write %s", trace_path);
      $fwrite(trace, "# time_ns lane deskew_code dcd state\n");
    end

    nominal = case_name == "ramp" ? "ramp_000" : "nominal";
    load({sets, "/", nominal}, 1);
    $display("case %s on %s at %0.1f C, divider start %h", case_name, set_name, set_temp_c, divider_start);

    // shorter retrain period, written as the RX die leaves reset
    if (retrain_words > 0) begin
      #(rx_release_ps);
      repeat (4) @(posedge rx_clk_word);
      write_register(REG_RETRAIN_PERIOD, retrain_words);
    end

    // if rather than case, since Icarus compares strings in a case wrongly
    if (case_name == "tt" || case_name == "slow_hot" || case_name == "fast_cold") bring_up(case_name);
    else if (case_name == "ramp")                                                    ramp();
    else if (case_name == "move")                                                    move();
    else if (case_name == "reset" || case_name == "reset_rx")                        bring_up(case_name);
    else if (case_name == "cal")                                                     calibration();
    else $fatal(1, "bench: no case %s", case_name);

    for (int lane = 0; lane < 16; lane++) failures += lane_failures[lane];
    failures += word_errors;
    failures += tb_tables::problems;
    $display("words_checked = %0d", words_checked);
    $display("word_errors = %0d", word_errors);
    $display("sim_time_us = %0.3f", $realtime / 1e6);
    $display("timeouts = %0d", timeouts);
    $display("failures = %0d", failures);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule

// verilator lint_on ZERODLY
