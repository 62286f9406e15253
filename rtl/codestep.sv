// codestep -- the clock-delay codes' output stage (clk125): clkdly's shared 5-bit code cdly_o
// (binary, for the registers' read-back) with its thermometer form cdly_th_o (bit k - 1 set for
// every k <= the code: clkdly's unit lines ct1..ct31) and clkbuf's 4-bit fine code dly_o
// (dly0..dly3) move toward their targets by one
// code step at a time (+1 or -1 on the code's value), and two steps, of either code, are at least
// StepGap clk125 cycles apart (StepGap = 4: 32 ns). The analog blocks retime each step into the
// clock's own domain; this stage guarantees that there is only one step to retime at a time,
// whatever the sequencer or a MANUAL write asks: a target 15 -> 0 comes out as fifteen steps, 60
// cycles. The shared code steps first where both differ. at_tgt_o: both outputs equal the targets
// now (the trial engine starts a trial's settle count only then).
//
// StepGap is a localparam, not a register, so that no write can shorten the gap. Each output is
// a flip-flop (no glitch of the target's decode reaches the analog select gates): a step of the
// shared code changes exactly one flip-flop of cdly_th_o, so clkdly switches exactly one unit a
// step (clkdly's header: why that needs no retiming there). Reset: the
// registers' reset codes (cdly 16, dly 8), equal to the targets at reset. rst_ni is the one
// change that is not a single step: it sets every flip-flop at once, these among them (a reset
// of the logic in the middle of operation takes the lane down anyway); a restart by CTRL.restart
// or by leaving MANUAL goes through the steps.
module codestep (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [4:0] cdly_tgt_i,
  input  logic [3:0] dly_tgt_i,
  output logic [4:0] cdly_o,
  output logic [30:0] cdly_th_o,
  output logic [3:0] dly_o,
  output logic       at_tgt_o
);
  localparam int unsigned StepGap = 4;                 // clk125 cycles between two steps, >= 1
  localparam logic [2:0]  GapLast = 3'(StepGap - 1);

  logic [4:0] cdly_q;
  logic [30:0] th_q;          // thermometer of cdly_q: th_q[k] = (cdly_q > k)
  logic [3:0] dly_q;
  logic [2:0] gap_q;          // cycles since the last step, saturating at StepGap - 1

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cdly_q <= 5'd16;
      th_q   <= 31'h0000ffff;
      dly_q  <= 4'd8;
      gap_q  <= GapLast;
    end else if (gap_q == GapLast && cdly_q != cdly_tgt_i) begin
      // one step: the next unit on (up, bit cdly_q) or the last one off (down, bit cdly_q - 1)
      if (cdly_tgt_i > cdly_q) begin
        cdly_q           <= cdly_q + 5'd1;
        th_q[cdly_q]     <= 1'b1;
      end else begin
        cdly_q           <= cdly_q - 5'd1;
        th_q[cdly_q - 5'd1] <= 1'b0;
      end
      gap_q  <= '0;
    end else if (gap_q == GapLast && dly_q != dly_tgt_i) begin
      dly_q <= (dly_tgt_i > dly_q) ? dly_q + 4'd1 : dly_q - 4'd1;
      gap_q <= '0;
    end else if (gap_q != GapLast) begin
      gap_q <= gap_q + 3'd1;
    end
  end

  assign cdly_o   = cdly_q;
  assign cdly_th_o = th_q;
  assign dly_o    = dly_q;
  assign at_tgt_o = (cdly_q == cdly_tgt_i) && (dly_q == dly_tgt_i);
endmodule
