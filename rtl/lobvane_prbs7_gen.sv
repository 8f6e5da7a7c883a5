// =============================================================================
// lobvane_prbs7_gen.sv       PRBS7 generator, sixteen bits a word
// =============================================================================

module lobvane_prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  import lobvane_pkg::*;

  logic [6:0] state;

  assign word = prbs7_word(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= SEED;
    else        state <= word[15:9];

endmodule
