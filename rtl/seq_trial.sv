// seq_trial -- the sequencer's trial engine (clk125), shared by every step.
//
// States (one-hot, idle = neither): SETTLE, COUNT.
// Time-out: none of its own (the step that starts a trial is timed by seq_timer).
// Reads: start_i with words_i and lock_mode_i (a registered pulse of the step that starts the
//   trial, and that step's settings, held while its trial runs), trial_settle_i, at_tgt_i (codestep: both clock codes' outputs at
//   the codes under trial), the checker's word_valid_i, word_i, word_err_i, lock_i.
// Drives: chk_clr_o (clears the checker's count and run when counting starts), done_o (a
//   one-cycle pulse), and with it err_o, lock_o and the ones counts ones_e_o, ones_o_o.
//
// A trial: SETTLE waits until at_tgt_i has held for trial_settle_i + 2 cycles (the code outputs'
// register stage is one of them; any cycle with at_tgt_i low starts the wait again), then pulses
// chk_clr_o and COUNT takes the next words_i valid words (words_i 0 or 1: one word). It ORs the
// words' error flags and sums the ones at the even and odd word positions (the even and odd
// slicer's decisions while slip = 0); in lock mode it ends at the first lock_i instead. done_o
// comes two cycles after the last word: a word's two popcounts are registered, then added, so the
// ones counts are final when done_o is high (err_o and lock_o too).
//
// abort_i (every change of the sequencer's step: a step's end, CTRL.restart, MANUAL, a time-out)
// drops a trial in flight and any done_o still in its pipeline, so a trial's done can never land
// in a later step or a new training. start_i while a trial runs starts the new one.
//
// Timing: the settle and word counts are down counters whose end is a zero test of a flip-flop
// bus; nothing in here depends on the state of the step that started the trial.
module seq_trial (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        abort_i,
  input  logic        start_i,
  input  logic [15:0] words_i,
  input  logic        lock_mode_i,
  input  logic [7:0]  trial_settle_i,
  input  logic        at_tgt_i,
  input  logic        word_valid_i,
  input  logic [15:0] word_i,
  input  logic        word_err_i,
  input  logic        lock_i,
  output logic        chk_clr_o,
  output logic        done_o,
  output logic        err_o,
  output logic        lock_o,
  output logic [11:0] ones_e_o,
  output logic [11:0] ones_o_o
);
  logic        settle_q, count_q;
  logic [8:0]  set_cnt_q;          // settle cycles left (trial_settle_i + 1 down to 0)
  logic [15:0] rem_q;              // words left to count
  logic        err_q, lock_q, last_q, done_q, clr_q;
  logic [3:0]  pc_e_q, pc_o_q;     // the last counted word's popcounts, added in the next cycle
  logic        pc_v_q;
  logic [11:0] ones_e_q, ones_o_q;
  logic [3:0]  pc_e, pc_o;
  logic        take;               // a valid word is counted this cycle
  logic        lock_end;           // lock mode: the checker's lock ends the trial this cycle

  always_comb begin
    pc_e = '0;
    pc_o = '0;
    for (int j = 0; j < 8; j++) begin
      pc_e = pc_e + {3'd0, word_i[2 * j]};
      pc_o = pc_o + {3'd0, word_i[2 * j + 1]};
    end
  end

  // the cycle after chk_clr_o the checker's outputs already follow the clear
  assign lock_end = count_q && !clr_q && lock_mode_i && lock_i;
  assign take     = count_q && !clr_q && !lock_end && word_valid_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      settle_q    <= 1'b0;
      count_q     <= 1'b0;
      set_cnt_q   <= '0;
      rem_q       <= '0;
      err_q       <= 1'b0;
      lock_q      <= 1'b0;
      last_q      <= 1'b0;
      done_q      <= 1'b0;
      clr_q       <= 1'b0;
      pc_e_q      <= '0;
      pc_o_q      <= '0;
      pc_v_q      <= 1'b0;
      ones_e_q    <= '0;
      ones_o_q    <= '0;
    end else if (abort_i) begin
      settle_q <= 1'b0;
      count_q  <= 1'b0;
      last_q   <= 1'b0;
      done_q   <= 1'b0;
      clr_q    <= 1'b0;
      pc_v_q   <= 1'b0;
    end else begin
      clr_q  <= 1'b0;
      last_q <= 1'b0;
      done_q <= last_q;
      pc_v_q <= take;
      if (take) begin
        pc_e_q <= pc_e;
        pc_o_q <= pc_o;
      end
      if (pc_v_q) begin
        ones_e_q <= ones_e_q + {8'd0, pc_e_q};
        ones_o_q <= ones_o_q + {8'd0, pc_o_q};
      end
      if (start_i) begin
        settle_q    <= 1'b1;
        count_q     <= 1'b0;
        set_cnt_q   <= {1'b0, trial_settle_i} + 9'd1;
      end else if (settle_q) begin
        if (!at_tgt_i) begin
          set_cnt_q <= {1'b0, trial_settle_i} + 9'd1;   // the clock codes still stepping
        end else if (set_cnt_q == 9'd0) begin
          clr_q    <= 1'b1;
          settle_q <= 1'b0;
          count_q  <= 1'b1;
          rem_q    <= words_i;
          err_q    <= 1'b0;
          lock_q   <= 1'b0;
          ones_e_q <= '0;
          ones_o_q <= '0;
          pc_v_q   <= 1'b0;
        end else begin
          set_cnt_q <= set_cnt_q - 9'd1;
        end
      end else if (lock_end) begin
        lock_q  <= 1'b1;
        last_q  <= 1'b1;
        count_q <= 1'b0;
      end else if (take) begin
        err_q <= err_q | word_err_i;
        rem_q <= rem_q - 16'd1;
        if (rem_q[15:1] == 15'd0) begin          // this was the last word (0 or 1 left)
          last_q  <= 1'b1;
          count_q <= 1'b0;
        end
      end
    end
  end

  assign chk_clr_o = clr_q;
  assign done_o    = done_q;
  assign err_o     = err_q;
  assign lock_o    = lock_q;
  assign ones_e_o  = ones_e_q;
  assign ones_o_o  = ones_o_q;
endmodule
