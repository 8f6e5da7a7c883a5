// =============================================================================
// lobvane_pkg.sv             Framing words and PRBS7 functions
// =============================================================================

// Every top imports the whole package, so most tops leave some of it unused.
// verilator lint_off UNUSEDPARAM
package lobvane_pkg;

  // ---------------------------------------------------------------------------
  // Framing
  // ---------------------------------------------------------------------------

  localparam logic [15:0] FRAME_WORD   = 16'h00F1;
  localparam logic [15:0] END_WORD     = 16'hFF0E;
  localparam int          FRAME_REPEAT = 16;

  // ---------------------------------------------------------------------------
  // Traffic markers
  // ---------------------------------------------------------------------------

  // GO_WORD and STOP_WORD carry the lane number in their low nibble and its
  // complement in the high nibble, so a lane swap or a slipped lane never
  // completes a marker on all sixteen lanes.
  localparam logic [15:0] GO_BASE   = 16'h0A50;
  localparam logic [15:0] STOP_BASE = 16'h05A0;

  function automatic logic [15:0] go_word(input logic [3:0] lane);
    return GO_BASE | {~lane, 8'h00, lane};
  endfunction

  function automatic logic [15:0] stop_word(input logic [3:0] lane);
    return STOP_BASE | {~lane, 8'h00, lane};
  endfunction

  // ---------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1
  // ---------------------------------------------------------------------------

  // The state holds the last seven bits with bit 6 the newest. The stream
  // holds the 136 bits after it, enough for sixteen lanes eight bits apart,
  // and the state after one word is bits 15:9.
  function automatic logic [135:0] prbs7_stream(input logic [6:0] state);
    logic [142:0] bits;
    bits[6:0] = state;
    for (int k = 7; k < 143; k++) bits[k] = bits[k-7] ^ bits[k-6];
    return bits[142:7];
  endfunction

  // Every second bit of PRBS7 is PRBS7 again, so each slicer's eight bits of
  // a word follow the same recurrence on their own.
  function automatic logic [7:0] prbs7_half(input logic [6:0] state);
    logic [14:0] bits;
    bits[6:0] = state;
    for (int k = 7; k < 15; k++) bits[k] = bits[k-7] ^ bits[k-6];
    return bits[14:7];
  endfunction

endpackage
// verilator lint_on UNUSEDPARAM
