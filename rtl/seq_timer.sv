// seq_timer -- the sequencer's timer (clk125), shared by every step: the running step's
// time-out and the settle wait after a transmitter code change.
//
// States: none (two down counters).
// Time-out: this is where the steps' time-outs are counted.
// Reads: to_load_i (the first cycle of a timed step) with to_val_i (that step's time-out, a
//   static register), to_run_i (a timed step runs); wait_start_i (the first cycle of a step's
//   settle wait) with tx_settle_i (TX_SETTLE, static while training runs).
// Drives: to_o (registered: the step has run more than its time-out's cycles), wait_done_o (the
//   wait is over: from tx_settle_i cycles after wait_start_i on, until the next wait_start_i).
//
// Time-out: the count is loaded in the step's first cycle and to_o rises to_val_i + 1 cycles
// after it (a time-out of 0 fails in the step's second cycle); the count holds while no timed
// step runs (DONE, FAIL, MANUAL), so the timer stands still after training.
// Settle wait: wait_done_o is high tx_settle_i cycles after the wait's first cycle (in that
// first cycle already when tx_settle_i = 0), as the wait states counted before: a wait of S
// cycles, then the step goes on. The count is loaded with S and the wait ends when it reaches 1;
// its end is a flip-flop of its own, set the cycle before.
module seq_timer (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        to_load_i,
  input  logic [15:0] to_val_i,
  input  logic        to_run_i,
  output logic        to_o,
  input  logic        wait_start_i,
  input  logic [15:0] tx_settle_i,
  output logic        wait_done_o
);
  logic [15:0] to_cnt_q, wait_cnt_q;
  logic        to_q, settle_zero_q;   // settle_zero_q: TX_SETTLE is 0 (registered, static)
  logic        wait_z_q;          // the wait is over (wait_cnt_q has reached 1, or S = 0)

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      to_cnt_q      <= '0;
      to_q          <= 1'b0;
      wait_cnt_q    <= '0;
      wait_z_q      <= 1'b1;
      settle_zero_q <= 1'b0;
    end else begin
      settle_zero_q <= (tx_settle_i == 16'd0);
      if (to_load_i) begin
        to_cnt_q <= to_val_i;
        to_q     <= (to_val_i == 16'd0);
      end else if (to_run_i) begin
        if (to_cnt_q != 16'd0) begin
          to_cnt_q <= to_cnt_q - 16'd1;
        end
        to_q <= (to_cnt_q[15:1] == 15'd0);       // the count is 1 or 0 now: 0 after this edge
      end else begin
        to_q <= 1'b0;
      end
      if (wait_start_i) begin
        wait_cnt_q <= tx_settle_i;
        wait_z_q   <= (tx_settle_i[15:1] == 15'd0);     // S = 0 or 1: over from the next cycle
      end else if (!wait_z_q) begin
        wait_cnt_q <= wait_cnt_q - 16'd1;
        wait_z_q   <= (wait_cnt_q == 16'd2);
      end
    end
  end

  assign to_o        = to_q;
  assign wait_done_o = wait_start_i ? settle_zero_q : wait_z_q;
endmodule
