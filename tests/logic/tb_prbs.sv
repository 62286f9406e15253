// tb_prbs -- Icarus test of prbs7_gen and ser16to8 (not part of the design).
//
// Loads the seed given by +seed=<hex> (default 7f) into prbs7_gen, then prints 40 words from
// the generator ("word <16 bits, bit 0 first>") and the bytes ser16to8 puts on tx_d_o at every
// clk250 rising edge ("byte <8 bits, d0 first>"). tests/test_logic.py compares both streams
// with gapcap.prbs.prbs7(n, seed).
`timescale 1ns / 1ps
module tb_prbs;
  logic        clk125 = 1'b0, clk250 = 1'b0, rst_n = 1'b0, load = 1'b0;
  logic [6:0]  seed;
  logic [15:0] word;
  logic [7:0]  tx_d;
  integer      n, i;

  prbs7_gen u_gen (.clk_i(clk125), .rst_ni(rst_n), .seed_load_i(load), .seed_i(seed),
                   .word_o(word));
  ser16to8 u_ser (.clk125_i(clk125), .rst125_ni(rst_n), .word_i(word), .clk250_i(clk250),
                  .rst250_ni(rst_n), .tx_d_o(tx_d));

  always #4 clk125 = ~clk125;
  always #2 clk250 = ~clk250;

  // bytes: sampled just after each clk250 rising edge
  always @(posedge clk250) begin
    if (rst_n && !load) begin
      #0.5;
      $write("byte ");
      for (i = 0; i < 8; i++) $write("%b", tx_d[i]);
      $write("\n");
    end
  end

  initial begin
    if (!$value$plusargs("seed=%h", seed)) seed = 7'h7f;
    #9 rst_n = 1'b1;
    @(negedge clk125) load = 1'b1;
    @(negedge clk125) load = 1'b0;
    for (n = 0; n < 40; n++) begin
      $write("word ");
      for (i = 0; i < 16; i++) $write("%b", word[i]);
      $write("\n");
      @(negedge clk125);
    end
    $finish;
  end
endmodule
