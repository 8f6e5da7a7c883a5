// =============================================================================
// lane_standin.sv            One lane's pads, slicers and demux from tables
// =============================================================================

`timescale 1ps/1ps

// Delays come from the tables, and q is updated from the line's own process.
// verilator lint_off ZERODLY
// verilator lint_off INITIALDLY

module lane_standin #(
  parameter int  LANE      = 0,
  parameter real FLIGHT_PS = 1000.0,  // forwarded clock into the deskew line
  parameter real DEMUX_PS  = 40.0,    // ck falling to bclk
  parameter real GRID_PS   = 50.0,    // bclk edges are rounded up to this grid
  parameter real GATE_PS   = 6000.0   // least time with the line gated before a code change
) (
  input  logic        clk_ser,
  input  logic [3:0]  d,
  input  logic [7:0]  deskew_code,
  input  logic        deskew_en,
  input  logic [3:0]  dcd,
  input  logic [6:0]  tn_a,
  input  logic [6:0]  tp_a,
  input  logic [6:0]  tn_b,
  input  logic [6:0]  tp_b,
  input  logic        cal_en,
  input  logic        divider_start,
  input  logic [63:0] seed,
  output logic        bclk,
  output logic [3:0]  q,
  output int          failures
);

  import tb_tables::*;

  localparam longint HISTORY = 1024;

  real         ui;
  real         first_edge = -1.0;
  longint      sent       = 0;
  logic        symbols [HISTORY];
  logic [63:0] random;
  logic        divider;
  logic        a_last;
  logic        b_last;
  logic        b_older;
  real         gate_time  = 0.0;
  real         change_time [4];
  logic        change_level [4];
  int          changes    = 0;
  bit          running    = 0;

  // Each slicer's error at the codes it was last worked out for. A new trim
  // or a new set clears the package's error row, so both count as a change.
  real         error_a_now;
  real         error_b_now;
  int          error_code = -1;
  int          error_skew = -1;

  // ===========================================================================
  // Failures and random draws
  // ===========================================================================

  function automatic void fail(input string message);
    $display("bench: lane %0d at %0t: %s", LANE, $realtime, message);
    failures++;
  endfunction

  // xorshift64, 53 bits into [0, 1)
  function automatic real uniform();
    real high;
    real low;
    random = random ^ (random << 13);
    random = random ^ (random >> 7);
    random = random ^ (random << 17);
    high = random[63:32];
    low  = random[31:11];
    return (high * 2097152.0 + low) / 9007199254740992.0;
  endfunction

  function automatic logic symbol(input longint index);
    int slot;
    if (index < 0) return 1'b0;
    if (index >= sent) begin
      fail($sformatf("symbol %0d is decided before it is sent", index));
      return 1'b0;
    end
    if (index < sent - HISTORY + 8) begin
      fail($sformatf("symbol %0d has left the history", index));
      return 1'b0;
    end
    slot = int'(index % HISTORY);
    return symbols[slot[9:0]];
  endfunction

  // tn = 64 + c and tp = 64 - c for a trim code c of -63..63
  function automatic logic trim_valid(input logic [6:0] tn, input logic [6:0] tp);
    return tn != 7'd0 && int'(tn) + int'(tp) == 128;
  endfunction

  function automatic int trim_row(input logic [6:0] tn);
    return tn == 7'd0 ? 0 : int'(tn) - 1;
  endfunction

  // Line level at an earlier time, from the last few changes of deskew_en
  function automatic logic open_at(input real time_ps);
    logic level;
    level = 1'b0;
    for (int k = 0; k < 4; k++) begin
      int slot;
      slot = (changes - 4 + k) & 3;
      if (changes - 4 + k >= 0 && change_time[slot] <= time_ps) level = change_level[slot];
    end
    return level;
  endfunction

  // ===========================================================================
  // Transmitted symbols
  // ===========================================================================

  initial failures = 0;

  always @(posedge clk_ser)
    if (first_edge < 0.0) first_edge = $realtime;

  // A part-select indexes the history, since Icarus takes a size cast of a
  // signed remainder as a negative index.
  always @(negedge clk_ser)
    if (first_edge >= 0.0) begin
      int slot;
      for (int k = 0; k < 4; k++) begin
        slot = int'((sent + longint'(k)) % HISTORY);
        symbols[slot[9:0]] = d[k];
      end
      sent += 4;
    end

  // ===========================================================================
  // Gating and code changes
  // ===========================================================================

  always @(deskew_en) begin
    change_time[changes & 3]  = $realtime;
    change_level[changes & 3] = deskew_en;
    changes++;
    if (!deskew_en) gate_time = $realtime;
  end

  // Codes set in reset come before the first edge and are not checked
  always @(deskew_code or dcd)
    if (running)
      if (deskew_en || $realtime - gate_time < GATE_PS)
        fail($sformatf("code %0d dcd %0d set while the line runs or %0.0f ps after gating",
                       deskew_code, dcd, $realtime - gate_time));

  always @(tn_a or tp_a or tn_b or tp_b) begin
    #1;
    if (tb_tables::loaded) begin
      if (!trim_valid(tn_a, tp_a)) fail($sformatf("slicer A lines tn %0d tp %0d are no trim code", tn_a, tp_a));
      if (!trim_valid(tn_b, tp_b)) fail($sformatf("slicer B lines tn %0d tp %0d are no trim code", tn_b, tp_b));
    end
  end

  // ===========================================================================
  // Forwarded clock, slicers and demux
  // ===========================================================================

  // Clock edge k enters the line FLIGHT_PS after the transmitter launches
  // symbol 2k, and reaches ck after the line's delay. Each edge is handled at
  // its ck falling plus the demux delay, where the divider toggles bclk. The
  // edges of all lanes are put on one grid and q changes in the same time
  // step as bclk (after it, as a nonblocking update), because every distinct
  // time step costs a whole evaluation of both dies.
  initial begin : line
    longint edge_index;
    real    entry;
    real    wake;
    real    offset;
    int     code;
    int     skew;
    logic   a;
    logic   b;

    bclk = 1'b0;
    q = '0;
    a_last = 1'b0;
    b_last = 1'b0;
    b_older = 1'b0;
    wait (tb_tables::loaded && first_edge >= 0.0);
    random = seed ^ (64'h9E37_79B9_7F4A_7C15 * 64'(LANE + 1));
    if (random == '0) random = 64'h1;
    divider = divider_start;
    ui = tb_tables::ui_ps;
    edge_index = 0;

    forever begin
      if (!deskew_en && $realtime - gate_time > FLIGHT_PS + 2000.0) begin
        @(posedge deskew_en);
        edge_index = longint'($ceil(($realtime - first_edge - FLIGHT_PS) / (2.0 * ui)));
      end
      entry = first_edge + 2.0 * ui * edge_index + FLIGHT_PS;
      code = int'(deskew_code);
      wake = GRID_PS * $ceil((entry + delay_ps[LANE][code] + ui + DEMUX_PS) / GRID_PS);
      if (wake >= $realtime) begin
        #(wake - $realtime);
        if (open_at(entry)) begin
          running = 1;
          code = int'(deskew_code);
          skew = int'(dcd);
          if (cal_en) begin
            a = uniform() < ones_a[LANE][trim_row(tn_a)];
            b = uniform() < ones_b[LANE][trim_row(tn_b)];
          end else begin
            offset = offset_ps[LANE][code];
            a = symbol(2 * edge_index + longint'($floor(offset / ui + 0.5)));
            b = symbol(2 * edge_index + 1 + longint'($floor((offset + shift_ps[LANE][skew]) / ui + 0.5)));
            if (code != error_code || skew != error_skew || error_row[LANE][0] != trim_row(tn_a)
                || error_row[LANE][1] != trim_row(tn_b)) begin
              error_a_now = slicer_error(LANE, 0, trim_row(tn_a), offset);
              error_b_now = slicer_error(LANE, 1, trim_row(tn_b), offset + shift_ps[LANE][skew]);
              error_code = code;
              error_skew = skew;
            end
            if (uniform() < error_a_now) a = !a;
            if (uniform() < error_b_now) b = !b;
          end

          divider = !divider;
          bclk = divider;
          if (divider) q <= {a, b_last, a_last, b_older};
          b_older = b_last;
          b_last = b;
          a_last = a;
        end
      end
      edge_index++;
    end
  end

endmodule

// verilator lint_on INITIALDLY
// verilator lint_on ZERODLY
