// tb_clkpi -- Icarus test of clkpi_code (not part of the design).
//
// Prints, for tests/test_logic.py to check against gapcap.codes.cpi_lines:
//   "reset <lines>"                  the 64 lines (hex, u_o) while reset is held (asserted at
//                                    1 ns, before any clock edge) and 3 edges after its release
//   "step <from> <to> <edges> <lines_changed> <before> <after>"
//                                    for every code c and both steps c -> c + 1 and c -> c - 1
//                                    (mod 64: 63 -> 0 and 0 -> 63 among them): the clk_i edges at
//                                    which u_o changed, the lines that changed over the step, and
//                                    u_o before and after (hex)
//   "skew <from> <to> <edges> <lines_changed> <before> <after>"
//                                    the same for steps whose six bits change one at a time,
//                                    1.2 ns apart (6 ns in all, less than the 8-ns period) across
//                                    a clk_i edge: 31 -> 32 (all six bits), 32 -> 31, 15 -> 16, 63 -> 0
// Between two steps the code is held 40 clk_i cycles; a step's changes are counted over 12
// cycles after it.
`timescale 1ns / 1ps
module tb_clkpi;
  logic        clk = 1'b0, rst_n = 1'b1;
  logic [5:0]  cpi = 6'd16;
  wire  [63:0] u;
  integer      c, d, n_edges, n_lines, k;
  logic [63:0] prev_u, last;

  clkpi_code u_dut (.clk_i(clk), .rst_ni(rst_n), .cpi_i(cpi), .u_o(u));

  always #4 clk = ~clk;

  // count the edges at which u changes during n cycles
  task automatic watch(input integer cycles, output integer edges);
    integer i;
    edges = 0;
    for (i = 0; i < cycles; i++) begin
      @(posedge clk);
      #0.1;
      if (u !== last) edges++;
      last = u;
    end
  endtask

  function automatic integer popcount64(input logic [63:0] v);
    integer i, n;
    n = 0;
    for (i = 0; i < 64; i++) n += (v[i] === 1'b1) ? 1 : 0;
    return n;
  endfunction

  task automatic settle_at(input logic [5:0] code);
    integer e;
    @(negedge clk);
    cpi = code;
    watch(40, e);
  endtask

  task automatic step(input logic [5:0] from, input logic [5:0] to, input bit skewed);
    integer e, b;
    settle_at(from);
    prev_u = u;
    last = u;
    if (!skewed) begin
      @(negedge clk);
      cpi = to;
    end else begin
      // the six bits one at a time, 1.2 ns apart, starting 3 ns before a rising edge
      @(posedge clk);
      #5;
      for (b = 0; b < 6; b++) begin
        cpi[b] = to[b];
        #1.2;
      end
    end
    watch(12, e);
    n_lines = popcount64(prev_u ^ u);
    $display("%s %0d %0d %0d %0d %h %h", skewed ? "skew" : "step", from, to, e, n_lines, prev_u, u);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #2 $display("reset %h", u);
    #10 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.1 $display("reset %h", u);
    last = u;
    for (c = 0; c < 64; c++) begin
      d = (c + 1) % 64;
      step(6'(c), 6'(d), 1'b0);
      d = (c + 63) % 64;
      step(6'(c), 6'(d), 1'b0);
    end
    step(6'd31, 6'd32, 1'b1);
    step(6'd32, 6'd31, 1'b1);
    step(6'd15, 6'd16, 1'b1);
    step(6'd63, 6'd0, 1'b1);
    $display("end");
    $finish;
  end
endmodule
