// =============================================================================
// lobvane_frame.sv           Framing, lane-to-lane alignment, aligned words
// =============================================================================

module lobvane_frame (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0][15:0] raw,
  input  logic              search,
  input  logic              confirm,
  input  logic [15:0]       shift_later,
  input  logic [15:0]       shift_earlier,
  output logic              done,
  output logic              ok,
  output logic [15:0]       lane_ok,
  output logic [15:0][3:0]  offset,
  output logic [15:0][1:0]  word_delay,
  output logic [15:0][15:0] words,
  output logic              words_valid
);

  import lobvane_pkg::*;

  typedef enum logic [2:0] {
    IDLE,
    HUNT,
    LOCKED,
    ENDED,
    FAILED
  } lane_state_t;

  logic        rst_sync_n;
  logic        start;
  logic        active;
  logic        confirming;
  logic [15:0] ended;
  logic [15:0] end_now;
  logic [15:0] failed;
  logic [15:0] fail_now;
  logic        all_end;
  logic        all_finished;
  logic        spread_fail;
  logic        valid_next;

  lobvane_reset_sync reset_sync (.clk, .rst_n, .rst_sync_n);

  assign start = search || confirm;

  // ===========================================================================
  // Lanes
  // ===========================================================================

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    lane_state_t                 state;
    logic [15:0]                 previous;
    logic [31:0]                 window;
    logic [15:0][15:0]           candidate;
    logic [15:0]                 match;
    logic [FRAME_LOCK-2:0][15:0] history;
    logic [15:0]                 lock;
    logic                        locking;
    logic [3:0]                  found;
    logic [15:0]                 selected;
    logic [3:0][15:0]            delayed;

    // Candidate words, index 0 oldest
    assign window = {raw[lane], previous};

    always_comb begin
      for (int o = 0; o < 16; o++) begin
        candidate[o] = window[16 - o +: 16];
        match[o]     = candidate[o] == FRAME_WORD;
      end
      lock = match;
      for (int k = 0; k < FRAME_LOCK - 1; k++) lock = lock & history[k];
    end

    always_comb begin
      found = '0;
      for (int o = 15; o >= 0; o--)
        if (lock[o]) found = 4'(o);
    end

    assign locking  = |lock;
    assign selected = candidate[offset[lane]];
    assign end_now[lane]  = state == LOCKED && selected == END_WORD;
    // A realign after a code change may move the stream by a whole nibble,
    // so a confirm accepts the offset modulo 4 and takes the one found.
    assign fail_now[lane] = state == HUNT && locking && confirming && found[1:0] != offset[lane][1:0];
    assign ended[lane]    = state == ENDED;
    assign failed[lane]   = state == FAILED;

    // FRAME_WORD history per offset
    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n) begin
        previous <= '0;
        history  <= '0;
      end else begin
        previous <= raw[lane];
        if (start) history <= '0;
        else       history <= {history[FRAME_LOCK-3:0], match};
      end

    // Lane state
    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n) begin
        state <= IDLE;
      end else if (start) begin
        state <= HUNT;
      end else if (active) begin
        case (state)
          HUNT:
            if (fail_now[lane])              state <= FAILED;
            else if (locking)                state <= LOCKED;
          LOCKED:
            if (end_now[lane])               state <= ENDED;
            else if (selected != FRAME_WORD) state <= HUNT;
          default: ;
        endcase
      end

    // The offset is the delay in bits before the word boundary, and offset 0
    // takes the newest raw word as it is. Sampling one UI later (a deskew code
    // larger by one UI) makes the lane's stream arrive one bit earlier, so
    // shift_later adds one bit of delay (offset + 1, modulo 16).
    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n)
        offset[lane] <= '0;
      else if (active && state == HUNT && locking && !fail_now[lane])
        offset[lane] <= found;
      else if (shift_later[lane] && !shift_earlier[lane])
        offset[lane] <= offset[lane] + 1'b1;
      else if (shift_earlier[lane] && !shift_later[lane])
        offset[lane] <= offset[lane] - 1'b1;

    // Word delay: words from this lane's END_WORD to the last lane's
    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n)
        word_delay[lane] <= '0;
      else if (start)
        word_delay[lane] <= '0;
      else if (active && end_now[lane])
        word_delay[lane] <= all_end ? 2'd0 : 2'd1;
      else if (active && ended[lane] && !all_end && word_delay[lane] != 2'd3)
        word_delay[lane] <= word_delay[lane] + 1'b1;

    // Aligned words
    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n) begin
        delayed     <= '0;
        words[lane] <= '0;
      end else begin
        delayed     <= {delayed[2:0], selected};
        words[lane] <= delayed[word_delay[lane]];
      end
  end

  // ===========================================================================
  // Completion
  // ===========================================================================

  assign all_end      = &(ended | end_now);
  assign all_finished = &(ended | end_now | failed | fail_now);

  // a lane more than three words behind the first END_WORD has failed
  always_comb begin
    spread_fail = 1'b0;
    for (int lane = 0; lane < 16; lane++)
      if (ended[lane] && word_delay[lane] == 2'd3 && !all_end) spread_fail = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      active      <= 1'b0;
      confirming  <= 1'b0;
      done        <= 1'b0;
      ok          <= 1'b0;
      lane_ok     <= '0;
      valid_next  <= 1'b0;
      words_valid <= 1'b0;
    end else begin
      done       <= 1'b0;
      valid_next <= done && ok;
      if (start) begin
        active     <= 1'b1;
        confirming <= confirm;
        ok         <= 1'b0;
        lane_ok    <= '0;
      end else if (active && (all_finished || spread_fail)) begin
        active  <= 1'b0;
        done    <= 1'b1;
        ok      <= all_end;
        lane_ok <= ended | end_now;
      end

      // from the first word after END_WORD
      if (start || |shift_later || |shift_earlier) words_valid <= 1'b0;
      else if (valid_next)                         words_valid <= 1'b1;
    end

endmodule
