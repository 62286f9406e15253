// gapcap_bit -- the per-bit data path of the lane's logic: PRBS7 generator and 16:8 serialiser
// to ser8to4 (clk125 -> clk250), 8:16 deserialiser with its word alignment and receive FIFO
// after the two deser1to4 (clk250rx -> clk125), the FIFO's overflow flag synchronised to clk125,
// the PRBS7 checker, and the bit's trim codes' output register.
//
// States: none of its own (the modules' are in their headers).
// Time-out: none.
// Reads: the three clocks and their synchronised resets, seed_load_i / seed_i (SEED),
//   rx_qe_i / rx_qo_i (the two deser1to4 words), slip_i (the sequencer's alignment),
//   chk_clr_i (the trial engine's or ERR_CNT's clear), lock_words_i (ALIGN_SET), and the trims'
//   next codes trim_e_nx_i, trim_o_nx_i with their load trim_ld_i (the sequencer's output stage).
// Drives: tx_d_o (clk250), the checker's word_valid_o, word_o, word_err_o, err_cnt_o, lock_o,
//   overflow_o (clk125, sticky), and the trims trim_e_o, trim_o_o (one flip-flop a bit, loaded
//   at a clk125 edge: no glitch reaches the trim DACs).
//
// The controller (gapcap_ctrl's seq and codestep) owns what the bits share: the far driver's
// codes, the shared phase code (clkpi's, over the sideband) and the clock codes' one-step rule.
module gapcap_bit (
  input  logic        clk125_i,
  input  logic        rst125_ni,
  input  logic        clk250_i,
  input  logic        rst250_ni,
  input  logic        clk250rx_i,
  input  logic        rst250rx_ni,
  input  logic        seed_load_i,
  input  logic [6:0]  seed_i,
  output logic [7:0]  tx_d_o,
  input  logic [3:0]  rx_qe_i,
  input  logic [3:0]  rx_qo_i,
  input  logic [4:0]  slip_i,
  input  logic        chk_clr_i,
  input  logic [7:0]  lock_words_i,
  output logic        word_valid_o,
  output logic [15:0] word_o,
  output logic        word_err_o,
  output logic [15:0] err_cnt_o,
  output logic        lock_o,
  output logic        overflow_o,
  input  logic        trim_ld_i,
  input  logic [5:0]  trim_e_nx_i,
  input  logic [5:0]  trim_o_nx_i,
  output logic [5:0]  trim_e_o,
  output logic [5:0]  trim_o_o
);
  logic [15:0] tx_word, rx_word;
  logic        rx_valid, overflow_rx;
  logic [5:0]  trim_e_q, trim_o_q;

  prbs7_gen u_gen (
    .clk_i      (clk125_i),
    .rst_ni     (rst125_ni),
    .seed_load_i(seed_load_i),
    .seed_i     (seed_i),
    .word_o     (tx_word)
  );

  ser16to8 u_ser (
    .clk125_i (clk125_i),
    .rst125_ni(rst125_ni),
    .word_i   (tx_word),
    .clk250_i (clk250_i),
    .rst250_ni(rst250_ni),
    .tx_d_o   (tx_d_o)
  );

  des8to16 u_des (
    .clk250rx_i  (clk250rx_i),
    .rst250rx_ni (rst250rx_ni),
    .rx_qe_i     (rx_qe_i),
    .rx_qo_i     (rx_qo_i),
    .clk125_i    (clk125_i),
    .rst125_ni   (rst125_ni),
    .slip_i      (slip_i),
    .word_o      (rx_word),
    .word_valid_o(rx_valid),
    .overflow_o  (overflow_rx)
  );

  // the sticky overflow flag crosses to clk125 for the status register
  sync2 #(.Width(1)) u_sync_ovf (
    .clk_i (clk125_i),
    .rst_ni(rst125_ni),
    .d_i   (overflow_rx),
    .q_o   (overflow_o)
  );

  prbs7_chk u_chk (
    .clk_i       (clk125_i),
    .rst_ni      (rst125_ni),
    .word_i      (rx_word),
    .valid_i     (rx_valid),
    .clr_i       (chk_clr_i),
    .lock_words_i(lock_words_i),
    .word_valid_o(word_valid_o),
    .word_o      (word_o),
    .word_err_o  (word_err_o),
    .err_cnt_o   (err_cnt_o),
    .lock_o      (lock_o)
  );

  always_ff @(posedge clk125_i or negedge rst125_ni) begin
    if (!rst125_ni) begin
      trim_e_q <= '0;
      trim_o_q <= '0;
    end else if (trim_ld_i) begin
      trim_e_q <= trim_e_nx_i;
      trim_o_q <= trim_o_nx_i;
    end
  end

  assign trim_e_o = trim_e_q;
  assign trim_o_o = trim_o_q;
endmodule
