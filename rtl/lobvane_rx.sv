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

  // control
  logic        start;
  logic        retrain_now;
  logic        auto_start;
  logic        retrain_enable;
  logic [23:0] settle_cycles;
  logic [23:0] ack_timeout;
  logic [23:0] cal_timeout;
  logic [23:0] deskew_timeout;
  logic [23:0] frame_timeout;
  logic [23:0] retrain_period;
  logic [7:0]  gate_wait;
  logic [7:0]  restart_wait;
  logic [7:0]  lock_wait;
  logic [7:0]  count_words;
  logic [7:0]  cal_settle;
  logic [4:0]  cal_count;
  logic [3:0]  retry;
  logic [6:0]  span;
  logic [7:0]  min_width;
  logic [7:0]  ui_codes;

  // sequencer
  logic          ack;
  logic          cal_enable;
  logic          trim_start;
  logic          trim_sample;
  logic          trim_decide;
  logic          lanes_enable;
  logic          loop_command_valid;
  loop_command_t loop_command;
  logic [7:0]    step;
  logic          load;
  logic          evaluate;
  logic          finish;
  logic          realign;
  logic          relock;
  logic          count_clear;
  logic          count_en;
  logic          frame_search;
  logic          frame_confirm;

  // status
  seq_state_t  state;
  seq_state_t  timeout_state;
  logic        retraining;
  logic        timeout;
  logic        ack_timeout_flag;
  logic        frame_fail;
  logic        prbs_fail;
  logic [15:0] prbs_fail_lanes;
  logic [15:0] deskew_fail;
  logic [15:0] move_count;
  logic [15:0] slip_count;
  logic [15:0] retrain_count;
  logic [15:0] elastic_slip;

  // lanes
  logic [15:0][3:0]  nibble;
  logic [15:0]       slip;
  logic [15:0][15:0] raw;
  logic [15:0][7:0]  errors_a;
  logic [15:0][7:0]  errors_b;
  logic [15:0][6:0]  trim_a;
  logic [15:0][6:0]  trim_b;
  logic [15:0]       done_a;
  logic [15:0]       done_b;
  logic [15:0]       cal_fail_a;
  logic [15:0]       cal_fail_b;
  logic [15:0]       found;
  logic [15:0]       need_full;
  logic [15:0]       dcd_fail;
  logic [15:0]       loop_busy;
  logic [15:0]       move_later;
  logic [15:0]       move_earlier;
  logic [15:0][7:0]  ui_measured;

  // framing
  logic              frame_done;
  logic              frame_ok;
  logic [15:0]       frame_lane_ok;
  logic [15:0][3:0]  bit_offset;
  logic [15:0][1:0]  word_delay;
  logic [15:0][15:0] words;
  logic              words_valid;

  // ---------------------------------------------------------------------------
  // Resets and sideband
  // ---------------------------------------------------------------------------

  lobvane_reset_sync reset_word (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  lobvane_reset_sync reset_read (.clk(clk_rd),   .rst_n, .rst_sync_n(rst_read_n));

  lobvane_sync2 ack_sync (.clk(clk_word), .rst_n(rst_word_n), .d(train_ack), .q(ack));

  // ---------------------------------------------------------------------------
  // Realign pulse in clk_rd
  // ---------------------------------------------------------------------------

  logic realign_level;
  logic realign_seen;
  logic realign_rd;

  lobvane_sync2 realign_sync (.clk(clk_rd), .rst_n(rst_read_n), .d(realign), .q(realign_level));

  always_ff @(posedge clk_rd or negedge rst_read_n) begin
    if (!rst_read_n) begin
      realign_seen <= 1'b0;
      realign_rd   <= 1'b0;
    end else begin
      realign_seen <= realign_level;
      realign_rd   <= realign_level && !realign_seen;
    end
  end

  // ---------------------------------------------------------------------------
  // Lanes
  // ---------------------------------------------------------------------------

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    logic slip_level;
    logic slip_seen;

    lobvane_elastic elastic (
      .bclk    (bclk[lane]),
      .rst_n,
      .q       (q[lane]),
      .clk_rd,
      .realign (realign_rd),
      .nibble  (nibble[lane]),
      .slip    (slip[lane])
    );

    lobvane_gather gather (
      .clk_rd,
      .clk_word,
      .rst_n,
      .nibble (nibble[lane]),
      .raw    (raw[lane])
    );

    lobvane_prbs7_check check (
      .clk      (clk_word),
      .rst_n,
      .raw      (raw[lane]),
      .relock,
      .count_en,
      .clear    (count_clear),
      .errors_a (errors_a[lane]),
      .errors_b (errors_b[lane])
    );

    lobvane_trim_cal #(.SLICER_B(1'b0)) trim_cal_a (
      .clk       (clk_word),
      .rst_n     (rst_word_n),
      .start     (trim_start),
      .raw       (raw[lane]),
      .sample    (trim_sample),
      .decide    (trim_decide),
      .cal_count,
      .retry,
      .code      (trim_a[lane]),
      .done      (done_a[lane]),
      .cal_fail  (cal_fail_a[lane])
    );

    lobvane_trim_cal #(.SLICER_B(1'b1)) trim_cal_b (
      .clk       (clk_word),
      .rst_n     (rst_word_n),
      .start     (trim_start),
      .raw       (raw[lane]),
      .sample    (trim_sample),
      .decide    (trim_decide),
      .cal_count,
      .retry,
      .code      (trim_b[lane]),
      .done      (done_b[lane]),
      .cal_fail  (cal_fail_b[lane])
    );

    lobvane_deskew_loop loop (
      .clk           (clk_word),
      .rst_n         (rst_word_n),
      .command_valid (loop_command_valid),
      .command       (loop_command),
      .step,
      .load,
      .evaluate,
      .finish,
      .errors_a      (errors_a[lane]),
      .errors_b      (errors_b[lane]),
      .span,
      .min_width,
      .ui_codes,
      .code          (deskew_code[lane]),
      .dcd           (dcd[lane]),
      .found         (found[lane]),
      .need_full     (need_full[lane]),
      .dcd_fail      (dcd_fail[lane]),
      .busy          (loop_busy[lane]),
      .move_later    (move_later[lane]),
      .move_earlier  (move_earlier[lane]),
      .ui_measured   (ui_measured[lane])
    );

    // The buffer holds its slip flag for two words, so each rising edge is one slip.
    lobvane_sync2 slip_sync (.clk(clk_word), .rst_n(rst_word_n), .d(slip[lane]), .q(slip_level));

    always_ff @(posedge clk_word or negedge rst_word_n) begin
      if (!rst_word_n) begin
        slip_seen          <= 1'b0;
        elastic_slip[lane] <= 1'b0;
      end else begin
        slip_seen <= slip_level;
        if (realign || start)               elastic_slip[lane] <= 1'b0;
        else if (slip_level && !slip_seen) elastic_slip[lane] <= 1'b1;
      end
    end

    // trim lines
    assign tn_a[lane] = 7'd64 + trim_a[lane];
    assign tp_a[lane] = 7'd64 - trim_a[lane];
    assign tn_b[lane] = 7'd64 + trim_b[lane];
    assign tp_b[lane] = 7'd64 - trim_b[lane];
  end

  assign deskew_en = {16{lanes_enable}};
  assign cal_en    = {16{cal_enable}};

  // ---------------------------------------------------------------------------
  // Framing
  // ---------------------------------------------------------------------------

  lobvane_frame frame (
    .clk           (clk_word),
    .rst_n,
    .raw,
    .search        (frame_search),
    .confirm       (frame_confirm),
    .shift_later   (move_later),
    .shift_earlier (move_earlier),
    .done          (frame_done),
    .ok            (frame_ok),
    .lane_ok       (frame_lane_ok),
    .offset        (bit_offset),
    .word_delay,
    .words,
    .words_valid
  );

  assign rx_data = rx_valid ? words : '0;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  lobvane_seq seq (
    .clk                (clk_word),
    .rst_n              (rst_word_n),
    .start,
    .retrain_now,
    .auto_start,
    .retrain_enable,
    .settle_cycles,
    .ack_timeout,
    .cal_timeout,
    .deskew_timeout,
    .frame_timeout,
    .retrain_period,
    .gate_wait,
    .restart_wait,
    .lock_wait,
    .count_words,
    .cal_settle,
    .cal_count,
    .retry,
    .span,
    .ack,
    .train_req,
    .cal_en             (cal_enable),
    .trim_start,
    .trim_sample,
    .trim_decide,
    .trim_done          ({done_b, done_a}),
    .deskew_en          (lanes_enable),
    .loop_command_valid,
    .loop_command,
    .step,
    .load,
    .evaluate,
    .finish,
    .found,
    .need_full,
    .loop_busy,
    .moves              (move_later | move_earlier),
    .realign,
    .relock,
    .count_clear,
    .count_en,
    .errors_a,
    .errors_b,
    .frame_search,
    .frame_confirm,
    .frame_done,
    .frame_ok,
    .words_valid,
    .state,
    .ready,
    .rx_valid,
    .retraining,
    .timeout,
    .timeout_state,
    .ack_timeout_flag,
    .frame_fail,
    .prbs_fail,
    .prbs_fail_lanes,
    .deskew_fail,
    .move_count,
    .slip_count,
    .retrain_count
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  lobvane_regs regs (
    .clk              (clk_word),
    .rst_n            (rst_word_n),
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
    .cal_timeout,
    .deskew_timeout,
    .frame_timeout,
    .retrain_period,
    .gate_wait,
    .restart_wait,
    .lock_wait,
    .count_words,
    .cal_settle,
    .cal_count,
    .retry,
    .span,
    .min_width,
    .ui_codes,
    .state,
    .ready,
    .rx_valid,
    .retraining,
    .timeout,
    .timeout_state,
    .ack_timeout_flag,
    .frame_fail,
    .prbs_fail,
    .cal_fail_a,
    .cal_fail_b,
    .deskew_fail,
    .dcd_fail,
    .prbs_fail_lanes,
    .elastic_slip,
    .move_count,
    .slip_count,
    .retrain_count,
    .frame_lane_ok,
    .deskew_code,
    .dcd,
    .trim_a,
    .trim_b,
    .errors_a,
    .errors_b,
    .bit_offset,
    .word_delay,
    .ui_measured
  );

endmodule
