// prbs7_gen -- 16 bits of PRBS7 (x^7 + x^6 + 1) a clk125 cycle, seedable.
//
// The sequence is b[k] = b[k-6] XOR b[k-7]; the seed is the 7-bit register state and its MSB is
// the first bit sent, so the first seven bits are seed[6], seed[5], ..., seed[0] (the convention
// of gapcap.prbs.prbs7(n, seed)). word_o[0] is the first bit of a word to be sent; word k of the
// stream holds bits b[16k] .. b[16k+15].
//
// state_q holds the next seven bits to send, state_q[6] first. A seed of zero would lock the
// register at zero; seed_i = 0 loads the all-ones state instead.
module prbs7_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        seed_load_i,   // load seed_i (the next word starts with the seed's bits)
  input  logic [6:0]  seed_i,
  output logic [15:0] word_o
);
  logic [6:0]  state_q, state_d;
  logic [22:0] bits;

  // bits[i] = the i-th bit from now: bits[0..6] from the state, bits[i] = bits[i-6] ^ bits[i-7]
  function automatic logic [22:0] expand(logic [6:0] state);
    logic [22:0] b;
    b = '0;
    for (int i = 0; i < 7; i++) begin
      b[i] = state[6 - i];
    end
    for (int i = 7; i < 23; i++) begin
      b[i] = b[i - 6] ^ b[i - 7];
    end
    return b;
  endfunction

  assign bits = expand(state_q);

  always_comb begin
    for (int i = 0; i < 7; i++) begin
      state_d[6 - i] = bits[16 + i];
    end
    if (seed_load_i) begin
      state_d = (seed_i == 7'd0) ? 7'h7f : seed_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 7'h7f;
    end else begin
      state_q <= state_d;
    end
  end

  assign word_o = bits[15:0];
endmodule
