// =============================================================================
// lobvane_train.sv           Trim, deskew and dcd training of every lane
// =============================================================================

module lobvane_train
  import lobvane_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              first,
  output logic              busy,
  output logic              done,
  output logic              fail,
  input  logic [4:0]        cal_count,
  input  logic [7:0]        cal_settle,
  input  logic [3:0]        retry,
  input  logic [7:0]        gate_wait,
  input  logic [7:0]        restart_wait,
  input  logic [7:0]        lock_wait,
  input  logic [7:0]        count_words,
  input  logic [7:0]        min_width,
  input  logic [7:0]        guard,
  input  logic [3:0]        track_span,
  input  logic [3:0]        coarse_step,
  input  logic [15:0][15:0] train_word,
  output logic [15:0][7:0]  deskew_code,
  output logic [15:0][3:0]  dcd,
  output logic [15:0][6:0]  trim_a,
  output logic [15:0][6:0]  trim_b,
  output logic [15:0]       deskew_en,
  output logic [15:0]       cal_en,
  output logic              realign,
  output logic [15:0]       cal_fail_a,
  output logic [15:0]       cal_fail_b,
  output logic [15:0]       deskew_fail,
  output logic [15:0]       dcd_fail,
  output logic [15:0]       prbs_fail,
  output logic [15:0]       moved,
  output logic [15:0][7:0]  ui_measured,
  output logic [3:0]        lane_now,
  output logic [3:0]        step_now
);

  localparam logic [7:0] CODE_RESET  = 8'd128;
  localparam logic [7:0] CODE_MIDDLE = 8'd127;
  localparam logic [7:0] CODE_LAST   = 8'd255;
  localparam logic [3:0] DCD_RESET   = 4'd8;
  localparam logic [3:0] DCD_LAST    = 4'd15;
  localparam logic [6:0] TRIM_LOW    = 7'h41;   // -63
  localparam logic [6:0] TRIM_HIGH   = 7'h3F;   // +63
  localparam logic [2:0] WALK_STEPS  = 3'd4;
  localparam int         RUNS        = 8;

  typedef enum logic [5:0] {
    S_IDLE,
    S_LANE,
    S_TRIM_SETTLE,
    S_TRIM_COUNT,
    S_TRIM_DECIDE,
    S_GATE,
    S_LOAD,
    S_HOLD,
    S_RESTART,
    S_REALIGN,
    S_SETTLE,
    S_RELOCK,
    S_COUNT,
    S_SWEEP,
    S_SWEEP_RESULT,
    S_STORE,
    S_WIDEST,
    S_CHOOSE,
    S_NEIGHBOUR,
    S_EDGE_SETUP,
    S_EDGE,
    S_EDGE_RESULT,
    S_EDGE_END,
    S_WINDOW,
    S_GUARD,
    S_DCD_PREPARE,
    S_DCD_SHIFT,
    S_DCD_SEARCH,
    S_APPLY,
    S_APPLY_END,
    S_CHECK,
    S_CHECK_RESULT,
    S_DONE
  } state_t;

  typedef enum logic [3:0] {
    J_A_LOW,
    J_A_HIGH,
    J_UI,
    J_B_HIGH,
    J_B_LOW,
    J_TRACK_A_LOW,
    J_TRACK_A_HIGH,
    J_TRACK_B_LOW,
    J_TRACK_B_HIGH,
    J_RIVAL_LOW,
    J_RIVAL_HIGH
  } job_t;

  typedef enum logic [1:0] {
    E_INSIDE,
    E_OUTSIDE,
    E_BISECT
  } edge_phase_t;

  typedef enum logic [2:0] {
    T_WALK,
    T_LOW_END,
    T_HIGH_END,
    T_BISECT,
    T_DONE
  } trim_phase_t;

  // ===========================================================================
  // Registers
  // ===========================================================================

  // sequence
  state_t      state;
  state_t      resume;
  logic [9:0]  timer;           // cycles in the present step, from 1
  logic        first_q;
  logic        full;
  logic        checking;

  // codes of the visited lane before its visit
  logic [7:0]  old_code;
  logic [3:0]  old_dcd;

  // probe
  logic [7:0]  probe_code;
  logic [3:0]  probe_dcd;
  logic        probe_b;

  // checker
  logic [6:0]  check_state;
  logic        error;
  logic [7:0]  ones;

  // sweep and runs
  logic [7:0]            sample;
  logic                  in_run;
  logic [3:0]            run_count;
  logic [7:0]            run_first;
  logic [7:0]            run_last;
  logic [2:0]            run_at;
  logic [7:0]            anchor;
  logic                  prefer_guard;
  logic [3:0]            scan;
  logic [7:0]            widest;
  logic                  best_set;
  logic [2:0]            best;
  logic [8:0]            best_key;
  logic                  right_set;
  logic [2:0]            right;
  logic                  left_set;
  logic [2:0]            left;
  logic                  rival_set;
  logic [2:0]            rival;
  logic [7:0]            best_low;
  logic                  refined;

  // edges
  job_t        job;
  edge_phase_t edge_phase;
  logic [7:0]  edge_in;
  logic [7:0]  edge_out;
  logic        edge_up;
  logic        edge_walk;
  logic        edge_lost;
  logic [7:0]  low;
  logic [7:0]  high;
  logic        b_end;
  logic [8:0]  sum_b0;

  // results of the visit
  logic [7:0]  code_new;
  logic [3:0]  dcd_new;
  logic        window_lost;
  logic        dcd_lost;
  logic        moved_now;

  // dcd interpolation
  logic signed [14:0] accumulator;
  logic [13:0]        best_error;
  logic [3:0]         dcd_index;
  logic [3:0]         dcd_best;

  // visited lane's window width and dcd slope
  logic [6:0]  lane_width;
  logic [7:0]  lane_spread;
  logic [3:0]  ring_lane;

  // lane enables
  logic        gate_low;
  logic        calibrating;

  // trim search, slicer A then slicer B
  logic        trim_side;
  trim_phase_t trim_phase;
  logic [6:0]  trim_work;
  logic [6:0]  trim_lower;
  logic [6:0]  trim_upper;
  logic [7:0]  trim_lower_ones;
  logic [7:0]  trim_upper_ones;
  logic [3:0]  trim_attempts;
  logic [2:0]  trim_steps;
  logic        trim_last_up;
  logic        trim_walked;

  // The library flop has only a QN output. The registers above, other than
  // the enumerations, are stored inverted so that a flop needs no inverter.
  logic signed [14:0] accumulator_n;
  logic [7:0]         anchor_n;
  logic               b_end_n;
  logic [2:0]         best_n;
  logic [13:0]        best_error_n;
  logic [8:0]         best_key_n;
  logic               best_set_n;
  logic [15:0]        cal_fail_a_n;
  logic [15:0]        cal_fail_b_n;
  logic               checking_n;
  logic [7:0]         code_new_n;
  logic [15:0][3:0]   dcd_n;
  logic [3:0]         dcd_best_n;
  logic [15:0]        dcd_fail_n;
  logic [3:0]         dcd_index_n;
  logic               dcd_lost_n;
  logic [3:0]         dcd_new_n;
  logic [15:0][7:0]   deskew_code_n;
  logic [15:0]        deskew_fail_n;
  logic               done_n;
  logic [7:0]         edge_in_n;
  logic               edge_lost_n;
  logic [7:0]         edge_out_n;
  logic               edge_up_n;
  logic               edge_walk_n;
  logic               error_n;
  logic               fail_n;
  logic               first_q_n;
  logic               full_n;
  logic [7:0]         high_n;
  logic               in_run_n;
  logic [3:0]         lane_now_n;
  logic [7:0]         lane_spread_n;
  logic [6:0]         lane_width_n;
  logic [2:0]         left_n;
  logic               left_set_n;
  logic [7:0]         low_n;
  logic [15:0]        moved_n;
  logic               moved_now_n;
  logic [7:0]         old_code_n;
  logic [3:0]         old_dcd_n;
  logic [7:0]         ones_n;
  logic [15:0]        prbs_fail_n;
  logic               prefer_guard_n;
  logic               probe_b_n;
  logic [7:0]         probe_code_n;
  logic [3:0]         probe_dcd_n;
  logic               realign_n;
  logic               refined_n;
  logic [2:0]         rival_n;
  logic [7:0]         best_low_n;
  logic               rival_set_n;
  logic [2:0]         right_n;
  logic               right_set_n;
  logic [3:0]         run_count_n;
  logic [7:0]         run_first_n;
  logic [7:0]         run_last_n;
  logic [7:0]         sample_n;
  logic [3:0]         scan_n;
  logic [6:0]         check_state_n;
  logic [9:0]         timer_n;
  logic [15:0][6:0]   trim_a_n;
  logic [3:0]         trim_attempts_n;
  logic [15:0][6:0]   trim_b_n;
  logic               trim_last_up_n;
  logic [6:0]         trim_lower_n;
  logic [7:0]         trim_lower_ones_n;
  logic               trim_side_n;
  logic [2:0]         trim_steps_n;
  logic [6:0]         trim_upper_n;
  logic [7:0]         trim_upper_ones_n;
  logic               trim_walked_n;
  logic [6:0]         trim_work_n;
  logic [15:0][7:0]   ui_measured_n;
  logic [7:0]         widest_n;
  logic               window_lost_n;
  logic [3:0]         ring_lane_n;
  logic               gate_low_n;
  logic               calibrating_n;
  logic [2:0]         run_at_n;

  assign accumulator      = ~accumulator_n;
  assign anchor           = ~anchor_n;
  assign b_end            = ~b_end_n;
  assign best             = ~best_n;
  assign best_error       = ~best_error_n;
  assign best_key         = ~best_key_n;
  assign best_set         = ~best_set_n;
  assign cal_fail_a       = ~cal_fail_a_n;
  assign cal_fail_b       = ~cal_fail_b_n;
  assign checking         = ~checking_n;
  assign code_new         = ~code_new_n;
  assign dcd              = ~dcd_n;
  assign dcd_best         = ~dcd_best_n;
  assign dcd_fail         = ~dcd_fail_n;
  assign dcd_index        = ~dcd_index_n;
  assign dcd_lost         = ~dcd_lost_n;
  assign dcd_new          = ~dcd_new_n;
  assign deskew_code      = ~deskew_code_n;
  assign deskew_fail      = ~deskew_fail_n;
  assign done             = ~done_n;
  assign edge_in          = ~edge_in_n;
  assign edge_lost        = ~edge_lost_n;
  assign edge_out         = ~edge_out_n;
  assign edge_up          = ~edge_up_n;
  assign edge_walk        = ~edge_walk_n;
  assign error            = ~error_n;
  assign fail             = ~fail_n;
  assign first_q          = ~first_q_n;
  assign full             = ~full_n;
  assign high             = ~high_n;
  assign in_run           = ~in_run_n;
  assign lane_now         = ~lane_now_n;
  assign lane_spread      = ~lane_spread_n;
  assign lane_width       = ~lane_width_n;
  assign left             = ~left_n;
  assign left_set         = ~left_set_n;
  assign low              = ~low_n;
  assign moved            = ~moved_n;
  assign moved_now        = ~moved_now_n;
  assign old_code         = ~old_code_n;
  assign old_dcd          = ~old_dcd_n;
  assign ones             = ~ones_n;
  assign prbs_fail        = ~prbs_fail_n;
  assign prefer_guard     = ~prefer_guard_n;
  assign probe_b          = ~probe_b_n;
  assign probe_code       = ~probe_code_n;
  assign probe_dcd        = ~probe_dcd_n;
  assign realign          = ~realign_n;
  assign refined          = ~refined_n;
  assign rival            = ~rival_n;
  assign best_low         = ~best_low_n;
  assign rival_set        = ~rival_set_n;
  assign right            = ~right_n;
  assign right_set        = ~right_set_n;
  assign run_count        = ~run_count_n;
  assign run_first        = ~run_first_n;
  assign run_last         = ~run_last_n;
  assign sample           = ~sample_n;
  assign scan             = ~scan_n;
  assign check_state      = ~check_state_n;
  assign timer            = ~timer_n;
  assign trim_a           = ~trim_a_n;
  assign trim_attempts    = ~trim_attempts_n;
  assign trim_b           = ~trim_b_n;
  assign trim_last_up     = ~trim_last_up_n;
  assign trim_lower       = ~trim_lower_n;
  assign trim_lower_ones  = ~trim_lower_ones_n;
  assign trim_side        = ~trim_side_n;
  assign trim_steps       = ~trim_steps_n;
  assign trim_upper       = ~trim_upper_n;
  assign trim_upper_ones  = ~trim_upper_ones_n;
  assign trim_walked      = ~trim_walked_n;
  assign trim_work        = ~trim_work_n;
  assign ui_measured      = ~ui_measured_n;
  assign widest           = ~widest_n;
  assign window_lost      = ~window_lost_n;
  assign ring_lane        = ~ring_lane_n;
  assign gate_low         = ~gate_low_n;
  assign calibrating      = ~calibrating_n;
  assign run_at           = ~run_at_n;

  // ===========================================================================
  // Step lengths
  // ===========================================================================

  logic [7:0]  step;
  logic [7:0]  cal_words;
  logic [7:0]  half_ones;
  logic [9:0]  length;
  logic        elapsed;

  always_comb begin
    step      = (coarse_step == 4'd0) ? 8'd1 : {4'd0, coarse_step};
    cal_words = (cal_count == 5'd0) ? 8'd1 : {3'd0, cal_count};
    half_ones = {cal_words[5:0], 2'b00};

    case (state)
      S_TRIM_SETTLE: length = {2'b00, cal_settle};
      S_TRIM_COUNT:  length = {2'b00, cal_words};
      S_GATE:        length = {2'b00, gate_wait};
      S_RESTART:     length = {2'b00, restart_wait};
      S_SETTLE:      length = {2'b00, lock_wait};
      S_COUNT:       length = checking ? {count_words, 2'b00} : {2'b00, count_words};
      default:       length = 10'd1;
    endcase
    elapsed = timer >= length;
  end

  // ===========================================================================
  // Visited lane
  // ===========================================================================

  logic [15:0] lane_select;
  logic [15:0] lane_word;
  logic [7:0]  lane_code;
  logic [3:0]  lane_dcd;
  logic [6:0]  lane_trim_a;
  logic [6:0]  lane_trim_b;
  logic [7:0]  lane_ui;
  logic        lane_failed;

  // and-or multiplexers, since an indexed part-select of the packed ports
  // becomes a barrel shifter
  always_comb begin
    lane_word   = '0;
    lane_code   = '0;
    lane_dcd    = '0;
    lane_trim_a = '0;
    lane_trim_b = '0;
    lane_ui     = '0;
    lane_failed = 1'b0;
    for (int lane = 0; lane < 16; lane++) begin
      lane_select[lane] = lane_now == 4'(lane);
      lane_word   = lane_word   | ({16{lane_select[lane]}} & train_word[lane]);
      lane_code   = lane_code   | ({8{lane_select[lane]}}  & deskew_code[lane]);
      lane_dcd    = lane_dcd    | ({4{lane_select[lane]}}  & dcd[lane]);
      lane_trim_a = lane_trim_a | ({7{lane_select[lane]}}  & trim_a[lane]);
      lane_trim_b = lane_trim_b | ({7{lane_select[lane]}}  & trim_b[lane]);
      lane_ui     = lane_ui     | ({8{lane_select[lane]}}  & ui_measured[lane]);
      lane_failed = lane_failed | (lane_select[lane] && deskew_fail[lane]);
    end
  end

  // ===========================================================================
  // Checker on the visited lane
  // ===========================================================================

  logic [7:0] bits;
  logic [7:0] expected;
  logic [3:0] word_ones;
  logic       counting;
  logic       clearing;

  always_comb begin
    for (int k = 0; k < 8; k++) bits[k] = probe_b ? lane_word[2 * k] : lane_word[2 * k + 1];
    expected  = prbs7_half(check_state);
    word_ones = '0;
    for (int k = 0; k < 8; k++) word_ones = word_ones + {3'b000, bits[k]};
    counting = state == S_COUNT || state == S_TRIM_COUNT;
    clearing = state == S_RELOCK || state == S_TRIM_SETTLE;
  end

  // One slicer is checked at a time, chosen by probe_b, which also names the
  // slicer under trim. The seed is the slicer's last seven bits, newest in
  // bit 6, so a relock needs one clean word.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_state_n <= ~(7'h7F);
      error_n       <= 1'b1;
      ones_n        <= '1;
    end else begin
      check_state_n <= ~((state == S_RELOCK) ? bits[7:1] : expected[7:1]);

      if (clearing) begin
        error_n <= 1'b1;
        ones_n  <= '1;
      end else if (counting) begin
        error_n <= ~(error || (bits != expected));
        ones_n  <= ~(ones + {4'd0, word_ones});
      end
    end
  end

  logic pass;

  assign pass = !error;

  // ===========================================================================
  // Trim decisions
  // ===========================================================================

  trim_phase_t trim_phase_next;
  logic [6:0]  trim_work_next;
  logic [6:0]  trim_lower_next;
  logic [6:0]  trim_upper_next;
  logic [7:0]  trim_lower_ones_next;
  logic [7:0]  trim_upper_ones_next;
  logic [3:0]  trim_attempts_next;
  logic [2:0]  trim_steps_next;
  logic        trim_failed_next;
  logic [7:0]  trim_ones;
  logic        trim_up;
  logic [6:0]  pair_low;
  logic [6:0]  pair_high;
  logic [7:0]  pair_low_ones;
  logic [7:0]  pair_high_ones;
  logic [6:0]  new_low;
  logic [6:0]  new_high;
  logic [7:0]  new_low_ones;
  logic [7:0]  new_high_ones;
  logic [7:0]  choice_low_ones;
  logic [7:0]  choice_high_ones;
  logic        take_high;

  always_comb begin
    trim_ones = ones;
    trim_up   = trim_ones > half_ones;

    trim_phase_next      = trim_phase;
    trim_work_next       = trim_work;
    trim_lower_next      = trim_lower;
    trim_upper_next      = trim_upper;
    trim_lower_ones_next = trim_lower_ones;
    trim_upper_ones_next = trim_upper_ones;
    trim_attempts_next   = trim_attempts;
    trim_steps_next      = trim_steps;
    trim_failed_next     = 1'b0;

    // walk: the crossing lies between this code and the last one
    if (trim_up) begin
      pair_low       = trim_work;
      pair_high      = trim_work + 7'd1;
      pair_low_ones  = trim_ones;
      pair_high_ones = trim_lower_ones;
    end else begin
      pair_low       = trim_work - 7'd1;
      pair_high      = trim_work;
      pair_low_ones  = trim_lower_ones;
      pair_high_ones = trim_ones;
    end

    // bisection: the code with at most half ones is the upper bound
    new_low       = trim_up ? trim_work       : trim_lower;
    new_high      = trim_up ? trim_upper      : trim_work;
    new_low_ones  = trim_up ? trim_ones       : trim_lower_ones;
    new_high_ones = trim_up ? trim_upper_ones : trim_ones;

    // a tie goes to the code with at most half ones
    choice_low_ones  = (trim_phase == T_WALK) ? pair_low_ones  : new_low_ones;
    choice_high_ones = (trim_phase == T_WALK) ? pair_high_ones : new_high_ones;
    take_high        = (half_ones - choice_high_ones) <= (choice_low_ones - half_ones);

    case (trim_phase)
      T_WALK: begin
        if (trim_walked && trim_up != trim_last_up) begin
          trim_work_next  = take_high ? pair_high : pair_low;
          trim_phase_next = T_DONE;
        end else if (trim_steps == WALK_STEPS || (trim_up && trim_work == TRIM_HIGH) ||
                     (!trim_up && trim_work == TRIM_LOW)) begin
          trim_work_next     = TRIM_LOW;
          trim_attempts_next = '0;
          trim_phase_next    = T_LOW_END;
        end else begin
          trim_work_next       = trim_up ? trim_work + 7'd1 : trim_work - 7'd1;
          trim_steps_next      = trim_steps + 3'd1;
          trim_lower_ones_next = trim_ones;
        end
      end

      T_LOW_END: begin
        if (trim_up) begin
          trim_lower_ones_next = trim_ones;
          trim_work_next       = TRIM_HIGH;
          trim_phase_next      = T_HIGH_END;
        end else if (trim_attempts >= retry) begin
          trim_failed_next = 1'b1;
          trim_phase_next  = T_DONE;
        end else begin
          trim_attempts_next = trim_attempts + 4'd1;
        end
      end

      T_HIGH_END: begin
        if (!trim_up) begin
          trim_upper_ones_next = trim_ones;
          trim_lower_next      = TRIM_LOW;
          trim_upper_next      = TRIM_HIGH;
          trim_work_next       = '0;
          trim_phase_next      = T_BISECT;
        end else if (trim_attempts >= retry) begin
          trim_failed_next = 1'b1;
          trim_phase_next  = T_DONE;
        end else begin
          trim_attempts_next = trim_attempts + 4'd1;
          trim_work_next     = TRIM_LOW;
          trim_phase_next    = T_LOW_END;
        end
      end

      T_BISECT: begin
        trim_lower_next      = new_low;
        trim_upper_next      = new_high;
        trim_lower_ones_next = new_low_ones;
        trim_upper_ones_next = new_high_ones;
        if (new_high - new_low == 7'd1) begin
          trim_work_next  = take_high ? new_high : new_low;
          trim_phase_next = T_DONE;
        end else begin
          trim_work_next = 7'(({new_low[6], new_low} + {new_high[6], new_high}) >> 1);
        end
      end

      default: ;
    endcase
  end

  // ===========================================================================
  // Runs of the sweep
  // ===========================================================================

  // The runs turn in a ring in the same way as the lane widths below, so a
  // run is read as it passes stage 0.
  logic [RUNS-1:0][15:0] run_ring;
  logic                  run_store;

  assign run_store = state == S_STORE && run_at == run_count[2:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_ring <= {(RUNS / 2){16'hFFFF, 16'h0000}};
    end else begin
      for (int stage = 0; stage < RUNS - 1; stage++) run_ring[stage] <= ~run_ring[stage + 1];
      run_ring[RUNS-1] <= run_store ? ~{run_first, run_last} : ~run_ring[0];
    end
  end

  // ===========================================================================
  // Measures of the run at the head of the ring
  // ===========================================================================

  logic [2:0] setup_index;
  logic       setup_runs;
  logic       run_here;
  logic [7:0] scan_first;
  logic [7:0] scan_last;
  logic [7:0] scan_width;
  logic [8:0] scan_double;
  logic [8:0] scan_estimate;
  logic       scan_wide;
  logic       scan_valid;
  logic       scan_guarded;
  logic [7:0] scan_middle;
  logic       scan_active;
  logic [8:0] sample_next;

  always_comb begin
    if (job == J_UI)                                  setup_index = right_set ? right : left;
    else if (job == J_RIVAL_LOW || job == J_RIVAL_HIGH) setup_index = rival;
    else                                              setup_index = best;

    setup_runs = job == J_A_LOW || job == J_A_HIGH || job == J_UI ||
                 job == J_RIVAL_LOW || job == J_RIVAL_HIGH;
    run_here   = run_at == ((state == S_EDGE_SETUP) ? setup_index : scan[2:0]);

    // run at the head of the ring
    scan_first    = run_ring[0][15:8];
    scan_last     = run_ring[0][7:0];
    scan_width    = scan_last - scan_first;
    scan_double   = {scan_width, 1'b0};
    scan_estimate = {1'b0, scan_width} + {1'b0, step};
    scan_wide     = scan_double >= {1'b0, widest};
    scan_valid    = scan_first != 8'd0 && scan_last != CODE_LAST && scan_wide &&
                    scan_estimate >= {1'b0, min_width};
    scan_guarded  = scan_first > guard && ({1'b0, scan_last} + {1'b0, guard}) < {1'b0, CODE_LAST};
    scan_middle   = 8'(({1'b0, scan_first} + {1'b0, scan_last} + 9'd1) >> 1);
    scan_active   = scan < run_count;
    sample_next   = {1'b0, sample} + {1'b0, step};
  end

  // ===========================================================================
  // Edge searches
  // ===========================================================================

  logic [7:0]  setup_base;
  logic [7:0]  setup_near;
  logic [7:0]  setup_far;
  logic [7:0]  setup_in;
  logic [7:0]  setup_out;
  edge_phase_t setup_phase;
  logic        setup_up;
  logic        setup_walk;
  logic        tracking;
  logic [7:0]  track_half;
  logic [8:0]  track_inner;
  logic [7:0]  edge_middle;
  logic [7:0]  edge_target;
  logic [8:0]  edge_distance;
  logic        edge_close;
  logic        edge_at_end;

  // code moved up or down by size, held at the ends of the line
  function automatic logic [7:0] shift_code(input logic [7:0] code, input logic up, input logic [7:0] size);
    logic [9:0] sum;
    sum = {2'b00, code} + (up ? {2'b00, size} : {2'b11, ~size}) + {9'd0, !up};
    if (up) return sum[8] ? CODE_LAST : sum[7:0];
    return sum[9] ? 8'd0 : sum[7:0];
  endfunction

  always_comb begin

    setup_phase = E_INSIDE;
    setup_walk  = 1'b0;
    tracking    = 1'b0;
    case (job)
      J_A_LOW, J_RIVAL_LOW: begin
        setup_base  = scan_first;
        setup_up    = 1'b0;
        setup_phase = E_BISECT;
      end

      J_A_HIGH, J_RIVAL_HIGH: begin
        setup_base  = scan_last;
        setup_up    = 1'b1;
        setup_phase = E_BISECT;
      end

      J_UI: begin
        setup_base  = right_set ? scan_first : scan_last;
        setup_up    = !right_set;
        setup_phase = E_BISECT;
      end

      J_B_HIGH, J_B_LOW: begin
        setup_base = code_new;
        setup_up   = job == J_B_HIGH;
        setup_walk = 1'b1;
      end

      J_TRACK_A_LOW, J_TRACK_A_HIGH: begin
        setup_base = old_code;
        setup_up   = job == J_TRACK_A_HIGH;
        tracking   = 1'b1;
      end

      default: begin
        setup_base = code_new;
        setup_up   = job == J_TRACK_B_HIGH;
        tracking   = 1'b1;
      end
    endcase

    // A tracked edge lies half the stored width from the centre, the
    // lower one rounded away from it, as the middle is rounded up.
    track_half  = {2'b00, lane_width[6:1]} + {7'd0, !setup_up && lane_width[0]};
    track_inner = {1'b0, track_half} - {5'd0, track_span};
    setup_near  = !tracking ? 8'd0 : track_inner[8] ? 8'd0 : track_inner[7:0];
    setup_far   = !tracking ? step : track_half + {4'd0, track_span};
    setup_in    = shift_code(setup_base, setup_up, setup_near);
    setup_out   = shift_code(setup_base, setup_up, setup_far);

    edge_middle = 8'(({1'b0, edge_in} + {1'b0, edge_out}) >> 1);
    case (edge_phase)
      E_INSIDE:  edge_target = edge_in;
      E_OUTSIDE: edge_target = edge_out;
      default:   edge_target = edge_middle;
    endcase
    edge_distance = {1'b0, edge_in} - {1'b0, edge_out};
    edge_close    = edge_distance == 9'd0 || edge_distance == 9'd1 || edge_distance == 9'h1FF;
    edge_at_end   = edge_out == 8'd0 || edge_out == CODE_LAST;
  end

  // ===========================================================================
  // Window, guard and dcd arithmetic
  // ===========================================================================

  logic [8:0]         sum_b;
  logic [7:0]         window_middle;
  logic [7:0]         window_width;
  logic               rival_end;
  logic [8:0]         code_step;
  logic [7:0]         jump;
  logic [7:0]         ui_span;
  logic               near_low;
  logic               near_high;
  logic signed [9:0]  centre_error;
  logic signed [14:0] centre_scaled;
  logic signed [14:0] spread_wide;
  logic signed [14:0] accumulator_next;
  logic [13:0]        error_size;
  logic signed [9:0]  spread_full;
  logic [7:0]         spread_clamped;
  logic [7:0]         shift_base;
  logic               shift_up;
  logic [7:0]         shift_size;
  logic [7:0]         shifted;

  always_comb begin
    // the rival's high edge is measured before it is stored
    rival_end     = state == S_EDGE_END && job == J_RIVAL_HIGH;
    sum_b         = {1'b0, low} + {1'b0, rival_end ? edge_in : high};
    window_middle = 8'(({1'b0, sum_b} + 10'd1) >> 1);
    window_width  = high - low;
    code_step     = {1'b0, code_new} - {1'b0, old_code};
    jump          = code_step[8] ? 8'(-code_step) : code_step[7:0];
    ui_span       = (right_set ? edge_in : high) - (right_set ? low : edge_in);
    near_low      = low <= guard;
    near_high     = ({1'b0, high} + {1'b0, guard}) >= {1'b0, CODE_LAST};

    // Slicer B's centre less the code, in half codes: from dcd 0 at a first
    // training, from the present dcd at a retrain.
    centre_error  = $signed({1'b0, full ? sum_b0 : sum_b}) - $signed({1'b0, code_new, 1'b0});
    centre_scaled = (15'(centre_error) <<< 4) - 15'(centre_error);
    spread_wide   = $signed({{6{lane_spread[7]}}, lane_spread, 1'b0});
    accumulator_next = (state == S_DCD_SHIFT) ? accumulator - spread_wide : accumulator + spread_wide;
    error_size    = accumulator[14] ? 14'(-accumulator) : 14'(accumulator);

    spread_full   = ($signed({1'b0, sum_b}) - $signed({1'b0, sum_b0})) >>> 1;
    if (spread_full > 10'sd127)       spread_clamped = 8'h7F;
    else if (spread_full < -10'sd127) spread_clamped = 8'h81;
    else                              spread_clamped = spread_full[7:0];

    // one shifter for the walk of an edge and the one-UI move
    shift_base = (state == S_GUARD) ? code_new : edge_out;
    shift_up   = (state == S_GUARD) ? near_low : edge_up;
    shift_size = (state == S_GUARD) ? lane_ui  : step;
    shifted    = shift_code(shift_base, shift_up, shift_size);
  end

  // ===========================================================================
  // Distance from the anchor
  // ===========================================================================

  logic [7:0] measure_middle;
  logic [7:0] scan_distance;
  logic [8:0] scan_key;
  logic [7:0] scan_lead;
  logic       scan_rival;
  logic       rival_wins;

  always_comb begin
    // The same subtractor measures the refined windows of a rival pair at
    // the end of their edge searches.
    measure_middle = (state == S_EDGE_END) ? window_middle : scan_middle;
    scan_distance  = (measure_middle >= anchor) ? measure_middle - anchor : anchor - measure_middle;
    scan_key       = {prefer_guard && !scan_guarded, scan_distance};

    // A coarse sample can move a run by one step at either edge, so a window
    // of the same guard class within two steps of the best is refined too.
    scan_lead  = scan_distance - best_key[7:0];
    scan_rival = scan_valid && scan[2:0] != best && scan_key[8] == best_key[8] &&
                 {1'b0, scan_lead} <= {step, 1'b0};

    // a tie goes to the lower window
    rival_wins = scan_distance < best_key[7:0] || (scan_distance == best_key[7:0] && rival < best);
  end

  // ===========================================================================
  // Per-lane window widths and dcd slopes
  // ===========================================================================

  // The ring turns every cycle, and the visited lane's entry is read and
  // written as it passes stage 0. Odd stages hold their bits inverted, so a
  // stage maps to a bare QN flop with no inverter or hold multiplexer.
  logic [15:0][6:0] width_ring;
  logic [15:0][7:0] spread_ring;
  logic             ring_here;
  logic             ring_write;

  assign ring_here  = ring_lane == lane_now;
  assign ring_write = state == S_APPLY_END && ring_here;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      width_ring  <= {8{7'h7F, 7'h00}};
      spread_ring <= {8{8'hFF, 8'h00}};
    end else begin
      for (int stage = 0; stage < 15; stage++) begin
        width_ring[stage]  <= ~width_ring[stage + 1];
        spread_ring[stage] <= ~spread_ring[stage + 1];
      end
      width_ring[15]  <= ring_write ? ~lane_width  : ~width_ring[0];
      spread_ring[15] <= ring_write ? ~lane_spread : ~spread_ring[0];
    end
  end

  // ===========================================================================
  // Sequence
  // ===========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= S_IDLE;
      resume            <= S_IDLE;
      timer_n           <= '1;
      first_q_n         <= 1'b1;
      full_n            <= 1'b1;
      checking_n        <= 1'b1;
      old_code_n        <= ~(CODE_RESET);
      old_dcd_n         <= ~(DCD_RESET);
      probe_code_n      <= ~(CODE_RESET);
      probe_dcd_n       <= ~(DCD_RESET);
      probe_b_n         <= 1'b1;
      sample_n          <= '1;
      in_run_n          <= 1'b1;
      run_count_n       <= '1;
      run_first_n       <= '1;
      run_last_n        <= '1;
      run_at_n          <= '1;
      anchor_n          <= ~(CODE_MIDDLE);
      prefer_guard_n    <= 1'b0;
      scan_n            <= '1;
      widest_n          <= '1;
      best_set_n        <= 1'b1;
      best_n            <= '1;
      best_key_n        <= '1;
      right_set_n       <= 1'b1;
      right_n           <= '1;
      left_set_n        <= 1'b1;
      left_n            <= '1;
      job               <= J_A_LOW;
      edge_phase        <= E_BISECT;
      edge_in_n         <= '1;
      edge_out_n        <= '1;
      edge_up_n         <= 1'b1;
      edge_walk_n       <= 1'b1;
      edge_lost_n       <= 1'b1;
      low_n             <= '1;
      high_n            <= '1;
      b_end_n           <= 1'b1;
      sum_b0            <= '0;
      code_new_n        <= ~(CODE_RESET);
      dcd_new_n         <= ~(DCD_RESET);
      window_lost_n     <= 1'b1;
      dcd_lost_n        <= 1'b1;
      moved_now_n       <= 1'b1;
      accumulator_n     <= '1;
      best_error_n      <= '1;
      dcd_index_n       <= '1;
      dcd_best_n        <= '1;
      lane_width_n      <= '1;
      lane_spread_n     <= '1;
      ring_lane_n       <= '1;
      trim_side_n       <= 1'b1;
      trim_phase        <= T_DONE;
      trim_work_n       <= '1;
      trim_lower_n      <= '1;
      trim_upper_n      <= '1;
      trim_lower_ones_n <= '1;
      trim_upper_ones_n <= '1;
      trim_attempts_n   <= '1;
      trim_steps_n      <= '1;
      trim_last_up_n    <= 1'b1;
      trim_walked_n     <= 1'b1;
      lane_now_n        <= '1;
      done_n            <= 1'b1;
      fail_n            <= 1'b1;
      realign_n         <= 1'b1;
      rival_set_n       <= 1'b1;
      rival_n           <= '1;
      best_low_n        <= '1;
      refined_n         <= 1'b1;
    end else begin
      timer_n     <= ~(timer + 10'd1);
      ring_lane_n <= ~(ring_lane + 4'd1);
      run_at_n    <= ~(run_at + 3'd1);
      done_n      <= 1'b1;
      realign_n   <= 1'b1;

      case (state)
        // -------------------------------------------------------------------
        // Start and lane visit
        // -------------------------------------------------------------------

        S_IDLE: begin
          if (start) begin
            first_q_n  <= ~(first);
            lane_now_n <= '1;
            checking_n <= 1'b1;
            fail_n     <= 1'b1;
            state      <= S_LANE;
          end
        end

        S_LANE: begin
          if (ring_here) begin
            lane_width_n    <= ~(width_ring[0]);
            lane_spread_n   <= ~(spread_ring[0]);
            full_n          <= ~(first_q || lane_failed);
            old_code_n      <= ~(lane_code);
            old_dcd_n       <= ~(lane_dcd);
            code_new_n      <= ~(lane_code);
            dcd_new_n       <= ~(lane_dcd);
            window_lost_n   <= 1'b1;
            dcd_lost_n      <= 1'b1;
            moved_now_n     <= 1'b1;
            b_end_n         <= 1'b1;
            anchor_n        <= ~(CODE_MIDDLE);
            prefer_guard_n  <= 1'b0;
            trim_side_n     <= 1'b1;
            probe_b_n       <= 1'b1;
            trim_phase      <= trim_phase_t'(first_q ? T_LOW_END : T_WALK);
            trim_work_n     <= ~(first_q ? TRIM_LOW : lane_trim_a);
            trim_attempts_n <= '1;
            trim_steps_n    <= '1;
            trim_walked_n   <= 1'b1;
            timer_n         <= ~(10'd1);
            state           <= S_TRIM_SETTLE;
          end
        end

        // -------------------------------------------------------------------
        // Trim search, slicer A then slicer B
        // -------------------------------------------------------------------

        S_TRIM_SETTLE: begin
          if (elapsed) begin
            timer_n <= ~(10'd1);
            state   <= S_TRIM_COUNT;
          end
        end

        S_TRIM_COUNT: begin
          if (elapsed) begin
            timer_n <= ~(10'd1);
            state   <= S_TRIM_DECIDE;
          end
        end

        S_TRIM_DECIDE: begin
          trim_phase        <= trim_phase_next;
          trim_work_n       <= ~(trim_work_next);
          trim_lower_n      <= ~(trim_lower_next);
          trim_upper_n      <= ~(trim_upper_next);
          trim_lower_ones_n <= ~(trim_lower_ones_next);
          trim_upper_ones_n <= ~(trim_upper_ones_next);
          trim_attempts_n   <= ~(trim_attempts_next);
          trim_steps_n      <= ~(trim_steps_next);
          trim_last_up_n    <= ~(trim_up);
          trim_walked_n     <= 1'b0;
          timer_n           <= ~(10'd1);

          // slicer B follows slicer A with the same search
          if (trim_phase_next == T_DONE && !trim_side) begin
            trim_side_n     <= 1'b0;
            probe_b_n       <= 1'b0;
            trim_phase      <= trim_phase_t'(first_q ? T_LOW_END : T_WALK);
            trim_work_n     <= ~(first_q ? TRIM_LOW : lane_trim_b);
            trim_attempts_n <= '1;
            trim_steps_n    <= '1;
            trim_walked_n   <= 1'b1;
          end

          if (trim_phase_next == T_DONE && trim_side) begin
            if (full) begin
              sample_n    <= '1;
              in_run_n    <= 1'b1;
              run_count_n <= '1;
              state       <= S_SWEEP;
            end else begin
              job   <= J_TRACK_A_LOW;
              state <= S_EDGE_SETUP;
            end
          end else begin
            state <= S_TRIM_SETTLE;
          end
        end

        // -------------------------------------------------------------------
        // Probe: gated code change, realign, relock, count
        // -------------------------------------------------------------------

        S_GATE: begin
          if (elapsed) state <= S_LOAD;
        end

        S_LOAD: state <= S_HOLD;

        S_HOLD: begin
          timer_n <= ~(10'd1);
          state   <= S_RESTART;
        end

        S_RESTART: begin
          if (elapsed) begin
            realign_n <= 1'b0;
            state     <= S_REALIGN;
          end
        end

        S_REALIGN: begin
          timer_n <= ~(10'd1);
          state   <= S_SETTLE;
        end

        S_SETTLE: begin
          if (elapsed) state <= S_RELOCK;
        end

        S_RELOCK: begin
          timer_n <= ~(10'd1);
          state   <= S_COUNT;
        end

        S_COUNT: begin
          if (elapsed) state <= resume;
        end

        // -------------------------------------------------------------------
        // Coarse sweep of the whole line
        // -------------------------------------------------------------------

        S_SWEEP: begin
          probe_code_n <= ~(sample);
          probe_dcd_n  <= ~(full ? 4'd0 : old_dcd);
          probe_b_n    <= 1'b1;
          resume       <= S_SWEEP_RESULT;
          timer_n      <= ~(10'd1);
          if (sample == lane_code && (full ? 4'd0 : old_dcd) == lane_dcd) begin
            state <= S_SETTLE;
          end else begin
            state <= S_GATE;
          end
        end

        S_SWEEP_RESULT: begin
          if (pass && !in_run) run_first_n <= ~(sample);
          if (pass)            run_last_n <= ~(sample);
          in_run_n <= ~(pass);

          if (run_count < 4'(RUNS) && ((!pass && in_run) || (pass && sample == CODE_LAST))) begin
            state <= S_STORE;
          end else if (sample == CODE_LAST) begin
            scan_n   <= '1;
            widest_n <= '1;
            state    <= S_WIDEST;
          end else begin
            sample_n <= ~(sample_next[8] ? CODE_LAST : sample_next[7:0]);
            state    <= S_SWEEP;
          end
        end

        // the finished run enters the ring at its own place
        S_STORE: begin
          if (run_at == run_count[2:0]) begin
            run_count_n <= ~(run_count + 4'd1);
            if (sample == CODE_LAST) begin
              scan_n   <= '1;
              widest_n <= '1;
              state    <= S_WIDEST;
            end else begin
              sample_n <= ~(sample_next[8] ? CODE_LAST : sample_next[7:0]);
              state    <= S_SWEEP;
            end
          end
        end

        // -------------------------------------------------------------------
        // Window choice
        // -------------------------------------------------------------------

        S_WIDEST: begin
          if (scan_active) begin
            if (run_here) begin
              if (scan_width > widest) widest_n <= ~(scan_width);
              scan_n <= ~(scan + 4'd1);
            end
          end else begin
            scan_n     <= '1;
            best_set_n <= 1'b1;
            state      <= S_CHOOSE;
          end
        end

        S_CHOOSE: begin
          if (scan_active) begin
            if (run_here) begin
              if (scan_valid && (!best_set || scan_key < best_key)) begin
                best_set_n <= 1'b0;
                best_n     <= ~(scan[2:0]);
                best_key_n <= ~(scan_key);
              end
              scan_n <= ~(scan + 4'd1);
            end
          end else begin
            scan_n      <= '1;
            right_set_n <= 1'b1;
            left_set_n  <= 1'b1;
            rival_set_n <= 1'b1;
            refined_n   <= 1'b1;
            state       <= S_NEIGHBOUR;
          end
        end

        // The UI comes from a neighbouring full window: rising edges with the
        // one above, else falling edges with the one below.
        S_NEIGHBOUR: begin
          if (!best_set && moved_now) begin
            // no window one UI on, so the tracked one is kept
            moved_now_n <= 1'b1;
            job         <= J_TRACK_B_LOW;
            state       <= S_EDGE_SETUP;
          end else if (!best_set) begin
            window_lost_n <= 1'b0;
            code_new_n    <= ~(old_code);
            dcd_new_n     <= ~(old_dcd);
            state         <= S_APPLY;
          end else if (scan_active) begin
            if (run_here) begin
              if (scan_wide && scan[2:0] > best && !right_set) begin
                right_set_n <= 1'b0;
                right_n     <= ~(scan[2:0]);
              end
              if (scan_wide && scan[2:0] < best) begin
                left_set_n <= 1'b0;
                left_n     <= ~(scan[2:0]);
              end
              if (scan_rival && !rival_set && !refined) begin
                rival_set_n <= 1'b0;
                rival_n     <= ~(scan[2:0]);
              end
              scan_n <= ~(scan + 4'd1);
            end
          end else if (!refined) begin
            job   <= J_A_LOW;
            state <= S_EDGE_SETUP;
          end else if (right_set || left_set) begin
            job   <= J_UI;
            state <= S_EDGE_SETUP;
          end else begin
            state <= S_WINDOW;
          end
        end

        // -------------------------------------------------------------------
        // Edge search: inside, outside, then bisection
        // -------------------------------------------------------------------

        S_EDGE_SETUP: begin
          if (!setup_runs || run_here) begin
            edge_in_n   <= ~(setup_in);
            edge_out_n  <= ~(setup_out);
            edge_phase  <= setup_phase;
            edge_up_n   <= ~(setup_up);
            edge_walk_n <= ~(setup_walk);
            edge_lost_n <= 1'b1;
            probe_b_n   <= ~(job == J_B_HIGH || job == J_B_LOW || job == J_TRACK_B_LOW || job == J_TRACK_B_HIGH);
            if (full) probe_dcd_n <= ~((job == J_B_HIGH || job == J_B_LOW) && b_end ? DCD_LAST : 4'd0);
            else      probe_dcd_n <= ~(old_dcd);
            state <= S_EDGE;
          end
        end

        S_EDGE: begin
          resume       <= S_EDGE_RESULT;
          timer_n      <= ~(10'd1);
          probe_code_n <= ~(edge_target);
          if (edge_phase == E_BISECT && edge_close) begin
            state <= S_EDGE_END;
          end else if (edge_target == lane_code && probe_dcd == lane_dcd) begin
            state <= S_SETTLE;
          end else begin
            state <= S_GATE;
          end
        end

        S_EDGE_RESULT: begin
          state <= S_EDGE;
          case (edge_phase)
            E_INSIDE: begin
              if (!pass) begin
                edge_lost_n <= 1'b0;
                state       <= S_EDGE_END;
              end else begin
                edge_phase <= E_OUTSIDE;
              end
            end

            E_OUTSIDE: begin
              if (!pass) begin
                edge_phase <= E_BISECT;
              end else if (edge_walk && !edge_at_end) begin
                edge_in_n  <= ~(edge_out);
                edge_out_n <= ~(shifted);
              end else if (edge_walk) begin
                edge_in_n <= ~(edge_out);
                state     <= S_EDGE_END;
              end else begin
                edge_lost_n <= 1'b0;
                state       <= S_EDGE_END;
              end
            end

            default: begin
              if (pass) edge_in_n <= ~(probe_code);
              else      edge_out_n <= ~(probe_code);
            end
          endcase
        end

        S_EDGE_END: begin
          state <= S_EDGE_SETUP;
          case (job)
            J_A_LOW: begin
              low_n <= ~(edge_in);
              job   <= J_A_HIGH;
            end

            J_A_HIGH: begin
              high_n <= ~(edge_in);
              if (rival_set)                  job <= J_RIVAL_LOW;
              else if (right_set || left_set) job <= J_UI;
              else                            state <= S_WINDOW;
            end

            // the best window's low edge is kept aside with its distance
            J_RIVAL_LOW: begin
              low_n       <= ~(edge_in);
              best_low_n  <= ~(low);
              best_key_n  <= ~({best_key[8], scan_distance});
              job         <= J_RIVAL_HIGH;
            end

            // the neighbours are found again around a winning rival
            J_RIVAL_HIGH: begin
              rival_set_n <= 1'b1;
              if (rival_wins) begin
                best_n      <= ~(rival);
                high_n      <= ~(edge_in);
                refined_n   <= 1'b0;
                scan_n      <= '1;
                right_set_n <= 1'b1;
                left_set_n  <= 1'b1;
                state       <= S_NEIGHBOUR;
              end else begin
                low_n <= ~(best_low);
                if (right_set || left_set) job <= J_UI;
                else                       state <= S_WINDOW;
              end
            end

            J_UI: state <= S_WINDOW;

            J_TRACK_A_LOW: begin
              low_n <= ~(edge_in);
              job   <= J_TRACK_A_HIGH;
            end

            J_TRACK_A_HIGH: begin
              high_n <= ~(edge_in);
              state  <= S_WINDOW;
            end

            J_TRACK_B_LOW: begin
              low_n <= ~(edge_in);
              job   <= J_TRACK_B_HIGH;
            end

            J_TRACK_B_HIGH: begin
              high_n <= ~(edge_in);
              state  <= S_DCD_PREPARE;
            end

            J_B_HIGH: begin
              high_n <= ~(edge_in);
              job    <= J_B_LOW;
            end

            default: begin
              low_n <= ~(edge_in);
              state <= S_DCD_PREPARE;
            end
          endcase

          // A lost slicer A edge sends the lane to a sweep for the window
          // nearest the present code. Slicer B is tracked with slicer A's
          // width, so a lost B edge is searched outward from the code before
          // the dcd is kept.
          if (edge_lost) begin
            if (job == J_TRACK_A_LOW || job == J_TRACK_A_HIGH) begin
              anchor_n       <= ~(old_code);
              prefer_guard_n <= 1'b1;
              sample_n       <= '1;
              in_run_n       <= 1'b1;
              run_count_n    <= '1;
              state          <= S_SWEEP;
            end else if (job == J_TRACK_B_LOW || job == J_TRACK_B_HIGH) begin
              job   <= J_B_HIGH;
              state <= S_EDGE_SETUP;
            end else begin
              dcd_lost_n <= 1'b0;
              dcd_new_n  <= ~(old_dcd);
              state      <= S_APPLY;
            end
          end
        end

        // -------------------------------------------------------------------
        // Slicer A window, guard and one-UI move
        // -------------------------------------------------------------------

        S_WINDOW: begin
          code_new_n   <= ~(window_middle);
          lane_width_n <= ~(window_width[7] ? 7'h7F : window_width[6:0]);
          state        <= S_GUARD;
        end

        S_GUARD: begin
          state <= S_EDGE_SETUP;
          job   <= job_t'(full ? J_B_HIGH : J_TRACK_B_LOW);

          // A sweep that left the present window counts as the move.
          if (!full && !moved_now) begin
            if (jump > {1'b0, lane_ui[7:1]} && lane_ui != 8'd0) begin
              moved_now_n <= 1'b0;
            end else if ((near_low || near_high) && lane_ui != 8'd0) begin
              moved_now_n    <= 1'b0;
              anchor_n       <= ~(shifted);
              prefer_guard_n <= 1'b1;
              sample_n       <= '1;
              in_run_n       <= 1'b1;
              run_count_n    <= '1;
              state          <= S_SWEEP;
            end
          end
        end

        // -------------------------------------------------------------------
        // dcd that centres slicer B on the code
        // -------------------------------------------------------------------

        S_DCD_PREPARE: begin
          if (full && !b_end) begin
            sum_b0  <= sum_b;
            b_end_n <= 1'b0;
            job     <= J_B_HIGH;
            state   <= S_EDGE_SETUP;
          end else begin
            if (full) lane_spread_n <= ~(spread_clamped);
            accumulator_n <= ~(centre_scaled);
            dcd_index_n   <= ~(full ? 4'd0 : old_dcd);
            state         <= S_DCD_SHIFT;
          end
        end

        // back to dcd 0 along the stored slope
        S_DCD_SHIFT: begin
          if (dcd_index != 4'd0) begin
            accumulator_n <= ~(accumulator_next);
            dcd_index_n   <= ~(dcd_index - 4'd1);
          end else begin
            state <= S_DCD_SEARCH;
          end
        end

        S_DCD_SEARCH: begin
          if (dcd_index == 4'd0 || error_size < best_error) begin
            best_error_n <= ~(error_size);
            dcd_best_n   <= ~(dcd_index);
          end
          accumulator_n <= ~(accumulator_next);
          dcd_index_n   <= ~(dcd_index + 4'd1);
          if (dcd_index == DCD_LAST) begin
            dcd_new_n <= ~((error_size < best_error) ? dcd_index : dcd_best);
            state     <= S_APPLY;
          end
        end

        // -------------------------------------------------------------------
        // Final codes of the lane
        // -------------------------------------------------------------------

        S_APPLY: begin
          probe_code_n <= ~(code_new);
          probe_dcd_n  <= ~(dcd_new);
          probe_b_n    <= 1'b1;
          resume       <= S_APPLY_END;
          timer_n      <= ~(10'd1);
          if (code_new == lane_code && dcd_new == lane_dcd) begin
            state <= S_SETTLE;
          end else begin
            state <= S_GATE;
          end
        end

        S_APPLY_END: begin
          if (ring_here) begin
            lane_now_n <= ~(lane_now + 4'd1);
            if (lane_now == 4'd15) begin
              checking_n <= 1'b0;
              state      <= S_CHECK;
            end else begin
              state <= S_LANE;
            end
          end
        end

        // -------------------------------------------------------------------
        // Stream check of every lane
        // -------------------------------------------------------------------

        S_CHECK: begin
          resume  <= S_CHECK_RESULT;
          timer_n <= ~(10'd1);
          state   <= S_SETTLE;
        end

        // slicer A, then slicer B of the same lane
        S_CHECK_RESULT: begin
          probe_b_n <= ~(!probe_b);
          if (probe_b) begin
            lane_now_n <= ~(lane_now + 4'd1);
            state      <= state_t'((lane_now == 4'd15) ? S_DONE : S_CHECK);
          end else begin
            state <= S_CHECK;
          end
        end

        S_DONE: begin
          checking_n <= 1'b1;
          done_n     <= 1'b0;
          fail_n     <= ~((|deskew_fail) || (|prbs_fail));
          state      <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase
    end
  end

  // ===========================================================================
  // Per-lane codes and flags
  // ===========================================================================

  logic starting;
  logic gating;
  logic trim_end;
  // The enables are decoded from two flops of the sequence. Both flops are
  // low whenever lane_now changes, so the decoded enables cannot glitch.
  assign deskew_en = ~({16{gate_low}} & lane_select);
  assign cal_en    = {16{calibrating}} & lane_select;

  always_comb begin
    starting = state == S_IDLE && start;
    trim_end = state == S_TRIM_DECIDE && trim_phase_next == T_DONE;
    case (state)
      S_SWEEP: gating = !(sample == lane_code && (full ? 4'd0 : old_dcd) == lane_dcd);
      S_EDGE:  gating = !(edge_phase == E_BISECT && edge_close) &&
                        !(edge_target == lane_code && probe_dcd == lane_dcd);
      S_APPLY: gating = !(code_new == lane_code && dcd_new == lane_dcd);
      default: gating = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      deskew_code_n <= ~({16{CODE_RESET}});
      dcd_n         <= ~({16{DCD_RESET}});
      trim_a_n      <= '1;
      trim_b_n      <= '1;
      gate_low_n    <= 1'b1;
      calibrating_n <= 1'b1;
      cal_fail_a_n  <= '1;
      cal_fail_b_n  <= '1;
      deskew_fail_n <= '1;
      dcd_fail_n    <= '1;
      prbs_fail_n   <= '1;
      moved_n       <= '1;
      ui_measured_n <= '1;
    end else begin
      if (gating)                    gate_low_n <= 1'b0;
      if (state == S_HOLD)           gate_low_n <= 1'b1;
      if (state == S_LANE && ring_here) calibrating_n <= 1'b0;
      if (trim_end && trim_side)     calibrating_n <= 1'b1;

      for (int lane = 0; lane < 16; lane++) begin
        if (starting) begin
          prbs_fail_n[lane] <= 1'b1;
          moved_n[lane]     <= 1'b1;
          if (first) begin
            cal_fail_a_n[lane]  <= 1'b1;
            cal_fail_b_n[lane]  <= 1'b1;
            deskew_fail_n[lane] <= 1'b1;
            dcd_fail_n[lane]    <= 1'b1;
          end
        end

        if (lane_select[lane]) begin
          // trim lines
          if (state == S_TRIM_SETTLE && !trim_side) trim_a_n[lane] <= ~(trim_work);
          if (state == S_TRIM_SETTLE && trim_side)  trim_b_n[lane] <= ~(trim_work);
          if (trim_end && !trim_side) cal_fail_a_n[lane] <= ~(trim_failed_next);
          if (trim_end && trim_side) cal_fail_b_n[lane] <= ~(trim_failed_next);

          // deskew line
          if (state == S_LOAD) begin
            deskew_code_n[lane] <= ~(probe_code);
            dcd_n[lane]         <= ~(probe_dcd);
          end

          // results
          if (state == S_APPLY_END) begin
            deskew_fail_n[lane] <= ~(window_lost);
            dcd_fail_n[lane]    <= ~(dcd_lost);
            if (moved_now && jump > {1'b0, lane_ui[7:1]}) moved_n[lane] <= 1'b0;
          end
          if (state == S_EDGE_END && job == J_UI && !edge_lost)
            ui_measured_n[lane] <= ~(ui_span);
          if (state == S_CHECK_RESULT && error) prbs_fail_n[lane] <= 1'b0;
        end
      end
    end
  end

  // ===========================================================================
  // Status
  // ===========================================================================

  assign busy = state != S_IDLE;

  always_comb begin
    case (state)
      S_IDLE:                                         step_now = 4'd0;
      S_LANE, S_TRIM_SETTLE, S_TRIM_COUNT,
      S_TRIM_DECIDE:                                  step_now = 4'd1;
      S_SWEEP, S_SWEEP_RESULT, S_STORE:               step_now = 4'd2;
      S_WIDEST, S_CHOOSE, S_NEIGHBOUR:                step_now = 4'd3;
      S_EDGE_SETUP, S_EDGE, S_EDGE_RESULT, S_EDGE_END: step_now = 4'd4;
      S_WINDOW, S_GUARD:                              step_now = 4'd5;
      S_DCD_PREPARE, S_DCD_SHIFT, S_DCD_SEARCH:       step_now = 4'd6;
      S_APPLY, S_APPLY_END:                           step_now = 4'd7;
      S_CHECK, S_CHECK_RESULT, S_DONE:                step_now = 4'd8;
      default:                                        step_now = 4'd9;
    endcase
  end

endmodule
