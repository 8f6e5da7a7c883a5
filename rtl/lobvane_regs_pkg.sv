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
  localparam logic [7:0] REG_PEER_EXITS     = 8'h07;
  localparam logic [7:0] REG_SETTLE         = 8'h08;
  localparam logic [7:0] REG_ACK_TIMEOUT    = 8'h09;
  localparam logic [7:0] REG_TRAIN_TIMEOUT  = 8'h0A;
  localparam logic [7:0] REG_DRAIN_TIMEOUT  = 8'h0B;
  localparam logic [7:0] REG_FRAME_TIMEOUT  = 8'h0C;
  localparam logic [7:0] REG_RETRAIN_PERIOD = 8'h0D;
  localparam logic [7:0] REG_STEP_TIMING    = 8'h0E;
  localparam logic [7:0] REG_CAL_SEARCH     = 8'h0F;
  localparam logic [7:0] REG_DESKEW_SEARCH  = 8'h10;
  localparam logic [7:0] REG_LANE_CODES     = 8'h20;
  localparam logic [7:0] REG_LANE_STATUS    = 8'h30;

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

  // The long waits are set in units of 64 or 256 words, so their fields and
  // the sequencer's comparison need fewer bits.

  // A window edge within this many codes of an end of the line is moved by
  // one UI. The link model uses the same value by the same name.
  localparam logic [7:0]  GUARD_CODES            = 8'd8;

  localparam logic        DEFAULT_AUTO_START     = 1'b1;
  localparam logic        DEFAULT_RETRAIN_ENABLE = 1'b1;
  localparam logic [7:0]  DEFAULT_SETTLE         = 8'd16;       // units of 64 words, 1024 words
  localparam logic [11:0] DEFAULT_ACK_TIMEOUT    = 12'd1024;    // units of 256 words, 0.52 ms
  localparam logic [11:0] DEFAULT_TRAIN_TIMEOUT  = 12'd3907;    // units of 256 words, 2.0 ms
  localparam logic [7:0]  DEFAULT_DRAIN_TIMEOUT  = 8'd64;
  localparam logic [7:0]  DEFAULT_FRAME_TIMEOUT  = 8'd16;       // units of 64 words, 1024 words
  localparam logic [19:0] DEFAULT_RETRAIN_PERIOD = 20'd500000;
  localparam logic [3:0]  DEFAULT_GATE_WAIT      = 4'd4;
  localparam logic [3:0]  DEFAULT_RESTART_WAIT   = 4'd4;
  localparam logic [3:0]  DEFAULT_LOCK_WAIT      = 4'd4;
  localparam logic [3:0]  DEFAULT_COUNT_WORDS    = 4'd4;
  localparam logic [5:0]  DEFAULT_CAL_SETTLE     = 6'd16;
  localparam logic [7:0]  DEFAULT_CAL_COUNT      = 8'd64;   // decisions
  localparam logic [3:0]  DEFAULT_RETRY          = 4'd3;
  localparam logic [5:0]  DEFAULT_MIN_WIDTH      = 6'd8;    // codes
  localparam logic [5:0]  DEFAULT_GUARD          = GUARD_CODES[5:0];
  localparam logic [3:0]  DEFAULT_TRACK_SPAN     = 4'd4;    // codes
  localparam logic [3:0]  DEFAULT_COARSE_STEP    = 4'd4;    // codes

  // ---------------------------------------------------------------------------
  // Sequencer states, as read in status.state
  // ---------------------------------------------------------------------------

  typedef enum logic [3:0] {
    SEQ_IDLE      = 4'd0,
    SEQ_SETTLE    = 4'd1,
    SEQ_ACK_WAIT  = 4'd2,
    SEQ_TRAIN     = 4'd3,
    SEQ_FRAME_REQ = 4'd4,
    SEQ_FRAME     = 4'd5,
    SEQ_ARM       = 4'd6,
    SEQ_READY     = 4'd7,
    SEQ_DRAIN     = 4'd8,
    SEQ_FAILED    = 4'd9
  } seq_state_t;

endpackage
// verilator lint_on UNUSEDPARAM
