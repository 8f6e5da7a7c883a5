// =============================================================================
// lobvane_regs.sv            Control and status registers of the RX die
// =============================================================================

module lobvane_regs
  import lobvane_regs_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              reg_we,
  input  logic [7:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  output logic [31:0]       reg_rdata,

  // control
  output logic              start,
  output logic              retrain_now,
  output logic              auto_start,
  output logic              retrain_enable,
  output logic [7:0]        settle_cycles,
  output logic [11:0]       ack_timeout,
  output logic [11:0]       train_timeout,
  output logic [7:0]        drain_timeout,
  output logic [7:0]        frame_timeout,
  output logic [19:0]       retrain_period,
  output logic [7:0]        gate_wait,
  output logic [7:0]        restart_wait,
  output logic [7:0]        lock_wait,
  output logic [7:0]        count_words,
  output logic [7:0]        cal_settle,
  output logic [4:0]        cal_count,
  output logic [3:0]        retry,
  output logic [7:0]        min_width,
  output logic [7:0]        guard,
  output logic [3:0]        track_span,
  output logic [3:0]        coarse_step,

  // status
  input  seq_state_t        state,
  input  logic              ready,
  input  logic              rx_valid,
  input  logic              retraining,
  input  logic              timeout,
  input  seq_state_t        timeout_state,
  input  logic              ack_timeout_flag,
  input  logic              frame_fail,
  input  logic              train_fail,
  input  logic              train_busy,
  input  logic [3:0]        lane_now,
  input  logic [3:0]        step_now,
  input  logic [15:0]       cal_fail_a,
  input  logic [15:0]       cal_fail_b,
  input  logic [15:0]       deskew_fail,
  input  logic [15:0]       dcd_fail,
  input  logic [15:0]       prbs_fail,
  input  logic [15:0]       elastic_slip,
  input  logic [7:0]        move_count,
  input  logic [7:0]        frame_retry_count,
  input  logic [7:0]        retrain_count,
  input  logic [7:0]        drain_timeout_count,
  input  logic [7:0]        peer_exit_count,

  // lanes
  input  logic [15:0][7:0]  deskew_code,
  input  logic [15:0][3:0]  dcd,
  input  logic [15:0][6:0]  trim_a,
  input  logic [15:0][6:0]  trim_b,
  input  logic [15:0]       moved,
  input  logic [15:0]       frame_locked,
  input  logic [15:0][3:0]  bit_offset,
  input  logic [15:0]       word_delay,
  input  logic [15:0][7:0]  ui_measured
);

  // ---------------------------------------------------------------------------
  // Command bits
  // ---------------------------------------------------------------------------

  // The start and retrain bits act in the write cycle itself, so a status read
  // right after the write already shows the new state. Both read as 0.
  assign start       = reg_we && reg_addr == REG_CONTROL && reg_wdata[CONTROL_START];
  assign retrain_now = reg_we && reg_addr == REG_CONTROL && reg_wdata[CONTROL_RETRAIN_NOW];

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  // Each search setting keeps only the bits its range needs, and the rest
  // read as 0.
  logic [3:0] gate_field;
  logic [3:0] restart_field;
  logic [3:0] lock_field;
  logic [3:0] count_field;
  logic [5:0] settle_field;
  logic [5:0] width_field;
  logic [5:0] guard_field;

  assign gate_wait    = {4'd0, gate_field};
  assign restart_wait = {4'd0, restart_field};
  assign lock_wait    = {4'd0, lock_field};
  assign count_words  = {4'd0, count_field};
  assign cal_settle   = {2'd0, settle_field};
  assign min_width    = {2'd0, width_field};
  assign guard        = {2'd0, guard_field};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      auto_start     <= DEFAULT_AUTO_START;
      retrain_enable <= DEFAULT_RETRAIN_ENABLE;
      settle_cycles  <= DEFAULT_SETTLE;
      ack_timeout    <= DEFAULT_ACK_TIMEOUT;
      train_timeout  <= DEFAULT_TRAIN_TIMEOUT;
      drain_timeout  <= DEFAULT_DRAIN_TIMEOUT;
      frame_timeout  <= DEFAULT_FRAME_TIMEOUT;
      retrain_period <= DEFAULT_RETRAIN_PERIOD;
      gate_field     <= DEFAULT_GATE_WAIT;
      restart_field  <= DEFAULT_RESTART_WAIT;
      lock_field     <= DEFAULT_LOCK_WAIT;
      count_field    <= DEFAULT_COUNT_WORDS;
      settle_field   <= DEFAULT_CAL_SETTLE;
      cal_count      <= DEFAULT_CAL_COUNT[7:3];
      retry          <= DEFAULT_RETRY;
      width_field    <= DEFAULT_MIN_WIDTH;
      guard_field    <= DEFAULT_GUARD;
      track_span     <= DEFAULT_TRACK_SPAN;
      coarse_step    <= DEFAULT_COARSE_STEP;
    end else if (reg_we) begin
      case (reg_addr)
        REG_CONTROL: begin
          auto_start     <= reg_wdata[CONTROL_AUTO_START];
          retrain_enable <= reg_wdata[CONTROL_RETRAIN_ENABLE];
        end
        REG_SETTLE:         settle_cycles  <= reg_wdata[7:0];
        REG_ACK_TIMEOUT:    ack_timeout    <= reg_wdata[11:0];
        REG_TRAIN_TIMEOUT:  train_timeout  <= reg_wdata[11:0];
        REG_DRAIN_TIMEOUT:  drain_timeout  <= reg_wdata[7:0];
        REG_FRAME_TIMEOUT:  frame_timeout  <= reg_wdata[7:0];
        REG_RETRAIN_PERIOD: retrain_period <= reg_wdata[19:0];
        REG_STEP_TIMING: begin
          gate_field    <= reg_wdata[3:0];
          restart_field <= reg_wdata[11:8];
          lock_field    <= reg_wdata[19:16];
          count_field   <= reg_wdata[27:24];
        end
        REG_CAL_SEARCH: begin
          settle_field <= reg_wdata[5:0];
          cal_count  <= reg_wdata[15:11];
          retry      <= reg_wdata[19:16];
        end
        REG_DESKEW_SEARCH: begin
          width_field <= reg_wdata[5:0];
          guard_field <= reg_wdata[13:8];
          track_span  <= reg_wdata[19:16];
          coarse_step <= reg_wdata[23:20];
        end
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  logic [3:0]  lane;
  logic [40:0] lane_fields;
  logic [31:0] lane_codes;
  logic [31:0] lane_status;

  // One AND-OR selection of the addressed lane serves both lane groups. It
  // maps to about half the cells of an indexed part-select.
  assign lane = reg_addr[3:0];

  always_comb begin
    lane_fields = '0;
    for (int k = 0; k < 16; k++)
      lane_fields |= {41{lane == 4'(k)}} & {moved[k], frame_locked[k], word_delay[k], bit_offset[k],
                                            ui_measured[k], trim_b[k], trim_a[k], dcd[k], deskew_code[k]};
  end

  // trims as signed bytes
  assign lane_codes  = {lane_fields[25], lane_fields[25:19], lane_fields[18], lane_fields[18:12],
                        4'h0, lane_fields[11:0]};
  assign lane_status = {17'd0, lane_fields[40:26]};

  always_comb begin
    case (reg_addr[7:4])
      REG_LANE_CODES[7:4]:  reg_rdata = lane_codes;
      REG_LANE_STATUS[7:4]: reg_rdata = lane_status;
      4'h0: begin
        case (reg_addr[3:0])
          REG_CONTROL[3:0]:        reg_rdata = {29'd0, retrain_enable, auto_start, 1'b0};
          REG_STATUS[3:0]:         reg_rdata = {step_now, lane_now, 1'b0, train_busy, train_fail, 1'b0,
                                                timeout_state, retraining, |dcd_fail, |deskew_fail,
                                                |{cal_fail_b, cal_fail_a}, |prbs_fail, frame_fail,
                                                ack_timeout_flag, timeout, state == SEQ_FAILED, rx_valid,
                                                ready, 1'b0, state};
          REG_CAL_FAIL[3:0]:       reg_rdata = {cal_fail_b, cal_fail_a};
          REG_LANE_FAIL[3:0]:      reg_rdata = {dcd_fail, deskew_fail};
          REG_LANE_FLAGS[3:0]:     reg_rdata = {elastic_slip, prbs_fail};
          REG_MOVES[3:0]:          reg_rdata = {16'd0, frame_retry_count, move_count};
          REG_RETRAINS[3:0]:       reg_rdata = {16'd0, drain_timeout_count, retrain_count};
          REG_PEER_EXITS[3:0]:     reg_rdata = {24'd0, peer_exit_count};
          REG_SETTLE[3:0]:         reg_rdata = {24'd0, settle_cycles};
          REG_ACK_TIMEOUT[3:0]:    reg_rdata = {20'd0, ack_timeout};
          REG_TRAIN_TIMEOUT[3:0]:  reg_rdata = {20'd0, train_timeout};
          REG_DRAIN_TIMEOUT[3:0]:  reg_rdata = {24'd0, drain_timeout};
          REG_FRAME_TIMEOUT[3:0]:  reg_rdata = {24'd0, frame_timeout};
          REG_RETRAIN_PERIOD[3:0]: reg_rdata = {12'd0, retrain_period};
          REG_STEP_TIMING[3:0]:    reg_rdata = {4'd0, count_field, 4'd0, lock_field,
                                                4'd0, restart_field, 4'd0, gate_field};
          default:                 reg_rdata = {12'd0, retry, cal_count, 5'd0, settle_field};
        endcase
      end
      4'h1: reg_rdata = reg_addr[3:0] == REG_DESKEW_SEARCH[3:0] ?
                        {8'd0, coarse_step, track_span, 2'd0, guard_field, 2'd0, width_field} : '0;
      default: reg_rdata = '0;
    endcase
  end

endmodule
