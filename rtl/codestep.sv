// codestep -- the clock codes' output stage (clk125): the shared phase code cpi_o (6 bits, 0..63,
// binary: the transmit die's phase interpolator clkpi takes it over the sideband, as cs and gm,
// and decodes it there, rtl/clkpi_code.sv) and clkbuf's fine deskew code (0..20) as its 20
// thermometer lines dt_o (bit k - 1 = dt<k>, set for every k up to the code) move toward their
// targets by one code step at a time (+1 or -1 on the code's value), and two steps, of either
// code, are at least StepGap clk125 cycles apart (StepGap = 4: 32 ns). A target 15 -> 0 comes
// out as fifteen steps, 60 cycles. The shared code steps first where both differ.
//
// The shared code never steps across its wrap (63 -> 0 or 0 -> 63), although clkpi takes it as
// one step: the 64 codes span the clock's whole period (2 UI), so every phase is reachable
// without it, and a phase moved through the wrap samples two bits later than the same code
// reached the other way, which would move the received stream against ALIGN's slip value.
//
// at_tgt_o: both outputs equal the targets now and the shared code's last step is at least
// cpi_settle_i cycles old (CPI_SETTLE: the sideband's latency to the transmit die and its code
// register's synchroniser, so that the phase has moved before a trial counts; the fine code is
// this die's and takes effect at once). The trial engine starts a trial's settle count only then.
//
// Timing: whether each code is at its target and which way it steps are registered every cycle
// (cdly_ne_q, cdly_up_q, dly_ne_q, dly_up_q), so no magnitude compare lies between the target's
// source and the outputs' flip-flops; the step taken StepGap cycles after the last one reads
// flags of the code as it is. A target changed in the cycle of a step is followed from the next
// step on (at worst one step the old way, then back: single steps still). at_tgt_o compares the
// codes themselves.
//
// StepGap is a localparam, not a register, so that no write can shorten the gap. Each output is
// a flip-flop (no glitch of the target's decode reaches the sideband or clkbuf's lines): a step
// of the fine code changes exactly one flip-flop of dt_o, so clkbuf switches one line a step; a
// step of the shared code may change several bits of cpi_o at once (31 -> 32 changes six), which
// the transmit die's register takes only once they agree for two of its cycles (clkpi_code's
// header). Reset: the registers' reset codes (cpi 16, fine 10), equal to the targets at reset.
// rst_ni is the one change that is not a single step: it sets every flip-flop at once, these
// among them (a reset of the logic in the middle of operation takes the lane down anyway); a
// restart by CTRL.restart or by leaving MANUAL goes through the steps.
module codestep (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  cdly_tgt_i,    // the shared phase code's target (0..63)
  input  logic [4:0]  dly_tgt_i,     // the fine code's target (0..20; regs clamps DLY to 20)
  input  logic [7:0]  cpi_settle_i,  // CPI_SETTLE: cycles after a shared-code step before at_tgt_o
  output logic [5:0]  cpi_o,         // the shared phase code, binary, to the sideband
  output logic [19:0] dt_o,          // clkbuf's fine code as its lines dt1..dt20 (bit k - 1 = dt<k>)
  output logic [4:0]  dly_o,         // the fine code in binary (the registers' read-back)
  output logic        at_tgt_o
);
  localparam int unsigned StepGap = 4;                 // clk125 cycles between two steps, >= 1
  localparam logic [2:0]  GapLast = 3'(StepGap - 1);

  logic [5:0]  cdly_q;
  logic [4:0]  dly_q;
  logic [19:0] dt_q;          // thermometer of dly_q: dt_q[k] = (dly_q > k)
  logic [2:0]  gap_q;         // cycles since the last step, saturating at StepGap - 1
  logic [7:0]  sb_q;          // cycles left of the sideband's settle after a shared-code step
  logic        cdly_ne_q, cdly_up_q, dly_ne_q, dly_up_q;   // registered compares with the targets

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cdly_ne_q <= 1'b0;
      cdly_up_q <= 1'b0;
      dly_ne_q  <= 1'b0;
      dly_up_q  <= 1'b0;
    end else begin
      cdly_ne_q <= (cdly_q != cdly_tgt_i);
      cdly_up_q <= (cdly_tgt_i > cdly_q);
      dly_ne_q  <= (dly_q != dly_tgt_i);
      dly_up_q  <= (dly_tgt_i > dly_q);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cdly_q <= 6'd16;
      dly_q  <= 5'd10;
      dt_q   <= 20'h003ff;
      gap_q  <= GapLast;
      sb_q   <= '0;
    end else if (gap_q == GapLast && cdly_ne_q) begin
      cdly_q <= cdly_up_q ? cdly_q + 6'd1 : cdly_q - 6'd1;
      gap_q  <= '0;
      sb_q   <= cpi_settle_i;
    end else begin
      if (sb_q != 8'd0) begin
        sb_q <= sb_q - 8'd1;
      end
      if (gap_q == GapLast && dly_ne_q) begin
        // one step: the next line on (up, bit dly_q) or the last one off (down, bit dly_q - 1)
        if (dly_up_q) begin
          dly_q            <= dly_q + 5'd1;
          dt_q[dly_q]      <= 1'b1;
        end else begin
          dly_q            <= dly_q - 5'd1;
          dt_q[dly_q - 5'd1] <= 1'b0;
        end
        gap_q <= '0;
      end else if (gap_q != GapLast) begin
        gap_q <= gap_q + 3'd1;
      end
    end
  end

  assign cpi_o    = cdly_q;
  assign dt_o     = dt_q;
  assign dly_o    = dly_q;
  assign at_tgt_o = (cdly_q == cdly_tgt_i) && (dly_q == dly_tgt_i) && (sb_q == 8'd0);
endmodule
