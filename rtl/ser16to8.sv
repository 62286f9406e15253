// ser16to8 -- 16-bit clk125 words to 8 bits a clk250 cycle for ser8to4, lower byte first.
//
// clk250's rising edges coincide with clk125's (both from one source; the flow declares clk125
// as generated from clk250 divided by 2, so the paths below are ordinary synchronous paths).
// word_q and tog_q change at a clk125 edge; at the clk250 edge 4 ns later tog_q differs from
// tog_seen_q (its value one clk250 cycle before) and the lower byte is taken; at the next clk250
// edge, which coincides with the following clk125 edge, the flops still see the same word and
// take its upper byte. tx_d_o[i] goes to ser8to4's d<i>; d0 is sent first, so word bit 0 leads.
module ser16to8 (
  input  logic        clk125_i,
  input  logic        rst125_ni,
  input  logic [15:0] word_i,
  input  logic        clk250_i,
  input  logic        rst250_ni,
  output logic [7:0]  tx_d_o
);
  logic [15:0] word_q;
  logic        tog_q;
  logic        tog_seen_q;
  logic        lo_q;
  logic [7:0]  tx_d_q;

  always_ff @(posedge clk125_i or negedge rst125_ni) begin
    if (!rst125_ni) begin
      word_q <= '0;
      tog_q  <= 1'b0;
    end else begin
      word_q <= word_i;
      tog_q  <= ~tog_q;
    end
  end

  always_ff @(posedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      tog_seen_q <= 1'b0;
      lo_q       <= 1'b0;
      tx_d_q     <= '0;
    end else begin
      tog_seen_q <= tog_q;
      // the next edge takes the lower byte: tog_q has not changed since the last edge, so it
      // changes at this one (the compare (tog_q != tog_seen_q) of the next edge, made a cycle
      // early, so that no clk125 flop's path runs through the byte select's decode)
      lo_q       <= (tog_q == tog_seen_q);
      tx_d_q     <= lo_q ? word_q[7:0] : word_q[15:8];
    end
  end

  assign tx_d_o = tx_d_q;
endmodule
