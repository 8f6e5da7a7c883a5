// =============================================================================
// lobvane_seq.sv             Bring-up, retrain and traffic sequencer
// =============================================================================

module lobvane_seq
  import lobvane_regs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        start,
  input  logic        retrain_now,
  input  logic        auto_start,
  input  logic        retrain_enable,
  input  logic [7:0]  settle_cycles,    // units of 64 words
  input  logic [11:0] ack_timeout,      // units of 256 words
  input  logic [11:0] train_timeout,    // units of 256 words
  input  logic [7:0]  drain_timeout,
  input  logic [7:0]  frame_timeout,    // units of 64 words
  input  logic [19:0] retrain_period,
  input  logic [3:0]  retry,

  // sideband, ack already synchronised
  input  logic        ack,
  output logic        train_req,
  output logic        rx_ready,

  // training engine
  output logic        train_start,
  output logic        train_first,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic [15:0] moved,

  // framing and markers of the delivered word, all lanes
  output logic        frame_clear,
  output logic        frame_start,
  input  logic        frame_done,
  input  logic        all_frame,
  input  logic        all_end,
  input  logic        all_go,
  input  logic        all_stop,

  // status
  output seq_state_t  state,
  output logic        ready,
  output logic        rx_valid,
  output logic        retraining,
  output logic        timeout,
  output seq_state_t  timeout_state,
  output logic        ack_timeout_flag,
  output logic        frame_fail,
  output logic        train_fail_flag,
  output logic [7:0]  move_count,
  output logic [7:0]  frame_retry_count,
  output logic [7:0]  retrain_count,
  output logic [7:0]  drain_timeout_count,
  output logic [7:0]  peer_exit_count
);

  seq_state_t  state_next;
  logic [20:0] timer;
  logic [20:0] limit;
  logic        expired;
  logic [3:0]  attempt;
  logic        full_training;
  logic        stopped;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  logic again;
  logic frame_retry;
  logic drain_expired;
  logic peer_exit;
  logic train_retry;
  logic fail_timeout;
  logic fail_ack;
  logic fail_frame;
  logic fail_train;

  // One comparator serves every wait
  always_comb begin
    case (state)
      SEQ_SETTLE:                limit = {7'd0, settle_cycles, 6'd0};
      SEQ_TRAIN:                 limit = {1'b0, train_timeout, 8'd0};
      SEQ_FRAME_REQ, SEQ_FRAME,
      SEQ_ARM:                   limit = {7'd0, frame_timeout, 6'd0};
      SEQ_READY:                 limit = {1'b0, retrain_period};
      default:                   limit = {1'b0, ack_timeout, 8'd0};
    endcase
    expired = timer >= limit;
  end

  always_comb begin
    state_next    = state;
    again         = 1'b0;
    frame_retry   = 1'b0;
    drain_expired = 1'b0;
    peer_exit     = 1'b0;
    train_retry   = 1'b0;
    fail_timeout  = 1'b0;
    fail_ack      = 1'b0;
    fail_frame    = 1'b0;
    fail_train    = 1'b0;

    case (state)
      SEQ_IDLE: begin
        if (auto_start) state_next = SEQ_SETTLE;
      end

      SEQ_SETTLE: begin
        if (expired) state_next = SEQ_ACK_WAIT;
      end

      // request high until the other die sends PRBS
      SEQ_ACK_WAIT: begin
        if (ack) begin
          state_next = SEQ_TRAIN;
        end else if (expired) begin
          if (attempt < retry) begin
            again = 1'b1;
          end else begin
            state_next   = SEQ_FAILED;
            fail_timeout = 1'b1;
            fail_ack     = 1'b1;
          end
        end
      end

      SEQ_TRAIN: begin
        if (train_done && !train_fail) begin
          state_next = SEQ_FRAME_REQ;
        end else if (train_done) begin
          if (attempt < retry) begin
            again       = 1'b1;
            train_retry = 1'b1;
          end else begin
            state_next = SEQ_FAILED;
            fail_train = 1'b1;
          end
        end else if (expired) begin
          state_next   = SEQ_FAILED;
          fail_timeout = 1'b1;
        end
      end

      // Request low until the other die leaves PRBS for framing. A die held
      // in reset also acknowledges, so one that never answers is trained
      // again from the start once it leaves reset.
      SEQ_FRAME_REQ: begin
        if (!ack) begin
          state_next = SEQ_FRAME;
        end else if (expired) begin
          state_next  = SEQ_ACK_WAIT;
          frame_retry = 1'b1;
          train_retry = 1'b1;
        end
      end

      SEQ_FRAME, SEQ_ARM: begin
        if (ack) begin
          state_next = SEQ_ACK_WAIT;
        end else if (state == SEQ_FRAME && frame_done) begin
          state_next = SEQ_ARM;
        end else if (state == SEQ_ARM && all_go) begin
          state_next = SEQ_READY;
        end else if (expired || (state == SEQ_ARM && !all_frame && !all_end)) begin
          frame_retry = 1'b1;
          if (attempt < retry) begin
            state_next = SEQ_FRAME;
            again      = 1'b1;
          end else begin
            state_next   = SEQ_FAILED;
            fail_frame   = 1'b1;
            fail_timeout = expired;
          end
        end
      end

      SEQ_READY: begin
        if (ack) begin
          state_next = SEQ_ACK_WAIT;
          peer_exit  = 1'b1;
        end else if (retrain_now || (retrain_enable && expired)) begin
          state_next = SEQ_DRAIN;
        end
      end

      // Words are delivered until the stop word, and training starts once
      // the other die acknowledges.
      SEQ_DRAIN: begin
        if (ack && (stopped || all_stop)) begin
          state_next = SEQ_TRAIN;
        end else if (ack && timer >= {13'd0, drain_timeout}) begin
          state_next    = SEQ_TRAIN;
          drain_expired = 1'b1;
        end else if (expired) begin
          state_next   = SEQ_FAILED;
          fail_timeout = 1'b1;
          fail_ack     = 1'b1;
        end
      end

      default: ;
    endcase

    if (start) begin
      state_next = SEQ_SETTLE;
      again      = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // State, timer and attempts
  // ---------------------------------------------------------------------------

  function automatic logic framing(input seq_state_t value);
    return value == SEQ_FRAME || value == SEQ_ARM;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= SEQ_IDLE;
    else        state <= state_next;

  // The reset holds the state in IDLE, which clears what follows, so these
  // flops need no reset of their own.
  always_ff @(posedge clk) begin
    // Every limit is below 2^21 words, so the timer wraps only in states
    // that never wait on it.
    if (state == SEQ_IDLE || state_next != state || again) timer <= '0;
    else                                                   timer <= timer + 21'd1;

    // framing attempts run on through ARM
    if (state == SEQ_IDLE || (state_next != state && !(framing(state) && framing(state_next))))
      attempt <= '0;
    else if (again)
      attempt <= attempt + 4'd1;

    // bring-up searches until a training succeeds
    if (state == SEQ_IDLE || state_next == SEQ_SETTLE || train_retry) full_training <= 1'b1;
    else if (state == SEQ_TRAIN && state_next == SEQ_FRAME_REQ)        full_training <= 1'b0;

    if (state == SEQ_READY && state_next != SEQ_READY)                          retraining <= 1'b1;
    else if (state == SEQ_IDLE || state_next == SEQ_READY || state_next == SEQ_FAILED ||
             state_next == SEQ_SETTLE)                                         retraining <= 1'b0;

    if (state != SEQ_DRAIN) stopped <= 1'b0;
    else if (all_stop)      stopped <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Pulses and traffic
  // ---------------------------------------------------------------------------

  logic entered;

  assign entered     = timer == '0;
  assign train_start = state == SEQ_TRAIN && entered;
  assign train_first = full_training;
  assign frame_clear = state == SEQ_TRAIN;
  assign frame_start = state == SEQ_FRAME && entered;

  // An acknowledge that nobody requested means the other die was reset, so
  // the words behind it are dropped in the same cycle.
  assign rx_valid = (state == SEQ_READY && !ack) ||
                    (state == SEQ_DRAIN && !stopped && !all_stop && !(ack && timer >= {13'd0, drain_timeout}));

  // ---------------------------------------------------------------------------
  // Sideband
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_req <= 1'b1;
      rx_ready  <= 1'b0;
      ready     <= 1'b0;
    end else begin
      train_req <= !(state_next == SEQ_FRAME_REQ || state_next == SEQ_FRAME ||
                     state_next == SEQ_ARM || state_next == SEQ_READY);
      rx_ready  <= state_next == SEQ_ARM || state_next == SEQ_READY;
      ready     <= state_next == SEQ_READY;
    end
  end

  // ---------------------------------------------------------------------------
  // Status and counts
  // ---------------------------------------------------------------------------

  logic [4:0] moves_now;

  always_comb begin
    moves_now = '0;
    for (int lane = 0; lane < 16; lane++) moves_now = moves_now + {4'b0000, moved[lane]};
  end

  function automatic logic [7:0] saturate(input logic [7:0] count, input logic [4:0] step);
    logic [8:0] sum;
    sum = {1'b0, count} + {4'd0, step};
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  // The single-step counts never advance in the same cycle, so they share
  // one incrementer.
  logic [7:0] count_now;
  logic [7:0] count_next;

  always_comb begin
    if (frame_retry)        count_now = frame_retry_count;
    else if (drain_expired) count_now = drain_timeout_count;
    else if (peer_exit)     count_now = peer_exit_count;
    else                    count_now = retrain_count;
    count_next = saturate(count_now, 5'd1);
  end

  // cleared in IDLE and by start, without a reset of their own
  always_ff @(posedge clk) begin
    if (start || state == SEQ_IDLE) begin
      timeout             <= 1'b0;
      timeout_state       <= SEQ_IDLE;
      ack_timeout_flag    <= 1'b0;
      frame_fail          <= 1'b0;
      train_fail_flag     <= 1'b0;
      move_count          <= '0;
      frame_retry_count   <= '0;
      retrain_count       <= '0;
      drain_timeout_count <= '0;
      peer_exit_count     <= '0;
    end else begin
      if (fail_timeout) begin
        timeout       <= 1'b1;
        timeout_state <= state;
      end
      if (fail_ack)   ack_timeout_flag <= 1'b1;
      if (fail_frame) frame_fail       <= 1'b1;
      if (fail_train) train_fail_flag  <= 1'b1;

      if (state == SEQ_TRAIN && train_done) move_count          <= saturate(move_count, moves_now);
      if (frame_retry)                      frame_retry_count   <= count_next;
      if (drain_expired)                    drain_timeout_count <= count_next;
      if (peer_exit)                        peer_exit_count     <= count_next;
      if (state == SEQ_ARM && state_next == SEQ_READY && retraining)
        retrain_count <= count_next;
    end
  end

endmodule
