// =============================================================================
// lobvane_ser.sv             16:4 serialiser of one lane
// =============================================================================

module lobvane_ser (
  input  logic        clk_ser,
  input  logic        load,      // one clk_ser cycle in four, mid word
  input  logic [15:0] word,      // held for a whole clk_word cycle
  output logic [3:0]  d
);

  logic [11:0] rest;

  // No reset, since a cell without one is half the count. The word
  // register behind it holds PRBS from the first word after reset.
  always_ff @(posedge clk_ser)
    if (load) begin
      d    <= word[3:0];
      rest <= word[15:4];
    end else begin
      d    <= rest[3:0];
      rest <= {4'b0000, rest[11:4]};
    end

endmodule
