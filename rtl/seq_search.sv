// seq_search -- the sequencer's emphasis-code search, step 4 SEARCH (clk125).
//
// States (one-hot, idle = none): WAIT (tx_settle after a transmitter code change), K0 (a trial
//   at the calibrated trims), UPEND and UPBIN (the span up: a trial at kmax_up, then a binary
//   search below it), DNEND and DNBIN (the same down), SCORE (the candidate's compares are
//   registered), NEXT (the walk's bookkeeping and its next candidate), FIN (a walk's choice).
// Time-out: TO_SEARCH, counted by seq_timer (reason "time-out").
// Reads: go_i, init_i (START: results back to their reset values), the start codes cs_start_i,
//   gm_start_i (CODES), the windows (CS_WIN, GM_WIN), the calibrated trims cal_e_i, cal_o_i,
//   the settle wait, the trial's done_i and err_i.
// Drives: cs_o, gm_o (the far driver's codes under trial), te_o, to_o, the trial's and the
//   wait's start, ok_o / fail_o (one-cycle pulses; fail: no span above zero, "no code
//   error-free"), the choice cs_sel_o, gm_sel_o, and for RES_SCORE and the status ports
//   best_o (the best span found), score_o (the last candidate's span), score_n_o (candidates
//   scored since the start, wraps at 64).
//
// A walk over cs at the start gm, then over gm at the chosen cs, each seeded at the start code:
// up through the first window start +- rad (inside min..max), on up while a candidate reaches
// the best span so far, then down from the window's first code while the chosen run begins
// there and each candidate reaches the best span; the choice is the centre (rounded down) of
// the longest run of the best span (the first on a tie); a gm walk with no span above zero keeps
// the start gm. A candidate: its codes, tx_settle, a trial at k = 0 (errors: span 0); up: a
// trial at kmax_up = 31 - max(t_e, t_o), errors: a binary search on 0..kmax_up - 1; down the
// same with kmax_dn = 31 + min(t_e, t_o); span = up + down.
//
// Timing: the states are one-hot flip-flops. Static arithmetic (the windows, kmax_up,
// kmax_dn, the trims at them, their codes) is registered in stages; the binary search's next step is
// registered for both trial outcomes while the trial runs (the next midpoint, whether the
// direction ends and its result, then the trims at the midpoint and the span, then the trims'
// codes: three stages, settled long before a trial's done; the next bounds
// are picks among lo, hi, mid and 0), so an outcome only picks among flip-flops; the candidate's compares are registered in SCORE, and
// the walk's choice (FIN) reads the run registers that NEXT wrote.
module seq_search (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              go_i,
  input  logic              act_i,
  input  logic              init_i,
  input  logic [3:0]        cs_start_i,
  input  logic [2:0]        gm_start_i,
  input  logic [3:0]        cs_min_i,
  input  logic [3:0]        cs_max_i,
  input  logic [2:0]        gm_min_i,
  input  logic [2:0]        gm_max_i,
  input  logic [3:0]        cs_rad_i,
  input  logic [2:0]        gm_rad_i,
  input  logic signed [6:0] cal_e_i,
  input  logic signed [6:0] cal_o_i,
  input  logic [5:0]        cal_e_code_i,
  input  logic [5:0]        cal_o_code_i,
  input  logic              wait_done_i,
  input  logic              done_i,
  input  logic              err_i,
  output logic [3:0]        cs_o,
  output logic [2:0]        gm_o,
  output logic [5:0]        te_o,
  output logic [5:0]        to_o,
  output logic              tr_start_o,
  output logic              wait_start_o,
  output logic              ok_o,
  output logic              fail_o,
  output logic [3:0]        cs_sel_o,
  output logic [2:0]        gm_sel_o,
  output logic [6:0]        best_o,
  output logic [6:0]        score_o,
  output logic [5:0]        score_n_o
);
  localparam logic signed [6:0] TrimMax = 7'sd31;

  function automatic logic signed [6:0] shifted(logic signed [6:0] cal, logic [5:0] k, logic dir);
    logic signed [6:0] ks;
    ks = $signed({1'b0, k});
    return dir ? (cal - ks) : (cal + ks);
  endfunction
  function automatic logic [5:0] to_code(logic signed [6:0] t);
    logic [4:0] m;
    m = (t < 0) ? 5'(-t) : 5'(t);
    return {(t < 0), m};
  endfunction
  function automatic logic [3:0] win_seed(logic [3:0] start, logic [3:0] mn, logic [3:0] mx);
    return (start < mn) ? mn : ((start > mx) ? mx : start);
  endfunction
  function automatic logic [3:0] win_low(logic [3:0] seed, logic [3:0] rad, logic [3:0] mn);
    return ({1'b0, seed} < {1'b0, mn} + {1'b0, rad}) ? mn : seed - rad;
  endfunction
  function automatic logic [3:0] win_high(logic [3:0] seed, logic [3:0] rad, logic [3:0] mx);
    return ({1'b0, seed} + {1'b0, rad} > {1'b0, mx}) ? mx : seed + rad;
  endfunction

  // ---- static arithmetic, registered in stages (settings static while training runs) --------
  logic [3:0]        cs_seed_q, gm_seed_q, cs_lo_q, cs_hi_q, gm_lo_q, gm_hi_q;
  logic signed [6:0] max_cal_q, min_cal_q;
  logic [5:0]        kup_q, kdn_q;           // kmax_up, kmax_dn
  logic              kup0_q, kdn0_q;         // each is 0
  logic signed [6:0] sh_up_e_q, sh_up_o_q, sh_dn_e_q, sh_dn_o_q;   // the trims at kmax_up, kmax_dn
  logic [5:0]        te_up_q, to_up_q, te_dn_q, to_dn_q;   // and their codes, a stage later

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cs_seed_q <= '0;
      gm_seed_q <= '0;
      cs_lo_q   <= '0;
      cs_hi_q   <= '0;
      gm_lo_q   <= '0;
      gm_hi_q   <= '0;
      max_cal_q <= '0;
      min_cal_q <= '0;
      kup_q     <= '0;
      kdn_q     <= '0;
      kup0_q    <= 1'b1;
      kdn0_q    <= 1'b1;
      sh_up_e_q <= '0;
      sh_up_o_q <= '0;
      sh_dn_e_q <= '0;
      sh_dn_o_q <= '0;
      te_up_q   <= '0;
      to_up_q   <= '0;
      te_dn_q   <= '0;
      to_dn_q   <= '0;
    end else begin
      cs_seed_q <= win_seed(cs_start_i, cs_min_i, cs_max_i);
      gm_seed_q <= win_seed({1'b0, gm_start_i}, {1'b0, gm_min_i}, {1'b0, gm_max_i});
      cs_lo_q   <= win_low(cs_seed_q, cs_rad_i, cs_min_i);
      cs_hi_q   <= win_high(cs_seed_q, cs_rad_i, cs_max_i);
      gm_lo_q   <= win_low(gm_seed_q, {1'b0, gm_rad_i}, {1'b0, gm_min_i});
      gm_hi_q   <= win_high(gm_seed_q, {1'b0, gm_rad_i}, {1'b0, gm_max_i});
      max_cal_q <= (cal_e_i > cal_o_i) ? cal_e_i : cal_o_i;
      min_cal_q <= (cal_e_i < cal_o_i) ? cal_e_i : cal_o_i;
      kup_q     <= 6'(TrimMax - max_cal_q);
      kdn_q     <= 6'(TrimMax + min_cal_q);
      kup0_q    <= (kup_q == 6'd0);
      kdn0_q    <= (kdn_q == 6'd0);
      sh_up_e_q <= shifted(cal_e_i, kup_q, 1'b0);
      sh_up_o_q <= shifted(cal_o_i, kup_q, 1'b0);
      sh_dn_e_q <= shifted(cal_e_i, kdn_q, 1'b1);
      sh_dn_o_q <= shifted(cal_o_i, kdn_q, 1'b1);
      te_up_q   <= to_code(sh_up_e_q);
      to_up_q   <= to_code(sh_up_o_q);
      te_dn_q   <= to_code(sh_dn_e_q);
      to_dn_q   <= to_code(sh_dn_o_q);
    end
  end

  // ---- state ------------------------------------------------------------------------------
  logic              st_wait_q, st_k0_q, st_upend_q, st_upbin_q, st_dnend_q, st_dnbin_q;
  logic              st_score_q, st_next_q, st_fin_q;
  logic [3:0]        cs_q, cand_q, win_lo_q, win_hi_q, cs_sel_q;
  logic [2:0]        gm_q, gm_sel_q;
  logic [5:0]        te_q, to_q;       // the trims under trial, register codes
  logic              sweep_q;          // 0: cs at the start gm, 1: gm at the chosen cs
  logic              down_q;           // the walk goes down from the window's start
  logic              first_q;          // no candidate scored yet in this sweep
  logic [5:0]        lo_q, hi_q, mid_q, up_q;
  logic [6:0]        score_q, best_q, best_all_q;
  logic [3:0]        run_start_q, run_len_q, cur_start_q, cur_len_q;   // longest and current run
  logic              prev_best_q;
  logic [5:0]        score_n_q;
  logic              tr_start_q, wait_start_q, ok_q, fail_q;

  // ---- the binary search's next step for both outcomes (e = err_i), two register stages ---
  logic              b_dn, b_end;
  logic [5:0]        bs_mid_q [2], bs_res_q [2];
  logic              bs_fin_q [2];
  logic signed [6:0] bs_she_q [2], bs_sho_q [2];   // the trims at the next midpoint
  logic [5:0]        bs_te_q [2], bs_to_q [2];     // and their codes, a stage later
  logic [6:0]        bs_sc_q [2];

  assign b_dn  = st_dnend_q || st_dnbin_q;
  assign b_end = st_upend_q || st_dnend_q;

  logic [5:0] b_k;
  logic [5:0] b_lo [2], b_hi [2], b_res [2];
  logic       b_fin [2];
  assign b_k = b_dn ? kdn_q : kup_q;
  always_comb begin
    for (int e = 0; e < 2; e++) begin
      b_lo[e]  = lo_q;
      b_hi[e]  = hi_q;
      b_res[e] = '0;
      b_fin[e] = 1'b0;
      if (b_end) begin
        if (e == 0) begin
          b_res[e] = b_k;
          b_fin[e] = 1'b1;
        end else begin
          b_lo[e] = '0;
          b_hi[e] = b_k - 6'd1;
        end
      end else if (e == 0) begin
        b_lo[e] = mid_q;
      end else begin
        b_hi[e] = mid_q - 6'd1;
      end
      if (!b_fin[e] && (b_lo[e] == b_hi[e])) begin
        b_res[e] = b_lo[e];
        b_fin[e] = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int e = 0; e < 2; e++) begin
        bs_mid_q[e] <= '0;
        bs_res_q[e] <= '0;
        bs_fin_q[e] <= 1'b0;
        bs_she_q[e] <= '0;
        bs_sho_q[e] <= '0;
        bs_te_q[e]  <= '0;
        bs_to_q[e]  <= '0;
        bs_sc_q[e]  <= '0;
      end
    end else begin
      for (int e = 0; e < 2; e++) begin
        bs_mid_q[e] <= 6'((7'(b_lo[e]) + 7'(b_hi[e]) + 7'd1) >> 1);
        bs_res_q[e] <= b_res[e];
        bs_fin_q[e] <= b_fin[e];
        // second stage, from the first's registers
        bs_she_q[e] <= shifted(cal_e_i, bs_mid_q[e], b_dn);
        bs_sho_q[e] <= shifted(cal_o_i, bs_mid_q[e], b_dn);
        // third stage: the codes
        bs_te_q[e]  <= to_code(bs_she_q[e]);
        bs_to_q[e]  <= to_code(bs_sho_q[e]);
        bs_sc_q[e]  <= 7'(up_q) + 7'(bs_res_q[e]);
      end
    end
  end

  // ---- the candidate's compares, registered in SCORE (their inputs held there and in NEXT) -
  logic       sc_gt_best_q, sc_eq_best_q, sc_gt_all_q, cand_gt_min_q, cand_lt_hi_q, cand_lt_max_q;
  logic       wlo_gt_min_q, inc_gt_run_q, one_gt_run_q;
  logic [3:0] sw_min, sw_max;
  assign sw_min = sweep_q ? {1'b0, gm_min_i} : cs_min_i;
  assign sw_max = sweep_q ? {1'b0, gm_max_i} : cs_max_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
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

  // ---- NEXT's bookkeeping (from registers only) -------------------------------------------
  logic [3:0] rs_n, rl_n, cs_n, cl_n, nxt;
  logic       joined, more, go_down;
  always_comb begin
    rs_n    = run_start_q;
    rl_n    = run_len_q;
    cs_n    = cur_start_q;
    cl_n    = cur_len_q;
    joined  = 1'b0;
    if (first_q || sc_gt_best_q) begin
      // the sweep's first candidate or a new best span
      rs_n   = cand_q;
      rl_n   = 4'd1;
      cs_n   = cand_q;
      cl_n   = 4'd1;
      joined = 1'b1;
    end else if (sc_eq_best_q) begin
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
    // where the walk goes next: up through the window, on up past its end while the candidate
    // is at the best span, then down from the window's start while the chosen run begins there
    // and each candidate reaches the best span
    more    = 1'b0;
    go_down = 1'b0;
    nxt     = cand_q;
    if (down_q) begin
      if (joined && cand_gt_min_q) begin
        more = 1'b1;
        nxt  = cand_q - 4'd1;
      end
    end else if (cand_lt_hi_q || (joined && cand_lt_max_q)) begin
      more = 1'b1;
      nxt  = cand_q + 4'd1;
    end else if ((rs_n == win_lo_q) && wlo_gt_min_q) begin
      more    = 1'b1;
      go_down = 1'b1;
      nxt     = win_lo_q - 4'd1;
    end
  end

  logic [3:0] pick;
  // the chosen candidate: the centre of the longest run of the best span, rounded down
  assign pick = run_start_q + ((run_len_q - 4'd1) >> 1);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_wait_q    <= 1'b0;
      st_k0_q      <= 1'b0;
      st_upend_q   <= 1'b0;
      st_upbin_q   <= 1'b0;
      st_dnend_q   <= 1'b0;
      st_dnbin_q   <= 1'b0;
      st_score_q   <= 1'b0;
      st_next_q    <= 1'b0;
      st_fin_q     <= 1'b0;
      cs_q         <= 4'd8;
      gm_q         <= 3'd4;
      te_q         <= '0;
      to_q         <= '0;
      cand_q       <= '0;
      win_lo_q     <= '0;
      win_hi_q     <= '0;
      cs_sel_q     <= 4'd8;
      gm_sel_q     <= 3'd4;
      sweep_q      <= 1'b0;
      down_q       <= 1'b0;
      first_q      <= 1'b1;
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
      score_n_q    <= '0;
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      fail_q       <= 1'b0;
    end else begin
      tr_start_q   <= 1'b0;
      wait_start_q <= 1'b0;
      ok_q         <= 1'b0;
      fail_q       <= 1'b0;
      if (init_i) begin
        cs_sel_q   <= cs_start_i;
        gm_sel_q   <= gm_start_i;
        score_q    <= '0;
        best_all_q <= '0;
        score_n_q  <= '0;
      end
      if (!act_i) begin
        st_wait_q  <= 1'b0;
        st_k0_q    <= 1'b0;
        st_upend_q <= 1'b0;
        st_upbin_q <= 1'b0;
        st_dnend_q <= 1'b0;
        st_dnbin_q <= 1'b0;
        st_score_q <= 1'b0;
        st_next_q  <= 1'b0;
        st_fin_q   <= 1'b0;
      end else if (go_i) begin
        // the cs walk, seeded at the start cs, at the start gm
        sweep_q      <= 1'b0;
        down_q       <= 1'b0;
        win_lo_q     <= cs_lo_q;
        win_hi_q     <= cs_hi_q;
        cand_q       <= cs_lo_q;
        cs_q         <= cs_lo_q;
        gm_q         <= gm_start_i;
        best_q       <= '0;
        first_q      <= 1'b1;
        prev_best_q  <= 1'b0;
        te_q         <= cal_e_code_i;
        to_q         <= cal_o_code_i;
        st_wait_q    <= 1'b1;
        wait_start_q <= 1'b1;
      end else if (st_wait_q) begin      // after a transmitter code change
        if (wait_done_i) begin
          st_wait_q  <= 1'b0;
          st_k0_q    <= 1'b1;
          tr_start_q <= 1'b1;
        end
      end else if (st_k0_q) begin        // error-free at the calibrated trims?
        if (done_i) begin
          st_k0_q <= 1'b0;
          if (err_i) begin
            score_q    <= '0;
            st_score_q <= 1'b1;
          end else if (kup0_q) begin
            up_q    <= '0;
            score_q <= '0;
            te_q    <= te_dn_q;
            to_q    <= to_dn_q;
            if (kdn0_q) begin
              st_score_q <= 1'b1;
            end else begin
              st_dnend_q <= 1'b1;
              tr_start_q <= 1'b1;
            end
          end else begin
            te_q       <= te_up_q;
            to_q       <= to_up_q;
            st_upend_q <= 1'b1;
            tr_start_q <= 1'b1;
          end
        end
      end else if (st_upend_q || st_upbin_q || st_dnend_q || st_dnbin_q) begin
        if (done_i) begin
          st_upend_q <= 1'b0;
          st_upbin_q <= 1'b0;
          st_dnend_q <= 1'b0;
          st_dnbin_q <= 1'b0;
          lo_q       <= b_lo[err_i];          // muxes of registers (the state, lo, hi, mid)
          hi_q       <= b_hi[err_i];
          mid_q      <= bs_mid_q[err_i];
          if (bs_fin_q[err_i]) begin
            if (!b_dn) begin
              up_q <= bs_res_q[err_i];
              if (kdn0_q) begin
                score_q    <= {1'b0, bs_res_q[err_i]};
                st_score_q <= 1'b1;
              end else begin
                te_q       <= te_dn_q;
                to_q       <= to_dn_q;
                st_dnend_q <= 1'b1;
                tr_start_q <= 1'b1;
              end
            end else begin
              score_q    <= bs_sc_q[err_i];     // up_q + the result down
              st_score_q <= 1'b1;
            end
          end else begin
            te_q       <= bs_te_q[err_i];       // the trims at the next midpoint
            to_q       <= bs_to_q[err_i];
            st_dnbin_q <= b_dn;
            st_upbin_q <= !b_dn;
            tr_start_q <= 1'b1;
          end
        end
      end else if (st_score_q) begin     // score_q is this candidate's span
        st_score_q <= 1'b0;
        st_next_q  <= 1'b1;
      end else if (st_next_q) begin
        st_next_q   <= 1'b0;
        score_n_q   <= score_n_q + 6'd1;
        prev_best_q <= joined;
        first_q     <= 1'b0;
        run_start_q <= rs_n;
        run_len_q   <= rl_n;
        cur_start_q <= cs_n;
        cur_len_q   <= cl_n;
        if (first_q || sc_gt_best_q) begin
          best_q <= score_q;
        end
        if (sc_gt_all_q) begin
          best_all_q <= score_q;
        end
        te_q <= cal_e_code_i;
        to_q <= cal_o_code_i;
        if (more) begin
          cand_q       <= nxt;
          down_q       <= down_q | go_down;
          if (sweep_q) begin
            gm_q <= nxt[2:0];
          end else begin
            cs_q <= nxt;
          end
          st_wait_q    <= 1'b1;
          wait_start_q <= 1'b1;
        end else begin
          st_fin_q <= 1'b1;
        end
      end else if (st_fin_q) begin
        st_fin_q <= 1'b0;
        if (!sweep_q) begin
          // cs chosen; now gm, the walk seeded at the start gm, at that cs
          cs_sel_q     <= pick;
          cs_q         <= pick;
          sweep_q      <= 1'b1;
          down_q       <= 1'b0;
          first_q      <= 1'b1;
          win_lo_q     <= gm_lo_q;
          win_hi_q     <= gm_hi_q;
          cand_q       <= gm_lo_q;
          gm_q         <= gm_lo_q[2:0];
          best_q       <= '0;
          prev_best_q  <= 1'b0;
          st_wait_q    <= 1'b1;
          wait_start_q <= 1'b1;
        end else begin
          // a gm walk with no span above zero keeps the start gm
          gm_sel_q <= (best_q == 7'd0) ? gm_start_i : pick[2:0];
          gm_q     <= (best_q == 7'd0) ? gm_start_i : pick[2:0];
          if (best_all_q == 7'd0) begin
            fail_q <= 1'b1;
          end else begin
            ok_q <= 1'b1;
          end
        end
      end
    end
  end

  assign cs_o         = cs_q;
  assign gm_o         = gm_q;
  assign te_o         = te_q;
  assign to_o         = to_q;
  assign tr_start_o   = tr_start_q;
  assign wait_start_o = wait_start_q;
  assign ok_o         = ok_q;
  assign fail_o       = fail_q;
  assign cs_sel_o     = cs_sel_q;
  assign gm_sel_o     = gm_sel_q;
  assign best_o       = best_all_q;
  assign score_o      = score_q;
  assign score_n_o    = score_n_q;
endmodule
