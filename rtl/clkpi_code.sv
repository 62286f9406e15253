// clkpi_code -- the transmit die's code register of the phase interpolator clkpi (clk_i: a logic
// clock of the transmit die, e.g. its clk125): it takes the 6-bit shared phase code from the
// sideband and drives clkpi's 64 one-hot code lines u<j>p<p> from flip-flops.
//
// The sideband, as assumed here: six static wires cpi_i[5:0] from the receive die's codestep
// (its flip-flops, cpi_o), with no clock relationship to clk_i. Between two changes the code is
// held for at least 32 ns (codestep's StepGap: 4 clk125 cycles), and a change is a step of +-1
// except at a reset of the receive die. The six bits of one change arrive within a window
// shorter than one clk_i period less the flip-flops' setup and hold window (the wires' skew);
// 32 ns is at least 3 clk_i periods plus that window (clk_i at 125 MHz or faster; 4 periods at
// 125 MHz). Its latency (the wires, and cycles of a serial link if one carries them) is not
// known to this register; the receive die's sequencer waits CPI_SETTLE cycles after every step
// for it and for the 3 to 4 clk_i cycles of this register.
//
// Synchroniser: each bit through two flip-flops (sync1_q, sync2_q; the first may go metastable
// and has a cycle to resolve), then a third stage (sync3_q). The code is taken only when
// sync2_q and sync3_q agree, that is when two consecutive samples are equal. Under the skew
// assumption at most one sample of a change mixes old and new bits (31 -> 32 could read 0 or
// 63 there), and a mixed sample differs from both its neighbours, so it is never taken: the
// code lines go from the old code's decode to the new code's at one clk_i edge. A +-1 step then
// changes exactly one unit's two lines (below) at that edge.
//
// Decode: unit j (0..15) takes phase floor((c + j) / 16) mod 4 (0 = i, 1 = q, 2 = i_b,
// 3 = q_b), and line u<j>p<p>, u_o[4 * j + p], is high when unit j takes phase p: one line a
// unit. A step c -> c + 1 (mod 64) moves the one unit j with (c + 1 + j) mod 16 = 0 to the next
// phase: its old line falls and its new line rises, the other 62 hold. 63 -> 0 is such a step
// too (unit 0, phase 3 -> 0). Each line is a flip-flop, so no glitch of the decode reaches clkpi.
//
// Reset (rst_ni: asynchronous assert, released synchronously to clk_i by the die's reset
// synchroniser): every stage holds ResetCode (the receive die's CDLY reset code, 16) and the
// lines its decode. Where the sideband carries another code at the release (the receive die
// trained before this die's reset), the lines go to it at once, 4 edges after the release, more
// than one unit moving: a reset is the one change that is not a single step.
module clkpi_code #(
  parameter logic [5:0] ResetCode = 6'd16
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  cpi_i,      // the shared phase code from the sideband (asynchronous)
  output logic [63:0] u_o         // u_o[4 * j + p] = u<j>p<p>
);
  function automatic logic [63:0] decode(logic [5:0] c);
    logic [63:0] u;
    logic [1:0]  ph;
    u = '0;
    for (int j = 0; j < 16; j++) begin
      ph = 2'((c + 6'(j)) >> 4);          // floor((c + j) / 16) mod 4
      u[4 * j + int'(ph)] = 1'b1;
    end
    return u;
  endfunction

  localparam logic [63:0] ResetLines = decode(ResetCode);

  logic [5:0]  sync1_q, sync2_q, sync3_q;
  logic [63:0] u_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync1_q <= ResetCode;
      sync2_q <= ResetCode;
      sync3_q <= ResetCode;
      u_q     <= ResetLines;
    end else begin
      sync1_q <= cpi_i;
      sync2_q <= sync1_q;
      sync3_q <= sync2_q;
      if (sync2_q == sync3_q) begin
        u_q <= decode(sync2_q);
      end
    end
  end

  assign u_o = u_q;
endmodule
