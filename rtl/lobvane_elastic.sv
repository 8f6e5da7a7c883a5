// =============================================================================
// lobvane_elastic.sv         Four-entry elastic buffer of one lane
// =============================================================================

module lobvane_elastic (
  input  logic       bclk,
  input  logic       rst_n,
  input  logic [3:0] q,
  input  logic       clk_rd,
  input  logic       realign,
  output logic [3:0] nibble,
  output logic       slip
);

  logic            rst_write_n;
  logic            rst_read_n;
  logic [3:0][3:0] entry;
  logic [3:0]      write_slot;
  logic [1:0]      write_gray;
  logic [1:0]      write_sync1;
  logic [1:0]      write_sync2;
  logic [1:0]      write_sync3;
  logic            moved;
  logic            started;
  logic            realign_q;
  logic [1:0]      read_gray;
  logic [1:0]      differ;
  logic            out_of_band;
  logic [3:0]      settle;
  logic            armed;
  logic            slip_event;
  logic [7:0]      slip_hold;

  lobvane_reset_sync reset_write (.clk(bclk),   .rst_n, .rst_sync_n(rst_write_n));
  lobvane_reset_sync reset_read  (.clk(clk_rd), .rst_n, .rst_sync_n(rst_read_n));

  // ===========================================================================
  // Write side
  // ===========================================================================

  // slot k has Gray code 00, 01, 11, 10
  always_ff @(posedge bclk or negedge rst_write_n)
    if (!rst_write_n) begin
      write_slot <= 4'b0001;
      write_gray <= 2'b00;
      entry      <= '0;
    end else begin
      write_slot <= {write_slot[2:0], write_slot[3]};
      write_gray <= {write_gray[0], ~write_gray[1]};
      for (int k = 0; k < 4; k++)
        if (write_slot[k]) entry[k] <= q;
    end

  // ===========================================================================
  // Read side
  // ===========================================================================

  // The read pointer is loaded from the write pointer after two synchronising
  // flops, so the entry it reads was written two to three clk_rd cycles before
  // and is overwritten one to two cycles after. A Gray pointer moves one bit a
  // step, so a sample taken during a move is the old or the new position.
  always_ff @(posedge clk_rd or negedge rst_read_n)
    if (!rst_read_n) begin
      write_sync1 <= 2'b00;
      write_sync2 <= 2'b00;
      write_sync3 <= 2'b00;
      moved       <= 1'b0;
      started     <= 1'b0;
      realign_q   <= 1'b0;
      read_gray   <= 2'b00;
      nibble      <= '0;
    end else begin
      write_sync1 <= write_gray;
      write_sync2 <= write_sync1;
      write_sync3 <= write_sync2;

      // first realign once the write side runs
      moved     <= write_sync2 != write_sync3;
      started   <= started || moved;
      realign_q <= realign || (moved && !started);

      read_gray <= realign_q ? write_sync2 : {read_gray[0], ~read_gray[1]};
      case (read_gray)
        2'b00:   nibble <= entry[0];
        2'b01:   nibble <= entry[1];
        2'b11:   nibble <= entry[2];
        default: nibble <= entry[3];
      endcase
    end

  // ===========================================================================
  // Slip
  // ===========================================================================

  // The read pointer trails the synchronised write pointer by exactly one
  // flop. Jitter at the sampling edge moves the distance by one entry; two
  // entries mean the phase has drifted by a cycle or more.
  assign slip_event = armed && settle[0] == 1'b0 && out_of_band;

  always_ff @(posedge clk_rd or negedge rst_read_n)
    if (!rst_read_n) begin
      differ      <= 2'b00;
      out_of_band <= 1'b0;
      settle      <= 4'b1111;
      armed       <= 1'b0;
      slip_hold   <= '0;
    end else begin
      differ      <= write_sync3 ^ read_gray;
      out_of_band <= &differ;
      settle      <= realign_q ? 4'b1111 : {1'b0, settle[3:1]};
      armed       <= realign_q || (armed && !slip_event);

      // held two clk_word cycles, so a clk_word sampler sees it
      slip_hold <= slip_event ? 8'hFF : {1'b0, slip_hold[7:1]};
    end

  assign slip = slip_hold[0];

endmodule
