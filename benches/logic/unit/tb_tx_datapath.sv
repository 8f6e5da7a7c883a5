// =============================================================================
// tb_tx_datapath.sv          Transmitter into the receive datapath, ideal line
// =============================================================================

`timescale 1ps/1fs

module tb_tx_datapath;

  localparam int RING = 4096;

  // ===========================================================================
  // Clocks and line
  // ===========================================================================

  logic clk_ser     = 1'b0;
  logic clk_word_tx = 1'b0;
  logic clk_rd      = 1'b0;
  logic clk_word_rx = 1'b0;
  logic rst_n       = 1'b0;
  logic setup_done  = 1'b0;

  int   seed;
  int   rd_phase;
  int   tx_skew;
  int   rx_skew;
  int   bclk_phase  [16];
  int   prefill     [16];
  int   phase_step  [16];
  int   stop_cycles [16];
  bit   inject_a    [16];
  bit   inject_b    [16];
  bit   noise_b     [16];
  bit   line        [16][RING];
  int   wr_ptr      [16];
  int   rd_ptr      [16];
  int   pushed;

  // clk_word rises with every fourth rising edge of the fast clock, give or
  // take a skew of up to 100 ps either way
  initial begin
    wait (setup_done);
    fork
      forever begin #250 clk_ser = ~clk_ser; end
      begin
        #(250 + tx_skew);
        forever begin clk_word_tx = 1'b1; #1000; clk_word_tx = 1'b0; #1000; end
      end
      begin
        #(rd_phase);
        forever begin clk_rd = 1'b1; #250; clk_rd = 1'b0; #250; end
      end
      begin
        #(rd_phase + 500 + rx_skew);
        forever begin clk_word_rx = 1'b1; #1000; clk_word_rx = 1'b0; #1000; end
      end
    join
  end

  // ===========================================================================
  // Devices
  // ===========================================================================

  logic [15:0][15:0] tx_data;
  logic              tx_accept;
  logic              train_req = 1'b0;
  logic              train_ack;
  logic [15:0][3:0]  d;
  logic [11:0]       tx_count = '0;
  logic [11:0]       first_user = '0;
  logic              user_seen  = 1'b0;

  logic [15:0]       bclk;
  logic [15:0][3:0]  q;
  logic [15:0]       realign = '0;
  logic [15:0][3:0]  nibble;
  logic [15:0]       slip;
  logic [15:0][15:0] raw;
  logic              relock   = 1'b0;
  logic              count_en = 1'b0;
  logic              clear    = 1'b0;
  logic [15:0][7:0]  errors_a;
  logic [15:0][7:0]  errors_b;

  logic              search  = 1'b0;
  logic              confirm = 1'b0;
  logic [15:0]       shift_later   = '0;
  logic [15:0]       shift_earlier = '0;
  logic              done;
  logic              ok;
  logic [15:0]       lane_ok;
  logic [15:0][3:0]  offset;
  logic [15:0][1:0]  word_delay;
  logic [15:0][15:0] words;
  logic              words_valid;

  for (genvar lane = 0; lane < 16; lane++) begin : data
    assign tx_data[lane] = {4'(lane), tx_count};
  end

  lobvane_tx tx (
    .clk_ser, .clk_word(clk_word_tx), .rst_n, .tx_data, .tx_accept,
    .train_req, .train_ack, .d
  );

  for (genvar lane = 0; lane < 16; lane++) begin : rx
    lobvane_elastic elastic (
      .bclk(bclk[lane]), .rst_n, .q(q[lane]), .clk_rd, .realign(realign[lane]),
      .nibble(nibble[lane]), .slip(slip[lane])
    );
    lobvane_gather gather (
      .clk_rd, .clk_word(clk_word_rx), .rst_n, .nibble(nibble[lane]), .raw(raw[lane])
    );
    lobvane_prbs7_check check (
      .clk(clk_word_rx), .rst_n, .raw(raw[lane]), .relock, .count_en, .clear,
      .errors_a(errors_a[lane]), .errors_b(errors_b[lane])
    );
  end

  lobvane_frame frame (
    .clk(clk_word_rx), .rst_n, .raw, .search, .confirm, .shift_later, .shift_earlier,
    .done, .ok, .lane_ok, .offset, .word_delay, .words, .words_valid
  );

  // ===========================================================================
  // Ideal line
  // ===========================================================================

  always @(negedge clk_ser) pushed += 4;

  always @(posedge clk_word_tx)
    if (tx_accept) tx_count <= tx_count + 1'b1;

  // first user word after each request falls
  always @(posedge clk_word_tx)
    if (train_req) user_seen <= 1'b0;
    else if (tx_accept && !user_seen) begin
      user_seen  <= 1'b1;
      first_user <= tx_count;
    end

  // Each lane's bclk runs on a free clock that keeps taking bits while the
  // lane's clock is stopped, as the line does.
  for (genvar lane = 0; lane < 16; lane++) begin : demux
    logic       clock = 1'b0;
    logic [3:0] value;
    logic [3:0] q_lane = '0;

    assign bclk[lane] = clock;
    assign q[lane]    = q_lane;

    // every TX nibble, oldest bit first
    always @(negedge clk_ser)
      for (int k = 0; k < 4; k++) begin
        line[lane][wr_ptr[lane] % RING] = d[lane][k];
        wr_ptr[lane]++;
      end

    initial begin
      wait (setup_done);
      #(bclk_phase[lane]);
      forever begin
        if (stop_cycles[lane] > 0) stop_cycles[lane]--;
        else                       clock = 1'b1;
        for (int k = 0; k < 4; k++) value[k] = line[lane][(rd_ptr[lane] + k) % RING];
        rd_ptr[lane] += 4;
        if (inject_a[lane]) begin value[1] = ~value[1]; inject_a[lane] = 1'b0; end
        if (inject_b[lane]) begin value[2] = ~value[2]; inject_b[lane] = 1'b0; end
        if (noise_b[lane])  value[0] = ~value[0];
        #20  q_lane = value;
        #230 clock = 1'b0;
        #250;
        if (phase_step[lane] != 0) begin
          #(phase_step[lane]);
          phase_step[lane] = 0;
        end
      end
    end
  end

  // ===========================================================================
  // Checks
  // ===========================================================================

  int failures;
  int slips [16];
  logic [15:0] slip_q = '0;

  always @(posedge clk_rd) begin
    for (int lane = 0; lane < 16; lane++)
      if (slip[lane] && !slip_q[lane]) slips[lane]++;
    slip_q <= slip;
  end

  // Hand-over margin: every serialiser load and every gather hand-over lies
  // at least 400 ps from both neighbouring clk_word edges
  realtime tx_word_edge = 0.0;
  realtime rx_word_edge = 0.0;
  int      margin_errors = 0;
  int      margin_checks = 0;

  always @(posedge clk_word_tx) tx_word_edge = $realtime;
  always @(posedge clk_word_rx) rx_word_edge = $realtime;

  always @(posedge clk_ser)
    if (tx.load) begin
      margin_checks++;
      if ($realtime - tx_word_edge < 400.0 || $realtime - tx_word_edge > 1600.0) margin_errors++;
    end

  for (genvar lane = 0; lane < 16; lane++) begin : margin
    always @(posedge clk_rd)
      if (rx[lane].gather.hand_over) begin
        margin_checks++;
        if ($realtime - rx_word_edge < 400.0 || $realtime - rx_word_edge > 1600.0) margin_errors++;
      end
  end

  // Elastic buffer age: an entry is read two to three clk_rd cycles after its
  // write, from the first realign on
  realtime age_min     = 1.0e9;
  realtime age_max     = 0.0;
  int      age_samples = 0;
  bit      age_hold [16];

  for (genvar lane = 0; lane < 16; lane++) begin : age
    realtime written [4];

    always @(posedge bclk[lane])
      for (int k = 0; k < 4; k++)
        if (rx[lane].elastic.write_slot[k]) written[k] = $realtime;

    always @(posedge clk_rd)
      if (rx[lane].elastic.started && !rx[lane].elastic.realign_q && !age_hold[lane]) begin
        realtime value;
        case (rx[lane].elastic.read_gray)
          2'b00:   value = $realtime - written[0];
          2'b01:   value = $realtime - written[1];
          2'b11:   value = $realtime - written[2];
          default: value = $realtime - written[3];
        endcase
        age_samples++;
        if (value < age_min) age_min = value;
        if (value > age_max) age_max = value;
      end
  end

  task automatic fail(input string text);
    $display("FAIL  %s", text);
    failures++;
  endtask

  int random_state;

  function automatic int next_random(input int span);
    random_state = random_state * 1103515245 + 12345;
    return ((random_state >>> 8) & 32'h7FFFFF) % span;
  endfunction

  task automatic words_rx(input int count);
    repeat (count) @(negedge clk_word_rx);
  endtask

  task automatic check_no_x;
    if ($isunknown(d))           fail("d unknown after reset");
    if ($isunknown(tx_accept))   fail("tx_accept unknown after reset");
    if ($isunknown(train_ack))   fail("train_ack unknown after reset");
    if ($isunknown(nibble))      fail("nibble unknown after reset");
    if ($isunknown(slip))        fail("slip unknown after reset");
    if ($isunknown(raw))         fail("raw unknown after reset");
    if ($isunknown(errors_a))    fail("errors_a unknown after reset");
    if ($isunknown(errors_b))    fail("errors_b unknown after reset");
    if ($isunknown(done))        fail("done unknown after reset");
    if ($isunknown(ok))          fail("ok unknown after reset");
    if ($isunknown(lane_ok))     fail("lane_ok unknown after reset");
    if ($isunknown(offset))      fail("offset unknown after reset");
    if ($isunknown(word_delay))  fail("word_delay unknown after reset");
    if ($isunknown(words))       fail("words unknown after reset");
    if ($isunknown(words_valid)) fail("words_valid unknown after reset");
  endtask

  // TX line: PRBS7 recurrence per lane and seeds eight bits apart
  task automatic check_tx_prbs(input int span);
    int errors;
    int base;
    errors = 0;
    base   = pushed - span - 16 * 8;
    for (int lane = 0; lane < 16; lane++)
      for (int n = base + 7; n < base + span; n++) begin
        if (line[lane][(prefill[lane] + n) % RING] !=
            (line[lane][(prefill[lane] + n - 7) % RING] ^ line[lane][(prefill[lane] + n - 6) % RING]))
          errors++;
        if (line[lane][(prefill[lane] + n) % RING] != line[0][(prefill[0] + n + 8 * lane) % RING])
          errors++;
      end
    if (errors != 0) fail($sformatf("TX line is not PRBS7 with seeds 8 bits apart (%0d)", errors));
  endtask

  task automatic wait_ack(input logic level);
    int n;
    for (n = 0; n < 40 && train_ack != level; n++) @(negedge clk_word_tx);
    if (train_ack != level) fail($sformatf("train_ack did not go %0d", level));
    words_rx(8);
  endtask

  // Relock, count a window, compare every lane's counts. A change on the line
  // takes about four words to reach the checkers.
  task automatic prbs_run(input string label, input bit inject, input bit noise = 1'b0);
    @(negedge clk_word_rx) relock = 1'b1;
    @(negedge clk_word_rx) relock = 1'b0;
    words_rx(4);
    @(negedge clk_word_rx) clear = 1'b1;
    @(negedge clk_word_rx) begin clear = 1'b0; count_en = 1'b1; end
    words_rx(16);
    if (inject) begin
      inject_a[3] = 1'b1;
      inject_a[0] = 1'b1;
      inject_b[0] = 1'b1;
      inject_b[7] = 1'b1;
      words_rx(3);
      inject_b[7] = 1'b1;
    end
    words_rx(48);
    @(negedge clk_word_rx) count_en = 1'b0;
    words_rx(4);
    for (int lane = 0; lane < 16; lane++) begin
      int expect_a;
      int expect_b;
      expect_a = inject && (lane == 3 || lane == 0) ? 1 : 0;
      expect_b = inject && lane == 7 ? 2 : inject && lane == 0 ? 1 : 0;
      if (noise && lane == 4) expect_b = 255;
      if (errors_a[lane] != 8'(expect_a) || errors_b[lane] != 8'(expect_b))
        fail($sformatf("%s: lane %0d errors a %0d b %0d, expected %0d %0d", label, lane,
                       errors_a[lane], errors_b[lane], expect_a, expect_b));
    end
  endtask

  // Lower the request, frame, then follow the user words
  task automatic bring_up(input string label, input bit use_confirm, input logic [15:0] expect_lanes);
    int   n;
    logic [11:0] expect_count;
    logic        first;

    train_req = 1'b0;
    @(negedge clk_word_rx) if (use_confirm) confirm = 1'b1; else search = 1'b1;
    @(negedge clk_word_rx) begin confirm = 1'b0; search = 1'b0; end

    for (n = 0; n < 200; n++) begin
      @(negedge clk_word_rx);
      if (done) break;
    end
    if (!done) begin
      fail($sformatf("%s: no done", label));
      return;
    end
    if (ok != (expect_lanes == '1) || lane_ok != expect_lanes) begin
      fail($sformatf("%s: ok %0d lane_ok %h, expected lanes %h", label, ok, lane_ok, expect_lanes));
      return;
    end
    if (!ok) return;

    for (n = 0; n < 8 && !words_valid; n++) @(negedge clk_word_rx);
    if (!words_valid) begin
      fail($sformatf("%s: no words_valid", label));
      return;
    end

    // first word after END_WORD, then consecutive counts on every lane
    first = 1'b1;
    for (n = 0; n < 64; n++) begin
      if (!words_valid) fail($sformatf("%s: words_valid fell", label));
      if (first) expect_count = words[0][11:0];
      for (int lane = 0; lane < 16; lane++)
        if (words[lane] != {4'(lane), expect_count}) begin
          fail($sformatf("%s: word %0d lane %0d is %h, expected %h", label, n, lane, words[lane],
                         {4'(lane), expect_count}));
          return;
        end
      if (first && expect_count != first_user)
        fail($sformatf("%s: first word count %0d, first sent %0d", label, expect_count, first_user));
      first        = 1'b0;
      expect_count = expect_count + 1'b1;
      @(negedge clk_word_rx);
    end
    $display("      %s: offsets %h, word delays %h", label, offset, word_delay);
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================

  initial begin
    logic [15:0][3:0] previous;

    failures = 0;
    pushed   = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = seed;
    rd_phase = 1 + next_random(499);
    tx_skew  = next_random(201) - 100;
    rx_skew  = next_random(201) - 100;
    for (int lane = 0; lane < 16; lane++) begin
      bclk_phase[lane]  = 1 + next_random(499);
      prefill[lane]     = 12 + 4 * next_random(5) + (lane % 4);  // every grouping
      phase_step[lane]  = 0;
      stop_cycles[lane] = 0;
      wr_ptr[lane]      = prefill[lane];
      rd_ptr[lane]      = 0;
    end
    setup_done = 1'b1;
    $display("      seed %0d, clk_rd phase %0d ps, clk_word skews %0d ps TX, %0d ps RX",
             seed, rd_phase, tx_skew, rx_skew);
    for (int lane = 0; lane < 16; lane++)
      $display("      lane %2d: bclk phase %3d ps, %2d bits ahead", lane, bclk_phase[lane], prefill[lane]);

    // Reset
    #10000 rst_n = 1'b1;
    words_rx(30);
    check_no_x();
    if (tx_accept || train_ack) fail("accept or ack before the first request");

    // Idle link carries PRBS7
    prbs_run("idle", 1'b0);

    // Training: PRBS7 with known errors
    train_req = 1'b1;
    wait_ack(1'b1);
    if (tx_accept) fail("tx_accept high while training");
    check_tx_prbs(400);
    prbs_run("injected", 1'b1);

    // Slicer B wrong once a nibble on lane 4: slicer A still locks and counts
    // nothing, slicer B saturates
    noise_b[4] = 1'b1;
    words_rx(6);
    prbs_run("slicer B noise", 1'b0, 1'b1);
    noise_b[4] = 1'b0;
    words_rx(6);

    bring_up("search", 1'b0, '1);

    // One-UI moves told to the framing: lane 5 sampled later, so its stream
    // arrives one bit earlier, and lane 9 sampled earlier
    train_req = 1'b1;
    wait_ack(1'b1);
    previous = offset;
    rd_ptr[5] += 1;
    rd_ptr[9] -= 1;
    @(negedge clk_word_rx) begin shift_later[5] = 1'b1; shift_earlier[9] = 1'b1; end
    @(negedge clk_word_rx) begin shift_later = '0; shift_earlier = '0; end
    words_rx(6);
    prbs_run("moved", 1'b0);
    bring_up("confirm", 1'b1, '1);
    if (offset[5] != previous[5] + 4'd1 || offset[9] != previous[9] - 4'd1)
      fail($sformatf("offsets 5 and 9 moved from %0d %0d to %0d %0d", previous[5], previous[9],
                     offset[5], offset[9]));

    // A move not told to the framing fails the confirmation of that lane only
    train_req = 1'b1;
    wait_ack(1'b1);
    rd_ptr[2] += 1;
    words_rx(6);
    prbs_run("untold", 1'b0);
    bring_up("confirm untold", 1'b1, 16'hFFFB);
    train_req = 1'b1;
    wait_ack(1'b1);
    bring_up("search again", 1'b0, '1);

    // Lane 12 stops for ten cycles and restarts 180 ps later: slip, realign
    train_req = 1'b1;
    wait_ack(1'b1);
    if (slips[12] != 0) fail("slip on lane 12 before its stop");
    age_hold[12]    = 1'b1;
    stop_cycles[12] = 10;
    phase_step[12]  = 180;
    words_rx(8);
    if (slips[12] != 1) fail($sformatf("lane 12 slipped %0d times in its stop, expected 1", slips[12]));
    @(negedge clk_rd) realign[12] = 1'b1;
    @(negedge clk_rd) realign[12] = 1'b0;
    @(negedge clk_rd) age_hold[12] = 1'b0;
    words_rx(4);
    prbs_run("realigned", 1'b0);
    bring_up("search after realign", 1'b0, '1);

    for (int lane = 0; lane < 16; lane++)
      if (slips[lane] != (lane == 12 ? 1 : 0)) fail($sformatf("lane %0d slipped %0d times", lane, slips[lane]));

    $display("      elastic buffer age %0.0f to %0.0f ps", age_min, age_max);
    if (age_samples < 1000 || age_min <= 1000.0 || age_max > 1500.0)
      fail($sformatf("elastic buffer age outside two to three clk_rd cycles (%0d samples)", age_samples));
    if (margin_checks < 1000 || margin_errors != 0)
      fail($sformatf("%0d of %0d word hand-overs within 400 ps of a clk_word edge", margin_errors,
                     margin_checks));

    if (failures == 0) $display("PASS  tb_tx_datapath seed %0d", seed);
    else               $display("FAIL  tb_tx_datapath seed %0d, %0d failures", seed, failures);
    $finish;
  end

  // bound on the run
  initial begin
    repeat (2000000) @(posedge clk_ser);
    $display("FAIL  tb_tx_datapath: sequence did not end");
    $finish;
  end

endmodule
