// tb_reset -- Icarus reset test of gapcap_ctrl (not part of the design).
//
// Holds rst_ni low for 20 clk125 cycles with every clock running and every input at 0, checks
// the outputs in reset, releases rst_ni, runs 200 more clk125 cycles (the reset synchronisers
// need two cycles of each clock), and counts every output bit of gapcap_ctrl that was X or Z at
// any clk125 sample from the 10th cycle of reset on. Prints "reset_unknowns = N". The route
// strap route_long_i is held at +route_long=0 or 1 (a run at each value; without the plusarg
// the run stops with an error, so that a caller cannot leave it unknown by mistake).
`timescale 1ns / 1ps
module tb_reset;
  logic        clk125 = 1'b0, clk250 = 1'b0, clk250rx = 1'b0, rst_n = 1'b0;
  logic [3:0]  rx_qe = '0, rx_qo = '0;
  logic        reg_we = 1'b0;
  logic [5:0]  reg_addr = 6'h01;
  logic [15:0] reg_wdata = '0;
  logic        route_long = 1'bx;
  integer      route_arg;
  wire  [3:0]  cs, dly, step;
  wire  [30:0] cdly;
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
    .dly_o(dly), .cdly_th_o(cdly), .tx_d_o(tx_d), .rx_qe_i(rx_qe), .rx_qo_i(rx_qo), .reg_we_i(reg_we),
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
  localparam int NOut = 101;   // output bits of gapcap_ctrl
  wire [NOut-1:0] outs = {cs, gm, idle, rl, trim_e, trim_o, dly, cdly, tx_d, reg_rdata, done, fail,
                      step, score, score_n};
  logic [NOut-1:0] bad = '0;
  integer n_bad, i, cyc;

  initial begin
    if (!$value$plusargs("route_long=%d", route_arg) || (route_arg != 0 && route_arg != 1)) begin
      $display("tb_reset: give +route_long=0 or +route_long=1");
      $fatal(1);
    end
    route_long = route_arg[0];
    for (cyc = 0; cyc < 20; cyc++) begin
      @(negedge clk125);
      if (cyc >= 10) for (i = 0; i < NOut; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1'b1;
    end
    rst_n = 1'b1;
    for (cyc = 0; cyc < 200; cyc++) begin
      @(negedge clk125);
      reg_addr = 6'(cyc % 33);    // every address 0x00..0x1F and one unused
      for (i = 0; i < NOut; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1'b1;
    end
    n_bad = 0;
    for (i = 0; i < NOut; i++) if (bad[i] === 1'b1 || bad[i] === 1'bx) n_bad++;
    $display("reset_unknowns = %0d", n_bad);
    $display("outputs after reset, route_long %0d: cs=%h gm=%h idle=%b rl=%h trim_e=%h trim_o=%h dly=%h cdly=%h step=%0d",
             route_long, cs, gm, idle, rl, trim_e, trim_o, dly, cdly, step);
    $finish;
  end
endmodule
