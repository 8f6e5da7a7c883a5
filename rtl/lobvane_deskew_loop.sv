// =============================================================================
// lobvane_deskew_loop.sv     Window search, dcd and moves of one lane
// =============================================================================

module lobvane_deskew_loop
  import lobvane_regs_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  logic          command_valid,
  input  loop_command_t command,
  input  logic [7:0]    step,
  input  logic          load,
  input  logic          evaluate,
  input  logic          finish,
  input  logic [7:0]    errors_a,
  input  logic [7:0]    errors_b,
  input  logic [6:0]    span,
  input  logic [7:0]    min_width,
  input  logic [7:0]    ui_codes,
  output logic [7:0]    code,
  output logic [3:0]    dcd,
  output logic          found,
  output logic          need_full,
  output logic          dcd_fail,
  output logic          busy,
  output logic          move_later,
  output logic          move_earlier,
  output logic [7:0]    ui_measured
);

  localparam logic [7:0] CODE_MIDDLE = 8'd127;
  localparam logic [7:0] CODE_RESET  = 8'd128;
  localparam logic [3:0] DCD_RESET   = 4'd8;

  // sweep
  loop_command_t sweep;
  logic          active;
  logic          slicer_b;
  logic          in_range;

  // runs
  logic          in_run;
  logic [7:0]    run_first;
  logic          best_set;
  logic          best_valid;
  logic [7:0]    best_mid;
  logic [7:0]    best_metric;
  logic          previous_set;
  logic          previous_best;
  logic [7:0]    previous_mid;

  // results
  logic [7:0]    result;
  logic [3:0]    dcd_result;
  logic [7:0]    old_code;
  logic [7:0]    centre_b0;
  logic [7:0]    centre_b15;
  logic          found_b0;
  logic          found_b15;

  // dcd and move arithmetic
  logic               dcd_busy;
  logic signed [13:0] accumulator;
  logic [3:0]         dcd_index;
  logic [13:0]        best_error;
  logic [3:0]         best_dcd;
  logic               move_busy;
  logic signed [9:0]  residual;

  // ---------------------------------------------------------------------------
  // Range and anchor of the sweep
  // ---------------------------------------------------------------------------

  // The result holds still during a sweep, so the range and anchor follow
  // from it and the command instead of being stored.
  logic       full_range;
  logic [8:0] local_low;
  logic [8:0] local_high;
  logic [7:0] low_edge;
  logic [7:0] high_edge;
  logic [7:0] anchor;

  assign full_range = sweep == LOOP_FULL || sweep == LOOP_FULL_PRESENT;
  assign local_low  = {1'b0, result} - {2'b00, span};
  assign local_high = {1'b0, result} + {2'b00, span};
  assign low_edge   = full_range ? 8'd0   : (local_low[8] || local_low == 9'd0) ? 8'd1 : local_low[7:0];
  assign high_edge  = full_range ? 8'd255 : (local_high > 9'd254) ? 8'd254 : local_high[7:0];
  assign anchor     = (sweep == LOOP_FULL) ? CODE_MIDDLE : result;

  // ---------------------------------------------------------------------------
  // Trial code of this step
  // ---------------------------------------------------------------------------

  logic [8:0] trial;
  logic       trial_in_range;
  logic [3:0] sweep_dcd;

  always_comb begin
    trial          = {1'b0, low_edge} + {1'b0, step};
    trial_in_range = active && (trial <= {1'b0, high_edge});

    case (sweep)
      LOOP_FULL: sweep_dcd = 4'd0;
      LOOP_B0:   sweep_dcd = 4'd0;
      LOOP_B15:  sweep_dcd = 4'd15;
      default:   sweep_dcd = dcd_result;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Run closing at this code
  // ---------------------------------------------------------------------------

  logic       pass;
  logic       at_high_edge;
  logic       closing;
  logic [7:0] close_first;
  logic [7:0] close_last;
  logic       touches;
  logic [8:0] width;
  logic       valid;
  logic [7:0] middle;
  logic [7:0] middle_distance;
  logic [7:0] edge_distance;
  logic       local_a;
  logic       candidate;
  logic [7:0] metric;
  logic       better;

  always_comb begin
    pass         = slicer_b ? (errors_b == 8'd0) : (errors_a == 8'd0);
    at_high_edge = code == high_edge;
    closing      = pass ? at_high_edge : in_run;
    close_first  = in_run ? run_first : code;
    close_last   = pass ? code : code - 8'd1;
    touches      = (close_first == low_edge) || (pass && at_high_edge);
    width        = {1'b0, close_last} - {1'b0, close_first} + 9'd1;
    valid        = !touches && (width >= {1'b0, min_width});

    middle          = 8'(({1'b0, close_first} + {1'b0, close_last} + 9'd1) >> 1);
    middle_distance = (middle >= anchor) ? middle - anchor : anchor - middle;

    if (anchor < close_first) begin
      edge_distance = close_first - anchor;
    end else if (anchor > close_last) begin
      edge_distance = anchor - close_last;
    end else begin
      edge_distance = 8'd0;
    end

    // A retrain's local sweep takes the run at or nearest the present code
    // first and judges it afterwards, so a nearer sliver forces the full sweep.
    local_a   = sweep == LOOP_LOCAL_A;
    candidate = local_a || valid;
    metric    = local_a ? edge_distance : middle_distance;
    better    = candidate && (!best_set || metric < best_metric);
  end

  // ---------------------------------------------------------------------------
  // dcd and move steps
  // ---------------------------------------------------------------------------

  logic [8:0]         centre_offset;
  logic [8:0]         centre_spread;
  logic signed [13:0] offset_wide;
  logic signed [13:0] accumulator_step;
  logic [13:0]        error_now;
  logic               dcd_better;
  logic [7:0]         ui_used;
  logic [9:0]         residual_size;
  logic               move_needed;

  assign centre_offset = {1'b0, centre_b0} - {1'b0, result};
  assign centre_spread = {1'b0, centre_b0} - {1'b0, centre_b15};
  assign offset_wide      = 14'($signed(centre_offset));
  assign accumulator_step = 14'($signed(centre_spread));

  assign error_now  = accumulator[13] ? 14'(-accumulator) : 14'(accumulator);
  assign dcd_better = (dcd_index == 4'd0) || (error_now < best_error);

  assign ui_used       = (ui_measured != 8'd0) ? ui_measured : ui_codes;
  assign residual_size = residual[9] ? 10'(-residual) : 10'(residual);
  assign move_needed   = (ui_used != 8'd0) && (residual_size > {3'b000, ui_used[7:1]});

  // ---------------------------------------------------------------------------
  // Engine
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweep            <= LOOP_CLEAR;
      active           <= 1'b0;
      slicer_b         <= 1'b0;
      in_range         <= 1'b0;
      in_run           <= 1'b0;
      run_first        <= '0;
      best_set         <= 1'b0;
      best_valid       <= 1'b0;
      best_mid         <= '0;
      best_metric      <= '0;
      previous_set     <= 1'b0;
      previous_best    <= 1'b0;
      previous_mid     <= '0;
      result           <= CODE_RESET;
      dcd_result       <= DCD_RESET;
      old_code         <= CODE_RESET;
      centre_b0        <= '0;
      centre_b15       <= '0;
      found_b0         <= 1'b0;
      found_b15        <= 1'b0;
      code             <= CODE_RESET;
      dcd              <= DCD_RESET;
      found            <= 1'b0;
      need_full        <= 1'b0;
      dcd_fail         <= 1'b0;
      ui_measured      <= '0;
      dcd_busy         <= 1'b0;
      accumulator      <= '0;
      dcd_index        <= '0;
      best_error       <= '0;
      best_dcd         <= '0;
      move_busy        <= 1'b0;
      residual         <= '0;
      move_later       <= 1'b0;
      move_earlier     <= 1'b0;
    end else begin
      move_later   <= 1'b0;
      move_earlier <= 1'b0;

      // commands
      if (command_valid) begin
        sweep         <= command;
        in_run        <= 1'b0;
        best_set      <= 1'b0;
        best_valid    <= 1'b0;
        previous_set  <= 1'b0;
        previous_best <= 1'b0;
        slicer_b      <= (command == LOOP_B0) || (command == LOOP_B15);
        active        <= 1'b0;

        case (command)
          LOOP_CLEAR: begin
            found       <= 1'b0;
            need_full   <= 1'b0;
            dcd_fail    <= 1'b0;
            ui_measured <= '0;
            result      <= CODE_RESET;
            dcd_result  <= DCD_RESET;
            old_code    <= CODE_RESET;
            found_b0    <= 1'b0;
            found_b15   <= 1'b0;
            dcd_busy    <= 1'b0;
            move_busy   <= 1'b0;
          end

          LOOP_FULL:         active <= !found;
          LOOP_FULL_PRESENT: active <= need_full;

          LOOP_LOCAL_A: begin
            active    <= found;
            old_code  <= result;
            need_full <= 1'b0;
          end

          LOOP_B0: begin
            active   <= found;
            found_b0 <= 1'b0;
          end

          LOOP_B15: begin
            active    <= found;
            found_b15 <= 1'b0;
          end

          LOOP_DCD: begin
            if (found && found_b0 && found_b15) begin
              dcd_busy         <= 1'b1;
              dcd_index        <= '0;
              accumulator      <= (offset_wide <<< 4) - offset_wide;
            end else if (found) begin
              dcd_result <= DCD_RESET;
              dcd_fail   <= 1'b1;
            end
          end

          LOOP_MOVE: begin
            if (found) begin
              move_busy <= 1'b1;
              residual  <= {2'b00, result} - {2'b00, old_code};
            end
          end

          default: ;
        endcase
      end

      // code of each step
      if (load) begin
        in_range <= trial_in_range;
        if (trial_in_range) begin
          code <= trial[7:0];
          dcd  <= sweep_dcd;
        end else begin
          code <= result;
          dcd  <= dcd_result;
        end
      end

      // run tracking
      if (evaluate && active && in_range) begin
        if (closing) begin
          in_run <= 1'b0;
          if (better) begin
            best_set    <= 1'b1;
            best_valid  <= valid;
            best_mid    <= middle;
            best_metric <= metric;
          end
          if ((sweep == LOOP_FULL || sweep == LOOP_FULL_PRESENT) && valid) begin
            if (previous_set && (better || previous_best)) ui_measured <= middle - previous_mid;
            previous_set  <= 1'b1;
            previous_best <= better;
            previous_mid  <= middle;
          end
        end else if (pass && !in_run) begin
          in_run    <= 1'b1;
          run_first <= code;
        end
      end

      // sweep results
      if (finish && active) begin
        active <= 1'b0;
        case (sweep)
          LOOP_FULL, LOOP_FULL_PRESENT: begin
            if (best_set) begin
              result    <= best_mid;
              found     <= 1'b1;
              need_full <= 1'b0;
            end
          end

          LOOP_LOCAL_A: begin
            if (best_set && best_valid) result <= best_mid;
            else                        need_full <= 1'b1;
          end

          LOOP_B0: begin
            centre_b0 <= best_mid;
            found_b0  <= best_set;
          end

          LOOP_B15: begin
            centre_b15 <= best_mid;
            found_b15  <= best_set;
          end

          default: ;
        endcase
      end

      // dcd that puts slicer B's centre on the code
      if (dcd_busy) begin
        if (dcd_better) begin
          best_error <= error_now;
          best_dcd   <= dcd_index;
        end
        accumulator <= accumulator - accumulator_step;
        dcd_index   <= dcd_index + 4'd1;
        if (dcd_index == 4'd15) begin
          dcd_result <= dcd_better ? dcd_index : best_dcd;
          dcd_busy   <= 1'b0;
        end
      end

      // one-UI moves, one a cycle
      if (move_busy) begin
        if (!move_needed) begin
          move_busy <= 1'b0;
        end else if (!residual[9]) begin
          move_later <= 1'b1;
          residual   <= residual - {2'b00, ui_used};
        end else begin
          move_earlier <= 1'b1;
          residual     <= residual + {2'b00, ui_used};
        end
      end
    end
  end

  assign busy = dcd_busy || move_busy;

endmodule
