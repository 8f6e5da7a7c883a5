// =============================================================================
// tb_reset.sv                Unknown output bits of both dies after reset
// =============================================================================

`timescale 1ps/1ps

module tb_reset;

  localparam int WAIT_WORDS = 8;

  logic clk_ser;
  logic clk_word;
  logic rst_n;

  initial begin
    clk_ser = 1'b0;
    forever #250 clk_ser = ~clk_ser;
  end

  initial begin
    clk_word = 1'b0;
    forever #1000 clk_word = ~clk_word;
  end

  // ===========================================================================
  // Dies
  // ===========================================================================

  logic [15:0][15:0] tx_data;
  logic              tx_accept;
  logic              train_req;
  logic              rx_ready;
  logic              train_ack;
  logic [15:0][3:0]  d;
  logic [15:0]       bclk;
  logic [15:0][3:0]  q;
  logic [15:0][7:0]  deskew_code;
  logic [15:0]       deskew_en;
  logic [15:0][3:0]  dcd;
  logic [15:0][6:0]  tn_a;
  logic [15:0][6:0]  tp_a;
  logic [15:0][6:0]  tn_b;
  logic [15:0][6:0]  tp_b;
  logic [15:0]       cal_en;
  logic [15:0][15:0] rx_data;
  logic              rx_valid;
  logic              ready;
  logic [31:0]       reg_rdata;

  assign tx_data = '0;
  assign bclk    = {16{clk_ser}};
  assign q       = '0;

  lobvane_tx tx (
    .clk_ser,
    .clk_word,
    .rst_n,
    .tx_data,
    .tx_accept,
    .train_req,
    .rx_ready,
    .train_ack,
    .d
  );

  lobvane_rx rx (
    .clk_rd    (clk_ser),
    .clk_word,
    .rst_n,
    .bclk,
    .q,
    .deskew_code,
    .deskew_en,
    .dcd,
    .tn_a,
    .tp_a,
    .tn_b,
    .tp_b,
    .cal_en,
    .train_req,
    .rx_ready,
    .train_ack,
    .rx_data,
    .rx_valid,
    .ready,
    .reg_we    (1'b0),
    .reg_addr  (8'h00),
    .reg_wdata (32'h0),
    .reg_rdata
  );

  // ===========================================================================
  // Count
  // ===========================================================================

  // Every bit is tested on its own: Icarus evaluates $isunknown of a
  // concatenation wrongly inside an if. The undriven probe must count as
  // unknown, or the test cannot see an X at all.
  int         total;
  logic [3:0] probe;
  wire  [1:0] floating;

  function automatic int unknown_bits(input logic [255:0] value, input int width);
    int unknown;
    unknown = 0;
    for (int k = 0; k < width; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1) unknown++;
    return unknown;
  endfunction

  task automatic count(input string name, input logic [255:0] value, input int width);
    int unknown;
    unknown = unknown_bits(value, width);
    if (unknown > 0) $display("%s has %0d unknown bits", name, unknown);
    total += unknown;
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (WAIT_WORDS) @(posedge clk_word);
    #1;

    if (unknown_bits(256'(probe), 4) != 4 || unknown_bits(256'(floating), 2) != 2)
      $fatal(1, "reset test: an undriven probe does not read unknown");

    total = 0;
    count("tx_accept",   256'(tx_accept),   1);
    count("train_ack",   256'(train_ack),   1);
    count("d",           256'(d),           64);
    count("deskew_code", 256'(deskew_code), 128);
    count("deskew_en",   256'(deskew_en),   16);
    count("dcd",         256'(dcd),         64);
    count("tn_a",        256'(tn_a),        112);
    count("tp_a",        256'(tp_a),        112);
    count("tn_b",        256'(tn_b),        112);
    count("tp_b",        256'(tp_b),        112);
    count("cal_en",      256'(cal_en),      16);
    count("train_req",   256'(train_req),   1);
    count("rx_ready",    256'(rx_ready),    1);
    count("rx_data",     256'(rx_data),     256);
    count("rx_valid",    256'(rx_valid),    1);
    count("ready",       256'(ready),       1);
    count("reg_rdata",   256'(reg_rdata),   32);
    $display("reset_unknown_outputs = %0d", total);
    $finish;
  end

endmodule
