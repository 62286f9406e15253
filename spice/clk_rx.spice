* clk_rx -- receive half of the forwarded-clock lane: receiver load, self-biased inverter receiver,
*   the shared delay trim driving the clock spine, one bit's clock buffers to its slicers, divide-by-4
*   for the deserialisers
* Level (not a listed cell): the deck includes rxterm, clkrx, clkdly, clkbuf and div4.
* Ports: rx_p/rx_n (the clock line after the receive pads), RL code rl0..rl2, ct1..ct31 (clkdly's shared
*   delay code as its thermometer unit lines, the clock lane's, one for the 16 bits), dly0..dly3 (this
*   bit's clkbuf fine code), rst
*   (div4 reset, active high), ck/ck_b (1 GHz to the slicers), ck250/ck250_b (to the deserialisers),
*   vdd_ck (clock lane receive: load, clkrx, div4; 1/16 charged to each bit), vdd_cd (clkdly with the
*   spine it drives, the clock lane's too, 1/16 charged to each bit), vdd_cb (the slicers' clock
*   buffers, charged whole to the bit), vss.
* The spine (sp, sp_b) runs from clkdly to the 16 bits' clkbufs; this level holds one of them, and
*   clkdly carries the spine's wire and the other 15 bits' clkbuf inputs as its estimated load (its
*   header).
.subckt clk_rx rx_p rx_n rl0 rl1 rl2
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ dly0 dly1 dly2 dly3 rst ck ck_b ck250 ck250_b vdd_ck vdd_cd vdd_cb vss
xrxterm rx_p rx_n rl0 rl1 rl2 vdd_ck vss rxterm
xclkrx rx_p rx_n cko cko_b vdd_ck vss clkrx
xclkdly cko cko_b
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ sp sp_b vdd_cd vss clkdly
xclkbuf sp sp_b dly0 dly1 dly2 dly3 ck ck_b vdd_cb vss clkbuf
xdiv4 ck ck_b rst ck250 ck250_b vdd_ck vss div4
.ends clk_rx
