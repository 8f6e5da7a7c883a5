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
  input  logic              rx_ready,
  output logic              train_ack,
  output logic [15:0][3:0]  d
);

  import lobvane_pkg::*;

  typedef enum logic [2:0] {
    IDLE,
    TRAIN,
    FRAME,
    GO,
    USER
  } state_t;

  localparam int COUNT_BITS = $clog2(FRAME_REPEAT + 1);

  logic                  rst_word_n;
  logic                  rst_ser_n;
  logic                  req;
  logic                  ready;
  state_t                state;
  state_t                state_next;
  logic [COUNT_BITS-1:0] count;
  logic                  frame_end;
  logic [6:0]            prbs_state;
  logic [135:0]          stream;
  logic [15:0][15:0]     prbs;
  logic [15:0][15:0]     word;
  logic                  load;

  lobvane_reset_sync reset_word (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  lobvane_reset_sync reset_ser  (.clk(clk_ser),  .rst_n, .rst_sync_n(rst_ser_n));

  lobvane_sync2 req_sync   (.clk(clk_word), .rst_n(rst_word_n), .d(train_req), .q(req));
  lobvane_sync2 ready_sync (.clk(clk_word), .rst_n(rst_word_n), .d(rx_ready),  .q(ready));

  // ===========================================================================
  // Word mode
  // ===========================================================================

  assign frame_end = count == COUNT_BITS'(FRAME_REPEAT);

  always_comb begin
    state_next = state;
    case (state)
      IDLE:  if (req) state_next = TRAIN;
      TRAIN: if (!req) state_next = FRAME;
      FRAME:
        if (req)        state_next = TRAIN;
        else if (ready) state_next = GO;
      GO:    state_next = USER;
      USER:
        if (req)         state_next = TRAIN;
        else if (!ready) state_next = FRAME;
      default: state_next = IDLE;
    endcase
  end

  // FRAME_REPEAT framing words, then one end word
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      state <= IDLE;
      count <= '0;
    end else begin
      state <= state_next;
      if (state != FRAME || frame_end) count <= '0;
      else                             count <= count + 1'b1;
    end

  // Words are taken only while both synchronised lines allow them. The cycle
  // that first sees a request accepts nothing and sends the stop word instead.
  assign tx_accept = state == USER && !req && ready;

  // Acknowledge while the word register holds PRBS
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) train_ack <= 1'b1;
    else             train_ack <= state == IDLE || state == TRAIN;

  // ===========================================================================
  // Lane words
  // ===========================================================================

  // Each lane sends the sequence eight bits after the lane below, so every
  // lane's word is a window of one stream and a single state serves them all.
  assign stream = prbs7_stream(prbs_state);

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) prbs_state <= 7'h7F;
    else             prbs_state <= stream[15:9];

  // Every marker bit is one of sixteen combinations of the four markers, so
  // one shared line per combination leaves a single gate for each word bit.
  logic        send_data;
  logic        send_prbs;
  logic [3:0]  send_marker;
  logic [15:0] marker_line;

  assign send_data   = state == USER && tx_accept;
  assign send_prbs   = !(state == USER || state == FRAME || state == GO);
  assign send_marker = {state == GO, state == FRAME && frame_end, state == FRAME && !frame_end,
                        state == USER && !tx_accept};

  always_comb
    for (int k = 0; k < 16; k++) marker_line[k] = |(4'(k) & send_marker);

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    localparam logic [15:0] GO_LANE   = go_word(4'(lane));
    localparam logic [15:0] STOP_LANE = stop_word(4'(lane));

    assign prbs[lane] = stream[8 * lane +: 16];

    for (genvar b = 0; b < 16; b++) begin : bits
      localparam logic [3:0] MARKER = {GO_LANE[b], END_WORD[b], FRAME_WORD[b], STOP_LANE[b]};

      always_ff @(posedge clk_word)
        word[lane][b] <= (send_data && tx_data[lane][b]) || (send_prbs && prbs[lane][b]) ||
                         marker_line[MARKER];
    end

    lobvane_ser ser (
      .clk_ser, .load, .word(word[lane]), .d(d[lane])
    );
  end

  // ===========================================================================
  // Word phase in clk_ser
  // ===========================================================================

  lobvane_word_phase word_phase (
    .clk_word, .rst_word_n, .clk_fast(clk_ser), .rst_fast_n(rst_ser_n), .strobe(load)
  );

endmodule
