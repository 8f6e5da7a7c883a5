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
  output logic [23:0]       settle_cycles,
  output logic [23:0]       ack_timeout,
  output logic [23:0]       cal_timeout,
  output logic [23:0]       deskew_timeout,
  output logic [23:0]       frame_timeout,
  output logic [23:0]       retrain_period,
  output logic [7:0]        gate_wait,
  output logic [7:0]        restart_wait,
  output logic [7:0]        lock_wait,
  output logic [7:0]        count_words,
  output logic [7:0]        cal_settle,
  output logic [4:0]        cal_count,
  output logic [3:0]        retry,
  output logic [6:0]        span,
  output logic [7:0]        min_width,
  output logic [7:0]        ui_codes,

  // status
  input  seq_state_t        state,
  input  logic              ready,
  input  logic              rx_valid,
  input  logic              retraining,
  input  logic              timeout,
  input  seq_state_t        timeout_state,
  input  logic              ack_timeout_flag,
  input  logic              frame_fail,
  input  logic              prbs_fail,
  input  logic [15:0]       cal_fail_a,
  input  logic [15:0]       cal_fail_b,
  input  logic [15:0]       deskew_fail,
  input  logic [15:0]       dcd_fail,
  input  logic [15:0]       prbs_fail_lanes,
  input  logic [15:0]       elastic_slip,
  input  logic [15:0]       move_count,
  input  logic [15:0]       slip_count,
  input  logic [15:0]       retrain_count,
  input  logic [15:0]       frame_lane_ok,

  // lanes
  input  logic [15:0][7:0]  deskew_code,
  input  logic [15:0][3:0]  dcd,
  input  logic [15:0][6:0]  trim_a,
  input  logic [15:0][6:0]  trim_b,
  input  logic [15:0][7:0]  errors_a,
  input  logic [15:0][7:0]  errors_b,
  input  logic [15:0][3:0]  bit_offset,
  input  logic [15:0][1:0]  word_delay,
  input  logic [15:0][7:0]  ui_measured
);

  logic [7:0] span_field;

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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      auto_start     <= DEFAULT_AUTO_START;
      retrain_enable <= DEFAULT_RETRAIN_ENABLE;
      settle_cycles  <= DEFAULT_SETTLE;
      ack_timeout    <= DEFAULT_ACK_TIMEOUT;
      cal_timeout    <= DEFAULT_CAL_TIMEOUT;
      deskew_timeout <= DEFAULT_DESKEW_TIMEOUT;
      frame_timeout  <= DEFAULT_FRAME_TIMEOUT;
      retrain_period <= DEFAULT_RETRAIN_PERIOD;
      gate_wait      <= DEFAULT_GATE_WAIT;
      restart_wait   <= DEFAULT_RESTART_WAIT;
      lock_wait      <= DEFAULT_LOCK_WAIT;
      count_words    <= DEFAULT_COUNT_WORDS;
      cal_settle     <= DEFAULT_CAL_SETTLE;
      cal_count      <= DEFAULT_CAL_COUNT[7:3];
      retry          <= DEFAULT_RETRY;
      span_field     <= DEFAULT_SPAN;
      min_width      <= DEFAULT_MIN_WIDTH;
      ui_codes       <= DEFAULT_UI_CODES;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          REG_CONTROL: begin
            auto_start     <= reg_wdata[CONTROL_AUTO_START];
            retrain_enable <= reg_wdata[CONTROL_RETRAIN_ENABLE];
          end
          REG_SETTLE:         settle_cycles  <= reg_wdata[23:0];
          REG_ACK_TIMEOUT:    ack_timeout    <= reg_wdata[23:0];
          REG_CAL_TIMEOUT:    cal_timeout    <= reg_wdata[23:0];
          REG_DESKEW_TIMEOUT: deskew_timeout <= reg_wdata[23:0];
          REG_FRAME_TIMEOUT:  frame_timeout  <= reg_wdata[23:0];
          REG_RETRAIN_PERIOD: retrain_period <= reg_wdata[23:0];
          REG_STEP_TIMING: begin
            gate_wait    <= reg_wdata[7:0];
            restart_wait <= reg_wdata[15:8];
            lock_wait    <= reg_wdata[23:16];
            count_words  <= reg_wdata[31:24];
          end
          REG_CAL_SEARCH: begin
            cal_settle <= reg_wdata[7:0];
            cal_count  <= reg_wdata[15:11];
            retry      <= reg_wdata[19:16];
          end
          REG_DESKEW_SEARCH: begin
            span_field <= reg_wdata[7:0];
            min_width  <= reg_wdata[15:8];
            ui_codes   <= reg_wdata[23:16];
          end
          default: ;
        endcase
      end
    end
  end

  // A span over 127 codes would overrun the 8-bit step count of a local sweep.
  assign span = span_field[7] ? 7'd127 : span_field[6:0];

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  logic [3:0]  lane;
  logic [3:0]  group;
  logic [31:0] lane_codes;
  logic [31:0] lane_counts;
  logic [6:0]  lane_trim_a;
  logic [6:0]  lane_trim_b;

  // lane words
  assign lane        = reg_addr[3:0];
  assign group       = reg_addr[7:4];
  assign lane_trim_a = trim_a[lane];
  assign lane_trim_b = trim_b[lane];
  assign lane_codes  = {lane_trim_b[6], lane_trim_b, lane_trim_a[6], lane_trim_a,
                        4'h0, dcd[lane], deskew_code[lane]};
  assign lane_counts = {ui_measured[lane], 1'b0, frame_lane_ok[lane], word_delay[lane],
                        bit_offset[lane], errors_b[lane], errors_a[lane]};

  always_comb begin
    case (group)
      REG_LANE_CODES[7:4]:  reg_rdata = lane_codes;
      REG_LANE_COUNTS[7:4]: reg_rdata = lane_counts;
      default: begin
        case (reg_addr)
          REG_CONTROL:        reg_rdata = {29'd0, retrain_enable, auto_start, 1'b0};
          REG_STATUS:         reg_rdata = {11'd0, timeout_state, retraining, |dcd_fail, |deskew_fail,
                                           |({cal_fail_b, cal_fail_a}), prbs_fail, frame_fail,
                                           ack_timeout_flag, timeout, state == SEQ_FAILED, rx_valid,
                                           ready, state};
          REG_CAL_FAIL:       reg_rdata = {cal_fail_b, cal_fail_a};
          REG_LANE_FAIL:      reg_rdata = {dcd_fail, deskew_fail};
          REG_LANE_FLAGS:     reg_rdata = {elastic_slip, prbs_fail_lanes};
          REG_MOVES:          reg_rdata = {slip_count, move_count};
          REG_RETRAINS:       reg_rdata = {16'd0, retrain_count};
          REG_SETTLE:         reg_rdata = {8'd0, settle_cycles};
          REG_ACK_TIMEOUT:    reg_rdata = {8'd0, ack_timeout};
          REG_CAL_TIMEOUT:    reg_rdata = {8'd0, cal_timeout};
          REG_DESKEW_TIMEOUT: reg_rdata = {8'd0, deskew_timeout};
          REG_FRAME_TIMEOUT:  reg_rdata = {8'd0, frame_timeout};
          REG_RETRAIN_PERIOD: reg_rdata = {8'd0, retrain_period};
          REG_STEP_TIMING:    reg_rdata = {count_words, lock_wait, restart_wait, gate_wait};
          REG_CAL_SEARCH:     reg_rdata = {12'd0, retry, cal_count, 3'b000, cal_settle};
          REG_DESKEW_SEARCH:  reg_rdata = {8'd0, ui_codes, min_width, span_field};
          default:            reg_rdata = '0;
        endcase
      end
    endcase
  end

endmodule
