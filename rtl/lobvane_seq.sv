// =============================================================================
// lobvane_seq.sv             Bring-up and retrain sequencer of the RX die
// =============================================================================

module lobvane_seq
  import lobvane_regs_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,

  // control
  input  logic              start,
  input  logic              retrain_now,
  input  logic              auto_start,
  input  logic              retrain_enable,
  input  logic [23:0]       settle_cycles,
  input  logic [23:0]       ack_timeout,
  input  logic [23:0]       cal_timeout,
  input  logic [23:0]       deskew_timeout,
  input  logic [23:0]       frame_timeout,
  input  logic [23:0]       retrain_period,
  input  logic [7:0]        gate_wait,
  input  logic [7:0]        restart_wait,
  input  logic [7:0]        lock_wait,
  input  logic [7:0]        count_words,
  input  logic [7:0]        cal_settle,
  input  logic [4:0]        cal_count,
  input  logic [3:0]        retry,
  input  logic [6:0]        span,

  // sideband
  input  logic              ack,
  output logic              train_req,

  // trim search
  output logic              cal_en,
  output logic              trim_start,
  output logic              trim_sample,
  output logic              trim_decide,
  input  logic [31:0]       trim_done,

  // deskew loops
  output logic              deskew_en,
  output logic              loop_command_valid,
  output loop_command_t     loop_command,
  output logic [7:0]        step,
  output logic              load,
  output logic              evaluate,
  output logic              finish,
  input  logic [15:0]       found,
  input  logic [15:0]       need_full,
  input  logic [15:0]       loop_busy,
  input  logic [15:0]       moves,

  // elastic buffers and checkers
  output logic              realign,
  output logic              relock,
  output logic              count_clear,
  output logic              count_en,
  input  logic [15:0][7:0]  errors_a,
  input  logic [15:0][7:0]  errors_b,

  // framing
  output logic              frame_search,
  output logic              frame_confirm,
  input  logic              frame_done,
  input  logic              frame_ok,
  input  logic              words_valid,

  // status
  output seq_state_t        state,
  output logic              ready,
  output logic              rx_valid,
  output logic              retraining,
  output logic              timeout,
  output seq_state_t        timeout_state,
  output logic              ack_timeout_flag,
  output logic              frame_fail,
  output logic              prbs_fail,
  output logic [15:0]       prbs_fail_lanes,
  output logic [15:0]       deskew_fail,
  output logic [15:0]       move_count,
  output logic [15:0]       slip_count,
  output logic [15:0]       retrain_count
);

  typedef enum logic [4:0] {
    PH_BEGIN,
    PH_GATE,
    PH_LOAD,
    PH_HOLD,
    PH_RESTART,
    PH_REALIGN,
    PH_REALIGN_WAIT,
    PH_RELOCK,
    PH_LOCK_WAIT,
    PH_CLEAR,
    PH_COUNT,
    PH_DRAIN,
    PH_EVAL,
    PH_FINISH,
    PH_DONE,
    PH_SETTLE,
    PH_SAMPLE,
    PH_DECIDE,
    PH_CHECK
  } phase_t;

  // The checker's counts lag its count enable by two cycles.
  localparam logic [9:0] DRAIN_CYCLES = 10'd3;

  seq_state_t  state_next;
  phase_t      phase;
  phase_t      phase_after;
  logic [23:0] timer;
  logic [9:0]  count;
  logic [9:0]  phase_length;
  logic [7:0]  last_step;
  logic [3:0]  attempt;
  logic [3:0]  handshake_attempt;
  logic [3:0]  check_attempt;
  logic        full_training;
  logic        confirming;
  logic        reframing;

  // ---------------------------------------------------------------------------
  // State classes
  // ---------------------------------------------------------------------------

  logic        stepping;
  logic        requesting;
  logic        timed_out;
  logic [23:0] limit;

  always_comb begin
    stepping = (state == SEQ_SWEEP_A) || (state == SEQ_SWEEP_B0) || (state == SEQ_SWEEP_B15) ||
               (state == SEQ_LOCAL_A) || (state == SEQ_SWEEP_PRESENT) || (state == SEQ_CHECK);

    case (state_next)
      SEQ_REQ_WAIT, SEQ_CAL, SEQ_SWEEP_A, SEQ_SWEEP_B0, SEQ_SWEEP_B15, SEQ_DCD,
      SEQ_LOCAL_A, SEQ_SWEEP_PRESENT, SEQ_MOVE, SEQ_CHECK: requesting = 1'b1;
      default:                                             requesting = 1'b0;
    endcase

    case (state)
      SEQ_REQ_CLEAR, SEQ_REQ_WAIT: limit = ack_timeout;
      SEQ_CAL:                     limit = cal_timeout;
      SEQ_FRAME:                   limit = frame_timeout;
      default:                     limit = deskew_timeout;
    endcase
    timed_out = timer >= limit;
  end

  // ---------------------------------------------------------------------------
  // Step phase lengths
  // ---------------------------------------------------------------------------

  logic [7:0] cal_words;
  logic [9:0] count_length;

  always_comb begin
    case (state)
      SEQ_SWEEP_A, SEQ_SWEEP_PRESENT:          last_step = 8'd255;
      SEQ_SWEEP_B0, SEQ_SWEEP_B15, SEQ_LOCAL_A: last_step = {span, 1'b0};
      default:                                 last_step = 8'd0;
    endcase

    cal_words    = (cal_count == 5'd0) ? 8'd1 : {3'b000, cal_count};
    count_length = (state == SEQ_CHECK) ? {count_words, 2'b00} : {2'b00, count_words};

    // The deskew enable is registered, so the first restart cycle still sees
    // it low and is not counted.
    case (phase)
      PH_GATE:         phase_length = {2'b00, gate_wait};
      PH_RESTART:      phase_length = {2'b00, restart_wait} + 10'd1;
      PH_REALIGN_WAIT: phase_length = {2'b00, lock_wait};
      PH_LOCK_WAIT:    phase_length = {2'b00, lock_wait};
      PH_COUNT:        phase_length = count_length;
      PH_DRAIN:        phase_length = DRAIN_CYCLES;
      PH_SETTLE:       phase_length = {2'b00, cal_settle};
      PH_SAMPLE:       phase_length = {2'b00, cal_words};
      default:         phase_length = 10'd1;
    endcase

    case (phase)
      PH_BEGIN:        phase_after = phase_t'((state == SEQ_CAL) ? PH_SETTLE : PH_GATE);
      PH_GATE:         phase_after = PH_LOAD;
      PH_LOAD:         phase_after = PH_HOLD;
      PH_HOLD:         phase_after = PH_RESTART;
      PH_RESTART:      phase_after = PH_REALIGN;
      PH_REALIGN:      phase_after = PH_REALIGN_WAIT;
      PH_REALIGN_WAIT: phase_after = PH_RELOCK;
      PH_RELOCK:       phase_after = PH_LOCK_WAIT;
      PH_LOCK_WAIT:    phase_after = PH_CLEAR;
      PH_CLEAR:        phase_after = PH_COUNT;
      PH_COUNT:        phase_after = PH_DRAIN;
      PH_DRAIN:        phase_after = PH_EVAL;
      PH_EVAL:         phase_after = phase_t'((state == SEQ_CHECK) ? PH_DONE :
                                             (step == last_step)  ? PH_FINISH : PH_GATE);
      PH_FINISH:       phase_after = PH_DONE;
      PH_SETTLE:       phase_after = PH_SAMPLE;
      PH_SAMPLE:       phase_after = PH_DECIDE;
      PH_DECIDE:       phase_after = PH_CHECK;
      PH_CHECK:        phase_after = PH_SETTLE;
      default:         phase_after = PH_DONE;
    endcase
  end

  logic phase_last;

  assign phase_last = ({1'b0, count} + 11'd1) >= {1'b0, phase_length};

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  logic again;
  logic training_start;
  logic retry_handshake;
  logic retry_sweep;
  logic retry_check;
  logic slip;
  logic fail_timeout;
  logic fail_ack;
  logic fail_frame;
  logic fail_deskew;
  logic fail_prbs;

  always_comb begin
    state_next      = state;
    again           = 1'b0;
    retry_handshake = 1'b0;
    retry_sweep     = 1'b0;
    retry_check     = 1'b0;
    slip            = 1'b0;
    fail_timeout    = 1'b0;
    fail_ack        = 1'b0;
    fail_frame      = 1'b0;
    fail_deskew     = 1'b0;
    fail_prbs       = 1'b0;

    case (state)
      SEQ_IDLE: begin
        if (auto_start) state_next = SEQ_SETTLE;
      end

      SEQ_SETTLE: begin
        if (timer >= settle_cycles) state_next = SEQ_REQ_CLEAR;
      end

      // handshake
      SEQ_REQ_CLEAR, SEQ_REQ_WAIT: begin
        if (state == SEQ_REQ_CLEAR && !ack) begin
          state_next = SEQ_REQ_WAIT;
        end else if (state == SEQ_REQ_WAIT && ack) begin
          state_next = seq_state_t'(reframing ? SEQ_FRAME : SEQ_CAL);
        end else if (timed_out) begin
          if (handshake_attempt < retry) begin
            state_next      = SEQ_REQ_CLEAR;
            again           = 1'b1;
            retry_handshake = 1'b1;
          end else begin
            state_next   = SEQ_FAILED;
            fail_timeout = 1'b1;
            fail_ack     = 1'b1;
          end
        end
      end

      // offset calibration
      SEQ_CAL: begin
        if (timed_out) begin
          state_next   = SEQ_FAILED;
          fail_timeout = 1'b1;
        end else if (phase == PH_CHECK && (&trim_done)) begin
          state_next = seq_state_t'(full_training ? SEQ_SWEEP_A : SEQ_LOCAL_A);
        end
      end

      // deskew sweeps and stream check
      SEQ_SWEEP_A, SEQ_SWEEP_B0, SEQ_SWEEP_B15, SEQ_LOCAL_A, SEQ_SWEEP_PRESENT, SEQ_CHECK: begin
        if (timed_out) begin
          state_next   = SEQ_FAILED;
          fail_timeout = 1'b1;
        end else if (phase == PH_DONE) begin
          case (state)
            SEQ_SWEEP_A: begin
              if (&found) begin
                state_next = SEQ_SWEEP_B0;
              end else if (attempt < retry) begin
                again       = 1'b1;
                retry_sweep = 1'b1;
              end else begin
                state_next  = SEQ_FAILED;
                fail_deskew = 1'b1;
              end
            end

            SEQ_SWEEP_B0:  state_next = SEQ_SWEEP_B15;
            SEQ_SWEEP_B15: state_next = SEQ_DCD;
            SEQ_LOCAL_A:   state_next = seq_state_t'((|need_full) ? SEQ_SWEEP_PRESENT : SEQ_MOVE);

            SEQ_SWEEP_PRESENT: begin
              if (!(|need_full)) begin
                state_next = SEQ_MOVE;
              end else if (attempt < retry) begin
                again       = 1'b1;
                retry_sweep = 1'b1;
              end else begin
                state_next  = SEQ_FAILED;
                fail_deskew = 1'b1;
              end
            end

            default: begin
              if (prbs_fail_lanes == 16'h0000) begin
                state_next = SEQ_FRAME;
              end else if (check_attempt < retry) begin
                state_next  = SEQ_CAL;
                retry_check = 1'b1;
              end else begin
                state_next = SEQ_FAILED;
                fail_prbs  = 1'b1;
              end
            end
          endcase
        end
      end

      // dcd interpolation and one-UI moves
      // A retrain sweeps slicer B again after the move, so dcd follows the
      // temperature as the model's ramp assumes.
      SEQ_DCD, SEQ_MOVE: begin
        if (timed_out) begin
          state_next   = SEQ_FAILED;
          fail_timeout = 1'b1;
        end else if (timer >= 24'd2 && !(|loop_busy)) begin
          state_next = seq_state_t'((state == SEQ_MOVE) ? SEQ_SWEEP_B0 : SEQ_CHECK);
        end
      end

      // framing
      SEQ_FRAME: begin
        if (frame_done && frame_ok) begin
          state_next = SEQ_READY;
        end else if (frame_done && confirming) begin
          // The framing words have passed, so the handshake runs again for
          // a fresh framing sequence.
          state_next = SEQ_REQ_CLEAR;
          slip       = 1'b1;
        end else if (frame_done || timed_out) begin
          state_next   = SEQ_FAILED;
          fail_frame   = 1'b1;
          fail_timeout = timed_out;
        end
      end

      SEQ_READY: begin
        if (retrain_now || (retrain_enable && timer >= retrain_period)) state_next = SEQ_REQ_CLEAR;
      end

      default: ;
    endcase

    if (start) begin
      state_next = SEQ_SETTLE;
      again      = 1'b1;
    end

    training_start = (state_next == SEQ_REQ_CLEAR) && (state == SEQ_SETTLE || state == SEQ_READY);
  end

  // ---------------------------------------------------------------------------
  // State, timer and step phases
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= SEQ_IDLE;
      timer             <= '0;
      phase             <= PH_BEGIN;
      count             <= '0;
      step              <= '0;
      attempt           <= '0;
      handshake_attempt <= '0;
      check_attempt     <= '0;
      full_training     <= 1'b1;
      retraining        <= 1'b0;
      confirming        <= 1'b0;
      reframing         <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next != state || again) begin
        timer <= '0;
        phase <= PH_BEGIN;
        count <= '0;
        step  <= '0;
      end else begin
        if (timer != 24'hFFFFFF) timer <= timer + 24'd1;

        if (stepping || state == SEQ_CAL) begin
          if (phase == PH_BEGIN || (phase != PH_DONE && phase_last)) begin
            phase <= phase_after;
            count <= '0;
            if (phase == PH_EVAL && phase_after == PH_GATE) step <= step + 8'd1;
          end else if (phase != PH_DONE) begin
            count <= count + 10'd1;
          end
        end
      end

      // attempts
      if (state_next != state) attempt <= '0;
      else if (retry_sweep)    attempt <= attempt + 4'd1;

      if (training_start) begin
        handshake_attempt <= '0;
        check_attempt     <= '0;
      end else begin
        if (retry_handshake) handshake_attempt <= handshake_attempt + 4'd1;
        if (retry_check)     check_attempt     <= check_attempt + 4'd1;
      end

      // search path and framing mode
      if (training_start) begin
        retraining    <= state == SEQ_READY;
        full_training <= state != SEQ_READY;
      end
      if (retry_check) full_training <= 1'b1;
      if (state_next == SEQ_FRAME && state != SEQ_FRAME) confirming <= retraining && !reframing;
      if (slip) begin
        confirming <= 1'b0;
        reframing  <= 1'b1;
      end
      if (state_next == SEQ_READY || state_next == SEQ_FAILED || state_next == SEQ_SETTLE) begin
        retraining <= 1'b0;
        reframing  <= 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Pulses to the lanes
  // ---------------------------------------------------------------------------

  always_comb begin
    case (state)
      SEQ_SWEEP_A:       loop_command = LOOP_FULL;
      SEQ_SWEEP_B0:      loop_command = LOOP_B0;
      SEQ_SWEEP_B15:     loop_command = LOOP_B15;
      SEQ_LOCAL_A:       loop_command = LOOP_LOCAL_A;
      SEQ_SWEEP_PRESENT: loop_command = LOOP_FULL_PRESENT;
      SEQ_DCD:           loop_command = LOOP_DCD;
      SEQ_MOVE:          loop_command = LOOP_MOVE;
      default:           loop_command = LOOP_CLEAR;
    endcase

    case (state)
      SEQ_CAL:                  loop_command_valid = phase == PH_BEGIN && full_training;
      SEQ_CHECK:                loop_command_valid = 1'b0;
      SEQ_DCD, SEQ_MOVE:        loop_command_valid = timer == 24'd0;
      default:                  loop_command_valid = stepping && phase == PH_BEGIN;
    endcase

    trim_start    = state == SEQ_CAL && phase == PH_BEGIN;
    trim_sample   = state == SEQ_CAL && phase == PH_SAMPLE;
    trim_decide   = state == SEQ_CAL && phase == PH_DECIDE;
    load          = stepping && phase == PH_LOAD;
    evaluate      = stepping && state != SEQ_CHECK && phase == PH_EVAL;
    finish        = stepping && phase == PH_FINISH;
    relock        = stepping && phase == PH_RELOCK;
    count_clear   = stepping && phase == PH_CLEAR;
    count_en      = stepping && phase == PH_COUNT;
    frame_search  = state == SEQ_FRAME && timer == 24'd0 && !confirming;
    frame_confirm = state == SEQ_FRAME && timer == 24'd0 && confirming;
    rx_valid      = state == SEQ_READY && words_valid;
  end

  // ---------------------------------------------------------------------------
  // Registered controls
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_req <= 1'b0;
      cal_en    <= 1'b0;
      deskew_en <= 1'b1;
      realign   <= 1'b0;
      ready     <= 1'b0;
    end else begin
      train_req <= requesting;
      cal_en    <= state_next == SEQ_CAL;
      deskew_en <= !(stepping && (phase == PH_GATE || phase == PH_LOAD || phase == PH_HOLD));
      realign   <= stepping && phase == PH_REALIGN;

      if (state_next == SEQ_READY)                                 ready <= 1'b1;
      else if (state_next == SEQ_FAILED || state_next == SEQ_SETTLE) ready <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Status
  // ---------------------------------------------------------------------------

  logic [4:0] moves_now;

  always_comb begin
    moves_now = '0;
    for (int lane = 0; lane < 16; lane++) begin
      moves_now = moves_now + {4'b0000, moves[lane]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timeout          <= 1'b0;
      timeout_state    <= SEQ_IDLE;
      ack_timeout_flag <= 1'b0;
      frame_fail       <= 1'b0;
      prbs_fail        <= 1'b0;
      prbs_fail_lanes  <= '0;
      deskew_fail      <= '0;
      move_count       <= '0;
      slip_count       <= '0;
      retrain_count    <= '0;
    end else if (start || (state == SEQ_IDLE && state_next == SEQ_SETTLE)) begin
      timeout          <= 1'b0;
      timeout_state    <= SEQ_IDLE;
      ack_timeout_flag <= 1'b0;
      frame_fail       <= 1'b0;
      prbs_fail        <= 1'b0;
      prbs_fail_lanes  <= '0;
      deskew_fail      <= '0;
      move_count       <= '0;
      slip_count       <= '0;
      retrain_count    <= '0;
    end else begin
      if (fail_timeout) begin
        timeout       <= 1'b1;
        timeout_state <= state;
      end
      if (fail_ack)    ack_timeout_flag <= 1'b1;
      if (fail_frame)  frame_fail       <= 1'b1;
      if (fail_prbs)   prbs_fail        <= 1'b1;
      if (fail_deskew) deskew_fail      <= ~found | need_full;

      if (state == SEQ_CHECK && phase == PH_EVAL) begin
        for (int lane = 0; lane < 16; lane++) begin
          prbs_fail_lanes[lane] <= (errors_a[lane] != 8'd0) || (errors_b[lane] != 8'd0);
        end
      end

      if ({1'b0, move_count} + {12'd0, moves_now} > 17'h0FFFF) move_count <= 16'hFFFF;
      else                                                   move_count <= move_count + {11'd0, moves_now};

      if (slip && slip_count != 16'hFFFF) slip_count <= slip_count + 16'd1;
      if (state == SEQ_FRAME && state_next == SEQ_READY && retraining && retrain_count != 16'hFFFF) begin
        retrain_count <= retrain_count + 16'd1;
      end
    end
  end

endmodule
