// =============================================================================
// lobvane_tx.sv              Transmit die top, sixteen lanes
// =============================================================================

module lobvane_tx #(
  parameter int FRAME_REPEAT = lobvane_pkg::FRAME_REPEAT
) (
  input  logic              clk_ser,
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [15:0][15:0] tx_data,
  output logic              tx_accept,
  input  logic              train_req,
  output logic              train_ack,
  output logic [15:0][3:0]  d
);

  typedef enum logic [2:0] {
    IDLE,
    TRAIN,
    FRAME,
    LAST,
    USER
  } state_t;

  localparam int COUNT_BITS = $clog2(FRAME_REPEAT + 1);

  logic                  rst_word_n;
  logic                  rst_ser_n;
  logic                  req;
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [15:0][15:0]     prbs;
  logic [15:0][15:0]     word;
  logic                  load;

  lobvane_reset_sync reset_word (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  lobvane_reset_sync reset_ser  (.clk(clk_ser),  .rst_n, .rst_sync_n(rst_ser_n));

  lobvane_sync2 req_sync (.clk(clk_word), .rst_n(rst_word_n), .d(train_req), .q(req));

  // ===========================================================================
  // Word mode
  // ===========================================================================

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      state <= IDLE;
      count <= '0;
    end else begin
      count <= '0;
      case (state)
        IDLE:  if (req) state <= TRAIN;
        TRAIN: if (!req) state <= FRAME;
        FRAME:
          if (req) state <= TRAIN;
          else if (count == COUNT_BITS'(FRAME_REPEAT - 1)) state <= LAST;
          else count <= count + 1'b1;
        LAST:  state <= state_t'(req ? TRAIN : USER);
        USER:  if (req) state <= TRAIN;
        default: state <= IDLE;
      endcase
    end

  assign tx_accept = state == USER;

  // Acknowledge once the word register holds PRBS
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) train_ack <= 1'b0;
    else             train_ack <= state == TRAIN;

  // ===========================================================================
  // Lane words
  // ===========================================================================

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    // seeds eight bits apart along the sequence
    lobvane_prbs7_gen #(
      .SEED(lobvane_pkg::prbs7_skip(7'h7F, 8 * lane))
    ) prbs_gen (
      .clk(clk_word), .rst_n(rst_word_n), .word(prbs[lane])
    );

    always_ff @(posedge clk_word or negedge rst_word_n)
      if (!rst_word_n) word[lane] <= '0;
      else
        case (state)
          USER:    word[lane] <= tx_data[lane];
          FRAME:   word[lane] <= lobvane_pkg::FRAME_WORD;
          LAST:    word[lane] <= lobvane_pkg::END_WORD;
          default: word[lane] <= prbs[lane];
        endcase

    lobvane_ser ser (
      .clk_ser, .rst_n(rst_ser_n), .load, .word(word[lane]), .d(d[lane])
    );
  end

  // ===========================================================================
  // Word phase in clk_ser
  // ===========================================================================

  lobvane_word_phase word_phase (
    .clk_word, .rst_word_n, .clk_fast(clk_ser), .rst_fast_n(rst_ser_n), .strobe(load)
  );

endmodule
