// cdc_fifo -- small asynchronous FIFO from the wclk_i domain to the rclk_i domain.
//
// Gray-coded pointers with one wrap bit (Depth = 2^AddrW entries); each pointer crosses through a
// two-flop synchroniser (sync2). The crossing registers are: wptr_gray_q -> the read side's
// sync2 (first flop), rptr_gray_q -> the write side's sync2, and mem_q -> rdata_q, which is read
// only after the write pointer that covers the entry has passed the synchroniser (two or more
// rclk_i cycles after the write). A flow declares the two clocks asynchronous and bounds those
// paths by one period of the faster clock (set_max_delay -datapath_only); the logic's
// design note lists them (section Clock-domain crossings). A write into a full FIFO is dropped
// and sets overflow_o (sticky until reset). The write port takes at most one write every two
// wclk_i cycles (des8to16 writes every second cycle; only a change of its word phase can put
// two writes in a row, and the second of such a pair is dropped without overflow_o: the words
// around a slip change are discarded by the sequencer's settle count anyway).
// The read side reads whenever the FIFO is not empty: rvalid_o marks a word on rdata_o.
// The write port is registered: we_i and wdata_i are taken at a wclk_i edge and written into
// the entry at the next, and each entry's write enable is a flip-flop of its own (en_q), set
// at the edge that takes we_i, so no net fans out to every entry.
//
// States: none (pointers). Time-out: none. Reads: we_i, wdata_i (wclk_i). Drives: rdata_o,
// rvalid_o (rclk_i), overflow_o (wclk_i).
module cdc_fifo #(
  parameter int unsigned Width = 16,
  parameter int unsigned AddrW = 3
) (
  input  logic             wclk_i,
  input  logic             wrst_ni,
  input  logic             we_i,
  input  logic [Width-1:0] wdata_i,
  output logic             overflow_o,
  input  logic             rclk_i,
  input  logic             rrst_ni,
  output logic [Width-1:0] rdata_o,
  output logic             rvalid_o
);
  localparam int unsigned Depth = 1 << AddrW;

  logic [Width-1:0] mem_q [Depth];
  logic [AddrW:0]   wptr_bin_q, wptr_gray_q, rptr_gray_w;
  logic [AddrW:0]   rptr_bin_q, rptr_gray_q, wptr_gray_r;
  logic [AddrW:0]   wptr_bin_d, rptr_bin_d;
  logic             full_now, empty, overflow_q;
  logic             take;              // a write is taken at this edge (written at the next)
  logic             wacc_q;            // a write is being written this cycle
  logic [Depth-1:0] en_q;              // the entries' write enables, registered
  logic             we_q;              // the write port's register
  logic [Width-1:0] wdata_q;
  logic [Width-1:0] rdata_q;
  logic             rvalid_q;

  function automatic logic [AddrW:0] bin2gray(logic [AddrW:0] b);
    return b ^ (b >> 1);
  endfunction

  // ---- write side (wclk_i) ----
  sync2 #(.Width(AddrW + 1)) u_sync_rptr (
    .clk_i (wclk_i),
    .rst_ni(wrst_ni),
    .d_i   (rptr_gray_q),
    .q_o   (rptr_gray_w)
  );

  // full: the write pointer is one lap ahead (Gray: the two top bits inverted, the rest equal).
  // A write is taken only in a cycle with no write in progress (we_q = 0: the write port's
  // rule above), so the pointer after this edge is the pointer now: full is the compare of the
  // write pointer's register with the synchronised read pointer, and the entry's enable is the
  // pointer's one-hot register (woh_q), each a compare or an AND of flip-flops. The read
  // pointer only advances, so full is set whenever it would be with the newer read pointer,
  // and at most a cycle longer. The pointer after a write is a register too (wnext_gray_q, the
  // Gray code of the pointer + 1).
  logic [AddrW:0]   wnext_gray_q, rfull;
  logic [Depth-1:0] woh_q, woh_rot;
  assign wptr_bin_d = wptr_bin_q + 1'b1;
  assign rfull      = {~rptr_gray_w[AddrW:AddrW-1], rptr_gray_w[AddrW-2:0]};
  assign full_now   = (wptr_gray_q == rfull);
  assign take       = we_i && !we_q && !full_now;
  assign woh_rot    = {woh_q[Depth-2:0], woh_q[Depth-1]};

  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wptr_bin_q   <= '0;
      wptr_gray_q  <= '0;
      wnext_gray_q <= bin2gray((AddrW + 1)'(1));
      woh_q        <= Depth'(1);
      overflow_q   <= 1'b0;
      en_q         <= '0;
      wacc_q       <= 1'b0;
      we_q         <= 1'b0;
      wdata_q      <= '0;
    end else begin
      we_q    <= we_i;
      wdata_q <= wdata_i;
      en_q    <= {Depth{take}} & woh_q;
      wacc_q  <= take;
      if (we_i && !we_q && full_now) begin
        overflow_q <= 1'b1;
      end
      if (wacc_q) begin
        wptr_bin_q   <= wptr_bin_d;
        wptr_gray_q  <= wnext_gray_q;
        wnext_gray_q <= bin2gray(wptr_bin_d + 1'b1);
        woh_q        <= woh_rot;
      end
    end
  end

  // The entries have no reset: an entry is read only after a write has filled it (the read
  // side reads only while the FIFO is not empty), so a flip-flop with an enable and no reset
  // (one cell) holds each bit.
  always_ff @(posedge wclk_i) begin
    for (int i = 0; i < int'(Depth); i++) begin
      if (en_q[i]) begin
        mem_q[i] <= wdata_q;
      end
    end
  end

  assign overflow_o = overflow_q;

  // ---- read side (rclk_i) ----
  sync2 #(.Width(AddrW + 1)) u_sync_wptr (
    .clk_i (rclk_i),
    .rst_ni(rrst_ni),
    .d_i   (wptr_gray_q),
    .q_o   (wptr_gray_r)
  );

  assign empty      = (rptr_gray_q == wptr_gray_r);
  assign rptr_bin_d = rptr_bin_q + 1'b1;

  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rptr_bin_q  <= '0;
      rptr_gray_q <= '0;
      rdata_q     <= '0;
      rvalid_q    <= 1'b0;
    end else if (!empty) begin
      rdata_q     <= mem_q[rptr_bin_q[AddrW-1:0]];
      rvalid_q    <= 1'b1;
      rptr_bin_q  <= rptr_bin_d;
      rptr_gray_q <= bin2gray(rptr_bin_d);
    end else begin
      rvalid_q    <= 1'b0;
    end
  end

  assign rdata_o  = rdata_q;
  assign rvalid_o = rvalid_q;
endmodule
