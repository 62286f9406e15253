// tb_reset -- Icarus reset test of gapcap_ctrl (not part of the design).
//
// Holds rst_ni low with every clock running and every input at 0, and from the 10th clk125 cycle
// of reset on checks, at every clk125 sample:
//   - every output bit: X or Z counts (reset_unknowns, one count a bit, also after the release);
//   - every port's documented reset state (the design note "The lane's logic", its ports and
//     its register map): cs_o 8, gm_o 4, idle_o 1 (the far driver idle), rl_o the strapped
//     route's preset (long 4, short 3), trims 0, dt_o code 10 (lines dt1..dt10 on), cpi_o 16,
//     tx_d_o 0, done_o 0, fail_o 0, step_o 0 (START), score_o 0, score_n_o 0;
//   - every register's reset value, read through the register port: each address 0x00..0x22 and
//     three unused ones is held for ReadHold cycles and reg_rdata_o is compared at the hold's last
//     sample with the register map's reset column (the strapped route's presets in CODES and
//     RES_CODES, the strap in CTRL; the fields without a reset value there, STATUS and OUT_CODES
//     and OUT_TRIM, with the ports' reset states they show).
// A port or register that differs counts once (reset_mismatches; each named on a "mismatch"
// line). Then rst_ni is released and 200 more clk125 cycles run (every address read in turn),
// counting unknown bits only. Prints "reset_unknowns = N" and "reset_mismatches = M". The route
// strap route_long_i is held at +route_long=0 or 1 (a run at each value; without the plusarg the
// run stops with an error, so that a caller cannot leave it unknown by mistake).
`timescale 1ns / 1ps
module tb_reset;
  logic        clk125 = 1'b0, clk250 = 1'b0, clk250rx = 1'b0, rst_n = 1'b0;
  logic [3:0]  rx_qe = '0, rx_qo = '0;
  logic        reg_we = 1'b0;
  logic [5:0]  reg_addr = 6'h01;
  logic [15:0] reg_wdata = '0;
  logic        route_long = 1'bx;
  integer      route_arg;
  wire  [3:0]  cs, step;
  wire  [19:0] dt;
  wire  [5:0]  cpi;
  wire  [2:0]  gm, rl;
  wire         idle, done, fail;
  wire  [5:0]  trim_e, trim_o, score_n;
  wire  [7:0]  tx_d;
  wire  [15:0] reg_rdata;
  wire  [6:0]  score;

  gapcap_ctrl dut (
    .clk125_i(clk125), .rst_ni(rst_n), .clk250_i(clk250), .clk250rx_i(clk250rx),
    .route_long_i(route_long),
    .cs_o(cs), .gm_o(gm), .idle_o(idle), .rl_o(rl), .trim_e_o(trim_e), .trim_o_o(trim_o),
    .dt_o(dt), .cpi_o(cpi), .tx_d_o(tx_d), .rx_qe_i(rx_qe), .rx_qo_i(rx_qo), .reg_we_i(reg_we),
    .reg_addr_i(reg_addr), .reg_wdata_i(reg_wdata), .reg_rdata_o(reg_rdata), .done_o(done),
    .fail_o(fail), .step_o(step), .score_o(score), .score_n_o(score_n)
  );

  // clk125 8 ns, clk250 4 ns with rising edges together, clk250rx 4 ns 1.3 ns later
  always #4 clk125 = ~clk125;
  always #2 clk250 = ~clk250;
  initial begin
    #1.3;
    forever #2 clk250rx = ~clk250rx;
  end

  // every output bit in one vector, in port order
  localparam int NOut = 92;    // output bits of gapcap_ctrl
  wire [NOut-1:0] outs = {cs, gm, idle, rl, trim_e, trim_o, dt, cpi, tx_d, reg_rdata, done, fail,
                      step, score, score_n};
  logic [NOut-1:0] bad = '0;
  integer n_bad, n_mis, i, cyc, k;

  // cycles each address is held before reg_rdata_o is compared: a read port with a latency of up
  // to ReadHold - 1 cycles is read right
  localparam int ReadHold = 4;
  localparam int NAddr = 38;   // 0x00..0x22 and three unused addresses
  function automatic logic [5:0] addr_of(int n);
    if (n < 35) return 6'(n);
    else if (n == 35) return 6'h23;
    else if (n == 36) return 6'h2a;
    else return 6'h3f;
  endfunction

  // the register map's reset column, at the strap's value
  function automatic logic [15:0] reset_value(logic [5:0] a, logic strap);
    logic [3:0] cs_p;
    logic [2:0] gm_p, rl_p;
    cs_p = strap ? 4'd10 : 4'd9;     // the route presets (long / short)
    gm_p = 3'd4;
    rl_p = strap ? 3'd4 : 3'd3;
    unique case (a)
      6'h00: return {13'd0, strap, 1'b0, 1'b0};                  // CTRL: restart 0, manual 0, the strap
      6'h01: return 16'd0;                                        // STATUS: START, no fail, no flag
      6'h02: return {5'd0, 1'b1, rl_p, gm_p, cs_p};               // CODES: the presets, idle 1
      6'h03: return 16'd0;                                        // TRIM
      6'h04: return 16'd10;                                       // DLY
      6'h05: return 16'h007f;                                     // SEED
      6'h06: return {8'd16, 8'd16};                               // CAL_SET: settle 16, 16 words
      6'h07: return 16'd128;                                      // TX_SETTLE
      6'h08: return 16'd32;                                       // MARGIN_WORDS
      6'h09: return 16'd1024;                                     // CHECK_WORDS
      6'h0a: return {8'd8, 8'd32};                                // ALIGN_SET: lock 8, 32 words
      6'h0b: return {4'd0, 4'd1, 4'd15, 4'd2};                    // CS_WIN: rad 1, 2..15
      6'h0c: return {5'd0, 3'd1, 1'b0, 3'd7, 1'b0, 3'd2};         // GM_WIN: rad 1, 2..7
      6'h0d: return 16'd1024;                                     // TO_CAL
      6'h0e: return 16'd3072;                                     // TO_ALIGN
      6'h0f: return 16'd20000;                                    // TO_SEARCH
      6'h10: return 16'd1536;                                     // TO_CHECK
      6'h11: return {1'd0, 5'd10, rl_p, 3'd4, 4'd8};              // RES_CODES: 8, 4, preset rl, 10
      6'h12: return 16'd0;                                        // RES_TRIM
      6'h13: return 16'd0;                                        // RES_SCORE
      6'h14: return 16'd0;                                        // ERR_CNT
      6'h15: return 16'd0;                                        // SLIP, overflow
      6'h16: return {5'd10, 1'b1, rl_p, 3'd4, 4'd8};              // OUT_CODES: the ports in reset
      6'h17: return 16'd0;                                        // OUT_TRIM: the ports in reset
      6'h18: return 16'd0;                                        // CYCLES
      6'h19: return {3'd0, 5'd16, 8'd32};                         // PHASE_SET: N_half 16, 32 words
      6'h1a: return 16'd8960;                                     // TO_PHASE
      6'h1b: return 16'd16;                                       // RES_PHASE: cdly 16, rule 0, ...
      6'h1c: return 16'd0;                                        // PHASE_MAP
      6'h1d: return 16'd16;                                       // CDLY
      6'h1e: return 16'd0;                                        // PHASE_MAP_HI
      6'h1f: return {1'b0, 3'd0, 6'd16, 6'd16};                   // OUT_CDLY: 16, target 16, not stepping
      6'h20: return 16'd0;                                        // PHASE_MAP_2
      6'h21: return 16'd0;                                        // PHASE_MAP_3
      6'h22: return 16'd48;                                       // CPI_SETTLE
      default: return 16'd0;                                      // an address not listed reads 0
    endcase
  endfunction

  // the ports' documented reset states (reg_rdata_o is checked by address, below); a port that
  // differs at any sample is flagged once (port_bad) and named the first time
  localparam int NPorts = 14;
  logic [NPorts-1:0] port_bad = '0;
  task automatic flag_port(int n, logic ok, string what);
    if (!ok && !port_bad[n]) begin
      port_bad[n] = 1'b1;
      $display("mismatch %s in reset", what);
    end
  endtask
  task automatic check_ports();
    logic [2:0] rl_p;
    rl_p = route_long ? 3'd4 : 3'd3;
    flag_port(0, cs === 4'd8, $sformatf("cs_o = %h, expected 8", cs));
    flag_port(1, gm === 3'd4, $sformatf("gm_o = %h, expected 4", gm));
    flag_port(2, idle === 1'b1, $sformatf("idle_o = %b, expected 1", idle));
    flag_port(3, rl === rl_p, $sformatf("rl_o = %h, expected %0d", rl, rl_p));
    flag_port(4, trim_e === 6'd0, $sformatf("trim_e_o = %h, expected 0", trim_e));
    flag_port(5, trim_o === 6'd0, $sformatf("trim_o_o = %h, expected 0", trim_o));
    flag_port(6, dt === 20'h003ff, $sformatf("dt_o = %h, expected 003ff (code 10)", dt));
    flag_port(7, cpi === 6'd16, $sformatf("cpi_o = %h, expected 16", cpi));
    flag_port(8, tx_d === 8'd0, $sformatf("tx_d_o = %h, expected 0", tx_d));
    flag_port(9, done === 1'b0, $sformatf("done_o = %b, expected 0", done));
    flag_port(10, fail === 1'b0, $sformatf("fail_o = %b, expected 0", fail));
    flag_port(11, step === 4'd0, $sformatf("step_o = %h, expected 0 (START)", step));
    flag_port(12, score === 7'd0, $sformatf("score_o = %h, expected 0", score));
    flag_port(13, score_n === 6'd0, $sformatf("score_n_o = %h, expected 0", score_n));
  endtask

  task automatic sample_unknowns();
    for (int j = 0; j < NOut; j++) if (outs[j] === 1'bx || outs[j] === 1'bz) bad[j] = 1'b1;
  endtask

  initial begin
    n_mis = 0;
    if (!$value$plusargs("route_long=%d", route_arg) || (route_arg != 0 && route_arg != 1)) begin
      $display("tb_reset: give +route_long=0 or +route_long=1");
      $fatal(1);
    end
    route_long = route_arg[0];
    for (cyc = 0; cyc < 10; cyc++) @(negedge clk125);
    // in reset: the ports at every sample (a port that differs counts once), every register read
    begin : in_reset
      logic [15:0] got, want;
      for (k = 0; k < NAddr; k++) begin
        reg_addr = addr_of(k);
        for (cyc = 0; cyc < ReadHold; cyc++) begin
          @(negedge clk125);
          sample_unknowns();
          check_ports();
        end
        got = reg_rdata;
        want = reset_value(reg_addr, route_long);
        if (got !== want) begin
          n_mis++;
          $display("mismatch register %h = %h in reset, expected %h", reg_addr, got, want);
        end
      end
    end
    for (i = 0; i < NPorts; i++) if (port_bad[i]) n_mis++;
    rst_n = 1'b1;
    for (cyc = 0; cyc < 200; cyc++) begin
      @(negedge clk125);
      reg_addr = 6'(cyc % 36);    // every address 0x00..0x22 and one unused
      sample_unknowns();
    end
    n_bad = 0;
    for (i = 0; i < NOut; i++) if (bad[i] === 1'b1 || bad[i] === 1'bx) n_bad++;
    $display("reset_unknowns = %0d", n_bad);
    $display("reset_mismatches = %0d", n_mis);
    $display("outputs after reset, route_long %0d: cs=%h gm=%h idle=%b rl=%h trim_e=%h trim_o=%h dt=%h cpi=%h step=%0d",
             route_long, cs, gm, idle, rl, trim_e, trim_o, dt, cpi, step);
    $finish;
  end
endmodule
