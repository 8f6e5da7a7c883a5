// =============================================================================
// lobvane_prbs7_check.sv     Self-locking PRBS7 checker, errors per slicer
// =============================================================================

module lobvane_prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] raw,
  input  logic        relock,
  input  logic        count_en,
  input  logic        clear,
  output logic [7:0]  errors_a,
  output logic [7:0]  errors_b
);

  import lobvane_pkg::*;

  logic        rst_sync_n;
  logic [6:0]  state_a;
  logic [6:0]  state_b;
  logic [6:0]  seed_a;
  logic [6:0]  seed_b;
  logic [7:0]  expected_a;
  logic [7:0]  expected_b;
  logic [15:0] expected;
  logic [15:0] mismatch;
  logic        count_q;
  logic [3:0]  new_a;
  logic [3:0]  new_b;
  logic [8:0]  sum_a;
  logic [8:0]  sum_b;

  lobvane_reset_sync reset_sync (.clk, .rst_n, .rst_sync_n);

  // Prediction per slicer, so a bad bit of one slicer never spoils the
  // other's seed on relock
  assign expected_a = prbs7_half(state_a);
  assign expected_b = prbs7_half(state_b);

  always_comb
    for (int k = 0; k < 8; k++) begin
      expected[2*k+1] = expected_a[k];
      expected[2*k]   = expected_b[k];
    end

  // last seven bits of each slicer, newest in bit 6
  assign seed_a = {raw[15], raw[13], raw[11], raw[9], raw[7], raw[5], raw[3]};
  assign seed_b = {raw[14], raw[12], raw[10], raw[8], raw[6], raw[4], raw[2]};

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state_a  <= 7'h7F;
      state_b  <= 7'h7F;
      mismatch <= '0;
      count_q  <= 1'b0;
    end else begin
      state_a  <= relock ? seed_a : expected_a[7:1];
      state_b  <= relock ? seed_b : expected_b[7:1];
      mismatch <= relock ? '0 : raw ^ expected;
      count_q  <= count_en;
    end

  // Slicer A at odd positions, slicer B at even
  always_comb begin
    new_a = '0;
    new_b = '0;
    for (int k = 0; k < 8; k++) begin
      new_a = new_a + {3'b000, mismatch[2*k+1]};
      new_b = new_b + {3'b000, mismatch[2*k]};
    end
  end

  assign sum_a = {1'b0, errors_a} + {5'b00000, new_a};
  assign sum_b = {1'b0, errors_b} + {5'b00000, new_b};

  // Saturating counters
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      errors_a <= '0;
      errors_b <= '0;
    end else if (clear) begin
      errors_a <= '0;
      errors_b <= '0;
    end else if (count_q) begin
      errors_a <= sum_a[8] ? 8'hFF : sum_a[7:0];
      errors_b <= sum_b[8] ? 8'hFF : sum_b[7:0];
    end

endmodule
