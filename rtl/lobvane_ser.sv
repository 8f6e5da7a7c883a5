// =============================================================================
// lobvane_ser.sv             16:4 serialiser of one lane
// =============================================================================

module lobvane_ser (
  input  logic        clk_ser,
  input  logic        rst_n,     // released in the clk_ser domain
  input  logic        load,      // one clk_ser cycle in four, mid word
  input  logic [15:0] word,      // held for a whole clk_word cycle
  output logic [3:0]  d
);

  logic [11:0] rest;

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      d    <= '0;
      rest <= '0;
    end else if (load) begin
      d    <= word[3:0];
      rest <= word[15:4];
    end else begin
      d    <= rest[3:0];
      rest <= {4'b0000, rest[11:4]};
    end

endmodule
