// regs -- the register block of gapcap_ctrl (clk125): analog codes, training settings, status,
// results. 16-bit registers at word addresses 0x00..0x22; writes on reg_we_i at a clk125 edge;
// reads registered, two cycles of latency: the address on reg_addr_i at a clk125 edge is taken
// into the address register at that edge, the register it names is read into the read register
// at the next edge, and reg_rdata_o holds that value until the edge after (unused addresses
// read 0; a write at the edge that takes the address is seen by the read).
// The register map with every field and reset value is in the design note "The lane's logic:
// registers, sequencer, crossings and its benches", section Register map. Reset values are safe
// codes: idle = 1, trims 000000, dly = 10 (clkbuf's fine code, mid-range of 0..20), cdly = 16
// (the shared phase code), and the route's presets in CODES (cs, gm, rl; rl never
// 0, which leaves the line with no DC path), chosen by the static route strap route_long_i:
// until CODES is written it reads and drives the strapped route's preset, and a write replaces
// it until the next reset.
module regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        route_long_i,    // static strap: 1 long route (8 mm), 0 short (2 mm)
  input  logic        reg_we_i,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,
  // control
  output logic        restart_o,       // one-cycle pulse: CTRL.restart written with 1
  output logic        manual_o,
  output logic        seed_load_o,     // one-cycle pulse: SEED written
  output logic        err_clr_o,       // one-cycle pulse: ERR_CNT written
  // codes
  output logic [3:0]  cs_o,
  output logic [2:0]  gm_o,
  output logic [2:0]  rl_o,
  output logic        idle_o,
  output logic [5:0]  trim_e_o,
  output logic [5:0]  trim_o_o,
  output logic [4:0]  dly_o,           // the DLY register: clkbuf's fine code 0..20 (held in training, MANUAL)
  output logic [5:0]  cdly_o,          // the CDLY register: ALIGN's first shared phase code, the MANUAL code
  output logic [7:0]  cpi_settle_o,    // CPI_SETTLE: cycles after a shared-code step before a trial
  output logic [6:0]  seed_o,
  // training settings
  output logic [7:0]  cal_words_o,
  output logic [7:0]  trial_settle_o,
  output logic [15:0] tx_settle_o,
  output logic [15:0] margin_words_o,
  output logic [15:0] check_words_o,
  output logic [7:0]  align_words_o,
  output logic [7:0]  lock_words_o,
  output logic [7:0]  phase_words_o,
  output logic [4:0]  ph_half_o,       // N_half: shared phase codes in half a UI
  output logic [3:0]  cs_min_o,
  output logic [3:0]  cs_max_o,
  output logic [2:0]  gm_min_o,
  output logic [2:0]  gm_max_o,
  output logic [3:0]  cs_rad_o,
  output logic [2:0]  gm_rad_o,
  output logic [15:0] to_cal_o,
  output logic [15:0] to_align_o,
  output logic [15:0] to_phase_o,
  output logic [15:0] to_search_o,
  output logic [15:0] to_check_o,
  // status and results (read only)
  input  logic [3:0]  step_i,
  input  logic [3:0]  fail_step_i,
  input  logic [2:0]  reason_i,
  input  logic        done_i,
  input  logic        fail_i,
  input  logic        lock_i,
  input  logic        cal_fail_e_i,
  input  logic        cal_fail_o_i,
  input  logic        overflow_i,
  input  logic [3:0]  cs_sel_i,
  input  logic [2:0]  gm_sel_i,
  input  logic [5:0]  cdly_sel_i,
  input  logic [1:0]  ph_rule_i,
  input  logic [1:0]  ph_cand_i,
  input  logic [3:0]  ph_zones_i,
  input  logic [63:0] ph_map_i,
  input  logic [5:0]  cal_e_i,
  input  logic [5:0]  cal_o_i,
  input  logic [6:0]  best_i,
  input  logic [6:0]  score_i,
  input  logic [15:0] err_cnt_i,
  input  logic [4:0]  slip_i,
  input  logic [3:0]  cs_out_i,
  input  logic [2:0]  gm_out_i,
  input  logic        idle_out_i,
  input  logic [5:0]  trim_e_out_i,
  input  logic [5:0]  trim_o_out_i,
  input  logic [4:0]  dly_out_i,
  input  logic [5:0]  cdly_out_i,
  input  logic [5:0]  cdly_tgt_i,
  input  logic        at_tgt_i,
  input  logic [15:0] cycles_i
);
  // addresses
  localparam logic [5:0] AddrCtrl = 6'h00, AddrStatus = 6'h01, AddrCodes = 6'h02,
                         AddrTrim = 6'h03, AddrDly = 6'h04, AddrSeed = 6'h05,
                         AddrCalSet = 6'h06, AddrTxSettle = 6'h07, AddrMarginWords = 6'h08,
                         AddrCheckWords = 6'h09, AddrAlignSet = 6'h0a, AddrCsWin = 6'h0b,
                         AddrGmWin = 6'h0c, AddrToCal = 6'h0d, AddrToAlign = 6'h0e,
                         AddrToSearch = 6'h0f, AddrToCheck = 6'h10, AddrResCodes = 6'h11,
                         AddrResTrim = 6'h12, AddrResScore = 6'h13, AddrErrCnt = 6'h14,
                         AddrSlip = 6'h15, AddrOutCodes = 6'h16, AddrOutTrim = 6'h17,
                         AddrCycles = 6'h18, AddrPhaseSet = 6'h19, AddrToPhase = 6'h1a,
                         AddrResPhase = 6'h1b, AddrPhaseMap = 6'h1c, AddrCdly = 6'h1d,
                         AddrPhaseMapHi = 6'h1e, AddrOutCdly = 6'h1f, AddrPhaseMap2 = 6'h20,
                         AddrPhaseMap3 = 6'h21, AddrCpiSettle = 6'h22;
  localparam int unsigned NAddr = 35;      // addresses 0x00..0x22 (the rest read 0)
  localparam logic [4:0]  DlyMax = 5'd20;  // clkbuf's fine code: 21 codes, 0..20

  // the route presets (CODES' reset values): the codes that training finds at typical on each
  // route (gapcap/codes.py, REG_PRESETS, names the run); idle = 1
  localparam logic [10:0] CodesLong  = {1'b1, 3'd4, 3'd4, 4'd10};   // rl 4, gm 4, cs 10
  localparam logic [10:0] CodesShort = {1'b1, 3'd3, 3'd4, 4'd9};    // rl 3, gm 4, cs 9

  logic        manual_q, restart_q, seed_load_q, err_clr_q;
  logic [10:0] codes_q;      // [3:0] cs, [6:4] gm, [9:7] rl, [10] idle (once written)
  logic        codes_set_q;  // CODES written since reset: codes_q replaces the preset
  logic [10:0] codes;        // the CODES register's value: the preset until written
  logic [11:0] trim_q;       // [5:0] trim_e, [11:6] trim_o
  logic [4:0]  dly_q;
  logic [5:0]  cdly_q;
  logic [7:0]  cpi_settle_q;
  logic [6:0]  seed_q;
  logic [15:0] cal_set_q;    // [7:0] cal words, [15:8] trial settle
  logic [15:0] tx_settle_q, margin_words_q, check_words_q;
  logic [15:0] align_set_q;  // [7:0] align words, [15:8] lock words
  logic [11:0] cs_win_q;     // [3:0] cs_min, [7:4] cs_max, [11:8] cs_rad
  logic [10:0] gm_win_q;     // [2:0] gm_min, [6:4] gm_max, [10:8] gm_rad
  logic [15:0] to_cal_q, to_align_q, to_search_q, to_check_q;
  logic [12:0] phase_set_q;  // [7:0] phase words, [12:8] N_half
  logic [15:0] to_phase_q;
  logic [15:0] rdata, rdata_q;  // the read multiplexer and the read register
  logic [NAddr-1:0] addr_oh_q;  // the read address register, one-hot (0 for 0x23..0x3F)

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      manual_q       <= 1'b0;
      restart_q      <= 1'b0;
      seed_load_q    <= 1'b0;
      err_clr_q      <= 1'b0;
      codes_q        <= CodesLong;
      codes_set_q    <= 1'b0;
      trim_q         <= '0;
      dly_q          <= 5'd10;
      cdly_q         <= 6'd16;
      cpi_settle_q   <= 8'd48;
      seed_q         <= 7'h7f;
      cal_set_q      <= {8'd16, 8'd16};
      tx_settle_q    <= 16'd128;
      margin_words_q <= 16'd32;
      check_words_q  <= 16'd1024;
      align_set_q    <= {8'd8, 8'd32};
      cs_win_q       <= {4'd1, 4'd15, 4'd2};          // the walk's first window: preset +- 1
      gm_win_q       <= {3'd1, 1'b0, 3'd7, 1'b0, 3'd2};   // gm 2..7: gm 1 droops under the cid row at slow, -40 C (the note "cid: the slicer-input level after 32 equal bits")
      to_cal_q       <= 16'd1024;
      to_align_q     <= 16'd3072;
      to_search_q    <= 16'd20000;
      to_check_q     <= 16'd1536;
      phase_set_q    <= {5'd16, 8'd32};
      to_phase_q     <= 16'd8960;
    end else begin
      restart_q   <= 1'b0;
      seed_load_q <= 1'b0;
      err_clr_q   <= 1'b0;
      if (reg_we_i) begin
        unique case (reg_addr_i)
          AddrCtrl: begin
            restart_q <= reg_wdata_i[0];
            manual_q  <= reg_wdata_i[1];
          end
          AddrCodes: begin
            codes_q     <= reg_wdata_i[10:0];
            codes_set_q <= 1'b1;
          end
          AddrTrim:        trim_q         <= reg_wdata_i[11:0];
          AddrDly:         dly_q          <= (reg_wdata_i[4:0] > DlyMax) ? DlyMax : reg_wdata_i[4:0];
          AddrCdly:        cdly_q         <= reg_wdata_i[5:0];
          AddrCpiSettle:   cpi_settle_q   <= reg_wdata_i[7:0];
          AddrSeed: begin
            seed_q      <= reg_wdata_i[6:0];
            seed_load_q <= 1'b1;
          end
          AddrCalSet:      cal_set_q      <= reg_wdata_i;
          AddrTxSettle:    tx_settle_q    <= reg_wdata_i;
          AddrMarginWords: margin_words_q <= reg_wdata_i;
          AddrCheckWords:  check_words_q  <= reg_wdata_i;
          AddrAlignSet:    align_set_q    <= reg_wdata_i;
          AddrCsWin:       cs_win_q       <= reg_wdata_i[11:0];
          AddrGmWin:       gm_win_q       <= reg_wdata_i[10:0];
          AddrToCal:       to_cal_q       <= reg_wdata_i;
          AddrToAlign:     to_align_q     <= reg_wdata_i;
          AddrToSearch:    to_search_q    <= reg_wdata_i;
          AddrToCheck:     to_check_q     <= reg_wdata_i;
          AddrPhaseSet:    phase_set_q    <= reg_wdata_i[12:0];
          AddrToPhase:     to_phase_q     <= reg_wdata_i;
          AddrErrCnt:      err_clr_q      <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  assign codes = codes_set_q ? codes_q : (route_long_i ? CodesLong : CodesShort);

  // the read values by address (addresses not listed read 0)
  logic [15:0] rv [NAddr];
  always_comb begin
    for (int a = 0; a < NAddr; a++) begin
      rv[a] = '0;
    end
    rv[AddrCtrl[5:0]] = {13'd0, route_long_i, manual_q, 1'b0};
    rv[AddrStatus[5:0]] = {cal_fail_o_i, cal_fail_e_i, lock_i, fail_i, done_i, reason_i, fail_step_i, step_i};
    rv[AddrCodes[5:0]] = {5'd0, codes};
    rv[AddrTrim[5:0]] = {4'd0, trim_q};
    rv[AddrDly[5:0]] = {11'd0, dly_q};
    rv[AddrSeed[5:0]] = {9'd0, seed_q};
    rv[AddrCalSet[5:0]] = cal_set_q;
    rv[AddrTxSettle[5:0]] = tx_settle_q;
    rv[AddrMarginWords[5:0]] = margin_words_q;
    rv[AddrCheckWords[5:0]] = check_words_q;
    rv[AddrAlignSet[5:0]] = align_set_q;
    rv[AddrCsWin[5:0]] = {4'd0, cs_win_q};
    rv[AddrGmWin[5:0]] = {5'd0, gm_win_q};
    rv[AddrToCal[5:0]] = to_cal_q;
    rv[AddrToAlign[5:0]] = to_align_q;
    rv[AddrToSearch[5:0]] = to_search_q;
    rv[AddrToCheck[5:0]] = to_check_q;
    rv[AddrResCodes[5:0]] = {1'd0, dly_q, codes[9:7], gm_sel_i, cs_sel_i};
    rv[AddrResTrim[5:0]] = {4'd0, cal_o_i, cal_e_i};
    rv[AddrResScore[5:0]] = {1'b0, score_i, 1'b0, best_i};
    rv[AddrErrCnt[5:0]] = err_cnt_i;
    rv[AddrSlip[5:0]] = {overflow_i, 10'd0, slip_i};
    rv[AddrOutCodes[5:0]] = {dly_out_i, idle_out_i, codes[9:7], gm_out_i, cs_out_i};
    rv[AddrOutTrim[5:0]] = {4'd0, trim_o_out_i, trim_e_out_i};
    rv[AddrCycles[5:0]] = cycles_i;
    rv[AddrPhaseSet[5:0]] = {3'd0, phase_set_q};
    rv[AddrToPhase[5:0]] = to_phase_q;
    rv[AddrResPhase[5:0]] = {1'd0, ph_zones_i, ph_cand_i == 2'd3, ph_cand_i, ph_rule_i, cdly_sel_i};
    rv[AddrPhaseMap[5:0]] = ph_map_i[15:0];
    rv[AddrCdly[5:0]] = {10'd0, cdly_q};
    rv[AddrPhaseMapHi[5:0]] = ph_map_i[31:16];
    rv[AddrOutCdly[5:0]] = {!at_tgt_i, 3'd0, cdly_tgt_i, cdly_out_i};
    rv[AddrPhaseMap2[5:0]] = ph_map_i[47:32];
    rv[AddrPhaseMap3[5:0]] = ph_map_i[63:48];
    rv[AddrCpiSettle[5:0]] = {8'd0, cpi_settle_q};
  end

  // the read multiplexer: an AND-OR of the values picked by the registered one-hot address
  always_comb begin
    rdata = '0;
    for (int a = 0; a < NAddr; a++) begin
      rdata = rdata | ({16{addr_oh_q[a]}} & rv[a]);
    end
  end

  // the read port's two stages: the address from the port into a register (decoded one-hot),
  // then the multiplexer from that register into the read register (no path from the port's
  // address to its data; the one-hot address keeps the multiplexer to an AND-OR, without a decode).
  // Neither stage has a reset: both load at every clk125 edge, in reset too (the clocks run
  // through reset), so the port reads the registers' reset values while reset is held, two cycles
  // after its address
  always_ff @(posedge clk_i) begin
    addr_oh_q <= (reg_addr_i < 6'(NAddr)) ? (NAddr'(1) << reg_addr_i) : '0;
    rdata_q <= rdata;
  end

  assign reg_rdata_o = rdata_q;

  assign restart_o      = restart_q;
  assign manual_o       = manual_q;
  assign seed_load_o    = seed_load_q;
  assign err_clr_o      = err_clr_q;
  assign cs_o           = codes[3:0];
  assign gm_o           = codes[6:4];
  assign rl_o           = codes[9:7];
  assign idle_o         = codes[10];
  assign trim_e_o       = trim_q[5:0];
  assign trim_o_o       = trim_q[11:6];
  assign dly_o          = dly_q;
  assign cdly_o         = cdly_q;
  assign cpi_settle_o   = cpi_settle_q;
  assign seed_o         = seed_q;
  assign cal_words_o    = cal_set_q[7:0];
  assign trial_settle_o = cal_set_q[15:8];
  assign tx_settle_o    = tx_settle_q;
  assign margin_words_o = margin_words_q;
  assign check_words_o  = check_words_q;
  assign align_words_o  = align_set_q[7:0];
  assign lock_words_o   = align_set_q[15:8];
  assign phase_words_o  = phase_set_q[7:0];
  assign ph_half_o      = phase_set_q[12:8];
  assign to_phase_o     = to_phase_q;
  assign cs_min_o       = cs_win_q[3:0];
  assign cs_max_o       = cs_win_q[7:4];
  assign gm_min_o       = gm_win_q[2:0];
  assign gm_max_o       = gm_win_q[6:4];
  assign cs_rad_o       = cs_win_q[11:8];
  assign gm_rad_o       = gm_win_q[10:8];
  assign to_cal_o       = to_cal_q;
  assign to_align_o     = to_align_q;
  assign to_search_o    = to_search_q;
  assign to_check_o     = to_check_q;
endmodule
