// seq_cal -- the sequencer's offset calibration, step 1 IDLE_CAL (clk125).
//
// States (one-hot, idle = none): WAIT (tx_settle after the far driver's idle), HI (a trial at
//   t = +31 on both slicers), LO (at t = -31), SAR (six trials, bits 5..0 of u = t + 32).
// Time-out: TO_CAL, counted by seq_timer; seq fails the step with reason "time-out".
// Reads: go_i (the step's first cycle), init_i (START: results back to their reset values),
//   cal_words_i (CAL_SET), the settle wait (wait_done_i), the trial's done_i and ones counts.
// Drives: the trims under trial te_o, to_o (register codes, sign-magnitude), the trial's start (tr_start_o) and
//   the wait's start (wait_start_o), ok_o / fail_o (one-cycle pulses: calibrated, or an offset
//   beyond the trim range), the results cal_e_o, cal_o_o (signed steps), their register codes
//   cal_e_code_o, cal_o_code_o (sign-magnitude), and cal_fail_e_o, cal_fail_o_o.
//
// HI: nearly all ones (at least W*8 - W/2 of a trial's W*8 decisions a slicer) means that
// slicer's offset is beyond the range; LO: nearly none (at most W/2) the same; either fails the
// step. SAR keeps a bit when the ones are at least half (W*4): the threshold is still low. The
// result t = u - 32 (-32 clamped to -31): the last code with ones >= half.
//
// Timing: a trial's ones counts are compared with the thresholds in the cycle after its done
// (registered compares; the thresholds are static), and the step acts on them a cycle later
// (dn_q): no compare feeds a decision in the cycle it is taken. t = u - 32 of a 6-bit u is
// {~u[5], ~u[5], u[4:0]}: no adder.
module seq_cal (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              go_i,
  input  logic              act_i,
  input  logic              init_i,
  input  logic [7:0]        cal_words_i,
  input  logic              wait_done_i,
  input  logic              done_i,
  input  logic [11:0]       ones_e_i,
  input  logic [11:0]       ones_o_i,
  output logic [5:0]        te_o,
  output logic [5:0]        to_o,
  output logic              tr_start_o,
  output logic              wait_start_o,
  output logic              ok_o,
  output logic              fail_o,
  output logic signed [6:0] cal_e_o,
  output logic signed [6:0] cal_o_o,
  output logic [5:0]        cal_e_code_o,
  output logic [5:0]        cal_o_code_o,
  output logic              cal_fail_e_o,
  output logic              cal_fail_o_o
);
  localparam logic signed [6:0] TrimMax = 7'sd31;

  logic              st_wait_q, st_hi_q, st_lo_q, st_sar_q;
  logic              dn_q;                 // the trial's done, a cycle later (compares valid)
  logic [5:0]        te_q, to_q;         // the trims under trial, register codes
  logic signed [6:0] cal_e_q, cal_o_q;
  logic [5:0]        sar_e_q, sar_o_q, bit_q;   // bit_q: one-hot, the bit under trial
  logic              fail_e_q, fail_o_q;
  logic              tr_start_q, wait_start_q, ok_q, fail_q;
  logic [11:0]       near_all_q;
  logic              ge_all_e_q, ge_all_o_q, le_none_e_q, le_none_o_q, ge_half_e_q, ge_half_o_q;
  logic [5:0]        code_e_q, code_o_q;
  logic [5:0]        ue_n, uo_n, nbit;

  function automatic logic signed [6:0] u2t(logic [5:0] u);    // u - 32
    return {~u[5], ~u[5], u[4:0]};
  endfunction
  function automatic logic signed [6:0] u2res(logic [5:0] u);  // u - 32, -32 clamped to -31
    return (u == 6'd0) ? -TrimMax : u2t(u);
  endfunction
  function automatic logic [5:0] to_code(logic signed [6:0] t);
    logic [4:0] m;
    m = (t < 0) ? 5'(-t) : 5'(t);
    return {(t < 0), m};
  endfunction

  // ones at least half: keep the bit (move up)
  assign ue_n = ge_half_e_q ? (sar_e_q | bit_q) : sar_e_q;
  assign uo_n = ge_half_o_q ? (sar_o_q | bit_q) : sar_o_q;
  assign nbit = bit_q >> 1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      near_all_q  <= '0;
      ge_all_e_q  <= 1'b0;
      ge_all_o_q  <= 1'b0;
      le_none_e_q <= 1'b0;
      le_none_o_q <= 1'b0;
      ge_half_e_q <= 1'b0;
      ge_half_o_q <= 1'b0;
      code_e_q    <= '0;
      code_o_q    <= '0;
    end else begin
      near_all_q  <= {1'd0, cal_words_i, 3'd0} - {5'd0, cal_words_i[7:1]};   // W*8 - W/2
      ge_all_e_q  <= (ones_e_i >= near_all_q);
      ge_all_o_q  <= (ones_o_i >= near_all_q);
      le_none_e_q <= (ones_e_i <= {5'd0, cal_words_i[7:1]});               // W/2
      le_none_o_q <= (ones_o_i <= {5'd0, cal_words_i[7:1]});
      ge_half_e_q <= (ones_e_i >= {2'd0, cal_words_i, 2'd0});              // W*4
      ge_half_o_q <= (ones_o_i >= {2'd0, cal_words_i, 2'd0});
      code_e_q    <= to_code(cal_e_q);
      code_o_q    <= to_code(cal_o_q);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_wait_q    <= 1'b0;
      st_hi_q      <= 1'b0;
      st_lo_q      <= 1'b0;
      st_sar_q     <= 1'b0;
      dn_q         <= 1'b0;
      te_q         <= '0;
      to_q         <= '0;
      cal_e_q      <= '0;
      cal_o_q      <= '0;
      sar_e_q      <= '0;
      sar_o_q      <= '0;
      bit_q        <= '0;
      fail_e_q     <= 1'b0;
      fail_o_q     <= 1'b0;
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      fail_q       <= 1'b0;
    end else begin
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      fail_q       <= 1'b0;
      dn_q         <= done_i && act_i;
      if (init_i) begin
        cal_e_q  <= '0;
        cal_o_q  <= '0;
        fail_e_q <= 1'b0;
        fail_o_q <= 1'b0;
        te_q     <= '0;
        to_q     <= '0;
      end
      if (!act_i) begin
        st_wait_q <= 1'b0;
        st_hi_q   <= 1'b0;
        st_lo_q   <= 1'b0;
        st_sar_q  <= 1'b0;
      end else if (go_i) begin
        st_wait_q    <= 1'b1;
        wait_start_q <= 1'b1;
      end else if (st_wait_q) begin
        if (wait_done_i) begin
          st_wait_q  <= 1'b0;
          st_hi_q    <= 1'b1;
          te_q       <= to_code(TrimMax);
          to_q       <= to_code(TrimMax);
          tr_start_q <= 1'b1;
        end
      end else if (st_hi_q) begin          // threshold fully up: nearly all ones, beyond range
        if (dn_q) begin
          fail_e_q   <= ge_all_e_q;
          fail_o_q   <= ge_all_o_q;
          st_hi_q    <= 1'b0;
          st_lo_q    <= 1'b1;
          te_q       <= to_code(-TrimMax);
          to_q       <= to_code(-TrimMax);
          tr_start_q <= 1'b1;
        end
      end else if (st_lo_q) begin          // threshold fully down: nearly all zeros, beyond range
        if (dn_q) begin
          fail_e_q <= fail_e_q | le_none_e_q;
          fail_o_q <= fail_o_q | le_none_o_q;
          st_lo_q  <= 1'b0;
          if (fail_e_q || fail_o_q || le_none_e_q || le_none_o_q) begin
            fail_q <= 1'b1;
          end else begin
            // successive approximation on u = t + 32, MSB first, from u = 32 (t = 0)
            st_sar_q   <= 1'b1;
            sar_e_q    <= '0;
            sar_o_q    <= '0;
            bit_q      <= 6'b100000;
            te_q       <= '0;
            to_q       <= '0;
            tr_start_q <= 1'b1;
          end
        end
      end else if (st_sar_q) begin
        if (dn_q) begin
          sar_e_q <= ue_n;
          sar_o_q <= uo_n;
          bit_q   <= nbit;
          if (bit_q[0]) begin
            // the last code with ones >= half, clamped to -31..+31
            cal_e_q  <= u2res(ue_n);
            cal_o_q  <= u2res(uo_n);
            te_q     <= to_code(u2res(ue_n));
            to_q     <= to_code(u2res(uo_n));
            st_sar_q <= 1'b0;
            ok_q     <= 1'b1;
          end else begin
            te_q       <= to_code(u2t(ue_n | nbit));
            to_q       <= to_code(u2t(uo_n | nbit));
            tr_start_q <= 1'b1;
          end
        end
      end
    end
  end

  assign te_o         = te_q;
  assign to_o         = to_q;
  assign tr_start_o   = tr_start_q;
  assign wait_start_o = wait_start_q;
  assign ok_o         = ok_q;
  assign fail_o       = fail_q;
  assign cal_e_o      = cal_e_q;
  assign cal_o_o      = cal_o_q;
  assign cal_e_code_o = code_e_q;
  assign cal_o_code_o = code_o_q;
  assign cal_fail_e_o = fail_e_q;
  assign cal_fail_o_o = fail_o_q;
endmodule
