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
  localparam int          FRAME_LOCK   = 4;   // FRAME_WORDs in a row at one offset to lock

  // ---------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1
  // ---------------------------------------------------------------------------

  // The state holds the last seven bits with bit 6 the newest, so the state
  // after a word is bits 15:9 of that word.
  function automatic logic [15:0] prbs7_word(input logic [6:0] state);
    logic [22:0] bits;
    bits[6:0] = state;
    for (int k = 7; k < 23; k++) bits[k] = bits[k-7] ^ bits[k-6];
    return bits[22:7];
  endfunction

  // Every second bit of PRBS7 is PRBS7 again, so each slicer's eight bits of
  // a word follow the same recurrence on their own.
  function automatic logic [7:0] prbs7_half(input logic [6:0] state);
    logic [14:0] bits;
    bits[6:0] = state;
    for (int k = 7; k < 15; k++) bits[k] = bits[k-7] ^ bits[k-6];
    return bits[14:7];
  endfunction

  function automatic logic [6:0] prbs7_skip(input logic [6:0] state, input int count);
    logic [6:0] next;
    next = state;
    for (int k = 0; k < count; k++) next = {next[0] ^ next[1], next[6:1]};
    return next;
  endfunction

endpackage
// verilator lint_on UNUSEDPARAM
