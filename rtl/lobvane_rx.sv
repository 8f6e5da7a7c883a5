// =============================================================================
// lobvane_rx.sv              Receive die top, sixteen lanes
// =============================================================================

module lobvane_rx
  import lobvane_regs_pkg::*;
(
  input  logic              clk_rd,
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [15:0]       bclk,
  input  logic [15:0][3:0]  q,
  output logic [15:0][7:0]  deskew_code,
  output logic [15:0]       deskew_en,
  output logic [15:0][3:0]  dcd,
  output logic [15:0][6:0]  tn_a,
  output logic [15:0][6:0]  tp_a,
  output logic [15:0][6:0]  tn_b,
  output logic [15:0][6:0]  tp_b,
  output logic [15:0]       cal_en,
  output logic              train_req,
  output logic              rx_ready,
  input  logic              train_ack,
  output logic [15:0][15:0] rx_data,
  output logic              rx_valid,
  output logic              ready,
  input  logic              reg_we,
  input  logic [7:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  output logic [31:0]       reg_rdata
);

  logic rst_word_n;
  logic rst_read_n;
  logic hand_over;
  logic ack;

  // control
  logic        start;
  logic        retrain_now;
  logic        auto_start;
  logic        retrain_enable;
  logic [7:0]  settle_cycles;
  logic [11:0] ack_timeout;
  logic [11:0] train_timeout;
  logic [7:0]  drain_timeout;
  logic [7:0]  frame_timeout;
  logic [19:0] retrain_period;
  logic [7:0]  gate_wait;
  logic [7:0]  restart_wait;
  logic [7:0]  lock_wait;
  logic [7:0]  count_words;
  logic [7:0]  cal_settle;
  logic [4:0]  cal_count;
  logic [3:0]  retry;
  logic [7:0]  min_width;
  logic [7:0]  guard;
  logic [3:0]  track_span;
  logic [3:0]  coarse_step;

  // training engine
  logic              train_start;
  logic              train_first;
  logic              train_busy;
  logic              train_done;
  logic              train_fail;
  logic [15:0][15:0] train_word;
  logic [15:0][6:0]  trim_a;
  logic [15:0][6:0]  trim_b;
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

  // framing and words
  logic              frame_clear;
  logic              frame_start;
  logic              frame_done;
  logic [15:0]       frame_locked;
  logic [15:0][3:0]  bit_offset;
  logic [15:0]       word_delay;
  logic [15:0][15:0] words;
  logic [15:0]       frame_seen;
  logic [15:0]       end_seen;
  logic [15:0]       go_seen;
  logic [15:0]       stop_seen;
  logic [15:0]       slip;
  logic [15:0]       elastic_slip;

  // sequencer status
  seq_state_t  state;
  seq_state_t  timeout_state;
  logic        retraining;
  logic        timeout;
  logic        ack_timeout_flag;
  logic        frame_fail;
  logic        train_fail_flag;
  logic [7:0]  move_count;
  logic [7:0]  frame_retry_count;
  logic [7:0]  retrain_count;
  logic [7:0]  drain_timeout_count;
  logic [7:0]  peer_exit_count;

  // ---------------------------------------------------------------------------
  // Resets, word phase and sideband
  // ---------------------------------------------------------------------------

  lobvane_reset_sync reset_word (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  lobvane_reset_sync reset_read (.clk(clk_rd),   .rst_n, .rst_sync_n(rst_read_n));

  lobvane_word_phase word_phase (
    .clk_word, .rst_word_n, .clk_fast(clk_rd), .rst_fast_n(rst_read_n), .strobe(hand_over)
  );

  lobvane_sync2 ack_sync (.clk(clk_word), .rst_n(rst_word_n), .d(train_ack), .q(ack));

  // ---------------------------------------------------------------------------
  // Realign pulse in clk_rd
  // ---------------------------------------------------------------------------

  logic realign_level;
  logic realign_seen;
  logic realign_rd;

  lobvane_sync2 realign_sync (.clk(clk_rd), .rst_n(rst_read_n), .d(realign), .q(realign_level));

  always_ff @(posedge clk_rd or negedge rst_read_n)
    if (!rst_read_n) begin
      realign_seen <= 1'b0;
      realign_rd   <= 1'b0;
    end else begin
      realign_seen <= realign_level;
      realign_rd   <= realign_level && !realign_seen;
    end

  // ---------------------------------------------------------------------------
  // Trim lines
  // ---------------------------------------------------------------------------

  // A signed trim t drives 64 + t and 64 - t. Adding 64 to a 7-bit value
  // only flips its top bit, so each line is the trim or its negation with
  // bit 6 inverted.
  function automatic logic [6:0] line_n(input logic [6:0] trim);
    return trim ^ 7'h40;
  endfunction

  function automatic logic [6:0] line_p(input logic [6:0] trim);
    logic [6:0] negated;
    logic       lower;
    lower = 1'b0;
    for (int k = 0; k < 7; k++) begin
      negated[k] = trim[k] ^ lower;
      lower      = lower | trim[k];
    end
    return negated ^ 7'h40;
  endfunction

  // ---------------------------------------------------------------------------
  // Lanes
  // ---------------------------------------------------------------------------

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    logic [1:0] slip_sync;

    lobvane_lane #(.LANE(lane)) path (
      .bclk       (bclk[lane]),
      .rst_n,
      .q          (q[lane]),
      .clk_rd,
      .rst_read_n,
      .realign    (realign_rd),
      .hand_over,
      .clk_word,
      .offset     (bit_offset[lane]),
      .word_delay (word_delay[lane]),
      .train_word (train_word[lane]),
      .word       (words[lane]),
      .frame_seen (frame_seen[lane]),
      .end_seen   (end_seen[lane]),
      .go_seen    (go_seen[lane]),
      .stop_seen  (stop_seen[lane]),
      .slip       (slip[lane])
    );

    // The slip flag is static between realigns, so its synchroniser needs no
    // reset and no edge detection.
    always_ff @(posedge clk_word) slip_sync <= {slip_sync[0], slip[lane]};

    assign elastic_slip[lane] = slip_sync[1];

    // trim lines
    assign tn_a[lane] = line_n(trim_a[lane]);
    assign tp_a[lane] = line_p(trim_a[lane]);
    assign tn_b[lane] = line_n(trim_b[lane]);
    assign tp_b[lane] = line_p(trim_b[lane]);
  end

  assign rx_data = words;

  // ---------------------------------------------------------------------------
  // Framing
  // ---------------------------------------------------------------------------

  lobvane_frame frame (
    .clk        (clk_word),
    .rst_n      (rst_word_n),
    .clear      (frame_clear),
    .start      (frame_start),
    .frame_now  (frame_seen),
    .end_now    (end_seen),
    .done       (frame_done),
    .locked     (frame_locked),
    .offset     (bit_offset),
    .word_delay
  );

  // ---------------------------------------------------------------------------
  // Training engine
  // ---------------------------------------------------------------------------

  lobvane_train train (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .start        (train_start),
    .first        (train_first),
    .busy         (train_busy),
    .done         (train_done),
    .fail         (train_fail),
    .cal_count,
    .cal_settle,
    .retry,
    .gate_wait,
    .restart_wait,
    .lock_wait,
    .count_words,
    .min_width,
    .guard,
    .track_span,
    .coarse_step,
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

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  lobvane_seq seq (
    .clk                 (clk_word),
    .rst_n               (rst_word_n),
    .start,
    .retrain_now,
    .auto_start,
    .retrain_enable,
    .settle_cycles,
    .ack_timeout,
    .train_timeout,
    .drain_timeout,
    .frame_timeout,
    .retrain_period,
    .retry,
    .ack,
    .train_req,
    .rx_ready,
    .train_start,
    .train_first,
    .train_done,
    .train_fail,
    .moved,
    .frame_clear,
    .frame_start,
    .frame_done,
    .all_frame           (&frame_seen),
    .all_end             (&end_seen),
    .all_go              (&go_seen),
    .all_stop            (&stop_seen),
    .state,
    .ready,
    .rx_valid,
    .retraining,
    .timeout,
    .timeout_state,
    .ack_timeout_flag,
    .frame_fail,
    .train_fail_flag,
    .move_count,
    .frame_retry_count,
    .retrain_count,
    .drain_timeout_count,
    .peer_exit_count
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  lobvane_regs regs (
    .clk                 (clk_word),
    .rst_n               (rst_word_n),
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .start,
    .retrain_now,
    .auto_start,
    .retrain_enable,
    .settle_cycles,
    .ack_timeout,
    .train_timeout,
    .drain_timeout,
    .frame_timeout,
    .retrain_period,
    .gate_wait,
    .restart_wait,
    .lock_wait,
    .count_words,
    .cal_settle,
    .cal_count,
    .retry,
    .min_width,
    .guard,
    .track_span,
    .coarse_step,
    .state,
    .ready,
    .rx_valid,
    .retraining,
    .timeout,
    .timeout_state,
    .ack_timeout_flag,
    .frame_fail,
    .train_fail          (train_fail_flag),
    .train_busy,
    .lane_now,
    .step_now,
    .cal_fail_a,
    .cal_fail_b,
    .deskew_fail,
    .dcd_fail,
    .prbs_fail,
    .elastic_slip,
    .move_count,
    .frame_retry_count,
    .retrain_count,
    .drain_timeout_count,
    .peer_exit_count,
    .deskew_code,
    .dcd,
    .trim_a,
    .trim_b,
    .moved,
    .frame_locked,
    .bit_offset,
    .word_delay,
    .ui_measured
  );

endmodule
