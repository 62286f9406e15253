// seq -- bring-up sequencer of one lane (clk125): offset calibration, alignment, clock-phase
// centring (a scan of clkdly's shared delay code with the PRBS checker), emphasis-code search scored by
// vertical margin through the trim DAC, the phase centred again, final check. The design note
// "The lane's logic: registers, sequencer, crossings and its benches" has the state diagram
// (section The sequencer) and the word counts with the training-time estimate.
//
// Steps (step_o): 0 START, 1 IDLE_CAL, 2 ALIGN, 3 PHASE, 4 SEARCH, 5 REPHASE, 6 CHECK, 7 DONE,
// 8 FAIL, 9 MANUAL. Reasons (reason_o): 0 none, 1 offset beyond trim range, 2 no lock, 3 no code
// error-free, 4 errors in check, 5 time-out, 6 no eye edge (the phase scan saw no closed zone or
// no error-free code). fail_step_o names the step that failed.
//
// Clock phase (PHASE after ALIGN, REPHASE after SEARCH at the chosen codes): one trial at each
// shared delay code cdly 0..31 (clkdly's trim; clkbuf's fine code dly held at the DLY register)
// at the stressed threshold, both trims PhStress steps above the calibrated ones, so that the
// closed zone around a data crossing is wider than a delay step and no crossing falls between
// two codes unseen (the self-synchronising checker reads a code past a crossing error-free: a
// one-bit shift of a good stream). The scan notes the closed zones (runs of codes in error) and
// the error-free runs between two of them. The candidate: the centre, rounded down, of the
// longest error-free run that lies between two closed zones (the first on a tie); where only one
// zone is seen, centre x (rounded half up), x + N_half or x - N_half (N_half = ph_half_i,
// PHASE_SET: codes in half a UI), whichever lies inside 0..31 with more room to the range's ends
// (+ on a tie); no zone fails the step with reason 6 (no eye edge: a range over 1 UI holds a crossing,
// so a scan with none has not seen it, and any code could lie on it), and so does no error-free
// code in REPHASE; in PHASE, where the start codes' eye can be smaller than the stress, no
// error-free code keeps the code that ALIGN locked at (the calibrated threshold) for SEARCH,
// and REPHASE centres at the chosen codes (RES_PHASE rule 0). Then the
// check at the candidate: two trials at the calibrated trims plus and minus PhStress; an error in
// either rejects it for the next, in the order c0, c0 + 1, c0 - 1 (inside 0..31 and error-free in
// the scan); where all three are rejected c0 is kept and RES_PHASE's check flag is set (CHECK
// judges it at the calibrated threshold). ALIGN tries each slip pair at the CDLY register's code
// and at that code XOR 16, 8 and 24 in turn (a sample on a crossing never locks), so a working
// lane locks within two trials when the register's code is inside the eye.
//
// Code steps: cdly_o and dly_o leave through codestep, which moves them one code step at a time,
// at least four cycles apart, toward the sequencer's codes (MANUAL: the CDLY and DLY registers);
// a trial's settle count starts only when both outputs have reached the codes under trial.
//
// Emphasis search (SEARCH): a walk over cs at the start gm, then over gm at the chosen cs, each
// seeded at the start code (CODES: the strapped route's preset unless written): up through the
// first window start +- cs_rad_i / gm_rad_i (inside the min..max window), on up while a candidate
// reaches the best span so far, then down from the window's first code while the chosen run
// begins there and each candidate reaches the best span; the choice is the centre of the longest
// run of the best span, rounded down. A radius of 15 / 7 sweeps the whole window.
//
// Trims are handled as signed steps t = -31..+31 (t > 0 moves the slicer threshold up, fewer
// ones); the outputs are the sign-magnitude register codes (bit 5 sign, 1 = down; bits 4..0 |t|).
//
// A trial (the engine below) waits trial_settle_i cycles after the codes it measures were set,
// pulses chk_clr_o, then takes the next N valid words from the checker: it sums the ones at the
// even and odd word positions (the even and odd slicer's decisions while slip_o = 0), ORs the
// words' error flags, and notes whether lock_i was seen (in lock mode it ends at the first lock).
//
// Timing (clk125 at the slow corner): no magnitude compare feeds the next-state logic in the
// cycle it is taken. Each is registered and used a cycle later: the trial's ones counts against
// the calibration's thresholds (the trial reports done a cycle after its last word), the settle
// and time-out counters against their settings (the flag is picked by the counter's next value,
// which is 0, the same or one more, so it equals the compare in the cycle it is used), the
// search's span and candidate compares (one cycle, StSrScore, between a candidate's score and
// the choice of the next), and the walk's first windows (compares of static settings). Settings
// read by these compares (TX_SETTLE, CODES and the strap, the windows, the time-outs, CAL_WORDS)
// are static while training runs; a write to one takes effect a cycle (the windows: two) later.
module seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  // control and settings (regs)
  input  logic        restart_i,
  input  logic        manual_i,
  input  logic [3:0]  cs_start_i,
  input  logic [2:0]  gm_start_i,
  input  logic [2:0]  rl_i,
  input  logic        idle_man_i,
  input  logic [5:0]  trim_e_man_i,
  input  logic [5:0]  trim_o_man_i,
  input  logic [3:0]  dly_reg_i,              // clkbuf's fine code: held through training, and MANUAL's
  input  logic [4:0]  cdly_reg_i,             // ALIGN's first shared delay code, and the MANUAL code
  input  logic [4:0]  ph_half_i,              // N_half: shared delay codes in half a UI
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
  input  logic [3:0]  cs_rad_i,               // the cs walk's first window: start cs +- cs_rad_i
  input  logic [2:0]  gm_rad_i,               // the gm walk's first window: start gm +- gm_rad_i
  input  logic [15:0] to_cal_i,
  input  logic [15:0] to_align_i,
  input  logic [15:0] to_phase_i,             // each of PHASE and REPHASE
  input  logic [15:0] to_search_i,
  input  logic [15:0] to_check_i,
  // checker
  input  logic        word_valid_i,
  input  logic [15:0] word_i,
  input  logic        word_err_i,
  input  logic        lock_i,
  output logic        chk_clr_o,
  output logic [4:0]  slip_o,
  // codes to the analog ports
  output logic [3:0]  cs_o,
  output logic [2:0]  gm_o,
  output logic        idle_o,
  output logic [2:0]  rl_o,
  output logic [5:0]  trim_e_o,
  output logic [5:0]  trim_o_o,
  output logic [3:0]  dly_o,
  output logic [4:0]  cdly_o,
  output logic [30:0] cdly_th_o,              // cdly_o as clkdly's thermometer lines (codestep)
  output logic [4:0]  cdly_tgt_o,             // the code cdly_o moves toward
  output logic        at_tgt_o,               // cdly_o and dly_o at their codes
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
  output logic [4:0]  cdly_sel_o,             // the shared delay code the last phase step chose
  output logic [1:0]  ph_rule_o,              // its rule: 1 between two zones, 2 one zone + N_half, 3 - N_half
  output logic [1:0]  ph_cand_o,              // the candidate taken: 0 c0, 1 c0 + 1, 2 c0 - 1, 3 none passed (c0 kept)
  output logic [3:0]  ph_zones_o,             // closed zones seen in the last scan (saturating at 15)
  output logic [31:0] ph_map_o,               // bit k: code k was error-free in the last scan
  output logic [5:0]  cal_e_o,
  output logic [5:0]  cal_o_o,
  output logic [6:0]  best_o,
  output logic [6:0]  score_o,
  output logic [5:0]  score_n_o
);
  // ---------------------------------------------------------------------------------------------
  // step and reason codes
  localparam logic [3:0] StepStart = 4'd0, StepCal = 4'd1, StepAlign = 4'd2, StepPhase = 4'd3,
                         StepSearch = 4'd4, StepRephase = 4'd5, StepCheck = 4'd6,
                         StepDone = 4'd7, StepFail = 4'd8, StepManual = 4'd9;
  localparam logic [2:0] RsnNone = 3'd0, RsnOffset = 3'd1, RsnNoLock = 3'd2, RsnNoCode = 3'd3,
                         RsnCheck = 3'd4, RsnTimeout = 3'd5, RsnNoPhase = 3'd6;
  localparam logic signed [6:0] TrimMax = 7'sd31;
  // The clock-phase scan's stressed threshold and its check's reach: 24 steps (35 to 58 mV on a
  // slicer's threshold in the three parameter files). The scan must see every data crossing as
  // a closed zone wider than a shared delay step (at most 0.05 UI). The zone's noise-free width at
  // each route's preset codes (python -m gapcap.phase_zone on tests/cases/model_params_typical,
  // _slow and _fast.json) at 0, 16 and 24 steps: long route at typical 0.025, 0.049 and 0.064 UI
  // (16 steps is no wider than a step), short route at typical 0.115, 0.092 and 0.106; at slow
  // and fast at 24 steps 0.094 / 0.094 and 0.414 / 0.082 (long / short). 24 is the smallest
  // multiple of 8 steps whose zone exceeds 0.05 UI in all six; noise widens it further.
  localparam logic signed [6:0] PhStress = 7'sd24;

  typedef enum logic [4:0] {
    StStart, StCalWait, StCalHi, StCalLo, StCalSar,
    StAlignWait, StAlignTry, StPhWait, StPhTry, StPhEval, StPhCand, StPhChkHi, StPhChkLo,
    StPhRej, StPhAcc,
    StSrStart, StSrWait, StSrK0, StSrUpEnd, StSrUpBin, StSrDnEnd, StSrDnBin, StSrScore, StSrNext,
    StChkWait, StChkRun, StDone, StFail, StManual
  } state_e;

  // the clock-phase scan's stressed trim: PhStress steps above the calibrated one, at most TrimMax
  function automatic logic signed [6:0] ph_stressed(logic signed [6:0] cal);
    return (cal > TrimMax - PhStress) ? TrimMax : cal + PhStress;
  endfunction
  // and PhStress steps below it, at least -TrimMax (the check's second trial)
  function automatic logic signed [6:0] ph_lowered(logic signed [6:0] cal);
    return (cal < PhStress - TrimMax) ? -TrimMax : cal - PhStress;
  endfunction

  // signed trim step -> sign-magnitude register code
  function automatic logic [5:0] to_code(logic signed [6:0] t);
    logic [4:0] m;
    m = (t < 0) ? 5'(-t) : 5'(t);
    return {(t < 0), m};
  endfunction

  // ---------------------------------------------------------------------------------------------
  // trial engine
  typedef enum logic [1:0] {TrIdle, TrSettle, TrCount} tr_state_e;
  tr_state_e   tr_state_q;
  logic        tr_start;                 // from the main state machine: start a trial now
  logic [15:0] tr_words;                 // its word count
  logic        tr_lock_mode;             // end at the first lock_i
  logic [15:0] tr_cnt_q;
  logic [11:0] tr_ones_e_q, tr_ones_o_q;
  logic        tr_err_q, tr_lock_q, tr_done_q;
  logic        tr_last_q;                // the trial ended in the last cycle; done follows
  logic [15:0] tr_words_q;
  logic        tr_lock_mode_q;
  logic [3:0]  ones_e_w, ones_o_w;
  logic        at_tgt;                   // the delay codes' outputs at the sequencer's codes (codestep)

  always_comb begin
    ones_e_w = '0;
    ones_o_w = '0;
    for (int j = 0; j < 8; j++) begin
      ones_e_w = ones_e_w + {3'd0, word_i[2 * j]};
      ones_o_w = ones_o_w + {3'd0, word_i[2 * j + 1]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tr_state_q     <= TrIdle;
      tr_cnt_q       <= '0;
      tr_ones_e_q    <= '0;
      tr_ones_o_q    <= '0;
      tr_err_q       <= 1'b0;
      tr_lock_q      <= 1'b0;
      tr_done_q      <= 1'b0;
      tr_last_q      <= 1'b0;
      tr_words_q     <= '0;
      tr_lock_mode_q <= 1'b0;
      chk_clr_o      <= 1'b0;
    end else begin
      // done a cycle after the trial's last word: its counts' compares are registered by then
      tr_done_q <= tr_last_q;
      tr_last_q <= 1'b0;
      chk_clr_o <= 1'b0;
      if (tr_start) begin
        tr_state_q     <= TrSettle;
        tr_cnt_q       <= '0;
        tr_words_q     <= tr_words;
        tr_lock_mode_q <= tr_lock_mode;
      end else begin
        unique case (tr_state_q)
          TrSettle: begin
            if (!at_tgt) begin
              tr_cnt_q <= '0;        // the delay codes still stepping toward the codes under trial
            end else if (tr_cnt_q > {8'd0, trial_settle_i}) begin   // + the code outputs' register
              chk_clr_o   <= 1'b1;
              tr_state_q  <= TrCount;
              tr_cnt_q    <= '0;
              tr_ones_e_q <= '0;
              tr_ones_o_q <= '0;
              tr_err_q    <= 1'b0;
              tr_lock_q   <= 1'b0;
            end else begin
              tr_cnt_q <= tr_cnt_q + 16'd1;
            end
          end
          TrCount: begin
            // the cycle after chk_clr_o the checker's outputs already follow the clear
            if (tr_lock_mode_q && lock_i && !chk_clr_o) begin
              tr_lock_q  <= 1'b1;
              tr_last_q  <= 1'b1;
              tr_state_q <= TrIdle;
            end else if (word_valid_i && !chk_clr_o) begin
              tr_cnt_q    <= tr_cnt_q + 16'd1;
              tr_ones_e_q <= tr_ones_e_q + {8'd0, ones_e_w};
              tr_ones_o_q <= tr_ones_o_q + {8'd0, ones_o_w};
              tr_err_q    <= tr_err_q | word_err_i;
              if (tr_cnt_q + 16'd1 >= tr_words_q) begin
                tr_last_q  <= 1'b1;
                tr_state_q <= TrIdle;
              end
            end
          end
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------------------------
  // main state machine
  state_e             state_q, state_d;
  logic [3:0]         step_q, step_d;
  logic               pend_q, pend_d;            // a trial of this state is running
  logic [15:0]        wait_q, wait_d;            // settle counter
  logic [15:0]        step_cnt_q, step_cnt_d;    // cycles in the current step
  logic [3:0]         cs_q, cs_d;
  logic [2:0]         gm_q, gm_d;
  logic               idle_q, idle_d;
  logic signed [6:0]  te_q, te_d, to_q, to_d;    // trims on the outputs (signed steps)
  logic signed [6:0]  cal_e_q, cal_e_d, cal_o_q, cal_o_d;
  logic [5:0]         sar_e_q, sar_e_d, sar_o_q, sar_o_d;
  logic [2:0]         sar_bit_q, sar_bit_d;
  logic [4:0]         slip_q, slip_d;
  // ALIGN's trial index: slip {order idx[0], bit offset idx[6:3]} at the CDLY register's code
  // XOR 0, 16, 8, 24 (idx[2:1] = 0..3): both orders at one code, then the next code
  logic [6:0]         al_idx_q, al_idx_d;
  logic [3:0]         fail_step_q, fail_step_d;
  logic [2:0]         reason_q, reason_d;
  // clock phase (shared delay code)
  logic [4:0]         cdly_q, cdly_d;            // the code cdly_o moves toward (outside MANUAL)
  logic [4:0]         cdly_sel_q, cdly_sel_d;    // the last phase step's choice
  logic [4:0]         ph_code_q, ph_code_d;      // the code of the running scan trial
  logic [31:0]        ph_map_q, ph_map_d;        // bit k: code k error-free in the scan
  logic               ph_perr_q, ph_perr_d;      // the scan's previous code was in error
  logic               ph_serr_q, ph_serr_d;      // a code in error was seen in this scan
  logic [3:0]         ph_nz_q, ph_nz_d;          // closed zones seen (saturating at 15)
  logic [4:0]         ph_zs_q, ph_zs_d;          // the first zone's first code
  logic [4:0]         ph_ze_q, ph_ze_d;          // and its last
  logic [4:0]         ph_fs_q, ph_fs_d;          // first code of the current error-free run
  logic [4:0]         ph_bs_q, ph_bs_d;          // first code of the longest run between two zones
  logic [5:0]         ph_bl_q, ph_bl_d;          // its length (0: none)
  logic [1:0]         ph_ev_q, ph_ev_d;          // cycles in StPhEval (its pipeline's stages)
  logic [4:0]         ph_c0_q, ph_c0_d;          // the first candidate
  logic [4:0]         ph_try_q, ph_try_d;        // the candidate under check
  logic               ph_tryv_q, ph_tryv_d;      // it lies inside 0..31
  logic [1:0]         ph_cand_q, ph_cand_d;      // its index (0 c0, 1 c0 + 1, 2 c0 - 1; 3 none passed)
  logic [1:0]         ph_rule_q, ph_rule_d;      // the rule that gave c0
  logic               cal_fail_e_q, cal_fail_e_d, cal_fail_o_q, cal_fail_o_d;
  // search
  logic               sweep_q, sweep_d;          // 0: cs at the start gm, 1: gm at the chosen cs
  logic [3:0]         cand_q, cand_d;
  logic [5:0]         kmax_up_q, kmax_up_d, kmax_dn_q, kmax_dn_d;
  logic [5:0]         lo_q, lo_d, hi_q, hi_d, mid_q, mid_d;
  logic [5:0]         up_q, up_d;
  logic [6:0]         score_q, score_d, best_q, best_d, best_all_q, best_all_d;
  logic [3:0]         run_start_q, run_start_d, run_len_q, run_len_d;      // longest run of best
  logic [3:0]         cur_start_q, cur_start_d, cur_len_q, cur_len_d;      // current run of best
  logic               prev_best_q, prev_best_d;
  logic [3:0]         cs_sel_q, cs_sel_d;
  logic [2:0]         gm_sel_q, gm_sel_d;
  logic [5:0]         score_n_q, score_n_d;
  logic               first_q, first_d;          // no candidate scored yet in this sweep
  logic               down_q, down_d;            // the walk goes down from the window's start
  logic [3:0]         win_lo_q, win_lo_d, win_hi_q, win_hi_d;   // the sweep's first window
  logic [3:0]         cs_lo, cs_hi, gm_lo, gm_hi;               // the first windows, cs and gm
  // temporaries of the state machine (assigned before use in every path)
  logic [5:0]         ue, uo, bitv, ue_n, uo_n;
  logic signed [6:0]  ce, co;
  logic               dn, done_dir;
  logic [5:0]         lo_n, hi_n, res, mid_n;
  logic [3:0]         rs_n, rl_n, cs_n, cl_n, pick;
  logic               joined, more;
  logic [3:0]         next;
  logic [6:0]         al_n;
  logic               ph_clear;                  // a scan starts at code 0

  // trial thresholds of the calibration: total = 8 decisions a word of each slicer
  // (the subtraction's result is registered: CAL_WORDS is static while training runs)
  logic [11:0] cal_half, cal_near_all_q, cal_near_none;
  assign cal_half      = {2'd0, cal_words_i, 2'd0};                               // W*4
  assign cal_near_none = {5'd0, cal_words_i[7:1]};                                // W/2
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_near_all_q <= '0;
    end else begin
      cal_near_all_q <= {1'd0, cal_words_i, 3'd0} - {5'd0, cal_words_i[7:1]};   // W*8 - W/2
    end
  end

  // the trial's counts against the thresholds, registered: read when tr_done_q is set, a cycle
  // after the counts were final
  logic ge_all_e_q, ge_all_o_q, le_none_e_q, le_none_o_q, ge_half_e_q, ge_half_o_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ge_all_e_q  <= 1'b0;
      ge_all_o_q  <= 1'b0;
      le_none_e_q <= 1'b0;
      le_none_o_q <= 1'b0;
      ge_half_e_q <= 1'b0;
      ge_half_o_q <= 1'b0;
    end else begin
      ge_all_e_q  <= (tr_ones_e_q >= cal_near_all_q);
      ge_all_o_q  <= (tr_ones_o_q >= cal_near_all_q);
      le_none_e_q <= (tr_ones_e_q <= cal_near_none);
      le_none_o_q <= (tr_ones_o_q <= cal_near_none);
      ge_half_e_q <= (tr_ones_e_q >= cal_half);
      ge_half_o_q <= (tr_ones_o_q >= cal_half);
    end
  end

  logic [15:0] step_to;
  always_comb begin
    unique case (step_q)
      StepCal:    step_to = to_cal_i;
      StepAlign:  step_to = to_align_i;
      StepPhase:  step_to = to_phase_i;
      StepRephase: step_to = to_phase_i;
      StepSearch: step_to = to_search_i;
      StepCheck:  step_to = to_check_i;
      default:    step_to = 16'hffff;
    endcase
  end

  // trims at k steps up (dir = 0) or down (dir = 1) from the calibrated codes
  function automatic logic signed [6:0] shifted(logic signed [6:0] cal, logic [5:0] k, logic dir);
    logic signed [6:0] ks;
    ks = $signed({1'b0, k});
    return dir ? (cal - ks) : (cal + ks);
  endfunction

  // the walk's first window: the start code clamped into min..max, then +- rad within min..max
  function automatic logic [3:0] win_seed(logic [3:0] start, logic [3:0] mn, logic [3:0] mx);
    return (start < mn) ? mn : ((start > mx) ? mx : start);
  endfunction
  function automatic logic [3:0] win_low(logic [3:0] seed, logic [3:0] rad, logic [3:0] mn);
    return ({1'b0, seed} < {1'b0, mn} + {1'b0, rad}) ? mn : seed - rad;
  endfunction
  function automatic logic [3:0] win_high(logic [3:0] seed, logic [3:0] rad, logic [3:0] mx);
    return ({1'b0, seed} + {1'b0, rad} > {1'b0, mx}) ? mx : seed + rad;
  endfunction

  // The windows are compares of static settings (CODES or the strap's preset, the windows and
  // radii), registered: the search reads them thousands of cycles after any write.
  // Two stages: the seeds, then the windows around them (a write reaches them two cycles later).
  logic [3:0] cs_seed, gm_seed;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cs_seed <= '0;
      gm_seed <= '0;
      cs_lo <= '0;
      cs_hi <= '0;
      gm_lo <= '0;
      gm_hi <= '0;
    end else begin
      cs_seed <= win_seed(cs_start_i, cs_min_i, cs_max_i);
      gm_seed <= win_seed({1'b0, gm_start_i}, {1'b0, gm_min_i}, {1'b0, gm_max_i});
      cs_lo <= win_low(cs_seed, cs_rad_i, cs_min_i);
      cs_hi <= win_high(cs_seed, cs_rad_i, cs_max_i);
      gm_lo <= win_low(gm_seed, {1'b0, gm_rad_i}, {1'b0, gm_min_i});
      gm_hi <= win_high(gm_seed, {1'b0, gm_rad_i}, {1'b0, gm_max_i});
    end
  end

  logic signed [6:0] max_cal, min_cal;
  assign max_cal = (cal_e_q > cal_o_q) ? cal_e_q : cal_o_q;
  assign min_cal = (cal_e_q < cal_o_q) ? cal_e_q : cal_o_q;

  // ---- registered compares ----------------------------------------------------------------------
  // Settle and time-out counters: the flag for the next cycle is picked by the counter's next
  // value (0, the same, or one more) from compares on this cycle's registers, so that wait_ge
  // equals (wait_q >= tx_settle_i) and to_ge equals (step_cnt_q >= step_to) in the cycle they are
  // read. A count restarts at 0 at every change between the steps that time out, so step_to is
  // the same in both cycles whenever the count goes on.
  logic        wait_hit_q, wait_hit_d, to_hit_q, to_hit_d, wait_ge, to_ge;
  assign wait_ge = wait_hit_q || (tx_settle_i == 16'd0);
  assign to_ge   = to_hit_q || (step_to == 16'd0);
  // The search's compares, taken in StSrScore (score_q, best_q, cand_q and the window are held
  // there and in StSrNext) and read in StSrNext.
  logic        sc_gt_best_q, sc_eq_best_q, sc_gt_all_q, cand_gt_min_q, cand_lt_hi_q, cand_lt_max_q, wlo_gt_min_q;
  logic        inc_gt_run_q, one_gt_run_q;   // the current run, one longer, or a new run of 1,
                                             // against the longest run
  logic [3:0]  sw_min, sw_max;               // the sweep's code range
  assign sw_min = sweep_q ? {1'b0, gm_min_i} : cs_min_i;
  assign sw_max = sweep_q ? {1'b0, gm_max_i} : cs_max_i;
  // The phase scan's compares and its choice's arithmetic, registered. During the scan, from
  // registers that hold while a trial runs: the length of the error-free run that ends before
  // the code under trial (code - first code of the run) and whether it is longer than the
  // longest run between two zones so far; read when the trial is done. After the scan (StPhEval,
  // whose four cycles let three stages settle, the scan's registers held): stage 1 the centre of
  // the longest run between zones, rounded down, and the one-zone candidates x + N_half and
  // x - N_half (x = (first + last code of the zone) / 2, rounded half up) and whether each lies
  // inside 0..31; stage 2 each one's room to the nearer end of the range; stage 3 the
  // compare of the two rooms.
  logic [5:0]  ph_len_q;                     // ph_code_q - ph_fs_q
  logic        ph_gt_q;                      // that run is longer than ph_bl_q
  logic [4:0]  ph_cb_q, ph_cp_q, ph_cm_q;    // stage 1
  logic        ph_cpv_q, ph_cmv_q;
  logic [4:0]  ph_rp_q, ph_rm_q;             // stage 2
  logic        ph_pge_q;                     // stage 3: room of x + N_half >= room of x - N_half
  logic        ph_map_try;                   // the scan's map at the candidate under check
  always_ff @(posedge clk_i or negedge rst_ni) begin
    logic [4:0] xh;             // the zone's centre x2 / 2 rounded half up, x2 = its first + last code
    logic [5:0] cp;
    if (!rst_ni) begin
      ph_len_q <= '0;
      ph_gt_q  <= 1'b0;
      ph_cb_q  <= '0;
      ph_cp_q  <= '0;
      ph_cm_q  <= '0;
      ph_cpv_q <= 1'b0;
      ph_cmv_q <= 1'b0;
      ph_rp_q  <= '0;
      ph_rm_q  <= '0;
      ph_pge_q <= 1'b0;
    end else begin
      ph_len_q <= {1'b0, ph_code_q} - {1'b0, ph_fs_q};
      ph_gt_q  <= ({1'b0, ph_code_q} - {1'b0, ph_fs_q}) > ph_bl_q;
      xh       = 5'(({1'b0, ph_zs_q} + {1'b0, ph_ze_q} + 6'd1) >> 1);
      cp       = {1'b0, xh} + {1'b0, ph_half_i};              // x + N_half, rounded half up
      ph_cb_q  <= ph_bs_q + 5'((ph_bl_q - 6'd1) >> 1);
      ph_cp_q  <= cp[4:0];
      ph_cpv_q <= (cp[5] == 1'b0);                           // inside 0..31
      ph_cm_q  <= xh - ph_half_i;                            // x - N_half, rounded half up
      ph_cmv_q <= (xh >= ph_half_i);                         // inside 0..31
      ph_rp_q  <= (ph_cp_q[4] == 1'b0) ? ph_cp_q : 5'd31 - ph_cp_q;   // min(c, 31 - c)
      ph_rm_q  <= (ph_cm_q[4] == 1'b0) ? ph_cm_q : 5'd31 - ph_cm_q;
      ph_pge_q <= (ph_rp_q >= ph_rm_q);
    end
  end
  assign ph_map_try = ph_map_q[ph_try_q];

  // The binary search's next step for both trial outcomes, registered (below, before the registers)
  logic [5:0]        bs_mid_d [2], bs_mid_q [2], bs_res_d [2], bs_res_q [2];
  logic signed [6:0] bs_te_d [2], bs_te_q [2], bs_to_d [2], bs_to_q [2];
  logic [6:0]        bs_sc_d [2], bs_sc_q [2];

  always_comb begin
    ph_clear     = 1'b0;
    state_d      = state_q;
    step_d       = step_q;
    pend_d       = pend_q;
    wait_d       = wait_q;
    step_cnt_d   = (step_cnt_q == 16'hffff) ? step_cnt_q : step_cnt_q + 16'd1;
    cs_d         = cs_q;
    gm_d         = gm_q;
    idle_d       = idle_q;
    te_d         = te_q;
    to_d         = to_q;
    cal_e_d      = cal_e_q;
    cal_o_d      = cal_o_q;
    sar_e_d      = sar_e_q;
    sar_o_d      = sar_o_q;
    sar_bit_d    = sar_bit_q;
    slip_d       = slip_q;
    al_idx_d     = al_idx_q;
    cdly_d       = cdly_q;
    cdly_sel_d   = cdly_sel_q;
    ph_code_d    = ph_code_q;
    ph_map_d     = ph_map_q;
    ph_perr_d    = ph_perr_q;
    ph_serr_d    = ph_serr_q;
    ph_nz_d      = ph_nz_q;
    ph_zs_d      = ph_zs_q;
    ph_ze_d      = ph_ze_q;
    ph_fs_d      = ph_fs_q;
    ph_bs_d      = ph_bs_q;
    ph_bl_d      = ph_bl_q;
    ph_ev_d      = ph_ev_q;
    ph_c0_d      = ph_c0_q;
    ph_try_d     = ph_try_q;
    ph_tryv_d    = ph_tryv_q;
    ph_cand_d    = ph_cand_q;
    ph_rule_d    = ph_rule_q;
    fail_step_d  = fail_step_q;
    reason_d     = reason_q;
    cal_fail_e_d = cal_fail_e_q;
    cal_fail_o_d = cal_fail_o_q;
    sweep_d      = sweep_q;
    cand_d       = cand_q;
    kmax_up_d    = kmax_up_q;
    kmax_dn_d    = kmax_dn_q;
    lo_d         = lo_q;
    hi_d         = hi_q;
    mid_d        = mid_q;
    up_d         = up_q;
    score_d      = score_q;
    best_d       = best_q;
    best_all_d   = best_all_q;
    run_start_d  = run_start_q;
    run_len_d    = run_len_q;
    cur_start_d  = cur_start_q;
    cur_len_d    = cur_len_q;
    prev_best_d  = prev_best_q;
    cs_sel_d     = cs_sel_q;
    gm_sel_d     = gm_sel_q;
    score_n_d    = score_n_q;
    first_d      = first_q;
    down_d       = down_q;
    win_lo_d     = win_lo_q;
    win_hi_d     = win_hi_q;
    tr_start     = 1'b0;
    tr_words     = 16'd0;
    tr_lock_mode = 1'b0;
    ue = '0; uo = '0; bitv = '0; ue_n = '0; uo_n = '0; ce = '0; co = '0;
    dn = 1'b0; done_dir = 1'b0; lo_n = '0; hi_n = '0; res = '0; mid_n = '0;
    rs_n = '0; rl_n = '0; cs_n = '0; cl_n = '0; pick = '0;
    joined = 1'b0; more = 1'b0; next = '0;
    al_n = '0;

    // a trial state starts its trial once (pend_q) and acts on tr_done_q
    unique case (state_q)
      StCalHi, StCalLo, StCalSar: tr_words = {8'd0, cal_words_i};
      StAlignTry:                 tr_words = {8'd0, align_words_i};
      StPhTry, StPhChkHi, StPhChkLo: tr_words = {8'd0, phase_words_i};
      StChkRun:                   tr_words = check_words_i;
      default:                    tr_words = margin_words_i;
    endcase
    tr_lock_mode = (state_q == StAlignTry);

    unique case (state_q)
      // ---- start: safe codes, idle far driver --------------------------------------------------
      StStart: begin
        step_d       = StepCal;
        step_cnt_d   = '0;
        idle_d       = 1'b1;
        cs_d         = cs_start_i;
        gm_d         = gm_start_i;
        te_d         = '0;
        to_d         = '0;
        cal_e_d      = '0;
        cal_o_d      = '0;
        slip_d       = '0;
        al_idx_d     = '0;
        cdly_d       = cdly_reg_i;
        cdly_sel_d   = cdly_reg_i;
        ph_bs_d      = '0;
        ph_bl_d      = '0;
        ph_map_d     = '0;
        ph_nz_d      = '0;
        ph_rule_d    = '0;
        ph_cand_d    = '0;
        fail_step_d  = StepStart;
        reason_d     = RsnNone;
        cal_fail_e_d = 1'b0;
        cal_fail_o_d = 1'b0;
        cs_sel_d     = cs_start_i;
        gm_sel_d     = gm_start_i;
        score_d      = '0;
        best_all_d   = '0;
        score_n_d    = '0;
        wait_d       = '0;
        pend_d       = 1'b0;
        state_d      = StCalWait;
      end
      // ---- 1. IDLE_CAL --------------------------------------------------------------------------
      StCalWait: begin
        if (wait_ge) begin
          te_d    = TrimMax;
          to_d    = TrimMax;
          state_d = StCalHi;
        end else begin
          wait_d = wait_q + 16'd1;
        end
      end
      StCalHi: begin           // threshold fully up: nearly all ones means beyond the range
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d       = 1'b0;
          cal_fail_e_d = ge_all_e_q;
          cal_fail_o_d = ge_all_o_q;
          te_d         = -TrimMax;
          to_d         = -TrimMax;
          state_d      = StCalLo;
        end
      end
      StCalLo: begin           // threshold fully down: nearly all zeros means beyond the range
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          cal_fail_e_d = cal_fail_e_q | le_none_e_q;
          cal_fail_o_d = cal_fail_o_q | le_none_o_q;
          if (cal_fail_e_q || cal_fail_o_q || le_none_e_q || le_none_o_q) begin
            fail_step_d = StepCal;
            reason_d    = RsnOffset;
            state_d     = StFail;
          end else begin
            // successive approximation on u = t + 32 (offset binary), MSB first
            sar_e_d   = '0;
            sar_o_d   = '0;
            sar_bit_d = 3'd5;
            te_d      = 7'sd0;     // u = 32
            to_d      = 7'sd0;
            state_d   = StCalSar;
          end
        end
      end
      StCalSar: begin
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          bitv = 6'd1 << sar_bit_q;
          ue   = sar_e_q | bitv;
          uo   = sar_o_q | bitv;
          // ones at least half: the threshold is still low, keep the bit (move up)
          ue_n = ge_half_e_q ? ue : sar_e_q;
          uo_n = ge_half_o_q ? uo : sar_o_q;
          sar_e_d = ue_n;
          sar_o_d = uo_n;
          if (sar_bit_q == 3'd0) begin
            // result: the last code with ones >= half, clamped to -31..+31
            ce = $signed({1'b0, ue_n}) - 7'sd32;
            co = $signed({1'b0, uo_n}) - 7'sd32;
            // (u - 32 < -31 only at u = 0)
            cal_e_d = (ue_n == 6'd0) ? -TrimMax : ce;
            cal_o_d = (uo_n == 6'd0) ? -TrimMax : co;
            te_d    = (ue_n == 6'd0) ? -TrimMax : ce;
            to_d    = (uo_n == 6'd0) ? -TrimMax : co;
            // ---- 2. ALIGN ----
            step_d     = StepAlign;
            step_cnt_d = '0;
            idle_d     = 1'b0;
            cs_d       = cs_start_i;
            gm_d       = gm_start_i;
            al_idx_d   = '0;
            slip_d     = '0;
            cdly_d     = cdly_reg_i;
            wait_d     = '0;
            state_d    = StAlignWait;
          end else begin
            sar_bit_d = sar_bit_q - 3'd1;
            bitv = 6'd1 << (sar_bit_q - 3'd1);
            te_d = $signed({1'b0, ue_n | bitv}) - 7'sd32;
            to_d = $signed({1'b0, uo_n | bitv}) - 7'sd32;
          end
        end
      end
      // ---- 2. ALIGN -----------------------------------------------------------------------------
      StAlignWait: begin
        if (wait_ge) begin
          state_d = StAlignTry;
        end else begin
          wait_d = wait_q + 16'd1;
        end
      end
      StAlignTry: begin
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          if (tr_lock_q) begin
            // ---- 3. PHASE: the scan starts at code 0, at the stressed threshold ----
            cdly_sel_d = cdly_q;               // the code that locked, until a phase choice
            step_d     = StepPhase;
            step_cnt_d = '0;
            ph_clear   = 1'b1;
            state_d    = StPhTry;
          end else begin
            al_n     = al_idx_q + 7'd1;
            al_idx_d = al_n;
            slip_d   = {al_n[0], al_n[6:3]};
            cdly_d   = cdly_reg_i ^ {al_n[1], al_n[2], 3'b000};
          end
        end
      end
      // ---- 3. PHASE and 5. REPHASE: the shared delay code's scan with the checker ---------------
      StPhWait: begin            // REPHASE: the chosen codes reach the far driver first
        cs_d = cs_sel_q;
        gm_d = gm_sel_q;
        te_d = cal_e_q;
        to_d = cal_o_q;
        if (wait_ge) begin
          ph_clear  = 1'b1;
          state_d   = StPhTry;
        end else begin
          wait_d = wait_q + 16'd1;
        end
      end
      StPhTry: begin             // one trial a code, 0..31, at the stressed threshold
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d    = 1'b0;
          ph_perr_d = tr_err_q;
          if (tr_err_q) begin
            ph_serr_d = 1'b1;
            if (!ph_perr_q) begin
              // a closed zone starts here; the error-free run before it, where a zone lies
              // before that run too, lies between two zones
              if (ph_nz_q != 4'd15) begin
                ph_nz_d = ph_nz_q + 4'd1;
              end
              if (ph_nz_q == 4'd0) begin
                ph_zs_d = ph_code_q;
              end
              if (ph_serr_q && ph_gt_q) begin          // strictly longer: the first run wins a tie
                ph_bs_d = ph_fs_q;
                ph_bl_d = ph_len_q;
              end
            end
            if (ph_nz_q == 4'd0 || (ph_nz_q == 4'd1 && ph_perr_q)) begin
              ph_ze_d = ph_code_q;                     // the first zone goes on
            end
          end else begin
            ph_map_d = ph_map_q | (32'd1 << ph_code_q);
            if (ph_perr_q || ph_code_q == 5'd0) begin
              ph_fs_d = ph_code_q;
            end
          end
          if (ph_code_q != 5'd31) begin
            ph_code_d = ph_code_q + 5'd1;
            cdly_d    = ph_code_q + 5'd1;
          end else begin
            ph_ev_d = '0;
            state_d = StPhEval;
          end
        end
      end
      StPhEval: begin            // the choice's pipeline settles (registered stages above)
        if (ph_ev_q != 2'd3) begin
          ph_ev_d = ph_ev_q + 2'd1;
        end else begin
          ph_cand_d = 2'd0;
          ph_tryv_d = 1'b1;
          state_d   = StPhCand;
          if (ph_map_q == 32'd0 && step_q == StepPhase) begin
            // PHASE, no error-free code: the eye at the start codes is smaller than the stress;
            // ALIGN's code (locked at the calibrated threshold) is kept for SEARCH
            ph_rule_d = 2'd0;
            ph_try_d  = cdly_sel_q;
            state_d   = StPhAcc;
          end else if (ph_map_q == 32'd0 || ph_nz_q == 4'd0) begin
            // REPHASE with no error-free code, or no closed zone: no eye edge to centre on
            ph_rule_d   = 2'd0;
            cdly_d      = cdly_sel_q;        // back to the last chosen (or ALIGN's) code
            fail_step_d = step_q;
            reason_d    = RsnNoPhase;
            state_d     = StFail;
          end else if (ph_bl_q != 6'd0) begin
            ph_rule_d = 2'd1;                // between two zones: the run's centre
            ph_c0_d   = ph_cb_q;
            ph_try_d  = ph_cb_q;
          end else if (ph_cpv_q && (!ph_cmv_q || ph_pge_q)) begin
            ph_rule_d = 2'd2;                // one zone: x + N_half
            ph_c0_d   = ph_cp_q;
            ph_try_d  = ph_cp_q;
          end else if (ph_cmv_q) begin
            ph_rule_d = 2'd3;                // one zone: x - N_half
            ph_c0_d   = ph_cm_q;
            ph_try_d  = ph_cm_q;
          end else begin
            ph_rule_d   = 2'd0;
            cdly_d      = cdly_sel_q;
            fail_step_d = step_q;
            reason_d    = RsnNoPhase;
            state_d     = StFail;
          end
        end
      end
      StPhCand: begin            // a candidate inside the range and error-free in the scan
        te_d = ph_stressed(cal_e_q);
        to_d = ph_stressed(cal_o_q);
        if (ph_tryv_q && ph_map_try) begin
          cdly_d  = ph_try_q;
          state_d = StPhChkHi;
        end else begin
          state_d = StPhRej;
        end
      end
      StPhChkHi: begin           // the check's first trial: calibrated trims + PhStress
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          te_d   = ph_lowered(cal_e_q);
          to_d   = ph_lowered(cal_o_q);
          // the outcome picks the next state only: rejection and acceptance act there
          if (tr_err_q) begin
            state_d = StPhRej;
          end else begin
            state_d = StPhChkLo;
          end
        end
      end
      StPhChkLo: begin           // and its second: calibrated trims - PhStress
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          if (tr_err_q) begin
            state_d = StPhRej;
          end else begin
            state_d = StPhAcc;
          end
        end
      end
      StPhRej: begin             // the candidate is rejected: the next (c0 + 1, c0 - 1), or c0 kept
        te_d = ph_stressed(cal_e_q);
        to_d = ph_stressed(cal_o_q);
        if (ph_cand_q == 2'd2) begin
          ph_cand_d = 2'd3;
          ph_try_d  = ph_c0_q;
          state_d   = StPhAcc;
        end else begin
          ph_cand_d = ph_cand_q + 2'd1;
          ph_try_d  = (ph_cand_q == 2'd0) ? ph_c0_q + 5'd1 : ph_c0_q - 5'd1;
          ph_tryv_d = (ph_cand_q == 2'd0) ? (ph_c0_q != 5'd31) : (ph_c0_q != 5'd0);
          state_d   = StPhCand;
        end
      end
      StPhAcc: begin             // the phase step's choice (ph_try_q); then SEARCH or CHECK
        te_d       = cal_e_q;
        to_d       = cal_o_q;
        cdly_d     = ph_try_q;
        cdly_sel_d = ph_try_q;
        step_cnt_d = '0;
        wait_d     = '0;
        if (step_q == StepPhase) begin
          step_d  = StepSearch;
          state_d = StSrStart;
        end else begin
          step_d  = StepCheck;
          state_d = StChkWait;
        end
      end
      // ---- 3. SEARCH ----------------------------------------------------------------------------
      StSrStart: begin           // the cs walk, seeded at the start cs, at the start gm
        sweep_d     = 1'b0;
        down_d      = 1'b0;
        win_lo_d    = cs_lo;
        win_hi_d    = cs_hi;
        cand_d      = cs_lo;
        cs_d        = cs_lo;
        gm_d        = gm_start_i;
        best_d      = '0;
        first_d     = 1'b1;
        prev_best_d = 1'b0;
        wait_d      = '0;
        state_d     = StSrWait;
      end
      StSrWait: begin            // after a transmitter code change: the sideband and the line
        te_d = cal_e_q;
        to_d = cal_o_q;
        if (wait_ge) begin
          state_d = StSrK0;
        end else begin
          wait_d = wait_q + 16'd1;
        end
      end
      StSrK0: begin              // error-free at the calibrated trims?
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
          kmax_up_d = 6'(TrimMax - max_cal);
          kmax_dn_d = 6'(TrimMax + min_cal);
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          if (tr_err_q) begin
            score_d = '0;
            state_d = StSrScore;
          end else if (kmax_up_q == 6'd0) begin
            up_d    = '0;
            te_d    = shifted(cal_e_q, kmax_dn_q, 1'b1);
            to_d    = shifted(cal_o_q, kmax_dn_q, 1'b1);
            if (kmax_dn_q == 6'd0) begin
              state_d = StSrScore;
            end else begin
              state_d = StSrDnEnd;
            end
            score_d = '0;
          end else begin
            te_d    = shifted(cal_e_q, kmax_up_q, 1'b0);
            to_d    = shifted(cal_o_q, kmax_up_q, 1'b0);
            state_d = StSrUpEnd;
          end
        end
      end
      StSrUpEnd, StSrUpBin, StSrDnEnd, StSrDnBin: begin
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          dn     = (state_q == StSrDnEnd) || (state_q == StSrDnBin);
          res    = '0;
          lo_n   = lo_q;
          hi_n   = hi_q;
          done_dir = 1'b0;
          if ((state_q == StSrUpEnd) || (state_q == StSrDnEnd)) begin
            if (!tr_err_q) begin
              res      = dn ? kmax_dn_q : kmax_up_q;
              done_dir = 1'b1;
            end else begin
              lo_n = '0;
              hi_n = (dn ? kmax_dn_q : kmax_up_q) - 6'd1;
            end
          end else begin
            if (!tr_err_q) begin
              lo_n = mid_q;
            end else begin
              hi_n = mid_q - 6'd1;
            end
          end
          if (!done_dir && (lo_n == hi_n)) begin
            res      = lo_n;
            done_dir = 1'b1;
          end
          lo_d  = lo_n;
          hi_d  = hi_n;
          mid_n = bs_mid_q[tr_err_q];           // (lo_n + hi_n + 1) / 2, registered
          mid_d = mid_n;
          if (done_dir) begin
            if (!dn) begin
              up_d = res;
              if (kmax_dn_q == 6'd0) begin
                score_d = {1'b0, res};
                state_d = StSrScore;
              end else begin
                te_d    = shifted(cal_e_q, kmax_dn_q, 1'b1);
                to_d    = shifted(cal_o_q, kmax_dn_q, 1'b1);
                state_d = StSrDnEnd;
              end
            end else begin
              score_d = bs_sc_q[tr_err_q];      // up_q + res, registered
              state_d = StSrScore;
            end
          end else begin
            te_d    = bs_te_q[tr_err_q];        // shifted(cal_e_q, mid_n, dn), registered
            to_d    = bs_to_q[tr_err_q];        // shifted(cal_o_q, mid_n, dn), registered
            if (dn) begin
              state_d = StSrDnBin;
            end else begin
              state_d = StSrUpBin;
            end
          end
        end
      end
      StSrScore: begin           // score_q is this candidate's span: its compares are registered
        state_d = StSrNext;
      end
      StSrNext: begin            // score_q is this candidate's span
        score_n_d = score_n_q + 6'd1;
        rs_n      = run_start_q;
        rl_n      = run_len_q;
        cs_n      = cur_start_q;
        cl_n      = cur_len_q;
        joined    = 1'b0;
        if (first_q || sc_gt_best_q) begin
          // the sweep's first candidate or a new best span
          best_d = score_q;
          rs_n   = cand_q;
          rl_n   = 4'd1;
          cs_n   = cand_q;
          cl_n   = 4'd1;
          joined = 1'b1;
        end else if (sc_eq_best_q) begin   // score_q == best_q, registered
          joined = 1'b1;
          if (down_q) begin
            // the walk down: the chosen run starts at cand_q + 1, this candidate extends it
            rs_n = cand_q;
            rl_n = run_len_q + 4'd1;
          end else begin
            if (prev_best_q) begin
              cl_n = cur_len_q + 4'd1;
            end else begin
              cs_n = cand_q;
              cl_n = 4'd1;
            end
            if (prev_best_q ? inc_gt_run_q : one_gt_run_q) begin   // cl_n > run_len_q
              rs_n = cs_n;
              rl_n = cl_n;
            end
          end
        end
        prev_best_d = joined;
        first_d     = 1'b0;
        run_start_d = rs_n;
        run_len_d   = rl_n;
        cur_start_d = cs_n;
        cur_len_d   = cl_n;
        if (sc_gt_all_q) begin
          best_all_d = score_q;
        end
        // the chosen candidate: the centre of the longest run of the best span, rounded down
        pick   = rs_n + ((rl_n - 4'd1) >> 1);
        // where the walk goes next: up through the window, on up past its end while the
        // candidate is at the best span, then down from the window's start while the chosen
        // run begins there and each candidate reaches the best span
        more   = 1'b0;
        next   = cand_q;
        if (down_q) begin
          if (joined && cand_gt_min_q) begin
            more = 1'b1;
            next = cand_q - 4'd1;
          end
        end else if (cand_lt_hi_q || (joined && cand_lt_max_q)) begin
          more = 1'b1;
          next = cand_q + 4'd1;
        end else if ((rs_n == win_lo_q) && wlo_gt_min_q) begin
          more   = 1'b1;
          next   = win_lo_q - 4'd1;
          down_d = 1'b1;
        end
        te_d   = cal_e_q;
        to_d   = cal_o_q;
        wait_d = '0;
        if (more) begin
          cand_d = next;
          if (sweep_q) begin
            gm_d = next[2:0];
          end else begin
            cs_d = next;
          end
          state_d = StSrWait;
        end else if (!sweep_q) begin
          // cs chosen; now gm, the walk seeded at the start gm, at that cs
          cs_sel_d    = pick;
          cs_d        = pick;
          sweep_d     = 1'b1;
          down_d      = 1'b0;
          first_d     = 1'b1;
          win_lo_d    = gm_lo;
          win_hi_d    = gm_hi;
          cand_d      = gm_lo;
          gm_d        = gm_lo[2:0];
          best_d      = '0;
          prev_best_d = 1'b0;
          state_d     = StSrWait;
        end else begin
          // a gm sweep with no span above zero keeps the start gm
          gm_sel_d = (best_d == 7'd0) ? gm_start_i : pick[2:0];
          gm_d     = (best_d == 7'd0) ? gm_start_i : pick[2:0];
          if (best_all_d == 7'd0) begin
            fail_step_d = StepSearch;
            reason_d    = RsnNoCode;
            state_d     = StFail;
          end else begin
            // ---- 5. REPHASE at the chosen codes ----
            step_d     = StepRephase;
            step_cnt_d = '0;
            state_d    = StPhWait;
          end
        end
      end
      // ---- 4. CHECK -----------------------------------------------------------------------------
      StChkWait: begin
        cs_d = cs_sel_q;
        gm_d = gm_sel_q;
        te_d = cal_e_q;
        to_d = cal_o_q;
        if (wait_ge) begin
          state_d = StChkRun;
        end else begin
          wait_d = wait_q + 16'd1;
        end
      end
      StChkRun: begin
        if (!pend_q) begin
          tr_start = 1'b1;
          pend_d   = 1'b1;
        end else if (tr_done_q) begin
          pend_d = 1'b0;
          if (tr_err_q) begin
            fail_step_d = StepCheck;
            reason_d    = RsnCheck;
            state_d     = StFail;
          end else begin
            step_d  = StepDone;
            state_d = StDone;
          end
        end
      end
      // ---- 5. DONE, FAIL, MANUAL ----------------------------------------------------------------
      StDone: begin
        step_d = StepDone;
      end
      StFail: begin
        step_d = StepFail;
        pend_d = 1'b0;
      end
      StManual: begin
        step_d = StepManual;
        if (!manual_i) begin
          state_d = StStart;
        end
      end
      default: state_d = StStart;
    endcase

    // a scan starts at code 0, at the stressed threshold, with no zone or run found yet
    if (ph_clear) begin
      ph_code_d = '0;
      cdly_d    = '0;
      ph_map_d  = '0;
      ph_perr_d = 1'b0;
      ph_serr_d = 1'b0;
      ph_nz_d   = '0;
      ph_zs_d   = '0;
      ph_ze_d   = '0;
      ph_fs_d   = '0;
      ph_bs_d   = '0;
      ph_bl_d   = '0;
      te_d      = ph_stressed(cal_e_q);
      to_d      = ph_stressed(cal_o_q);
    end

    // time-out of the current step (ALIGN's time-out is "no lock")
    if ((step_q == StepCal || step_q == StepAlign || step_q == StepPhase ||
         step_q == StepSearch || step_q == StepRephase || step_q == StepCheck) &&
        to_ge && state_q != StStart) begin
      fail_step_d = step_q;
      reason_d    = (step_q == StepAlign) ? RsnNoLock : RsnTimeout;
      state_d     = StFail;
      pend_d      = 1'b0;
    end
    if (state_d == StFail) begin
      step_d = StepFail;
    end
    if (manual_i) begin
      state_d = StManual;
      step_d  = StepManual;
      pend_d  = 1'b0;
    end else if (restart_i) begin
      state_d = StStart;
      step_d  = StepStart;
      pend_d  = 1'b0;
    end
  end

  // The binary search's next step for both trial outcomes (e = tr_err_q), from the registers that
  // stay fixed while a trial runs (state, lo, hi, mid, kmax, the calibrated trims, up), in two
  // register stages: the next midpoint and the direction's result, then the trims at that
  // midpoint and the span. Picked by the outcome when the trial is done, at least
  // trial_settle + 3 cycles after the state was entered, when both stages have long settled.
  always_comb begin
    logic       b_dn, b_end, b_done;
    logic [5:0] b_k, b_lo, b_hi, b_res, b_mid;
    b_dn  = (state_q == StSrDnEnd) || (state_q == StSrDnBin);
    b_end = (state_q == StSrUpEnd) || (state_q == StSrDnEnd);
    b_k   = b_dn ? kmax_dn_q : kmax_up_q;
    for (int e = 0; e < 2; e++) begin
      b_lo   = lo_q;
      b_hi   = hi_q;
      b_res  = '0;
      b_done = 1'b0;
      if (b_end) begin
        if (e == 0) begin
          b_res  = b_k;
          b_done = 1'b1;
        end else begin
          b_lo = '0;
          b_hi = b_k - 6'd1;
        end
      end else if (e == 0) begin
        b_lo = mid_q;
      end else begin
        b_hi = mid_q - 6'd1;
      end
      if (!b_done && (b_lo == b_hi)) begin
        b_res = b_lo;
      end
      b_mid       = 6'((7'(b_lo) + 7'(b_hi) + 7'd1) >> 1);
      bs_mid_d[e] = b_mid;
      bs_res_d[e] = b_res;
      // second stage, from the first's registers
      bs_te_d[e]  = shifted(cal_e_q, bs_mid_q[e], b_dn);
      bs_to_d[e]  = shifted(cal_o_q, bs_mid_q[e], b_dn);
      bs_sc_d[e]  = 7'(up_q) + 7'(bs_res_q[e]);
    end
  end

  always_comb begin
    if (wait_d == 16'd0) begin
      wait_hit_d = 1'b0;                        // tx_settle_i = 0 is taken in wait_ge
    end else if (wait_d == wait_q) begin
      wait_hit_d = (wait_q >= tx_settle_i);
    end else begin
      wait_hit_d = ({1'b0, wait_q} + 17'd1 >= {1'b0, tx_settle_i});
    end
    if (step_cnt_d == 16'd0) begin
      to_hit_d = 1'b0;                          // step_to = 0 is taken in to_ge
    end else if (step_cnt_d == step_cnt_q) begin
      to_hit_d = (step_cnt_q >= step_to);
    end else begin
      to_hit_d = ({1'b0, step_cnt_q} + 17'd1 >= {1'b0, step_to});
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wait_hit_q    <= 1'b0;
      to_hit_q      <= 1'b0;
      for (int e = 0; e < 2; e++) begin
        bs_mid_q[e] <= '0;
        bs_res_q[e] <= '0;
        bs_te_q[e]  <= '0;
        bs_to_q[e]  <= '0;
        bs_sc_q[e]  <= '0;
      end
      sc_gt_best_q  <= 1'b0;
      sc_eq_best_q  <= 1'b0;
      sc_gt_all_q   <= 1'b0;
      cand_gt_min_q <= 1'b0;
      cand_lt_hi_q  <= 1'b0;
      cand_lt_max_q <= 1'b0;
      wlo_gt_min_q  <= 1'b0;
      inc_gt_run_q  <= 1'b0;
      one_gt_run_q  <= 1'b0;
    end else begin
      wait_hit_q    <= wait_hit_d;
      to_hit_q      <= to_hit_d;
      for (int e = 0; e < 2; e++) begin
        bs_mid_q[e] <= bs_mid_d[e];
        bs_res_q[e] <= bs_res_d[e];
        bs_te_q[e]  <= bs_te_d[e];
        bs_to_q[e]  <= bs_to_d[e];
        bs_sc_q[e]  <= bs_sc_d[e];
      end
      sc_gt_best_q  <= (score_q > best_q);
      sc_eq_best_q  <= (score_q == best_q);
      sc_gt_all_q   <= (score_q > best_all_q);
      cand_gt_min_q <= (cand_q > sw_min);
      cand_lt_hi_q  <= (cand_q < win_hi_q);
      cand_lt_max_q <= (cand_q < sw_max);
      wlo_gt_min_q  <= (win_lo_q > sw_min);
      inc_gt_run_q  <= ((cur_len_q + 4'd1) > run_len_q);
      one_gt_run_q  <= (4'd1 > run_len_q);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StStart;
      step_q       <= StepStart;
      pend_q       <= 1'b0;
      wait_q       <= '0;
      step_cnt_q   <= '0;
      cs_q         <= 4'd8;
      gm_q         <= 3'd4;
      idle_q       <= 1'b1;
      te_q         <= '0;
      to_q         <= '0;
      cal_e_q      <= '0;
      cal_o_q      <= '0;
      sar_e_q      <= '0;
      sar_o_q      <= '0;
      sar_bit_q    <= '0;
      slip_q       <= '0;
      al_idx_q     <= '0;
      cdly_q       <= 5'd16;
      cdly_sel_q   <= 5'd16;
      ph_code_q    <= '0;
      ph_map_q     <= '0;
      ph_perr_q    <= 1'b0;
      ph_serr_q    <= 1'b0;
      ph_nz_q      <= '0;
      ph_zs_q      <= '0;
      ph_ze_q      <= '0;
      ph_fs_q      <= '0;
      ph_bs_q      <= '0;
      ph_bl_q      <= '0;
      ph_ev_q      <= '0;
      ph_c0_q      <= '0;
      ph_try_q     <= '0;
      ph_tryv_q    <= 1'b0;
      ph_cand_q    <= '0;
      ph_rule_q    <= '0;
      fail_step_q  <= StepStart;
      reason_q     <= RsnNone;
      cal_fail_e_q <= 1'b0;
      cal_fail_o_q <= 1'b0;
      sweep_q      <= 1'b0;
      cand_q       <= '0;
      kmax_up_q    <= '0;
      kmax_dn_q    <= '0;
      lo_q         <= '0;
      hi_q         <= '0;
      mid_q        <= '0;
      up_q         <= '0;
      score_q      <= '0;
      best_q       <= '0;
      best_all_q   <= '0;
      run_start_q  <= '0;
      run_len_q    <= 4'd1;
      cur_start_q  <= '0;
      cur_len_q    <= '0;
      prev_best_q  <= 1'b0;
      cs_sel_q     <= 4'd8;
      gm_sel_q     <= 3'd4;
      score_n_q    <= '0;
      first_q      <= 1'b1;
      down_q       <= 1'b0;
      win_lo_q     <= '0;
      win_hi_q     <= '0;
    end else begin
      state_q      <= state_d;
      step_q       <= step_d;
      pend_q       <= pend_d;
      wait_q       <= wait_d;
      step_cnt_q   <= step_cnt_d;
      cs_q         <= cs_d;
      gm_q         <= gm_d;
      idle_q       <= idle_d;
      te_q         <= te_d;
      to_q         <= to_d;
      cal_e_q      <= cal_e_d;
      cal_o_q      <= cal_o_d;
      sar_e_q      <= sar_e_d;
      sar_o_q      <= sar_o_d;
      sar_bit_q    <= sar_bit_d;
      slip_q       <= slip_d;
      al_idx_q     <= al_idx_d;
      cdly_q       <= cdly_d;
      cdly_sel_q   <= cdly_sel_d;
      ph_code_q    <= ph_code_d;
      ph_map_q     <= ph_map_d;
      ph_perr_q    <= ph_perr_d;
      ph_serr_q    <= ph_serr_d;
      ph_nz_q      <= ph_nz_d;
      ph_zs_q      <= ph_zs_d;
      ph_ze_q      <= ph_ze_d;
      ph_fs_q      <= ph_fs_d;
      ph_bs_q      <= ph_bs_d;
      ph_bl_q      <= ph_bl_d;
      ph_ev_q      <= ph_ev_d;
      ph_c0_q      <= ph_c0_d;
      ph_try_q     <= ph_try_d;
      ph_tryv_q    <= ph_tryv_d;
      ph_cand_q    <= ph_cand_d;
      ph_rule_q    <= ph_rule_d;
      fail_step_q  <= fail_step_d;
      reason_q     <= reason_d;
      cal_fail_e_q <= cal_fail_e_d;
      cal_fail_o_q <= cal_fail_o_d;
      sweep_q      <= sweep_d;
      cand_q       <= cand_d;
      kmax_up_q    <= kmax_up_d;
      kmax_dn_q    <= kmax_dn_d;
      lo_q         <= lo_d;
      hi_q         <= hi_d;
      mid_q        <= mid_d;
      up_q         <= up_d;
      score_q      <= score_d;
      best_q       <= best_d;
      best_all_q   <= best_all_d;
      run_start_q  <= run_start_d;
      run_len_q    <= run_len_d;
      cur_start_q  <= cur_start_d;
      cur_len_q    <= cur_len_d;
      prev_best_q  <= prev_best_d;
      cs_sel_q     <= cs_sel_d;
      gm_sel_q     <= gm_sel_d;
      score_n_q    <= score_n_d;
      first_q      <= first_d;
      down_q       <= down_d;
      win_lo_q     <= win_lo_d;
      win_hi_q     <= win_hi_d;
    end
  end

  // ---------------------------------------------------------------------------------------------
  // outputs (MANUAL: the register codes go straight through; the delay codes step toward them,
  // below), each code from a flip-flop: the
  // analog blocks' select gates see no glitch of the state decode or of to_code, and the
  // outputs' half-period budget (the flow's constraints) starts at a clock-to-q. A code reaches
  // its port one cycle after the register that sets it, and the trial engine counts that cycle
  // in its settle wait (above), so a trial's count still starts as many cycles after its codes
  // reach the ports as before; each trial takes one cycle more. The step's status (step, done,
  // fail, and the failed step and reason) goes through the same stage, so that the status at the
  // ports always names the step whose codes are on them.
  logic [3:0] cs_out_q;
  logic [2:0] gm_out_q;
  logic       idle_out_q;
  logic [5:0] trim_e_out_q, trim_o_out_q;
  logic [3:0] step_out_q, fail_step_out_q;
  logic [2:0] reason_out_q;
  logic       done_out_q, fail_out_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      // the status of the reset state
      step_out_q      <= StepStart;
      fail_step_out_q <= StepStart;
      reason_out_q    <= RsnNone;
      done_out_q      <= 1'b0;
      fail_out_q      <= 1'b0;
    end else begin
      step_out_q      <= step_q;
      fail_step_out_q <= fail_step_q;
      reason_out_q    <= reason_q;
      done_out_q      <= (state_q == StDone);
      fail_out_q      <= (state_q == StFail);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      // the codes of the reset state (cs_q, gm_q, idle_q, te_q, to_q at reset)
      cs_out_q     <= 4'd8;
      gm_out_q     <= 3'd4;
      idle_out_q   <= 1'b1;
      trim_e_out_q <= '0;
      trim_o_out_q <= '0;
    end else if (state_q == StManual) begin
      cs_out_q     <= cs_start_i;
      gm_out_q     <= gm_start_i;
      idle_out_q   <= idle_man_i;
      trim_e_out_q <= trim_e_man_i;
      trim_o_out_q <= trim_o_man_i;
    end else begin
      cs_out_q     <= cs_q;
      gm_out_q     <= gm_q;
      idle_out_q   <= idle_q;
      trim_e_out_q <= to_code(te_q);
      trim_o_out_q <= to_code(to_q);
    end
  end

  assign cs_o         = cs_out_q;
  assign gm_o         = gm_out_q;
  assign idle_o       = idle_out_q;
  assign trim_e_o     = trim_e_out_q;
  assign trim_o_o     = trim_o_out_q;
  // the clock-delay codes: one step at a time (codestep), toward the sequencer's shared code and
  // the DLY register's fine code (held through training); MANUAL: the CDLY and DLY registers
  logic [4:0] cdly_tgt;
  assign cdly_tgt = (state_q == StManual) ? cdly_reg_i : cdly_q;
  codestep u_step (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .cdly_tgt_i(cdly_tgt),
    .dly_tgt_i (dly_reg_i),
    .cdly_o    (cdly_o),
    .cdly_th_o (cdly_th_o),
    .dly_o     (dly_o),
    .at_tgt_o  (at_tgt)
  );
  assign cdly_tgt_o   = cdly_tgt;
  assign at_tgt_o     = at_tgt;
  assign rl_o         = rl_i;
  assign slip_o       = slip_q;
  assign step_o       = step_out_q;
  assign fail_step_o  = fail_step_out_q;
  assign reason_o     = reason_out_q;
  assign done_o       = done_out_q;
  assign fail_o       = fail_out_q;
  assign cal_fail_e_o = cal_fail_e_q;
  assign cal_fail_o_o = cal_fail_o_q;
  assign cs_sel_o     = cs_sel_q;
  assign gm_sel_o     = gm_sel_q;
  assign cdly_sel_o   = cdly_sel_q;
  assign ph_rule_o    = ph_rule_q;
  assign ph_cand_o    = ph_cand_q;
  assign ph_zones_o   = ph_nz_q;
  assign ph_map_o     = ph_map_q;
  assign cal_e_o      = to_code(cal_e_q);
  assign cal_o_o      = to_code(cal_o_q);
  assign best_o       = best_all_q;
  assign score_o      = score_q;
  assign score_n_o    = score_n_q;
endmodule
