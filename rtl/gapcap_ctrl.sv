// gapcap_ctrl -- top of the lane's logic: PRBS7 generator and 16:8 serialiser to ser8to4,
// 8:16 deserialiser and word alignment after the two deser1to4, PRBS7 checker, register block
// and bring-up sequencer; static code and trim outputs to the analog ports.
//
// Clocks: clk125_i (words, registers, sequencer), clk250_i (tx_d_o; rising edges aligned with
// clk125_i's), clk250rx_i (the received word clock from div4, same frequency, unknown phase).
// Route strap: route_long_i, static, selects the long or the short route's preset codes (cs, gm,
// rl) as the start codes of training at reset (regs; the register map's CODES row).
// Reset: rst_ni asserts asynchronously in every domain and is released synchronously by one
// reset synchroniser per clock domain.
// Codes: cs_o, gm_o, idle_o and cpi_o are the far transmitter's (they reach the other die over a
// sideband with a latency the sequencer's settle counts cover: TX_SETTLE after cs, gm and idle,
// CPI_SETTLE after a step of cpi_o); cpi_o is the shared 6-bit phase code of the transmit die's
// phase interpolator clkpi (0..63, 1/32 UI a code, binary; the transmit die's clkpi_code
// decodes it to clkpi's 64 lines), trained by the sequencer's phase steps, the CDLY register in
// MANUAL. rl_o, trim_e_o, trim_o_o, dt_o are this die's receiver (dt_o: clkbuf's per-bit fine
// deskew code 0..20 as its 20 thermometer lines dt1..dt20, bit k - 1 = dt<k>, the DLY register's
// code, held through training). Both clock codes move one code step at a time, at least 4 clk125
// cycles (32 ns) apart (codestep). Status for a bench: done_o, fail_o, step_o, score_o (the span of the last
// scored candidate) and score_n_o (candidates scored since the start, wraps at 64); the
// register port gives the rest.
module gapcap_ctrl (
  input  logic        clk125_i,
  input  logic        rst_ni,
  input  logic        clk250_i,
  input  logic        clk250rx_i,
  // static route strap (tied on the die's route): 1 long (8 mm), 0 short (2 mm); it selects the
  // route's preset codes as the CODES register's reset value
  input  logic        route_long_i,
  // analog codes
  output logic [3:0]  cs_o,
  output logic [2:0]  gm_o,
  output logic        idle_o,
  output logic [2:0]  rl_o,
  output logic [5:0]  trim_e_o,
  output logic [5:0]  trim_o_o,
  output logic [19:0] dt_o,
  output logic [5:0]  cpi_o,
  // transmit data to ser8to4 (clk250_i), d0 first
  output logic [7:0]  tx_d_o,
  // receive data from the two deser1to4 (clk250rx_i), q0 first
  input  logic [3:0]  rx_qe_i,
  input  logic [3:0]  rx_qo_i,
  // register port (clk125_i)
  input  logic        reg_we_i,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,
  // status
  output logic        done_o,
  output logic        fail_o,
  output logic [3:0]  step_o,
  output logic [6:0]  score_o,
  output logic [5:0]  score_n_o
);
  logic rst125_n, rst250_n, rst250rx_n;

  rst_sync u_rst125 (.clk_i(clk125_i), .rst_ni(rst_ni), .rst_no(rst125_n));
  rst_sync u_rst250 (.clk_i(clk250_i), .rst_ni(rst_ni), .rst_no(rst250_n));
  rst_sync u_rst250rx (.clk_i(clk250rx_i), .rst_ni(rst_ni), .rst_no(rst250rx_n));

  // ---- register block outputs ----
  logic        restart, manual, seed_load, err_clr;
  logic [3:0]  reg_cs;
  logic [2:0]  reg_gm, reg_rl;
  logic        reg_idle;
  logic [5:0]  reg_trim_e, reg_trim_o;
  logic [6:0]  seed;
  logic [7:0]  cal_words, trial_settle, align_words, lock_words, phase_words;
  logic [4:0]  reg_dly, dly_bin;   // dly_bin: the fine code on dt_o, in binary (the read-back)
  logic [5:0]  reg_cdly;
  logic [4:0]  ph_half;
  logic [7:0]  cpi_settle;
  logic [15:0] tx_settle, margin_words, check_words, to_phase;
  logic [3:0]  cs_min, cs_max;
  logic [2:0]  gm_min, gm_max, gm_rad;
  logic [3:0]  cs_rad;
  logic [15:0] to_cal, to_align, to_search, to_check;

  // ---- data path ----
  logic        overflow;
  logic        trim_ld;
  logic [5:0]  trim_e_nx, trim_o_nx;
  logic [4:0]  slip;
  logic        chk_clr, seq_clr;
  logic        chk_valid, chk_err, lock;
  logic [15:0] chk_word, err_cnt;

  // ---- sequencer status ----
  logic [3:0]  step, fail_step;
  logic [2:0]  reason;
  logic        done, fail, cal_fail_e, cal_fail_o;
  logic [3:0]  cs_sel;
  logic [2:0]  gm_sel;
  logic [5:0]  cdly_sel, cdly_tgt;
  logic        at_tgt;
  logic [1:0]  ph_rule, ph_cand;
  logic [3:0]  ph_zones;
  logic [63:0] ph_map;
  logic [5:0]  cal_e, cal_o;
  logic [6:0]  best, score;
  logic [15:0] cycles_q;

  // ---- the bit: data path, checker and the bit's trims ----
  gapcap_bit u_bit (
    .clk125_i    (clk125_i),
    .rst125_ni   (rst125_n),
    .clk250_i    (clk250_i),
    .rst250_ni   (rst250_n),
    .clk250rx_i  (clk250rx_i),
    .rst250rx_ni (rst250rx_n),
    .seed_load_i (seed_load),
    .seed_i      (seed),
    .tx_d_o      (tx_d_o),
    .rx_qe_i     (rx_qe_i),
    .rx_qo_i     (rx_qo_i),
    .slip_i      (slip),
    .chk_clr_i   (chk_clr),
    .lock_words_i(lock_words),
    .word_valid_o(chk_valid),
    .word_o      (chk_word),
    .word_err_o  (chk_err),
    .err_cnt_o   (err_cnt),
    .lock_o      (lock),
    .overflow_o  (overflow),
    .trim_ld_i   (trim_ld),
    .trim_e_nx_i (trim_e_nx),
    .trim_o_nx_i (trim_o_nx),
    .trim_e_o    (trim_e_o),
    .trim_o_o    (trim_o_o)
  );

  assign chk_clr = seq_clr | err_clr;

  // ---- the controller: sequencer and the clock codes' output stage ----
  seq u_seq (
    .clk_i         (clk125_i),
    .rst_ni        (rst125_n),
    .restart_i     (restart),
    .manual_i      (manual),
    .cs_start_i    (reg_cs),
    .gm_start_i    (reg_gm),
    .idle_man_i    (reg_idle),
    .trim_e_man_i  (reg_trim_e),
    .trim_o_man_i  (reg_trim_o),
    .cdly_reg_i    (reg_cdly),
    .ph_half_i     (ph_half),
    .cal_words_i   (cal_words),
    .trial_settle_i(trial_settle),
    .tx_settle_i   (tx_settle),
    .margin_words_i(margin_words),
    .check_words_i (check_words),
    .align_words_i (align_words),
    .phase_words_i (phase_words),
    .cs_min_i      (cs_min),
    .cs_max_i      (cs_max),
    .gm_min_i      (gm_min),
    .gm_max_i      (gm_max),
    .cs_rad_i      (cs_rad),
    .gm_rad_i      (gm_rad),
    .to_cal_i      (to_cal),
    .to_align_i    (to_align),
    .to_phase_i    (to_phase),
    .to_search_i   (to_search),
    .to_check_i    (to_check),
    .word_valid_i  (chk_valid),
    .word_i        (chk_word),
    .word_err_i    (chk_err),
    .lock_i        (lock),
    .at_tgt_i      (at_tgt),
    .chk_clr_o     (seq_clr),
    .slip_o        (slip),
    .cs_o          (cs_o),
    .gm_o          (gm_o),
    .idle_o        (idle_o),
    .trim_ld_o     (trim_ld),
    .trim_e_nx_o   (trim_e_nx),
    .trim_o_nx_o   (trim_o_nx),
    .cdly_tgt_o    (cdly_tgt),
    .step_o        (step),
    .fail_step_o   (fail_step),
    .reason_o      (reason),
    .done_o        (done),
    .fail_o        (fail),
    .cal_fail_e_o  (cal_fail_e),
    .cal_fail_o_o  (cal_fail_o),
    .cs_sel_o      (cs_sel),
    .gm_sel_o      (gm_sel),
    .cdly_sel_o    (cdly_sel),
    .ph_rule_o     (ph_rule),
    .ph_cand_o     (ph_cand),
    .ph_zones_o    (ph_zones),
    .ph_map_o      (ph_map),
    .cal_e_o       (cal_e),
    .cal_o_o       (cal_o),
    .best_o        (best),
    .score_o       (score),
    .score_n_o     (score_n_o)
  );

  // the clock codes, one step at a time: the shared phase code toward the sequencer's target
  // (MANUAL: the CDLY register), the bit's fine code toward the DLY register (held through
  // training); the one-step rule spans both, so one stage steps them
  codestep u_step (
    .clk_i       (clk125_i),
    .rst_ni      (rst125_n),
    .cdly_tgt_i  (cdly_tgt),
    .dly_tgt_i   (reg_dly),
    .cpi_settle_i(cpi_settle),
    .cpi_o       (cpi_o),
    .dt_o        (dt_o),
    .dly_o       (dly_bin),
    .at_tgt_o    (at_tgt)
  );

  // rl leaves from a flip-flop too (CODES' rl: the strapped preset until written), loaded every
  // cycle, in reset too: it has no reset of its own, so from the first clk125 edge of a reset
  // (the clocks run through reset) it drives what CODES holds there, the strapped route's preset
  // (long 4, short 3; both terminations with a DC path), with no flip-flop taking the strap as a
  // reset value
  logic [2:0] rl_q;
  always_ff @(posedge clk125_i) begin
    rl_q <= reg_rl;
  end
  assign rl_o = rl_q;

  // training cycles since the last start (reset release or restart), held at done or fail
  always_ff @(posedge clk125_i or negedge rst125_n) begin
    if (!rst125_n) begin
      cycles_q <= '0;
    end else if (restart) begin
      cycles_q <= '0;
    end else if (!done && !fail && cycles_q != 16'hffff) begin
      cycles_q <= cycles_q + 16'd1;
    end
  end

  regs u_regs (
    .clk_i         (clk125_i),
    .rst_ni        (rst125_n),
    .route_long_i  (route_long_i),
    .reg_we_i      (reg_we_i),
    .reg_addr_i    (reg_addr_i),
    .reg_wdata_i   (reg_wdata_i),
    .reg_rdata_o   (reg_rdata_o),
    .restart_o     (restart),
    .manual_o      (manual),
    .seed_load_o   (seed_load),
    .err_clr_o     (err_clr),
    .cs_o          (reg_cs),
    .gm_o          (reg_gm),
    .rl_o          (reg_rl),
    .idle_o        (reg_idle),
    .trim_e_o      (reg_trim_e),
    .trim_o_o      (reg_trim_o),
    .dly_o         (reg_dly),
    .cdly_o        (reg_cdly),
    .cpi_settle_o  (cpi_settle),
    .seed_o        (seed),
    .cal_words_o   (cal_words),
    .trial_settle_o(trial_settle),
    .tx_settle_o   (tx_settle),
    .margin_words_o(margin_words),
    .check_words_o (check_words),
    .align_words_o (align_words),
    .lock_words_o  (lock_words),
    .phase_words_o (phase_words),
    .ph_half_o     (ph_half),
    .cs_min_o      (cs_min),
    .cs_max_o      (cs_max),
    .gm_min_o      (gm_min),
    .gm_max_o      (gm_max),
    .cs_rad_o      (cs_rad),
    .gm_rad_o      (gm_rad),
    .to_cal_o      (to_cal),
    .to_align_o    (to_align),
    .to_phase_o    (to_phase),
    .to_search_o   (to_search),
    .to_check_o    (to_check),
    .step_i        (step),
    .fail_step_i   (fail_step),
    .reason_i      (reason),
    .done_i        (done),
    .fail_i        (fail),
    .lock_i        (lock),
    .cal_fail_e_i  (cal_fail_e),
    .cal_fail_o_i  (cal_fail_o),
    .overflow_i    (overflow),
    .cs_sel_i      (cs_sel),
    .gm_sel_i      (gm_sel),
    .cdly_sel_i    (cdly_sel),
    .ph_rule_i     (ph_rule),
    .ph_cand_i     (ph_cand),
    .ph_zones_i    (ph_zones),
    .ph_map_i      (ph_map),
    .cal_e_i       (cal_e),
    .cal_o_i       (cal_o),
    .best_i        (best),
    .score_i       (score),
    .err_cnt_i     (err_cnt),
    .slip_i        (slip),
    .cs_out_i      (cs_o),
    .gm_out_i      (gm_o),
    .idle_out_i    (idle_o),
    .trim_e_out_i  (trim_e_o),
    .trim_o_out_i  (trim_o_o),
    .dly_out_i     (dly_bin),
    .cdly_out_i    (cpi_o),
    .cdly_tgt_i    (cdly_tgt),
    .at_tgt_i      (at_tgt),
    .cycles_i      (cycles_q)
  );

  assign done_o  = done;
  assign fail_o  = fail;
  assign step_o  = step;
  assign score_o = score;
endmodule
