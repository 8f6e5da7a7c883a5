// =============================================================================
// lobvane_sync2.sv           Two-flop synchroniser for one bit
// =============================================================================

module lobvane_sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, stage} <= 2'b00;
    else        {q, stage} <= {stage, d};

endmodule
