// seq -- the lane's bring-up sequencer (clk125): a small top that runs one module a step
// (seq_cal, seq_align, seq_phase twice, seq_search, seq_check), shares one trial engine
// (seq_trial) and one timer (seq_timer) among them, and owns the codes' output stage and the
// status. The design note "The lane's logic: registers, sequencer, crossings and its benches"
// has the state diagram (section The sequencer) and the word counts with the training time.
//
// States (one-hot act_q, each a step; step_o's codes): 0 START, 1 IDLE_CAL, 2 ALIGN, 3 PHASE,
//   4 SEARCH, 5 REPHASE, 6 CHECK, 7 DONE, 8 FAIL, 9 MANUAL. A step's module starts in the
//   step's first cycle (entry_q) and ends it with a one-cycle ok or fail pulse; START lasts one
//   cycle (safe codes: idle = 1, cs and gm from CODES, trims 0, slip 0, the CDLY register's
//   shared code; every result back to its reset value). Reasons (reason_o): 0 none, 1 offset
//   beyond trim range, 2 no lock, 3 no code error-free, 4 errors in check, 5 time-out, 6 no eye
//   edge. fail_step_o names the step that failed.
// Time-out: every step from IDLE_CAL to CHECK has its own (TO_CAL, TO_ALIGN, TO_PHASE for PHASE
//   and REPHASE each, TO_SEARCH, TO_CHECK), counted by seq_timer from the step's first cycle;
//   at it the step fails with reason "time-out" ("no lock" in ALIGN).
// Reads: CTRL (restart_i, manual_i), the settings (CODES, TRIM, CDLY, PHASE_SET, CAL_SET,
//   TX_SETTLE, MARGIN_WORDS, CHECK_WORDS, ALIGN_SET, CS_WIN, GM_WIN, the time-outs), the
//   checker's words, error flags and lock, and codestep's at_tgt_i.
// Drives: the far driver's codes cs_o, gm_o, idle_o (registered here), the bit's trims
//   (trim_e_nx_o, trim_o_nx_o with their load trim_ld_o, registered in gapcap_bit), the shared
//   phase code's target cdly_tgt_o (codestep), slip_o, the checker's clear, and the status and
//   results the registers read.
//
// A reset or CTRL.restart starts again from START at any time, and MANUAL (held by manual_i)
// puts the register codes on the outputs; every change of step (these included) aborts the
// trial engine, so a trial of one step never reports in another, and a step's module returns to
// idle when its step ends. After DONE or FAIL nothing of the sequencer moves: the modules are
// idle, the trial engine and the timer stand still, and the codes hold.
//
// Codes: each leaves from one flip-flop (no glitch of a decode reaches the analog select gates;
// the outputs' half-period budget starts at a clock-to-q), loaded from the running step's
// module (a one-hot pick among its registers) or held; a code reaches its port one cycle after
// the module's register that sets it, and the trial engine counts that cycle in its settle
// wait. In a step's first cycle the codes hold (the step's module sets its own that cycle).
module seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  // control and settings (regs)
  input  logic        restart_i,
  input  logic        manual_i,
  input  logic [3:0]  cs_start_i,
  input  logic [2:0]  gm_start_i,
  input  logic        idle_man_i,
  input  logic [5:0]  trim_e_man_i,
  input  logic [5:0]  trim_o_man_i,
  input  logic [5:0]  cdly_reg_i,             // ALIGN's first shared phase code, and the MANUAL code
  input  logic [4:0]  ph_half_i,              // N_half: shared phase codes in half a UI
  input  logic [7:0]  cal_words_i,
  input  logic [7:0]  trial_settle_i,
  input  logic [15:0] tx_settle_i,
  input  logic [15:0] margin_words_i,
  input  logic [15:0] check_words_i,
  input  logic [7:0]  align_words_i,
  input  logic [7:0]  phase_words_i,
  input  logic [3:0]  cs_min_i,
  input  logic [3:0]  cs_max_i,
  input  logic [2:0]  gm_min_i,
  input  logic [2:0]  gm_max_i,
  input  logic [3:0]  cs_rad_i,
  input  logic [2:0]  gm_rad_i,
  input  logic [15:0] to_cal_i,
  input  logic [15:0] to_align_i,
  input  logic [15:0] to_phase_i,
  input  logic [15:0] to_search_i,
  input  logic [15:0] to_check_i,
  // checker and codestep
  input  logic        word_valid_i,
  input  logic [15:0] word_i,
  input  logic        word_err_i,
  input  logic        lock_i,
  input  logic        at_tgt_i,
  output logic        chk_clr_o,
  output logic [4:0]  slip_o,
  // codes
  output logic [3:0]  cs_o,
  output logic [2:0]  gm_o,
  output logic        idle_o,
  output logic        trim_ld_o,
  output logic [5:0]  trim_e_nx_o,
  output logic [5:0]  trim_o_nx_o,
  output logic [5:0]  cdly_tgt_o,
  // status and results
  output logic [3:0]  step_o,
  output logic [3:0]  fail_step_o,
  output logic [2:0]  reason_o,
  output logic        done_o,
  output logic        fail_o,
  output logic        cal_fail_e_o,
  output logic        cal_fail_o_o,
  output logic [3:0]  cs_sel_o,
  output logic [2:0]  gm_sel_o,
  output logic [5:0]  cdly_sel_o,             // the shared code the last phase step chose
  output logic [1:0]  ph_rule_o,
  output logic [1:0]  ph_cand_o,
  output logic [3:0]  ph_zones_o,
  output logic [63:0] ph_map_o,
  output logic [5:0]  cal_e_o,
  output logic [5:0]  cal_o_o,
  output logic [6:0]  best_o,
  output logic [6:0]  score_o,
  output logic [5:0]  score_n_o
);
  // step indices of act_q (= the step codes) and reasons
  localparam int unsigned SStart = 0, SCal = 1, SAlign = 2, SPhase = 3, SSearch = 4,
                          SRephase = 5, SCheck = 6, SDone = 7, SFail = 8, SManual = 9;
  localparam logic [2:0] RsnNone = 3'd0, RsnOffset = 3'd1, RsnNoLock = 3'd2, RsnNoCode = 3'd3,
                         RsnCheck = 3'd4, RsnTimeout = 3'd5, RsnNoPhase = 3'd6;

  function automatic logic [3:0] step_code(logic [9:0] a);
    logic [3:0] c;
    c = '0;
    for (int k = 0; k < 10; k++) begin
      if (a[k]) c = c | 4'(k);
    end
    return c;
  endfunction

  // ---- the steps' flags --------------------------------------------------------------------
  logic [9:0] act_q, act_d;
  logic       entry_q, entry_d;
  logic       tr_abort_q;          // entry_q's copy for the trial engine (reset 0: not merged)
  logic [3:0] fail_step_q, fail_step_d;
  logic [2:0] reason_q, reason_d;
  logic       timed, drv;

  // module outputs
  logic              cal_tr, cal_wt, cal_ok, cal_fail;
  logic [5:0]        cal_te, cal_to, cal_e_code, cal_o_code;
  logic signed [6:0] cal_e, cal_o;
  logic              al_tr, al_wt, al_ok;
  logic [4:0]        al_slip;
  logic [5:0]        al_cdly;
  logic              ph_tr, ph_wt, ph_ok, ph_fail;
  logic [5:0]        ph_cdly, ph_choice;
  logic [5:0]        ph_te, ph_to;
  logic              sr_tr, sr_wt, sr_ok, sr_fail;
  logic [3:0]        sr_cs, sr_cs_sel;
  logic [2:0]        sr_gm, sr_gm_sel;
  logic [5:0]        sr_te, sr_to;
  logic              ck_tr, ck_wt, ck_ok, ck_fail;
  // shared engine and timer
  logic              tr_done, tr_err, tr_lock, to_hit, wait_done;
  logic [11:0]       tr_ones_e, tr_ones_o;
  logic [15:0]       tr_words, to_val;

  assign timed = act_q[SCal] | act_q[SAlign] | act_q[SPhase] | act_q[SSearch] |
                 act_q[SRephase] | act_q[SCheck];
  assign drv   = !entry_q;

  always_comb begin
    act_d       = act_q;
    entry_d     = 1'b0;
    fail_step_d = fail_step_q;
    reason_d    = reason_q;
    unique case (1'b1)
      act_q[SStart]: begin
        act_d       = 10'd1 << SCal;
        entry_d     = 1'b1;
        fail_step_d = 4'(SStart);
        reason_d    = RsnNone;
      end
      act_q[SCal]: begin
        if (cal_ok) begin
          act_d   = 10'd1 << SAlign;
          entry_d = 1'b1;
        end else if (cal_fail) begin
          act_d       = 10'd1 << SFail;
          entry_d     = 1'b1;
          fail_step_d = 4'(SCal);
          reason_d    = RsnOffset;
        end
      end
      act_q[SAlign]: begin
        if (al_ok) begin
          act_d   = 10'd1 << SPhase;
          entry_d = 1'b1;
        end
      end
      act_q[SPhase]: begin
        if (ph_ok) begin
          act_d   = 10'd1 << SSearch;
          entry_d = 1'b1;
        end else if (ph_fail) begin
          act_d       = 10'd1 << SFail;
          entry_d     = 1'b1;
          fail_step_d = 4'(SPhase);
          reason_d    = RsnNoPhase;
        end
      end
      act_q[SSearch]: begin
        if (sr_ok) begin
          act_d   = 10'd1 << SRephase;
          entry_d = 1'b1;
        end else if (sr_fail) begin
          act_d       = 10'd1 << SFail;
          entry_d     = 1'b1;
          fail_step_d = 4'(SSearch);
          reason_d    = RsnNoCode;
        end
      end
      act_q[SRephase]: begin
        if (ph_ok) begin
          act_d   = 10'd1 << SCheck;
          entry_d = 1'b1;
        end else if (ph_fail) begin
          act_d       = 10'd1 << SFail;
          entry_d     = 1'b1;
          fail_step_d = 4'(SRephase);
          reason_d    = RsnNoPhase;
        end
      end
      act_q[SCheck]: begin
        if (ck_ok) begin
          act_d   = 10'd1 << SDone;
          entry_d = 1'b1;
        end else if (ck_fail) begin
          act_d       = 10'd1 << SFail;
          entry_d     = 1'b1;
          fail_step_d = 4'(SCheck);
          reason_d    = RsnCheck;
        end
      end
      act_q[SManual]: begin
        if (!manual_i) begin
          act_d   = 10'd1 << SStart;
          entry_d = 1'b1;
        end
      end
      default: ;
    endcase
    // the running step's time-out (ALIGN's is "no lock")
    if (timed && !entry_q && to_hit) begin
      act_d       = 10'd1 << SFail;
      entry_d     = 1'b1;
      fail_step_d = step_code(act_q);
      reason_d    = act_q[SAlign] ? RsnNoLock : RsnTimeout;
    end
    if (manual_i) begin
      act_d   = 10'd1 << SManual;
      entry_d = !act_q[SManual];
    end else if (restart_i) begin
      act_d   = 10'd1 << SStart;
      entry_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      act_q       <= 10'd1 << SStart;
      entry_q     <= 1'b1;
      tr_abort_q  <= 1'b0;
      fail_step_q <= 4'(SStart);
      reason_q    <= RsnNone;
    end else begin
      act_q       <= act_d;
      entry_q     <= entry_d;
      tr_abort_q  <= entry_d;
      fail_step_q <= fail_step_d;
      reason_q    <= reason_d;
    end
  end

  // ---- the steps -------------------------------------------------------------------------
  seq_cal u_cal (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .go_i        (entry_q && act_q[SCal]),
    .act_i       (act_q[SCal]),
    .init_i      (act_q[SStart]),
    .cal_words_i (cal_words_i),
    .wait_done_i (wait_done),
    .done_i      (tr_done),
    .ones_e_i    (tr_ones_e),
    .ones_o_i    (tr_ones_o),
    .te_o        (cal_te),
    .to_o        (cal_to),
    .tr_start_o  (cal_tr),
    .wait_start_o(cal_wt),
    .ok_o        (cal_ok),
    .fail_o      (cal_fail),
    .cal_e_o     (cal_e),
    .cal_o_o     (cal_o),
    .cal_e_code_o(cal_e_code),
    .cal_o_code_o(cal_o_code),
    .cal_fail_e_o(cal_fail_e_o),
    .cal_fail_o_o(cal_fail_o_o)
  );

  seq_align u_align (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .go_i        (entry_q && act_q[SAlign]),
    .act_i       (act_q[SAlign]),
    .cdly_reg_i  (cdly_reg_i),
    .wait_done_i (wait_done),
    .done_i      (tr_done),
    .lock_i      (tr_lock),
    .slip_o      (al_slip),
    .cdly_o      (al_cdly),
    .tr_start_o  (al_tr),
    .wait_start_o(al_wt),
    .ok_o        (al_ok)
  );

  seq_phase u_phase (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .go_i        (entry_q && (act_q[SPhase] || act_q[SRephase])),
    .act_i       (act_q[SPhase] || act_q[SRephase]),
    .init_i      (act_q[SStart]),
    .rephase_i   (act_q[SRephase]),
    .cal_e_i     (cal_e),
    .cal_o_i     (cal_o),
    .cal_e_code_i(cal_e_code),
    .cal_o_code_i(cal_o_code),
    .cdly_sel_i  (cdly_sel_o),
    .ph_half_i   (ph_half_i),
    .wait_done_i (wait_done),
    .done_i      (tr_done),
    .err_i       (tr_err),
    .cdly_o      (ph_cdly),
    .te_o        (ph_te),
    .to_o        (ph_to),
    .tr_start_o  (ph_tr),
    .wait_start_o(ph_wt),
    .ok_o        (ph_ok),
    .fail_o      (ph_fail),
    .choice_o    (ph_choice),
    .rule_o      (ph_rule_o),
    .cand_o      (ph_cand_o),
    .zones_o     (ph_zones_o),
    .map_o       (ph_map_o)
  );

  seq_search u_search (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .go_i        (entry_q && act_q[SSearch]),
    .act_i       (act_q[SSearch]),
    .init_i      (act_q[SStart]),
    .cs_start_i  (cs_start_i),
    .gm_start_i  (gm_start_i),
    .cs_min_i    (cs_min_i),
    .cs_max_i    (cs_max_i),
    .gm_min_i    (gm_min_i),
    .gm_max_i    (gm_max_i),
    .cs_rad_i    (cs_rad_i),
    .gm_rad_i    (gm_rad_i),
    .cal_e_i     (cal_e),
    .cal_o_i     (cal_o),
    .cal_e_code_i(cal_e_code),
    .cal_o_code_i(cal_o_code),
    .wait_done_i (wait_done),
    .done_i      (tr_done),
    .err_i       (tr_err),
    .cs_o        (sr_cs),
    .gm_o        (sr_gm),
    .te_o        (sr_te),
    .to_o        (sr_to),
    .tr_start_o  (sr_tr),
    .wait_start_o(sr_wt),
    .ok_o        (sr_ok),
    .fail_o      (sr_fail),
    .cs_sel_o    (sr_cs_sel),
    .gm_sel_o    (sr_gm_sel),
    .best_o      (best_o),
    .score_o     (score_o),
    .score_n_o   (score_n_o)
  );

  seq_check u_check (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .go_i        (entry_q && act_q[SCheck]),
    .act_i       (act_q[SCheck]),
    .wait_done_i (wait_done),
    .done_i      (tr_done),
    .err_i       (tr_err),
    .tr_start_o  (ck_tr),
    .wait_start_o(ck_wt),
    .ok_o        (ck_ok),
    .fail_o      (ck_fail)
  );

  // ---- the shared trial engine and timer ---------------------------------------------------
  assign tr_words = ({16{act_q[SCal]}} & {8'd0, cal_words_i}) |
                    ({16{act_q[SAlign]}} & {8'd0, align_words_i}) |
                    ({16{act_q[SPhase] | act_q[SRephase]}} & {8'd0, phase_words_i}) |
                    ({16{act_q[SSearch]}} & margin_words_i) |
                    ({16{act_q[SCheck]}} & check_words_i);

  seq_trial u_trial (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .abort_i       (tr_abort_q),
    .start_i       (cal_tr | al_tr | ph_tr | sr_tr | ck_tr),
    .words_i       (tr_words),
    .lock_mode_i   (act_q[SAlign]),
    .trial_settle_i(trial_settle_i),
    .at_tgt_i      (at_tgt_i),
    .word_valid_i  (word_valid_i),
    .word_i        (word_i),
    .word_err_i    (word_err_i),
    .lock_i        (lock_i),
    .chk_clr_o     (chk_clr_o),
    .done_o        (tr_done),
    .err_o         (tr_err),
    .lock_o        (tr_lock),
    .ones_e_o      (tr_ones_e),
    .ones_o_o      (tr_ones_o)
  );

  assign to_val = ({16{act_q[SCal]}} & to_cal_i) |
                  ({16{act_q[SAlign]}} & to_align_i) |
                  ({16{act_q[SPhase] | act_q[SRephase]}} & to_phase_i) |
                  ({16{act_q[SSearch]}} & to_search_i) |
                  ({16{act_q[SCheck]}} & to_check_i);

  seq_timer u_timer (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .to_load_i   (entry_q && timed),
    .to_val_i    (to_val),
    .to_run_i    (timed),
    .to_o        (to_hit),
    .wait_start_i(cal_wt | al_wt | ph_wt | sr_wt | ck_wt),
    .tx_settle_i (tx_settle_i),
    .wait_done_o (wait_done)
  );

  // ---- codes: the running step's, held otherwise --------------------------------------------
  logic [3:0]        cs_q;
  logic [2:0]        gm_q;
  logic              idle_q;
  logic [4:0]        slip_q;
  logic [5:0]        cdly_hold_q, cdly_tgt, cdly_sel_q;
  logic [5:0]        te_src, to_src;
  logic              t_ld;
  logic [5:0]        te_nx, to_nx;
  logic [3:0]        step_out_q, fail_step_out_q;
  logic [2:0]        reason_out_q;
  logic              done_out_q, fail_out_q;

  // the trims' source: a one-hot pick among the modules' registered codes (START: 0)
  assign te_src = ({6{act_q[SCal] & drv}} & cal_te) |
                  ({6{(act_q[SAlign] | act_q[SCheck]) & drv}} & cal_e_code) |
                  ({6{(act_q[SPhase] | act_q[SRephase]) & drv}} & ph_te) |
                  ({6{act_q[SSearch] & drv}} & sr_te) |
                  ({6{act_q[SManual]}} & trim_e_man_i);
  assign to_src = ({6{act_q[SCal] & drv}} & cal_to) |
                  ({6{(act_q[SAlign] | act_q[SCheck]) & drv}} & cal_o_code) |
                  ({6{(act_q[SPhase] | act_q[SRephase]) & drv}} & ph_to) |
                  ({6{act_q[SSearch] & drv}} & sr_to) |
                  ({6{act_q[SManual]}} & trim_o_man_i);
  assign t_ld   = act_q[SStart] | act_q[SManual] | (drv & (act_q[SCal] | act_q[SAlign] |
                  act_q[SPhase] | act_q[SRephase] | act_q[SSearch] | act_q[SCheck]));
  assign te_nx  = te_src;
  assign to_nx  = to_src;

  // the shared phase code's target: START and MANUAL the CDLY register, ALIGN's and the
  // phase steps' own codes, held otherwise (through SEARCH, CHECK, DONE and FAIL)
  assign cdly_tgt = (act_q[SStart] | act_q[SManual]) ? cdly_reg_i :
                    (act_q[SAlign] & drv) ? al_cdly :
                    ((act_q[SPhase] | act_q[SRephase]) & drv) ? ph_cdly : cdly_hold_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      // the codes of the reset state
      cs_q        <= 4'd8;
      gm_q        <= 3'd4;
      idle_q      <= 1'b1;
      slip_q      <= '0;
      cdly_hold_q <= 6'd16;
      cdly_sel_q  <= 6'd16;
    end else begin
      cdly_hold_q <= cdly_tgt;
      if (act_q[SStart] | act_q[SManual] | (act_q[SAlign] & drv)) begin
        cs_q <= cs_start_i;
        gm_q <= gm_start_i;
      end else if (act_q[SSearch] & drv) begin
        cs_q <= sr_cs;
        gm_q <= sr_gm;
      end else if ((act_q[SRephase] | act_q[SCheck]) & drv) begin
        cs_q <= sr_cs_sel;
        gm_q <= sr_gm_sel;
      end
      if (act_q[SStart]) begin
        idle_q <= 1'b1;
      end else if (act_q[SManual]) begin
        idle_q <= idle_man_i;
      end else if (act_q[SAlign] & drv) begin
        idle_q <= 1'b0;
      end
      if (act_q[SStart]) begin
        slip_q <= '0;
      end else if (act_q[SAlign] & drv) begin
        slip_q <= al_slip;
      end
      if (act_q[SStart]) begin
        cdly_sel_q <= cdly_reg_i;
      end else if (al_ok) begin
        cdly_sel_q <= al_cdly;                 // the code that locked, until a phase choice
      end else if (ph_ok) begin
        cdly_sel_q <= ph_choice;
      end
    end
  end

  // the step's status through the same stage as the codes: the status at the ports always
  // names the step whose codes are on them
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_out_q      <= 4'(SStart);
      fail_step_out_q <= 4'(SStart);
      reason_out_q    <= RsnNone;
      done_out_q      <= 1'b0;
      fail_out_q      <= 1'b0;
    end else begin
      step_out_q      <= step_code(act_q);
      fail_step_out_q <= fail_step_q;
      reason_out_q    <= reason_q;
      done_out_q      <= act_q[SDone];
      fail_out_q      <= act_q[SFail];
    end
  end

  assign cs_o        = cs_q;
  assign gm_o        = gm_q;
  assign idle_o      = idle_q;
  assign trim_ld_o   = t_ld;
  assign trim_e_nx_o = te_nx;
  assign trim_o_nx_o = to_nx;
  assign cdly_tgt_o  = cdly_tgt;
  assign slip_o      = slip_q;
  assign step_o      = step_out_q;
  assign fail_step_o = fail_step_out_q;
  assign reason_o    = reason_out_q;
  assign done_o      = done_out_q;
  assign fail_o      = fail_out_q;
  assign cs_sel_o    = sr_cs_sel;
  assign gm_sel_o    = sr_gm_sel;
  assign cdly_sel_o  = cdly_sel_q;
  assign cal_e_o     = cal_e_code;
  assign cal_o_o     = cal_o_code;
endmodule
