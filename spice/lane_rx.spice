* lane_rx -- receive half of one data bit: receiver load, two half-rate slicers with trim DACs,
*   a 1:4 deserialiser after each
* Level (not a listed cell): the deck includes rxterm, slicer, trimdac and deser1to4.
* Ports: rx_p/rx_n (the line after the receive pads; also the slicer inputs), the received clocks
*   ck/ck_b (1 GHz, from clk_rx: even slicer decides on ck rising, odd on ck_b rising), ck250/ck250_b
*   (word clock from div4), RL code rl0..rl2, trim codes of the even (te0..te5) and odd (to0..to5)
*   slicers, words qe0..qe3 (even slicer's bits, q0 first) and qo0..qo3 (odd), vdd_rx (the lane's
*   receive energy: load, slicers, deserialiser front), vss.
* Loads (each block loaded by its next stage; the figures are stated, not extracted):
*   Words qe0..qe3, qo0..qo3: each drives one input flop of the logic (the des8to16 register that
*     takes the words has an asynchronous reset, so a sky130_fd_sc_hd__dfrtp_1; its D pin is
*     1.98 fF in the kit's Liberty at tt_025C_1v80, 1.85 fF at ss_100C_1v60, 2.07 fF at
*     ff_n40C_1v95), modelled by an inverter of the devices of that pin's input stage (nfet_01v8
*     and pfet_01v8_hvt; 0.42/0.15 um each in the cell's netlist, which gives 1.09 fF without the
*     cell's wiring) widened to 0.76/0.15 um each so that it takes the Liberty figure: 1.97 / 1.95 /
*     2.00 fF at typical / slow / fast (its gate charge on a 40-ps 0..vdd ramp over vdd, a one-off
*     ngspice run of the two devices at each corner; its output carries only its own drains), plus
*     8 fF of wire (estimate: about 80 um of metal 2 at 0.1 fF/um from the deserialiser's output
*     driver to the logic's edge). The gate loads' own supply current is in vdd_rx: about 1 fJ a
*     bit for the eight (estimate), against about 0.3 pJ a bit for the two deserialisers.
*   Slicer outputs: q (de, do) drives its deserialiser's input inverter (0.42/0.84 um); q_b (de_b,
*     do_b) drives a dummy inverter of the same devices (1.61 fF each, the same one-off run), so
*     that the slicer's output latch sees equal loads on both sides (its pull-up on q is gated by
*     o_n and on q_b by o_p: a lighter q_b would make the two decisions' delays differ). Both carry
*     2 fF of wire (estimate: about 20 um from the slicer's edge to the deserialiser's input),
*     beyond the slicer's own 2 fF.
.subckt lane_rx rx_p rx_n ck ck_b ck250 ck250_b rl0 rl1 rl2
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 vdd_rx vss
* loads: the logic's input-flop gate (wld_*) and the q_b dummy inverter (wdm_*), see Loads
.param wld_n_um=0.76 wld_p_um=0.76 wdm_n_um=0.42 wdm_p_um=0.84
xrxterm rx_p rx_n rl0 rl1 rl2 vdd_rx vss rxterm
xslicer_e rx_p rx_n ck te0 te1 te2 te3 te4 te5 de de_b vdd_rx vss slicer
xslicer_o rx_p rx_n ck_b to0 to1 to2 to3 to4 to5 do do_b vdd_rx vss slicer
xdeser_e de ck ck250 ck250_b qe0 qe1 qe2 qe3 vdd_rx vss deser1to4
xdeser_o do ck_b ck250 ck250_b qo0 qo1 qo2 qo3 vdd_rx vss deser1to4
* the logic's input flops (dfrtp_1 D pin: its input inverter) and their wire, on each word bit
xmld_qe0_n qe0_ld qe0 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qe0_p qe0_ld qe0 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qe0 qe0 vss 8f
xmld_qe1_n qe1_ld qe1 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qe1_p qe1_ld qe1 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qe1 qe1 vss 8f
xmld_qe2_n qe2_ld qe2 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qe2_p qe2_ld qe2 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qe2 qe2 vss 8f
xmld_qe3_n qe3_ld qe3 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qe3_p qe3_ld qe3 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qe3 qe3 vss 8f
xmld_qo0_n qo0_ld qo0 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qo0_p qo0_ld qo0 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qo0 qo0 vss 8f
xmld_qo1_n qo1_ld qo1 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qo1_p qo1_ld qo1 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qo1 qo1 vss 8f
xmld_qo2_n qo2_ld qo2 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qo2_p qo2_ld qo2 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qo2 qo2 vss 8f
xmld_qo3_n qo3_ld qo3 vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xmld_qo3_p qo3_ld qo3 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_hvt w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
cw_qo3 qo3 vss 8f
* the slicers' q_b: a dummy of the deserialiser's input inverter (q's load), and both outputs' wire
xmdm_de_b_n de_b_ld de_b vss vss sky130_fd_pr__nfet_01v8 w={wdm_n_um} l=0.15 ad={wdm_n_um*0.29} as={wdm_n_um*0.29} pd={2*(wdm_n_um+0.29)} ps={2*(wdm_n_um+0.29)}
xmdm_de_b_p de_b_ld de_b vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w={wdm_p_um} l=0.15 ad={wdm_p_um*0.29} as={wdm_p_um*0.29} pd={2*(wdm_p_um+0.29)} ps={2*(wdm_p_um+0.29)}
xmdm_do_b_n do_b_ld do_b vss vss sky130_fd_pr__nfet_01v8 w={wdm_n_um} l=0.15 ad={wdm_n_um*0.29} as={wdm_n_um*0.29} pd={2*(wdm_n_um+0.29)} ps={2*(wdm_n_um+0.29)}
xmdm_do_b_p do_b_ld do_b vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w={wdm_p_um} l=0.15 ad={wdm_p_um*0.29} as={wdm_p_um*0.29} pd={2*(wdm_p_um+0.29)} ps={2*(wdm_p_um+0.29)}
cw_de de vss 2f
cw_de_b de_b vss 2f
cw_do do vss 2f
cw_do_b do_b vss 2f
.ends lane_rx
