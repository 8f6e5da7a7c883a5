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

  // words that the data path holds at any time
  localparam int IN_FLIGHT_LIMIT = 8;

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
  real         ready_delay_ps;
  real         ack_delay_ps;
  real         tx_release_ps;
  real         rx_release_ps;
  real         reset_pulse_ps;
  bit          late_start;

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

  // Each line is a transport delay, so a short pulse crosses as well.
  logic rx_train_req;
  logic rx_rx_ready;
  logic tx_train_req;
  logic tx_rx_ready;
  logic tx_train_ack;
  logic rx_train_ack;

  initial begin
    tx_train_req = 1'b1;
    tx_rx_ready = 1'b0;
    rx_train_ack = 1'b1;
  end

  always @(rx_train_req) tx_train_req <= #(req_delay_ps) rx_train_req;
  always @(rx_rx_ready)  tx_rx_ready  <= #(ready_delay_ps) rx_rx_ready;
  always @(tx_train_ack) rx_train_ack <= #(ack_delay_ps) tx_train_ack;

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
    .rx_ready  (tx_rx_ready),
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
    .rx_ready  (rx_rx_ready),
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
  // lanes a walking one, so lane 0 names the word and the others confirm it.
  function automatic logic [15:0] user_word(input int lane, input int index);
    if (lane % 2 == 1) return 16'h0001 << ((index + lane) % 16);
    return 16'(index + lane * 16'h0F1D);
  endfunction

  localparam int HISTORY = 4096;

  int  sent = 0;
  real accept_time [HISTORY];

  always_comb
    for (int lane = 0; lane < 16; lane++) tx_data[lane] = user_word(lane, sent);

  always @(posedge tx_clk_word)
    if (tx_accept) begin
      accept_time[sent % HISTORY] = $realtime;
      sent <= sent + 1;
    end

  // ===========================================================================
  // Received words
  // ===========================================================================

  // A gap in the count is a loss, a count that goes back a duplicate. Gaps
  // are allowed only while a reset case holds its loss window open.
  int  received      = 0;
  int  last_index    = -1;
  int  garbage       = 0;
  int  lost          = 0;
  int  duplicates    = 0;
  int  lost_in_reset = 0;
  bit  loss_window   = 0;
  real latency_min   = 1.0e9;
  real latency_max   = 0.0;

  function automatic bit user_index(input logic [15:0][15:0] value, output int index);
    index = int'(value[0]);
    for (int lane = 0; lane < 16; lane++)
      if (value[lane] !== user_word(lane, index)) return 0;
    return 1;
  endfunction

  always @(posedge rx_clk_word)
    if (rx_valid) begin
      int  index;
      int  expected;
      int  gap;
      real latency;
      // A foreign word takes the place of the next word in the count
      if (!user_index(rx_data, index)) begin
        garbage++;
        if (garbage <= 8) $display("bench: word %0d after %0d is no user word: %h", received, last_index, rx_data);
        if (last_index >= 0) last_index++;
      end else begin
        expected = last_index + 1;
        gap = (index - expected) & 32'hFFFF;
        if (gap >= 16'h8000) begin
          duplicates++;
          if (duplicates <= 8) $display("bench: word %0d repeats or comes back after %0d", index, last_index);
        end else begin
          if (gap > 0) begin
            if (loss_window) lost_in_reset += gap;
            else begin
              lost += gap;
              $display("bench: %0d words lost before word %0d", gap, index);
            end
          end
          last_index = expected + gap;
          latency = $realtime - accept_time[last_index % HISTORY];
          if (latency < latency_min) latency_min = latency;
          if (latency > latency_max) latency_max = latency;
        end
        received++;
      end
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

  logic [3:0]       state_seen;
  logic [15:0][7:0] code_seen;
  logic [15:0][3:0] dcd_seen;

  initial begin
    state_seen = '1;
    code_seen = '0;
    dcd_seen = '0;
  end

  always @(posedge rx_clk_word)
    if (trace != 0 && rx_rst_n) begin
      logic [3:0] state;
      state = reg_addr == REG_STATUS ? reg_rdata[3:0] : state_seen;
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
    for (int k = 0; k < 7; k++) begin
      case (k)
        0:       address = REG_STATUS;
        1:       address = REG_CAL_FAIL;
        2:       address = REG_LANE_FAIL;
        3:       address = REG_LANE_FLAGS;
        4:       address = REG_MOVES;
        5:       address = REG_RETRAINS;
        default: address = REG_PEER_EXITS;
      endcase
      read_register(address, value);
      $display("register %h = %h", address, value);
    end
    for (int lane = 0; lane < 16; lane++) begin
      read_register(REG_LANE_STATUS + 8'(lane), value);
      $display("lane %0d status %h codes %0d %0d", lane, value, deskew_code[lane], dcd[lane]);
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
        dump_status();
        return;
      end
    end
  endtask

  // Waits until the next retrain has taken the last word, so that tables
  // loaded then act on the training alone
  task automatic wait_drained(input string what, output bit ok);
    int start;
    start = rx_cycles;
    ok = 0;
    while (rx_valid || ready) begin
      @(posedge rx_clk_word);
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("%s: no retrain after %0d word cycles", what, limit_words));
        return;
      end
    end
    ok = 1;
  endtask

  task automatic wait_words(input string what, input int count);
    int start;
    int cycles;
    start = received;
    cycles = rx_cycles;
    while (received - start < count) begin
      @(posedge rx_clk_word);
      if (rx_cycles - cycles > limit_words) begin
        time_out($sformatf("%s: %0d of %0d words after %0d word cycles", what, received - start, count,
                           limit_words));
        return;
      end
      if (!rx_valid && received > start) begin
        fail($sformatf("%s: words stopped after %0d of %0d", what, received - start, count));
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

  // Flags after a good run, and the framing retry and move counts
  task automatic check_flags(input string what, input int moves_expected, input logic [31:0] cal_expected,
                             input bit retries_allowed = 0);
    logic [31:0] value;
    read_register(REG_CAL_FAIL, value);
    if (value != cal_expected) fail($sformatf("%s: cal_fail %h, expected %h", what, value, cal_expected));
    read_register(REG_LANE_FAIL, value);
    if (value != '0) fail($sformatf("%s: dcd and deskew fail flags %h", what, value));
    read_register(REG_LANE_FLAGS, value);
    if (value != '0) fail($sformatf("%s: elastic slip and PRBS fail flags %h", what, value));
    read_register(REG_MOVES, value);
    $display("%s_frame_retries = %0d", what, value[31:16]);
    $display("%s_moves = %0d", what, value[15:0]);
    if (value[31:16] != 16'd0 && !retries_allowed) fail($sformatf("%s: %0d framing retries", what, value[31:16]));
    if (moves_expected >= 0 && int'(value[15:0]) != moves_expected)
      fail($sformatf("%s: %0d one-UI moves, the model makes %0d", what, value[15:0], moves_expected));
    read_register(REG_RETRAINS, value);
    $display("%s_retrains = %0d", what, value[15:0]);
    $display("%s_drain_timeouts = %0d", what, value[31:16]);
    if (value[31:16] != 16'd0) fail($sformatf("%s: %0d drains timed out", what, value[31:16]));
  endtask

  task automatic load(input string folder, input bit every_bit);
    if (read_set(folder, every_bit) != 0) $fatal(1, "bench: table set %s cannot be used", folder);
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  // First bring-up on the nominal tables. A die that leaves reset late is
  // trained again once it answers, and those retries are allowed.
  task automatic bring_up(input string what, input bit retries_allowed = 0);
    bit ok;
    wait_ready(what, ok);
    if (!ok) return;
    check_codes(what, 1, 0);
    wait_words(what, words);
    check_flags(what, 0, '0, retries_allowed);
  endtask

  // One-UI moves of the model from the codes before a set was loaded: a
  // code that moves more than half a UI along the line
  function automatic int model_moves(input int previous [16]);
    int  moves;
    real jump;
    moves = 0;
    for (int lane = 0; lane < 16; lane++)
      if (model_code[lane] >= 0 && previous[lane] >= 0) begin
        jump = delay_ps[lane][model_code[lane]] - delay_ps[lane][previous[lane]];
        if (jump > ui_ps / 2 || jump < -ui_ps / 2) moves++;
      end
    return moves;
  endfunction

  // Temperature ramp, one retrain a set. Each set is loaded once the next
  // retrain has drained the words, so a step of the ramp acts on the
  // training alone and never on words in flight.
  task automatic ramp();
    bit    ok;
    int    moves;
    int    previous [16];
    string folder;
    wait_ready({case_name, "_000"}, ok);
    if (!ok) return;
    check_codes({case_name, "_000"}, 1, 0);
    moves = 0;
    for (int index = 1; index < steps; index++) begin
      wait_words(case_name, words);
      wait_drained(case_name, ok);
      if (!ok) return;
      for (int k = 0; k < 16; k++) previous[k] = model_code[k];
      folder = $sformatf("%s/ramp_%03d", sets, index);
      load(folder, 1);
      moves += model_moves(previous);
      $display("%s set %0d at %0.1f C", case_name, index, set_temp_c);
      wait_ready($sformatf("%s_%03d", case_name, index), ok);
      if (!ok) return;
      check_codes($sformatf("%s_%03d", case_name, index), 1, 0);
    end
    wait_words(case_name, words);
    $display("%s_model_moves = %0d", case_name, moves);
    check_flags(case_name, moves, '0);
  endtask

  // One lane's trace skew changes a step a retrain, loaded as for the ramp,
  // until the model makes its first one-UI move (a retrain that takes the
  // model's code more than half a UI along the line).
  task automatic move();
    bit  ok;
    int  lane;
    int  moves;
    int  previous [16];
    wait_ready(case_name, ok);
    if (!ok) return;
    check_codes(case_name, 1, 0);
    lane = -1;
    moves = 0;
    for (int index = 0; index < steps; index++) begin
      wait_words(case_name, words);
      wait_drained(case_name, ok);
      if (!ok) return;
      for (int k = 0; k < 16; k++) previous[k] = model_code[k];
      load($sformatf("%s/move_%03d", sets, index), 0);
      for (int k = 0; k < 16; k++)
        if (set_bits[k]) lane = k;
      moves += model_moves(previous);
      wait_ready($sformatf("%s_%03d", case_name, index), ok);
      if (!ok) return;
      check_codes($sformatf("%s_%03d", case_name, index), 1, 0);
      if (moves > 0) break;
    end
    wait_words(case_name, words);
    $display("%s_lane = %0d", case_name, lane);
    $display("%s_model_moves = %0d", case_name, moves);
    if (moves == 0) fail("the move sets hold no one-UI move of the model");
    check_flags(case_name, moves, '0);
  endtask

  // A slicer that cannot calibrate: its flag after the first training, and a
  // final state in time
  task automatic calibration();
    logic [31:0] value;
    logic [31:0] expected;
    bit          flagged;
    bit          in_train;
    int          start;
    expected = '0;
    for (int lane = 0; lane < 16; lane++) begin
      if (model_trim_a[lane] == -63 || model_trim_a[lane] == 63) expected[lane] = 1'b1;
      if (model_trim_b[lane] == -63 || model_trim_b[lane] == 63) expected[16 + lane] = 1'b1;
    end
    if (expected == '0) fail("the cal case's tables hold no slicer beyond the trim range");
    flagged = 0;
    in_train = 0;
    start = rx_cycles;
    forever begin
      @(posedge rx_clk_word);
      if (reg_addr == REG_STATUS && reg_rdata[3:0] == SEQ_TRAIN) in_train = 1;
      if (reg_addr == REG_STATUS && in_train && reg_rdata[3:0] != SEQ_TRAIN) break;
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("the training did not end in %0d word cycles", limit_words));
        break;
      end
    end
    read_register(REG_CAL_FAIL, value);
    $display("cal_fail_register = %h", value);
    if (!in_train) fail("the training never ran");
    else if (value != expected) fail($sformatf("cal_fail %h after the training, expected %h", value, expected));
    else flagged = 1;

    forever begin
      @(posedge rx_clk_word);
      if (reg_addr == REG_STATUS && (reg_rdata[STATUS_READY] || reg_rdata[STATUS_FAILED])) break;
      if (rx_cycles - start > limit_words) begin
        time_out($sformatf("no final state after %0d word cycles, status %h", limit_words, reg_rdata));
        break;
      end
    end
    $display("cal_final_state = %0d", reg_rdata[3:0]);
    $display("cal_words = %0d", rx_cycles - start);
    if (reg_rdata[STATUS_READY]) begin
      check_codes("cal", 1, 0);
      wait_words("cal", words);
    end
    read_register(REG_CAL_FAIL, value);
    if (value != expected) fail($sformatf("cal_fail %h at the end, expected %h", value, expected));
    $display("cal_fail_flagged = %0d", flagged);
  endtask

  int excused = 0;

  function automatic int lane_failure_sum();
    int sum;
    sum = 0;
    for (int lane = 0; lane < 16; lane++) sum += lane_failures[lane];
    return sum;
  endfunction

  // One die reset alone while words flow. The words lost are reported, and
  // every word delivered must be a user word in order.
  task automatic reset_in_traffic(input bit transmitter);
    bit          ok;
    int          sent_before;
    int          last_before;
    real         reset_time;
    real         valid_fall;
    real         garbage_arrival;
    logic [31:0] value;
    bring_up(case_name, late_start);
    if (failures != 0) return;
    @(posedge tx_clk_word);
    #(WORD_PS / 4);
    sent_before = sent;
    last_before = last_index;
    loss_window = 1;
    reset_time = $realtime;
    valid_fall = -1.0;
    garbage_arrival = -1.0;
    fork
      // The RX die's reset sets its codes while the lines run, which the
      // stand-ins report. Those reports are excused, and only those.
      begin
        int reported;
        reported = lane_failure_sum();
        if (transmitter) tx_rst_n = 1'b0;
        else             rx_rst_n = 1'b0;
        #(reset_pulse_ps);
        if (transmitter) tx_rst_n = 1'b1;
        else             rx_rst_n = 1'b1;
        #(WORD_PS);
        if (!transmitter) begin
          excused = lane_failure_sum() - reported;
          $display("%s_code_changes_in_reset = %0d", case_name, excused);
        end
      end
      // The first word after the reset that is no user word, and the fall of
      // rx_valid, both at the RX clock edge
      if (transmitter) begin
        int index;
        while (valid_fall < 0.0 || garbage_arrival < 0.0) begin
          @(posedge rx_clk_word);
          if (valid_fall < 0.0 && !rx_valid) valid_fall = $realtime;
          if (garbage_arrival < 0.0 && !user_index(rx.words, index)) garbage_arrival = $realtime;
        end
      end
    join
    wait_ready({case_name, "_again"}, ok);
    if (!ok) return;
    wait_words({case_name, "_again"}, words);
    loss_window = 0;
    $display("%s_sent_before = %0d", case_name, sent_before);
    $display("%s_last_before = %0d", case_name, last_before);
    $display("%s_words_lost = %0d", case_name, lost_in_reset);
    $display("words_lost_reset_%s = %0d", transmitter ? "tx" : "rx", lost_in_reset);
    if (transmitter) begin
      $display("%s_valid_fall_ns = %0.1f", case_name, (valid_fall - reset_time) / 1000.0);
      $display("%s_foreign_word_ns = %0.1f", case_name, (garbage_arrival - reset_time) / 1000.0);
      $display("%s_margin_words = %0.1f", case_name, (garbage_arrival - valid_fall) / WORD_PS);
      if (garbage_arrival - valid_fall < 2.0 * WORD_PS)
        fail($sformatf("%s: rx_valid fell less than two words before the first foreign word", case_name));
    end
    if (transmitter) begin
      read_register(REG_PEER_EXITS, value);
      $display("%s_peer_exits = %0d", case_name, value[15:0]);
      if (value[15:0] != 16'd1) fail($sformatf("%s: %0d peer exits counted, expected 1", case_name, value[15:0]));
    end
    check_codes(case_name, 1, 0);
    check_flags(case_name, -1, '0);
  endtask

  // A retrain on command while a word is accepted every cycle. Every word
  // accepted before the request must arrive before the drain ends.
  task automatic retrain_in_traffic();
    bit ok;
    int sent_at_stop;
    int received_at_stop;
    bring_up(case_name, late_start);
    if (failures != 0) return;
    write_register(REG_CONTROL, 32'h0000_000E);
    while (tx_accept) @(posedge tx_clk_word);
    sent_at_stop = sent;
    while (rx_valid) @(posedge rx_clk_word);
    received_at_stop = received;
    wait_ready({case_name, "_again"}, ok);
    if (!ok) return;
    wait_words({case_name, "_again"}, words);
    $display("%s_sent_before_stop = %0d", case_name, sent_at_stop);
    $display("%s_received_before_stop = %0d", case_name, received_at_stop);
    if (received_at_stop != sent_at_stop)
      fail($sformatf("%s: %0d words sent before the stop, %0d received", case_name, sent_at_stop, received_at_stop));
    check_flags(case_name, -1, '0);
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    string nominal;
    int    in_flight;
    if (!$value$plusargs("case=%s", case_name)) case_name = "bring_up";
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
    if (!$value$plusargs("ready_delay=%f", ready_delay_ps)) ready_delay_ps = 3000.0;
    if (!$value$plusargs("ack_delay=%f", ack_delay_ps)) ack_delay_ps = 3000.0;
    if (!$value$plusargs("tx_release=%f", tx_release_ps)) tx_release_ps = 20000.0;
    if (!$value$plusargs("rx_release=%f", rx_release_ps)) rx_release_ps = 20000.0;
    if (!$value$plusargs("reset_pulse=%f", reset_pulse_ps)) reset_pulse_ps = 20000.0;
    late_start = tx_release_ps != rx_release_ps;
    divider_start = 16'(mix);
    if (sets == "") $fatal(1, "bench: no table sets given (+sets=DIR)");
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "bench: cannot write %s", trace_path);
      $fwrite(trace, "# time_ns lane deskew_code dcd state\n");
    end

    nominal = case_name.substr(0, 3) == "ramp" ? "ramp_000" : "nominal";
    load({sets, "/", nominal}, 1);
    $display("case %s on %s at %0.1f C, divider start %h", case_name, set_name, set_temp_c, divider_start);
    $display("%s_release_ns = %0.1f %0.1f", case_name, tx_release_ps / 1000.0, rx_release_ps / 1000.0);

    // shorter retrain period, written as the RX die leaves reset
    if (retrain_words > 0) begin
      #(rx_release_ps);
      repeat (4) @(posedge rx_clk_word);
      write_register(REG_RETRAIN_PERIOD, retrain_words);
    end

    // if rather than case, since Icarus compares strings in a case wrongly
    if (case_name.substr(0, 7) == "bring_up")      bring_up(case_name);
    else if (case_name.substr(0, 3) == "ramp")     ramp();
    else if (case_name.substr(0, 3) == "move")     move();
    else if (case_name == "reset_tx_traffic")      reset_in_traffic(1);
    else if (case_name == "reset_rx_traffic")      reset_in_traffic(0);
    else if (case_name == "retrain_traffic")       retrain_in_traffic();
    else if (case_name == "cal")                   calibration();
    else $fatal(1, "bench: no case %s", case_name);

    // Every word sent is received, as a user word or a foreign one, lost at
    // a reset, or still in the data path at the end
    in_flight = sent - received - garbage - lost - lost_in_reset;
    if (in_flight < 0 || in_flight > IN_FLIGHT_LIMIT)
      fail($sformatf("%0d words sent, %0d received and %0d lost leave %0d in flight", sent, received,
                     lost + lost_in_reset, in_flight));
    failures += lane_failure_sum() - excused;
    failures += garbage + lost + duplicates;
    failures += tb_tables::problems;
    $display("words_sent = %0d", sent);
    $display("words_received = %0d", received);
    $display("words_lost = %0d", lost + lost_in_reset);
    $display("words_in_flight = %0d", in_flight);
    $display("garbage_words = %0d", garbage);
    $display("duplicate_words = %0d", duplicates);
    $display("datapath_latency_ns = %0.1f %0.1f", latency_min / 1000.0, latency_max / 1000.0);
    $display("sim_time_us = %0.3f", $realtime / 1e6);
    $display("timeouts = %0d", timeouts);
    $display("failures = %0d", failures);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule

// verilator lint_on ZERODLY
