// tb_fifo -- Icarus test of cdc_fifo (not part of the design).
//
// The write clock runs at 250 MHz, the read clock at 125 MHz, as in des8to16. +mode=run: 64
// words (0x1000 + n) written every second write cycle with the read side running; +mode=stop:
// the read clock stops after reset and 12 words are written, again every second write cycle
// (the FIFO's write port takes at most one write every two cycles, as des8to16 writes), then
// the read clock runs again. Prints every word read ("read <hex>") and at the end the sticky
// overflow flag ("overflow <0|1>"). tests/test_logic.py checks the words and the flag.
`timescale 1ns / 1ps
module tb_fifo;
  logic        wclk = 1'b0, rclk = 1'b0, rst_n = 1'b0, rclk_en = 1'b1;
  logic        we = 1'b0;
  logic [15:0] wdata = '0;
  logic        overflow, rvalid;
  logic [15:0] rdata;
  integer      n, gap;
  reg [8*8-1:0] mode;

  cdc_fifo #(.Width(16), .AddrW(3)) u_fifo (
    .wclk_i(wclk), .wrst_ni(rst_n), .we_i(we), .wdata_i(wdata), .overflow_o(overflow),
    .rclk_i(rclk), .rrst_ni(rst_n), .rdata_o(rdata), .rvalid_o(rvalid));

  always #2 wclk = ~wclk;
  always #4 if (rclk_en) rclk = ~rclk;

  always @(posedge rclk) begin
    #0.5;
    if (rst_n && rvalid) $display("read %h", rdata);
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "run";
    gap = 1;
    #17 rst_n = 1'b1;
    if (mode == "stop") begin
      @(negedge rclk) rclk_en = 1'b0;          // the read clock stays low from here
    end
    for (n = 0; n < ((mode == "stop") ? 12 : 64); n++) begin
      @(negedge wclk);
      we    = 1'b1;
      wdata = 16'h1000 + n[15:0];
      if (gap) begin
        @(negedge wclk) we = 1'b0;
      end
    end
    @(negedge wclk) we = 1'b0;
    #40 rclk_en = 1'b1;
    #400 $display("overflow %0d", overflow);
    $finish;
  end
endmodule
