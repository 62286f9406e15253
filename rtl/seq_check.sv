// seq_check -- the sequencer's final check, step 6 CHECK (clk125).
//
// States (one-hot, idle = none): WAIT (tx_settle at the chosen codes), RUN (one trial of
//   CHECK_WORDS words at the calibrated trims and the chosen shared phase code).
// Time-out: TO_CHECK, counted by seq_timer (reason "time-out").
// Reads: go_i, the settle wait, the trial's done_i and err_i.
// Drives: the trial's and the wait's start, ok_o (a one-cycle pulse: no error, DONE follows)
//   and fail_o (a one-cycle pulse: errors in check, reason 4). The codes under check are the
//   search's choice and the phase step's, which seq drives.
module seq_check (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic go_i,
  input  logic act_i,
  input  logic wait_done_i,
  input  logic done_i,
  input  logic err_i,
  output logic tr_start_o,
  output logic wait_start_o,
  output logic ok_o,
  output logic fail_o
);
  logic st_wait_q, st_run_q, tr_start_q, wait_start_q, ok_q, fail_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_wait_q    <= 1'b0;
      st_run_q     <= 1'b0;
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      fail_q       <= 1'b0;
    end else begin
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      fail_q       <= 1'b0;
      if (!act_i) begin
        st_wait_q <= 1'b0;
        st_run_q  <= 1'b0;
      end else if (go_i) begin
        st_wait_q    <= 1'b1;
        wait_start_q <= 1'b1;
      end else if (st_wait_q) begin
        if (wait_done_i) begin
          st_wait_q  <= 1'b0;
          st_run_q   <= 1'b1;
          tr_start_q <= 1'b1;
        end
      end else if (st_run_q && done_i) begin
        st_run_q <= 1'b0;
        ok_q     <= !err_i;
        fail_q   <= err_i;
      end
    end
  end

  assign tr_start_o   = tr_start_q;
  assign wait_start_o = wait_start_q;
  assign ok_o         = ok_q;
  assign fail_o       = fail_q;
endmodule
