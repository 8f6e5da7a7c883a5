// =============================================================================
// lobvane_regs_pkg.sv        Register map, reset defaults and state codes
// =============================================================================

// The transmitting die reads none of the register map.
// verilator lint_off UNUSEDPARAM
package lobvane_regs_pkg;

  // ---------------------------------------------------------------------------
  // Register addresses
  // ---------------------------------------------------------------------------

  localparam logic [7:0] REG_CONTROL        = 8'h00;
  localparam logic [7:0] REG_STATUS         = 8'h01;
  localparam logic [7:0] REG_CAL_FAIL       = 8'h02;
  localparam logic [7:0] REG_LANE_FAIL      = 8'h03;
  localparam logic [7:0] REG_LANE_FLAGS     = 8'h04;
  localparam logic [7:0] REG_MOVES          = 8'h05;
  localparam logic [7:0] REG_RETRAINS       = 8'h06;
  localparam logic [7:0] REG_SETTLE         = 8'h08;
  localparam logic [7:0] REG_ACK_TIMEOUT    = 8'h09;
  localparam logic [7:0] REG_CAL_TIMEOUT    = 8'h0A;
  localparam logic [7:0] REG_DESKEW_TIMEOUT = 8'h0B;
  localparam logic [7:0] REG_FRAME_TIMEOUT  = 8'h0C;
  localparam logic [7:0] REG_RETRAIN_PERIOD = 8'h0D;
  localparam logic [7:0] REG_STEP_TIMING    = 8'h0E;
  localparam logic [7:0] REG_CAL_SEARCH     = 8'h0F;
  localparam logic [7:0] REG_DESKEW_SEARCH  = 8'h10;
  localparam logic [7:0] REG_LANE_CODES     = 8'h20;
  localparam logic [7:0] REG_LANE_COUNTS    = 8'h30;

  // ---------------------------------------------------------------------------
  // Control bits
  // ---------------------------------------------------------------------------

  localparam int CONTROL_START          = 0;
  localparam int CONTROL_AUTO_START     = 1;
  localparam int CONTROL_RETRAIN_ENABLE = 2;
  localparam int CONTROL_RETRAIN_NOW    = 3;

  // ---------------------------------------------------------------------------
  // Reset defaults, word cycles of clk_word unless noted
  // ---------------------------------------------------------------------------

  localparam logic        DEFAULT_AUTO_START     = 1'b1;
  localparam logic        DEFAULT_RETRAIN_ENABLE = 1'b1;
  localparam logic [23:0] DEFAULT_SETTLE         = 24'd1000;
  localparam logic [23:0] DEFAULT_ACK_TIMEOUT    = 24'd262144;  // 0.52 ms, the other die may leave reset later
  localparam logic [23:0] DEFAULT_CAL_TIMEOUT    = 24'd8192;
  localparam logic [23:0] DEFAULT_DESKEW_TIMEOUT = 24'd65536;
  localparam logic [23:0] DEFAULT_FRAME_TIMEOUT  = 24'd4096;
  localparam logic [23:0] DEFAULT_RETRAIN_PERIOD = 24'd500000;
  localparam logic [7:0]  DEFAULT_GATE_WAIT      = 8'd4;
  localparam logic [7:0]  DEFAULT_RESTART_WAIT   = 8'd4;
  localparam logic [7:0]  DEFAULT_LOCK_WAIT      = 8'd4;
  localparam logic [7:0]  DEFAULT_COUNT_WORDS    = 8'd4;
  localparam logic [7:0]  DEFAULT_CAL_SETTLE     = 8'd16;
  localparam logic [7:0]  DEFAULT_CAL_COUNT      = 8'd64;   // decisions
  localparam logic [3:0]  DEFAULT_RETRY          = 4'd3;
  localparam logic [7:0]  DEFAULT_SPAN           = 8'd80;   // codes
  localparam logic [7:0]  DEFAULT_MIN_WIDTH      = 8'd8;    // codes
  localparam logic [7:0]  DEFAULT_UI_CODES       = 8'd77;   // codes

  // ---------------------------------------------------------------------------
  // Sequencer states, as read in status.state
  // ---------------------------------------------------------------------------

  typedef enum logic [4:0] {
    SEQ_IDLE          = 5'd0,
    SEQ_SETTLE        = 5'd1,
    SEQ_REQ_CLEAR     = 5'd2,
    SEQ_REQ_WAIT      = 5'd3,
    SEQ_CAL           = 5'd4,
    SEQ_SWEEP_A       = 5'd5,
    SEQ_SWEEP_B0      = 5'd6,
    SEQ_SWEEP_B15     = 5'd7,
    SEQ_DCD           = 5'd8,
    SEQ_LOCAL_A       = 5'd9,
    SEQ_SWEEP_PRESENT = 5'd10,
    SEQ_MOVE          = 5'd11,
    SEQ_CHECK         = 5'd12,
    SEQ_FRAME         = 5'd13,
    SEQ_READY         = 5'd14,
    SEQ_FAILED        = 5'd15
  } seq_state_t;

  // ---------------------------------------------------------------------------
  // Deskew loop commands
  // ---------------------------------------------------------------------------

  typedef enum logic [2:0] {
    LOOP_CLEAR        = 3'd0,
    LOOP_FULL         = 3'd1,
    LOOP_FULL_PRESENT = 3'd2,
    LOOP_LOCAL_A      = 3'd3,
    LOOP_B0           = 3'd4,
    LOOP_B15          = 3'd5,
    LOOP_DCD          = 3'd6,
    LOOP_MOVE         = 3'd7
  } loop_command_t;

endpackage
// verilator lint_on UNUSEDPARAM
