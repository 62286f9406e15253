* clk_rx -- receive half of the forwarded-clock lane: receiver load, self-biased inverter receiver,
*   clock buffers to the slicers, divide-by-4 for the deserialisers
* Level (not a listed cell): the deck includes rxterm, clkrx, clkbuf and div4.
* Ports: rx_p/rx_n (the clock line after the receive pads), RL code rl0..rl2, rst (div4 reset,
*   active high), ck/ck_b (1 GHz to the slicers), ck250/ck250_b (to the deserialisers),
*   vdd_ck (clock lane receive: load, clkrx, div4; 1/16 charged to each bit), vdd_cb (the slicers'
*   clock buffers, charged whole to the bit), vss.
.subckt clk_rx rx_p rx_n rl0 rl1 rl2 dly0 dly1 dly2 dly3 rst ck ck_b ck250 ck250_b vdd_ck vdd_cb vss
xrxterm rx_p rx_n rl0 rl1 rl2 vdd_ck vss rxterm
xclkrx rx_p rx_n cko cko_b vdd_ck vss clkrx
xclkbuf cko cko_b dly0 dly1 dly2 dly3 ck ck_b vdd_cb vss clkbuf
xdiv4 ck ck_b rst ck250 ck250_b vdd_ck vss div4
.ends clk_rx
