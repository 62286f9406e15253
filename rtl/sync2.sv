// sync2 -- two-flop synchroniser of a bus into the clk_i domain.
//
// Each bit is synchronised on its own, so a bus must be quasi-static (held for many cycles of
// the receiving clock, with the receiver ignoring the first cycles after a change) or Gray coded
// (at most one bit changes between samples). The first flop (sync1_q) is the crossing register.
module sync2 #(
  parameter int unsigned Width = 1
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  output logic [Width-1:0] q_o
);
  logic [Width-1:0] sync1_q, sync2_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync1_q <= '0;
      sync2_q <= '0;
    end else begin
      sync1_q <= d_i;
      sync2_q <= sync1_q;
    end
  end

  assign q_o = sync2_q;
endmodule
