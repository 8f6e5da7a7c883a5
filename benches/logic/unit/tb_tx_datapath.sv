// =============================================================================
// tb_tx_datapath.sv          Transmitter into the receive datapath, ideal line
// =============================================================================

`timescale 1ps/1fs

// Clock phases and line delays are drawn from the seed.
// verilator lint_off ZERODLY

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
  logic              train_req = 1'b1;
  logic              rx_ready  = 1'b0;
  logic              train_ack;
  logic [15:0][3:0]  d;
  logic [11:0]       tx_count = '0;

  logic              rst_read_n;
  logic              rst_word_n;
  logic              hand_over;
  logic [15:0]       bclk;
  logic [15:0][3:0]  q;
  logic [15:0]       realign = '0;
  logic [15:0]       slip;
  logic [15:0][15:0] train_word;
  logic [15:0][15:0] words;
  logic [15:0]       frame_seen;
  logic [15:0]       end_seen;
  logic [15:0]       go_seen;
  logic [15:0]       stop_seen;

  logic              clear = 1'b0;
  logic              search = 1'b0;
  logic              done;
  logic [15:0]       locked;
  logic [15:0][3:0]  offset;
  logic [15:0]       word_delay;

  for (genvar lane = 0; lane < 16; lane++) begin : data
    assign tx_data[lane] = {4'(lane), tx_count};
  end

  lobvane_tx tx (
    .clk_ser, .clk_word(clk_word_tx), .rst_n, .tx_data, .tx_accept,
    .train_req, .rx_ready, .train_ack, .d
  );

  lobvane_reset_sync reset_read (.clk(clk_rd), .rst_n, .rst_sync_n(rst_read_n));
  lobvane_reset_sync reset_word (.clk(clk_word_rx), .rst_n, .rst_sync_n(rst_word_n));

  lobvane_word_phase word_phase (
    .clk_word(clk_word_rx), .rst_word_n, .clk_fast(clk_rd), .rst_fast_n(rst_read_n), .strobe(hand_over)
  );

  for (genvar lane = 0; lane < 16; lane++) begin : rx
    lobvane_lane #(.LANE(lane)) path (
      .bclk(bclk[lane]), .rst_n, .q(q[lane]), .clk_rd, .rst_read_n, .realign(realign[lane]), .hand_over,
      .clk_word(clk_word_rx), .offset(offset[lane]), .word_delay(word_delay[lane]),
      .train_word(train_word[lane]), .word(words[lane]), .frame_seen(frame_seen[lane]), .end_seen(end_seen[lane]),
      .go_seen(go_seen[lane]), .stop_seen(stop_seen[lane]), .slip(slip[lane])
    );
  end

  lobvane_frame frame (
    .clk(clk_word_rx), .rst_n(rst_word_n), .clear, .start(search), .frame_now(frame_seen), .end_now(end_seen),
    .done, .locked, .offset, .word_delay
  );

  // ===========================================================================
  // Ideal line
  // ===========================================================================

  always @(negedge clk_ser) pushed += 4;

  always @(posedge clk_word_tx)
    if (tx_accept) tx_count <= tx_count + 1'b1;

  // first user word after each request falls
  logic [11:0] first_user = '0;
  logic        user_seen  = 1'b0;

  always @(posedge clk_word_tx)
    if (train_req || !rx_ready) user_seen <= 1'b0;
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

  always @(posedge clk_rd)
    if (hand_over) begin
      margin_checks++;
      if ($realtime - rx_word_edge < 400.0 || $realtime - rx_word_edge > 1600.0) margin_errors++;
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
        if (rx[lane].path.elastic.write_slot[k]) written[k] = $realtime;

    always @(posedge clk_rd)
      if (rx[lane].path.elastic.started && !rx[lane].path.elastic.realign_q && !age_hold[lane]) begin
        realtime value;
        case (rx[lane].path.elastic.read_gray)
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
    if ($isunknown(d))          fail("d unknown after reset");
    if ($isunknown(tx_accept))  fail("tx_accept unknown after reset");
    if ($isunknown(train_ack))  fail("train_ack unknown after reset");
    if ($isunknown(slip))       fail("slip unknown after reset");
    if ($isunknown(train_word)) fail("train_word unknown after reset");
    if ($isunknown(words))      fail("words unknown after reset");
    if ($isunknown(go_seen))    fail("go_seen unknown after reset");
    if ($isunknown(stop_seen))  fail("stop_seen unknown after reset");
    if ($isunknown(done))       fail("done unknown after reset");
    if ($isunknown(locked))     fail("locked unknown after reset");
    if ($isunknown(offset))     fail("offset unknown after reset");
    if ($isunknown(word_delay)) fail("word_delay unknown after reset");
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

  // Each slicer's bits of the training word follow PRBS7 on their own, slicer
  // A on the odd bits. Returns the recurrence errors of both slicers.
  task automatic train_errors(input int lane, input int count, output int errors_a, output int errors_b);
    logic [6:0] history_a;
    logic [6:0] history_b;
    errors_a = 0;
    errors_b = 0;
    history_a = '0;
    history_b = '0;
    for (int n = 0; n < count; n++) begin
      @(negedge clk_word_rx);
      for (int k = 0; k < 8; k++) begin
        logic bit_a;
        logic bit_b;
        bit_a = train_word[lane][2 * k + 1];
        bit_b = train_word[lane][2 * k];
        if (n > 0 && bit_a != (history_a[0] ^ history_a[1])) errors_a++;
        if (n > 0 && bit_b != (history_b[0] ^ history_b[1])) errors_b++;
        history_a = {bit_a, history_a[6:1]};
        history_b = {bit_b, history_b[6:1]};
      end
    end
  endtask

  task automatic check_train_words(input string label, input int noisy_lane);
    for (int lane = 0; lane < 16; lane++) begin
      int errors_a;
      int errors_b;
      train_errors(lane, 8, errors_a, errors_b);
      if (errors_a != 0) fail($sformatf("%s: lane %0d slicer A has %0d PRBS7 errors", label, lane, errors_a));
      if (lane == noisy_lane && errors_b == 0) fail($sformatf("%s: lane %0d slicer B noise unseen", label, lane));
      if (lane != noisy_lane && errors_b != 0)
        fail($sformatf("%s: lane %0d slicer B has %0d PRBS7 errors", label, lane, errors_b));
    end
  endtask

  task automatic wait_ack(input logic level);
    int n;
    for (n = 0; n < 40 && train_ack != level; n++) @(negedge clk_word_tx);
    if (train_ack != level) fail($sformatf("train_ack did not go %0d", level));
    words_rx(8);
  endtask

  // Lower the request, search, allow traffic, then follow the user words
  // after GO_WORD on every lane
  task automatic bring_up(input string label);
    int          n;
    logic [11:0] expect_count;

    train_req = 1'b0;
    wait_ack(1'b0);
    @(negedge clk_word_rx) search = 1'b1;
    @(negedge clk_word_rx) search = 1'b0;
    for (n = 0; n < 400 && !done; n++) @(negedge clk_word_rx);
    if (!done) begin
      fail($sformatf("%s: framing not done, locked %h", label, locked));
      return;
    end

    rx_ready = 1'b1;
    for (n = 0; n < 80 && !(&go_seen); n++) begin
      @(negedge clk_word_rx);
      if (!(&frame_seen) && !(&end_seen) && !(&go_seen)) begin
        fail($sformatf("%s: word %h on lane 0 while waiting for GO_WORD", label, words[0]));
        return;
      end
    end
    if (!(&go_seen)) begin
      fail($sformatf("%s: no GO_WORD on every lane, %h", label, go_seen));
      return;
    end

    @(negedge clk_word_rx);
    expect_count = words[0][11:0];
    if (expect_count != 12'(first_user))
      fail($sformatf("%s: first word count %0d, first accepted %0d", label, expect_count, first_user));
    for (n = 0; n < 64; n++) begin
      for (int lane = 0; lane < 16; lane++)
        if (words[lane] != {4'(lane), expect_count}) begin
          fail($sformatf("%s: word %0d lane %0d is %h, expected %h", label, n, lane, words[lane],
                         {4'(lane), expect_count}));
          return;
        end
      expect_count = expect_count + 1'b1;
      @(negedge clk_word_rx);
    end
    $display("      %s: offsets %h, word delays %h", label, offset, word_delay);
  endtask

  // Leave traffic by a request or by rx_ready alone. Every word accepted
  // must arrive before STOP_WORD on every lane, and none after it.
  task automatic leave(input string label, input bit by_request);
    int          n;
    logic [11:0] accepted;
    logic [11:0] expect_count;
    expect_count = words[0][11:0];
    if (by_request) train_req = 1'b1;
    else            rx_ready = 1'b0;
    for (n = 0; n < 40 && !(&stop_seen); n++) begin
      for (int lane = 0; lane < 16; lane++)
        if (words[lane] != {4'(lane), expect_count}) begin
          fail($sformatf("%s: word lane %0d is %h before the stop, expected %h", label, lane, words[lane],
                         {4'(lane), expect_count}));
          return;
        end
      expect_count = expect_count + 1'b1;
      @(negedge clk_word_rx);
    end
    accepted = tx_count;
    if (!(&stop_seen)) fail($sformatf("%s: no STOP_WORD on every lane", label));
    else if (expect_count != accepted)
      fail($sformatf("%s: %0d words accepted, %0d arrived before the stop", label, accepted, expect_count));
    if (tx_accept) fail($sformatf("%s: tx_accept high after the stop", label));
    rx_ready = 1'b0;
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
      prefill[lane]     = 12 + 4 * next_random(3) + (lane % 4);  // every grouping, within a word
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
    if (tx_accept || !train_ack) fail("accept high or ack low before the first request");

    // Training words carry PRBS7 on both slicers, whatever the offset
    wait_ack(1'b1);
    if (tx_accept) fail("tx_accept high while training");
    check_tx_prbs(400);
    check_train_words("idle", -1);
    noise_b[4] = 1'b1;
    words_rx(6);
    check_train_words("slicer B noise", 4);
    noise_b[4] = 1'b0;
    words_rx(6);

    // Cleared offsets put slicer A back on the odd bits
    bring_up("search");
    leave("request", 1'b1);
    wait_ack(1'b1);
    if (offset == '0) fail("the first search left every offset at 0");
    @(negedge clk_word_rx) clear = 1'b1;
    @(negedge clk_word_rx) clear = 1'b0;
    noise_b[11] = 1'b1;
    words_rx(6);
    check_train_words("cleared offsets", 11);
    noise_b[11] = 1'b0;
    words_rx(6);

    // A framing that ends by rx_ready alone goes back to FRAME_WORDs
    bring_up("search again");
    leave("ready low", 1'b0);
    words_rx(8);
    if (train_ack) fail("train_ack high after rx_ready fell alone");
    @(negedge clk_word_rx) search = 1'b1;
    @(negedge clk_word_rx) search = 1'b0;
    for (int n = 0; n < 400 && !done; n++) @(negedge clk_word_rx);
    if (!done) fail("no framing after rx_ready fell alone");
    train_req = 1'b1;
    wait_ack(1'b1);

    // Lane 5 one bit later and lane 9 one bit earlier: a fresh search
    previous = offset;
    rd_ptr[5] += 1;
    rd_ptr[9] -= 1;
    @(negedge clk_word_rx) clear = 1'b1;
    @(negedge clk_word_rx) clear = 1'b0;
    words_rx(6);
    bring_up("moved");
    if (offset[5] != previous[5] + 4'd1 || offset[9] != previous[9] - 4'd1)
      fail($sformatf("offsets 5 and 9 moved from %0d %0d to %0d %0d", previous[5], previous[9],
                     offset[5], offset[9]));
    leave("moved", 1'b1);
    wait_ack(1'b1);

    // Lane 12 stops for ten cycles and restarts 180 ps later: slip, realign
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
    bring_up("search after realign");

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

// verilator lint_on ZERODLY
