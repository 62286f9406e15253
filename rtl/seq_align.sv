// seq_align -- the sequencer's word alignment, step 2 ALIGN (clk125).
//
// States (one-hot, idle = none): WAIT (tx_settle after the far driver leaves idle at the start
//   codes), TRY (one trial a slip value and shared phase code, in lock mode).
// Time-out: TO_ALIGN, counted by seq_timer; seq fails the step with reason "no lock".
// Reads: go_i, cdly_reg_i (the CDLY register: the first shared phase code), the settle wait
//   (wait_done_i), the trial's done_i and lock_i.
// Drives: slip_o (des8to16's slip value), cdly_o (the shared phase code under trial), the
//   trial's and the wait's start, ok_o (a one-cycle pulse: the checker locked at slip_o, cdly_o).
//
// Trial order: index i = 0, 1, 2, ...: slip {i[0], i[6:3]} (interleave order i[0], bit offset
// i[6:3]) at the CDLY register's code XOR {0, i[1], i[2], 000} (XOR 0, 16, 8, 24): both orders at
// one code, then the next code, then the next bit offset. The shared phase code has 32 codes a
// UI, so the four codes lie a quarter of a UI apart over one UI (CDLY 16: 16, 0, 24, 8). The trims are the calibrated ones
// and the far driver's codes the start codes (seq drives them).
module seq_align (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       go_i,
  input  logic       act_i,
  input  logic [5:0] cdly_reg_i,
  input  logic       wait_done_i,
  input  logic       done_i,
  input  logic       lock_i,
  output logic [4:0] slip_o,
  output logic [5:0] cdly_o,
  output logic       tr_start_o,
  output logic       wait_start_o,
  output logic       ok_o
);
  logic       st_wait_q, st_try_q;
  logic [6:0] idx_q, idx_n;
  logic [4:0] slip_q;
  logic [5:0] cdly_q;
  logic       tr_start_q, wait_start_q, ok_q;

  assign idx_n = idx_q + 7'd1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_wait_q    <= 1'b0;
      st_try_q     <= 1'b0;
      idx_q        <= '0;
      slip_q       <= '0;
      cdly_q       <= 6'd16;
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
    end else begin
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      if (!act_i) begin
        st_wait_q <= 1'b0;
        st_try_q  <= 1'b0;
      end else if (go_i) begin
        st_wait_q    <= 1'b1;
        wait_start_q <= 1'b1;
        idx_q        <= '0;
        slip_q       <= '0;
        cdly_q       <= cdly_reg_i;
      end else if (st_wait_q) begin
        if (wait_done_i) begin
          st_wait_q  <= 1'b0;
          st_try_q   <= 1'b1;
          tr_start_q <= 1'b1;
        end
      end else if (st_try_q && done_i) begin
        if (lock_i) begin
          st_try_q <= 1'b0;
          ok_q     <= 1'b1;
        end else begin
          idx_q      <= idx_n;
          slip_q     <= {idx_n[0], idx_n[6:3]};
          cdly_q     <= cdly_reg_i ^ {1'b0, idx_n[1], idx_n[2], 3'b000};
          tr_start_q <= 1'b1;
        end
      end
    end
  end

  assign slip_o       = slip_q;
  assign cdly_o       = cdly_q;
  assign tr_start_o   = tr_start_q;
  assign wait_start_o = wait_start_q;
  assign ok_o         = ok_q;
endmodule
