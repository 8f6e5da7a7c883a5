// =============================================================================
// lobvane_frame.sv           Framing search of all lanes in parallel
// =============================================================================

module lobvane_frame (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              start,
  input  logic [15:0]       frame_now,
  input  logic [15:0]       end_now,
  output logic              done,
  output logic [15:0]       locked,
  output logic [15:0][3:0]  offset,
  output logic [15:0]       word_delay
);

  // Hunting lanes step on a common pace of eight words: a lane whose words
  // at pace 7 and pace 0 are not both FRAME_WORD steps at pace 0. A new
  // offset reaches the delivered word within five clk_word edges, so the
  // next comparison sees it.
  logic [2:0]  pace;
  logic        active;
  logic        all_locked;
  logic        end_first;

  assign all_locked = &locked;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pace <= '0;
    else        pace <= pace + 3'd1;

  // ===========================================================================
  // Offset search of each lane
  // ===========================================================================

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    logic matched;

    // the word before, for the comparison at pace 0
    always_ff @(posedge clk) matched <= frame_now[lane];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        offset[lane] <= '0;
        locked[lane] <= 1'b0;
      end else if (clear || start) begin
        if (clear) offset[lane] <= '0;
        locked[lane] <= 1'b0;
      end else if (active && !locked[lane]) begin
        // An end word at the right offset interrupts the framing words
        if (pace == 3'd0) begin
          if (frame_now[lane] && matched)              locked[lane] <= 1'b1;
          else if (!frame_now[lane] && !end_now[lane]) offset[lane] <= offset[lane] + 4'd1;
        end
      end else if (active && !frame_now[lane] && !end_now[lane]) begin
        locked[lane] <= 1'b0;
      end
  end

  // ===========================================================================
  // Word delays from the end word
  // ===========================================================================

  // The first end word seen on any lane opens a window of two words. Lanes
  // whose end word came in the first get one word of delay. A lane outside
  // the window restarts the watch on the next framing sequence.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active     <= 1'b0;
      done       <= 1'b0;
      end_first  <= 1'b0;
      word_delay <= '0;
    end else begin
      done <= 1'b0;
      if (clear || start) begin
        active     <= start;
        end_first  <= 1'b0;
        word_delay <= '0;
      end else if (active && !all_locked) begin
        end_first <= 1'b0;
      end else if (active && !end_first) begin
        if (&end_now) begin
          active <= 1'b0;
          done   <= 1'b1;
        end else if (|end_now) begin
          end_first  <= 1'b1;
          word_delay <= end_now;
        end
      end else if (active) begin
        end_first <= 1'b0;
        if (&(word_delay | end_now)) begin
          active <= 1'b0;
          done   <= 1'b1;
        end else begin
          word_delay <= '0;
        end
      end
    end

endmodule
