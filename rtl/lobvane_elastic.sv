// =============================================================================
// lobvane_elastic.sv         Mid-word capture and elastic buffer of one lane
// =============================================================================

module lobvane_elastic (
  input  logic       bclk,
  input  logic       rst_n,
  input  logic [3:0] q,
  input  logic       clk_rd,
  input  logic       rst_read_n,
  input  logic       realign,
  output logic [3:0] nibble,
  output logic       slip
);

  logic            rst_write_n;
  logic [3:0]      capture;
  logic [3:0][3:0] entry;
  logic [1:0]      write_gray;
  logic [3:0]      write_slot;
  logic [1:0]      write_sync1;
  logic [1:0]      write_sync2;
  logic [1:0]      write_sync3;
  logic            started;
  logic            realign_q;
  logic [1:0]      read_gray;

  lobvane_reset_sync reset_write (.clk(bclk), .rst_n, .rst_sync_n(rst_write_n));

  // ===========================================================================
  // Write side
  // ===========================================================================

  // The demux changes q just after bclk rises, which leaves a flop on that
  // edge no hold margin once the die's clock tree delays its clock. The word
  // is therefore taken on bclk falling, in the middle of its 500 ps, and
  // written into its entry from there on the next rising edge.
  always_ff @(negedge bclk) capture <= q;

  // slot k has Gray code 00, 01, 11, 10
  always_ff @(posedge bclk or negedge rst_write_n)
    if (!rst_write_n) write_gray <= 2'b00;
    else              write_gray <= {write_gray[0], ~write_gray[1]};

  assign write_slot = {write_gray == 2'b10, write_gray == 2'b11, write_gray == 2'b01, write_gray == 2'b00};

  always_ff @(posedge bclk)
    for (int k = 0; k < 4; k++)
      if (write_slot[k]) entry[k] <= capture;

  // ===========================================================================
  // Read side
  // ===========================================================================

  // The read pointer is loaded from the write pointer after two synchronising
  // flops, so the entry it reads was written two to three clk_rd cycles before
  // and is overwritten one to two cycles after. A Gray pointer moves one bit a
  // step, so a sample taken during a move is the old or the new position.
  // Only the start flag is reset, and the first realign defines the rest.
  always_ff @(posedge clk_rd) begin
    write_sync1 <= write_gray;
    write_sync2 <= write_sync1;
    write_sync3 <= write_sync2;
    realign_q   <= realign || (write_sync2 != write_sync3 && !started);
    read_gray   <= realign_q ? write_sync2 : {read_gray[0], ~read_gray[1]};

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
  // flop. Jitter at the sampling edge moves the distance by one entry, and
  // opposite codes mean the phase has drifted by two. The flag holds until
  // the next realign.
  always_ff @(posedge clk_rd or negedge rst_read_n)
    if (!rst_read_n) begin
      started <= 1'b0;
      slip    <= 1'b0;
    end else begin
      started <= started || write_sync2 != write_sync3;
      slip    <= started && !realign_q && (slip || &(write_sync3 ^ read_gray));
    end

endmodule
