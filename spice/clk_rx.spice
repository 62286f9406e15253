* clk_rx -- receive half of the forwarded-clock lane: receiver load, self-biased inverter receiver, the
*   spine driver and the spine to the 16 bits, one bit's clock buffers with its fine deskew to its
*   slicers, and the port's divide-by-4 word clock on the spine
* Level (not a listed cell): the deck includes rxterm, clkrx, clkspine, clkbuf and div4.
* The clock's phase is set on the transmit die (clkpi, in clk_tx): this path only carries it, so it is
*   short (clkrx, the spine, the bit's buffer) and holds no shared delay code of its own.
* Ports: rx_p/rx_n (the clock line after the receive pads), RL code rl0..rl2, dt1..dt20 (this bit's
*   clkbuf fine code, a thermometer from the logic's flip-flops, buffered inside clkbuf on vdd_cb), rst
*   (div4 reset, active high), ck/ck_b (1 GHz to this bit's slicers and deserialisers), ck250/ck250_b
*   (the port's word clock from div4 on the spine, to the 32 deserialisers and the logic), vdd_ck (the
*   clock lane's receive: load and clkrx; 1/16 charged to each bit), vdd_cd (the clock lane's
*   distribution: clkspine with the spine's wire and div4; 1/16 charged to each bit), vdd_cb (this bit's
*   clock buffers, charged whole to the bit), vss.
* The spine runs both ways from the clock lane in the middle of the port; clkspine holds its wire and
*   the other 15 bits' clkbuf inputs (its header: the floorplan's estimate) and gives the far end of
*   its longer half (spine, spine_b: the worst bit, this level's) and the clock lane's own node (spc,
*   spc_b: div4's input).
.subckt clk_rx rx_p rx_n rl0 rl1 rl2
+ dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20
+ rst ck ck_b ck250 ck250_b vdd_ck vdd_cd vdd_cb vss
xrxterm rx_p rx_n rl0 rl1 rl2 vdd_ck vss rxterm
xclkrx rx_p rx_n cko cko_b vdd_ck vss clkrx
xclkspine cko cko_b spc spc_b spine spine_b vdd_cd vss clkspine
xclkbuf spine spine_b
+ dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20
+ ck ck_b vdd_cb vss clkbuf
xdiv4 spc spc_b rst ck250 ck250_b vdd_cd vss div4
.ends clk_rx
