* lane_rx -- receive half of one data bit: receiver load, two half-rate slicers with trim DACs,
*   a 1:4 deserialiser after each
* Level (not a listed cell): the deck includes rxterm, slicer, trimdac and deser1to4.
* Ports: rx_p/rx_n (the line after the receive pads; also the slicer inputs), the received clocks
*   ck/ck_b (1 GHz, from clk_rx: even slicer decides on ck rising, odd on ck_b rising), ck250/ck250_b
*   (word clock from div4), RL code rl0..rl2, trim codes of the even (te0..te5) and odd (to0..to5)
*   slicers, words qe0..qe3 (even slicer's bits, q0 first) and qo0..qo3 (odd), vdd_rx (the lane's
*   receive energy: load, slicers, deserialiser front), vss.
.subckt lane_rx rx_p rx_n ck ck_b ck250 ck250_b rl0 rl1 rl2
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 vdd_rx vss
xrxterm rx_p rx_n rl0 rl1 rl2 vdd_rx vss rxterm
xslicer_e rx_p rx_n ck te0 te1 te2 te3 te4 te5 de de_b vdd_rx vss slicer
xslicer_o rx_p rx_n ck_b to0 to1 to2 to3 to4 to5 do do_b vdd_rx vss slicer
xdeser_e de ck ck250 ck250_b qe0 qe1 qe2 qe3 vdd_rx vss deser1to4
xdeser_o do ck_b ck250 ck250_b qo0 qo1 qo2 qo3 vdd_rx vss deser1to4
.ends lane_rx
