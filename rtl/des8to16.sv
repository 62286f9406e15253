// des8to16 -- the two deserialisers' 4-bit words (clk250rx) to 16-bit words (clk125), with the
// bit and word alignment chosen by slip_i.
//
// Each clk250rx cycle brings four even-slicer bits rx_qe_i and four odd-slicer bits rx_qo_i
// (q0 the earliest of each). They are interleaved into eight serial bits, either
// e0 o0 e1 o1 e2 o2 e3 o3 (slip_i[4] = 0) or o0 e0 o1 e1 o2 e2 o3 e3 (slip_i[4] = 1), and
// shifted into a history register (the last three 8-bit words, 24 bits), oldest bit lowest. From
// the history of each cycle whose phase_q equals slip_i[3] (every second clk250rx cycle) a 16-bit
// word is cut from the history at bit offset slip_i[2:0], so the 32 slip values step through the
// 16 bit offsets and both interleave orders. With slip_i = 0 the even bit positions of a word are
// the even slicer's decisions (the calibration uses that). The interleave and the cut each take
// a multiplexer after a register: the history is registered after the interleave, and the cut
// is made in two registered stages (a shift by 0 or 4 bits, then by 0..3 with a one-hot select
// register), so each stage of the 4 ns clk250rx cycle holds one multiplexer level or two.
//
// States: none. Time-out: none. Reads: rx_qe_i, rx_qo_i (clk250rx), slip_i (clk125). Drives:
// word_o, word_valid_o (clk125, through cdc_fifo), overflow_o (clk250rx).
//
// Crossings (clk125 -> clk250rx): slip_i through a two-flop synchroniser per bit; it is
// quasi-static (the sequencer holds it and waits a settle count before it reads words again).
// (clk250rx -> clk125): the words through cdc_fifo (Gray pointers, two-flop synchronisers).
module des8to16 (
  input  logic        clk250rx_i,
  input  logic        rst250rx_ni,
  input  logic [3:0]  rx_qe_i,
  input  logic [3:0]  rx_qo_i,
  input  logic        clk125_i,
  input  logic        rst125_ni,
  input  logic [4:0]  slip_i,       // clk125 domain
  output logic [15:0] word_o,       // clk125 domain, bit 0 the earliest
  output logic        word_valid_o,
  output logic        overflow_o    // clk250rx domain, sticky
);
  logic [3:0]  qe_q, qo_q;
  logic [4:0]  slip_rx;
  logic [7:0]  w8;
  logic [23:0] hist_q;   // the last three 8-bit words, oldest bit lowest
  logic        phase_q;
  logic        we_q;     // a word is cut from hist_q this cycle
  logic        we2_q;    // and leaves the second stage of the cut this cycle
  logic        sel4_q;   // the cut's first stage: shift by 4 (slip bit 2)
  logic [3:0]  sel_oh_q; // its second: shift by 0..3 (slip bits 1:0), one-hot
  logic [19:0] cut_q;    // the first stage's 20 bits
  logic [15:0] word;

  sync2 #(.Width(5)) u_sync_slip (
    .clk_i (clk250rx_i),
    .rst_ni(rst250rx_ni),
    .d_i   (slip_i),
    .q_o   (slip_rx)
  );

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      w8[2 * i]     = slip_rx[4] ? qo_q[i] : qe_q[i];
      w8[2 * i + 1] = slip_rx[4] ? qe_q[i] : qo_q[i];
    end
  end

  // every second cycle a word, cut at the bit offset; cdc_fifo registers it (its write port)
  always_comb begin
    word = '0;
    for (int i = 0; i < 4; i++) begin
      word = word | ({16{sel_oh_q[i]}} & cut_q[i +: 16]);
    end
  end

  always_ff @(posedge clk250rx_i or negedge rst250rx_ni) begin
    if (!rst250rx_ni) begin
      qe_q    <= '0;
      qo_q    <= '0;
      hist_q  <= '0;
      phase_q  <= 1'b0;
      we_q     <= 1'b0;
      we2_q    <= 1'b0;
      sel4_q   <= 1'b0;
      sel_oh_q <= 4'b0001;
      cut_q    <= '0;
    end else begin
      qe_q    <= rx_qe_i;
      qo_q    <= rx_qo_i;
      hist_q  <= {w8, hist_q[23:8]};
      phase_q <= ~phase_q;
      we_q    <= (phase_q == slip_rx[3]);
      we2_q   <= we_q;
      sel4_q  <= slip_rx[2];
      sel_oh_q <= 4'b0001 << slip_rx[1:0];
      cut_q   <= sel4_q ? hist_q[23:4] : hist_q[19:0];
    end
  end

  cdc_fifo #(.Width(16), .AddrW(3)) u_fifo (
    .wclk_i    (clk250rx_i),
    .wrst_ni   (rst250rx_ni),
    .we_i      (we2_q),
    .wdata_i   (word),
    .overflow_o(overflow_o),
    .rclk_i    (clk125_i),
    .rrst_ni   (rst125_ni),
    .rdata_o   (word_o),
    .rvalid_o  (word_valid_o)
  );
endmodule
