// seq_phase -- the sequencer's clock-phase step (clk125): step 3 PHASE after ALIGN and step 5
// REPHASE after SEARCH (rephase_i at go_i), a scan of the shared phase code (clkpi's, on the
// transmit die: 64 codes, 1/32 UI a code, 32 codes a UI) with the PRBS checker, the choice of a
// code and its check.
//
// States (one-hot, idle = none): WAIT (REPHASE only: tx_settle at the chosen cs and gm, the
//   calibrated trims), SCAN (one trial a code, 0..63, at the stressed threshold), EVAL (four
//   cycles: the choice's registered stages settle), CAND (the candidate inside the range and
//   error-free in the scan?), CHKHI and CHKLO (its check: trials at the calibrated trims
//   + PhStress and - PhStress), REJ (the next candidate, or c0 kept).
// Time-out: TO_PHASE for each of PHASE and REPHASE, counted by seq_timer (reason "time-out").
// Reads: go_i, rephase_i, the calibrated trims cal_e_i / cal_o_i, cdly_sel_i (the shared code
//   chosen before: ALIGN's, or the last phase step's), ph_half_i (N_half, PHASE_SET), the
//   settle wait, the trial's done_i and err_i.
// Drives: cdly_o (the shared code under trial, then the choice), te_o, to_o (trims under
//   trial), the trial's and the wait's start, ok_o (one-cycle pulse; the choice on choice_o),
//   fail_o (one-cycle pulse: no eye edge, reason 6; cdly_o back to cdly_sel_i), and for
//   RES_PHASE and PHASE_MAP: rule_o, cand_o, zones_o, map_o (init_i, START, clears them).
//
// The scan notes the closed zones (runs of codes in error) and the error-free runs between two
// of them. c0: the centre, rounded down, of the longest error-free run between two zones (the
// first on a tie, rule 1); where one zone is seen, its centre x (rounded half up) plus N_half
// (rule 2) or minus N_half (rule 3), whichever lies inside 0..63 with more room to the range's
// ends (+ on a tie); no zone fails the step (no eye edge), and so does no error-free code in
// REPHASE; in PHASE no error-free code keeps cdly_sel_i (rule 0: the start codes' eye can be
// smaller than the stress). The check takes c0, c0 + 1, c0 - 1 in turn (inside 0..63 and
// error-free in the scan); the first with no error in both trials is chosen; where all three
// are rejected c0 is kept (cand 3, RES_PHASE's check flag). The scan runs from 0 up to 63 and
// the candidates stay inside 0..63: the logic never takes the code across its wrap (codestep).
// The range is two UI, so a scan normally sees two closed zones, 32 codes apart, and rule 1
// applies; the one-zone rules remain for a zone cut by the range's end or a crossing missed.
//
// The stressed threshold: both trims PhStress steps above the calibrated ones (at most 31): the
// closed zone around a data crossing is then wider than a shared code's step, so no crossing
// falls between two codes unseen. PhStress = 24 steps (35 to 58 mV on a slicer's threshold in
// the three parameter files): the zone's noise-free width at each route's preset codes
// (python -m gapcap.phase_zone on tests/cases/model_params_typical, _slow and _fast.json) at 0,
// 16 and 24 steps: long route at typical 0.025, 0.049 and 0.064 UI (16 steps is no wider than a
// step), short route at typical 0.115, 0.092 and 0.106; at slow and fast at 24 steps 0.094 /
// 0.094 and 0.414 / 0.082 (long / short). 24 is the smallest multiple of 8 steps whose zone
// exceeds 0.05 UI in all six (clkdly's step then, 0.035 to 0.05 UI), more than the phase
// interpolator's 1/32 UI; noise widens it further.
//
// Timing: the states are one-hot flip-flops; a trial's outcome picks among registers (the
// next code, the run's length against the longest, the stressed and lowered trims, all
// registered while the trial runs), and the choice's arithmetic is registered in three stages
// during EVAL.
module seq_phase (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              go_i,
  input  logic              act_i,
  input  logic              init_i,
  input  logic              rephase_i,
  input  logic signed [6:0] cal_e_i,
  input  logic signed [6:0] cal_o_i,
  input  logic [5:0]        cal_e_code_i,
  input  logic [5:0]        cal_o_code_i,
  input  logic [5:0]        cdly_sel_i,
  input  logic [4:0]        ph_half_i,
  input  logic              wait_done_i,
  input  logic              done_i,
  input  logic              err_i,
  output logic [5:0]        cdly_o,
  output logic [5:0]        te_o,
  output logic [5:0]        to_o,
  output logic              tr_start_o,
  output logic              wait_start_o,
  output logic              ok_o,
  output logic              fail_o,
  output logic [5:0]        choice_o,
  output logic [1:0]        rule_o,
  output logic [1:0]        cand_o,
  output logic [3:0]        zones_o,
  output logic [63:0]       map_o
);
  localparam logic signed [6:0] TrimMax  = 7'sd31;
  localparam logic signed [6:0] PhStress = 7'sd24;

  logic              st_wait_q, st_scan_q, st_eval_q, st_cand_q, st_chkhi_q, st_chklo_q, st_rej_q;
  logic              reph_q;
  logic [5:0]        cdly_q, choice_q;
  logic [5:0]        te_q, to_q;       // the trims under trial, register codes
  logic [5:0]        hi_e_q, hi_o_q, lo_e_q, lo_o_q;   // stressed and lowered trims' codes (static)
  logic [5:0]        code_q;          // the code of the running scan trial
  logic [63:0]       map_q;           // bit k: code k error-free in the scan
  logic              perr_q;          // the scan's previous code was in error
  logic              serr_q;          // a code in error was seen in this scan
  logic [3:0]        nz_q;            // closed zones seen (saturating at 15)
  logic [5:0]        zs_q, ze_q;      // the first zone's first and last code
  logic [5:0]        fs_q;            // first code of the current error-free run
  logic [5:0]        bs_q;            // first code of the longest run between two zones
  logic [6:0]        bl_q;            // its length (0: none)
  logic [1:0]        ev_q;            // cycles in EVAL
  logic [5:0]        c0_q, try_q;
  logic              tryv_q;          // try_q lies inside 0..63
  logic [1:0]        cand_q, rule_q;
  logic              tr_start_q, wait_start_q, ok_q, fail_q;
  // registered arithmetic
  logic [6:0]        len_q;           // code_q - fs_q
  logic              gt_q;            // that run is longer than bl_q
  logic [5:0]        cb_q, cp_q, cm_q;
  logic              cpv_q, cmv_q;
  logic [5:0]        rp_q, rm_q;
  logic              pge_q;
  logic              map0_q;          // no error-free code in the scan
  logic [63:0]       code_bit;

  function automatic logic signed [6:0] stressed(logic signed [6:0] cal);
    return (cal > TrimMax - PhStress) ? TrimMax : cal + PhStress;
  endfunction
  function automatic logic signed [6:0] lowered(logic signed [6:0] cal);
    return (cal < PhStress - TrimMax) ? -TrimMax : cal - PhStress;
  endfunction
  function automatic logic [5:0] to_code(logic signed [6:0] t);
    logic [4:0] m;
    m = (t < 0) ? 5'(-t) : 5'(t);
    return {(t < 0), m};
  endfunction

  assign code_bit = 64'd1 << code_q;

  logic [5:0] xh;               // the zone's centre (first + last code) / 2, rounded half up
  logic [6:0] cp;               // x + N_half
  assign xh = 6'(({1'b0, zs_q} + {1'b0, ze_q} + 7'd1) >> 1);
  assign cp = {1'b0, xh} + {2'b0, ph_half_i};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hi_e_q    <= '0;
      hi_o_q    <= '0;
      lo_e_q    <= '0;
      lo_o_q    <= '0;
      len_q     <= '0;
      gt_q      <= 1'b0;
      cb_q      <= '0;
      cp_q      <= '0;
      cm_q      <= '0;
      cpv_q     <= 1'b0;
      cmv_q     <= 1'b0;
      rp_q      <= '0;
      rm_q      <= '0;
      pge_q     <= 1'b0;
      map0_q    <= 1'b1;
    end else begin
      hi_e_q    <= to_code(stressed(cal_e_i));
      hi_o_q    <= to_code(stressed(cal_o_i));
      lo_e_q    <= to_code(lowered(cal_e_i));
      lo_o_q    <= to_code(lowered(cal_o_i));
      len_q     <= {1'b0, code_q} - {1'b0, fs_q};
      gt_q      <= ({1'b0, code_q} - {1'b0, fs_q}) > bl_q;
      cb_q      <= bs_q + 6'((bl_q - 7'd1) >> 1);
      cp_q      <= cp[5:0];
      cpv_q     <= (cp[6] == 1'b0);                            // inside 0..63
      cm_q      <= xh - {1'b0, ph_half_i};                     // x - N_half
      cmv_q     <= (xh >= {1'b0, ph_half_i});
      rp_q      <= (cp_q[5] == 1'b0) ? cp_q : 6'd63 - cp_q;    // min(c, 63 - c)
      rm_q      <= (cm_q[5] == 1'b0) ? cm_q : 6'd63 - cm_q;
      pge_q     <= (rp_q >= rm_q);
      map0_q    <= (map_q == 64'd0);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_wait_q    <= 1'b0;
      st_scan_q    <= 1'b0;
      st_eval_q    <= 1'b0;
      st_cand_q    <= 1'b0;
      st_chkhi_q   <= 1'b0;
      st_chklo_q   <= 1'b0;
      st_rej_q     <= 1'b0;
      reph_q       <= 1'b0;
      cdly_q       <= 6'd16;
      choice_q     <= 6'd16;
      te_q         <= '0;
      to_q         <= '0;
      code_q       <= '0;
      map_q        <= '0;
      perr_q       <= 1'b0;
      serr_q       <= 1'b0;
      nz_q         <= '0;
      zs_q         <= '0;
      ze_q         <= '0;
      fs_q         <= '0;
      bs_q         <= '0;
      bl_q         <= '0;
      ev_q         <= '0;
      c0_q         <= '0;
      try_q        <= '0;
      tryv_q       <= 1'b0;
      cand_q       <= '0;
      rule_q       <= '0;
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
        map_q  <= '0;
        nz_q   <= '0;
        rule_q <= '0;
        cand_q <= '0;
        bs_q   <= '0;
        bl_q   <= '0;
      end
      if (!act_i) begin
        st_wait_q  <= 1'b0;
        st_scan_q  <= 1'b0;
        st_eval_q  <= 1'b0;
        st_cand_q  <= 1'b0;
        st_chkhi_q <= 1'b0;
        st_chklo_q <= 1'b0;
        st_rej_q   <= 1'b0;
      end else if (go_i || (st_wait_q && wait_done_i)) begin
        reph_q <= go_i ? rephase_i : reph_q;
        if (go_i && rephase_i) begin
          // REPHASE: the chosen codes reach the far driver first, at the calibrated trims
          st_wait_q    <= 1'b1;
          wait_start_q <= 1'b1;
          te_q         <= cal_e_code_i;
          to_q         <= cal_o_code_i;
        end else begin
          // a scan starts at code 0, at the stressed threshold, with no zone or run found yet
          st_wait_q  <= 1'b0;
          st_scan_q  <= 1'b1;
          code_q     <= '0;
          cdly_q     <= '0;
          map_q      <= '0;
          perr_q     <= 1'b0;
          serr_q     <= 1'b0;
          nz_q       <= '0;
          zs_q       <= '0;
          ze_q       <= '0;
          fs_q       <= '0;
          bs_q       <= '0;
          bl_q       <= '0;
          te_q       <= hi_e_q;
          to_q       <= hi_o_q;
          tr_start_q <= 1'b1;
        end
      end else if (st_scan_q) begin
        if (done_i) begin
          perr_q <= err_i;
          if (err_i) begin
            serr_q <= 1'b1;
            if (!perr_q) begin
              // a closed zone starts here; the error-free run before it, where a zone lies
              // before that run too, lies between two zones
              if (nz_q != 4'd15) begin
                nz_q <= nz_q + 4'd1;
              end
              if (nz_q == 4'd0) begin
                zs_q <= code_q;
              end
              if (serr_q && gt_q) begin          // strictly longer: the first run wins a tie
                bs_q <= fs_q;
                bl_q <= len_q;
              end
            end
            if (nz_q == 4'd0 || (nz_q == 4'd1 && perr_q)) begin
              ze_q <= code_q;                     // the first zone goes on
            end
          end else begin
            map_q <= map_q | code_bit;
            if (perr_q || code_q == 6'd0) begin
              fs_q <= code_q;
            end
          end
          if (code_q != 6'd63) begin
            code_q     <= code_q + 6'd1;
            cdly_q     <= code_q + 6'd1;
            tr_start_q <= 1'b1;
          end else begin
            st_scan_q <= 1'b0;
            st_eval_q <= 1'b1;
            ev_q      <= '0;
          end
        end
      end else if (st_eval_q) begin        // the choice's registered stages settle
        if (ev_q != 2'd3) begin
          ev_q <= ev_q + 2'd1;
        end else begin
          st_eval_q <= 1'b0;
          cand_q    <= 2'd0;
          tryv_q    <= 1'b1;
          if (map0_q && !reph_q) begin
            // PHASE, no error-free code: the eye at the start codes is smaller than the
            // stress; the code ALIGN locked at (the calibrated threshold) is kept for SEARCH
            rule_q   <= 2'd0;
            te_q     <= cal_e_code_i;
            to_q     <= cal_o_code_i;
            cdly_q   <= cdly_sel_i;
            choice_q <= cdly_sel_i;
            ok_q     <= 1'b1;
          end else if (map0_q || nz_q == 4'd0) begin
            // REPHASE with no error-free code, or no closed zone: no eye edge to centre on
            rule_q <= 2'd0;
            cdly_q <= cdly_sel_i;                // back to the last chosen (or ALIGN's) code
            fail_q <= 1'b1;
          end else if (bl_q != 7'd0) begin
            rule_q    <= 2'd1;                   // between two zones: the run's centre
            c0_q      <= cb_q;
            try_q     <= cb_q;
            st_cand_q <= 1'b1;
          end else if (cpv_q && (!cmv_q || pge_q)) begin
            rule_q    <= 2'd2;                   // one zone: x + N_half
            c0_q      <= cp_q;
            try_q     <= cp_q;
            st_cand_q <= 1'b1;
          end else if (cmv_q) begin
            rule_q    <= 2'd3;                   // one zone: x - N_half
            c0_q      <= cm_q;
            try_q     <= cm_q;
            st_cand_q <= 1'b1;
          end else begin
            rule_q <= 2'd0;
            cdly_q <= cdly_sel_i;
            fail_q <= 1'b1;
          end
        end
      end else if (st_cand_q) begin        // try_q and map_q are flip-flops: a 64:1 pick
        st_cand_q <= 1'b0;
        te_q      <= hi_e_q;
        to_q      <= hi_o_q;
        if (tryv_q && map_q[try_q]) begin
          cdly_q     <= try_q;
          st_chkhi_q <= 1'b1;
          tr_start_q <= 1'b1;
        end else begin
          st_rej_q <= 1'b1;
        end
      end else if (st_chkhi_q) begin       // the check's first trial: calibrated + PhStress
        if (done_i) begin
          st_chkhi_q <= 1'b0;
          if (err_i) begin
            st_rej_q <= 1'b1;
          end else begin
            te_q       <= lo_e_q;
            to_q       <= lo_o_q;
            st_chklo_q <= 1'b1;
            tr_start_q <= 1'b1;
          end
        end
      end else if (st_chklo_q) begin       // and its second: calibrated - PhStress
        if (done_i) begin
          st_chklo_q <= 1'b0;
          if (err_i) begin
            st_rej_q <= 1'b1;
          end else begin
            te_q     <= cal_e_code_i;
            to_q     <= cal_o_code_i;
            cdly_q   <= try_q;
            choice_q <= try_q;
            ok_q     <= 1'b1;
          end
        end
      end else if (st_rej_q) begin         // rejected: the next (c0 + 1, c0 - 1), or c0 kept
        st_rej_q <= 1'b0;
        te_q     <= hi_e_q;
        to_q     <= hi_o_q;
        if (cand_q == 2'd2) begin
          cand_q   <= 2'd3;
          te_q     <= cal_e_code_i;
          to_q     <= cal_o_code_i;
          cdly_q   <= c0_q;
          choice_q <= c0_q;
          ok_q     <= 1'b1;
        end else begin
          cand_q    <= cand_q + 2'd1;
          try_q     <= (cand_q == 2'd0) ? c0_q + 6'd1 : c0_q - 6'd1;
          tryv_q    <= (cand_q == 2'd0) ? (c0_q != 6'd63) : (c0_q != 6'd0);
          st_cand_q <= 1'b1;
        end
      end
    end
  end

  assign cdly_o       = cdly_q;
  assign te_o         = te_q;
  assign to_o         = to_q;
  assign tr_start_o   = tr_start_q;
  assign wait_start_o = wait_start_q;
  assign ok_o         = ok_q;
  assign fail_o       = fail_q;
  assign choice_o     = choice_q;
  assign rule_o       = rule_q;
  assign cand_o       = cand_q;
  assign zones_o      = nz_q;
  assign map_o        = map_q;
endmodule
