* div4 -- draft
.subckt div4 ck ck_b rst ck250 ck250_b vdd vss
.param w_tg_um=0.42 wn_ff_um=0.42 wp_ff_um=0.84 wn_fb_um=0.42 wp_fb_um=0.42 wn_nor_um=0.42 wp_nor_um=1.26
.param wn_o1_um=0.84 wp_o1_um=1.68 wn_o1b_um=0.6 wp_o1b_um=1.2 wn_x_um=0.42 wp_x_um=0.84
.param l_o2_um=0.3 wn_o2_um=0.42 wp_o2_um=1.68 wn_o3_um=0.84 wp_o3_um=1.68 wn_o4_um=2 wp_o4_um=4
* synchronous reset at the flop inputs: a_d = NOR(b_sb, rst), b_d = NOR(a_qb, rst)
xmnora_na a_d b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnora_nb a_d rst vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnora_pa nora_mid b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnora_pb a_d rst nora_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorb_na b_d a_qb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorb_nb b_d rst vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorb_pa norb_mid a_qb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorb_pb b_d rst norb_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmiaqb_n a_qb a_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmiaqb_p a_qb a_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
* flop a: d=a_d, clocked on ck rising; q = a_sb, q_b = a_s
xma_tm_n a_m ck_b a_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_tm_p a_m ck a_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_im_n a_mb a_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xma_im_p a_mb a_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xma_fm_n a_mf a_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xma_fm_p a_mf a_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xma_tmf_n a_m ck a_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_tmf_p a_m ck_b a_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_ts_n a_s ck a_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_ts_p a_s ck_b a_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_is_n a_sb a_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xma_is_p a_sb a_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xma_fs_n a_sf a_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xma_fs_p a_sf a_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xma_tsf_n a_s ck_b a_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_tsf_p a_s ck a_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop b: d=b_d, clocked on ck rising; q = b_sb, q_b = b_s
xmb_tm_n b_m ck_b b_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_tm_p b_m ck b_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_im_n b_mb b_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmb_im_p b_mb b_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmb_fm_n b_mf b_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmb_fm_p b_mf b_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmb_tmf_n b_m ck b_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_tmf_p b_m ck_b b_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_ts_n b_s ck b_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_ts_p b_s ck_b b_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_is_n b_sb b_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmb_is_p b_sb b_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmb_fs_n b_sf b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmb_fs_p b_sf b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmb_tsf_n b_s ck_b b_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_tsf_p b_s ck b_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* output drivers: ck250 = flop b q (from b_sb), ck250_b = its complement (from b_s)
xmio1_n o1_b b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_o1_um} l=0.15 ad={wn_o1_um*0.29} as={wn_o1_um*0.29} pd={2*(wn_o1_um+0.29)} ps={2*(wn_o1_um+0.29)}
xmio1_p o1_b b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o1_um} l=0.15 ad={wp_o1_um*0.29} as={wp_o1_um*0.29} pd={2*(wp_o1_um+0.29)} ps={2*(wp_o1_um+0.29)}
xmio1b_n o1 b_s vss vss sky130_fd_pr__nfet_01v8 w={wn_o1b_um} l=0.15 ad={wn_o1b_um*0.29} as={wn_o1b_um*0.29} pd={2*(wn_o1b_um+0.29)} ps={2*(wn_o1b_um+0.29)}
xmio1b_p o1 b_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o1b_um} l=0.15 ad={wp_o1b_um*0.29} as={wp_o1b_um*0.29} pd={2*(wp_o1b_um+0.29)} ps={2*(wp_o1b_um+0.29)}
* weak cross-coupled pair: pulls the two paths' crossings together
xmixo_n o1_b o1 vss vss sky130_fd_pr__nfet_01v8 w={wn_x_um} l=0.15 ad={wn_x_um*0.29} as={wn_x_um*0.29} pd={2*(wn_x_um+0.29)} ps={2*(wn_x_um+0.29)}
xmixo_p o1_b o1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_x_um} l=0.15 ad={wp_x_um*0.29} as={wp_x_um*0.29} pd={2*(wp_x_um+0.29)} ps={2*(wp_x_um+0.29)}
xmixob_n o1 o1_b vss vss sky130_fd_pr__nfet_01v8 w={wn_x_um} l=0.15 ad={wn_x_um*0.29} as={wn_x_um*0.29} pd={2*(wn_x_um+0.29)} ps={2*(wn_x_um+0.29)}
xmixob_p o1 o1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_x_um} l=0.15 ad={wp_x_um*0.29} as={wp_x_um*0.29} pd={2*(wp_x_um+0.29)} ps={2*(wp_x_um+0.29)}
* delay stages: set tdiv so that ck250 edges sit mid-way between the two deserialisers' sampling edges
xmio2_n o2 o1_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o2_um} l={l_o2_um} ad={wn_o2_um*0.29} as={wn_o2_um*0.29} pd={2*(wn_o2_um+0.29)} ps={2*(wn_o2_um+0.29)}
xmio2_p o2 o1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o2_um} l={l_o2_um} ad={wp_o2_um*0.29} as={wp_o2_um*0.29} pd={2*(wp_o2_um+0.29)} ps={2*(wp_o2_um+0.29)}
xmio2b_n o2_b o1 vss vss sky130_fd_pr__nfet_01v8 w={wn_o2_um} l={l_o2_um} ad={wn_o2_um*0.29} as={wn_o2_um*0.29} pd={2*(wn_o2_um+0.29)} ps={2*(wn_o2_um+0.29)}
xmio2b_p o2_b o1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o2_um} l={l_o2_um} ad={wp_o2_um*0.29} as={wp_o2_um*0.29} pd={2*(wp_o2_um+0.29)} ps={2*(wp_o2_um+0.29)}
xmio3_n o3_b o2 vss vss sky130_fd_pr__nfet_01v8 w={wn_o3_um} l=0.15 ad={wn_o3_um*0.29} as={wn_o3_um*0.29} pd={2*(wn_o3_um+0.29)} ps={2*(wn_o3_um+0.29)}
xmio3_p o3_b o2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o3_um} l=0.15 ad={wp_o3_um*0.29} as={wp_o3_um*0.29} pd={2*(wp_o3_um+0.29)} ps={2*(wp_o3_um+0.29)}
xmio3b_n o3 o2_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o3_um} l=0.15 ad={wn_o3_um*0.29} as={wn_o3_um*0.29} pd={2*(wn_o3_um+0.29)} ps={2*(wn_o3_um+0.29)}
xmio3b_p o3 o2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o3_um} l=0.15 ad={wp_o3_um*0.29} as={wp_o3_um*0.29} pd={2*(wp_o3_um+0.29)} ps={2*(wp_o3_um+0.29)}
xmio4_n ck250 o3_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o4_um} l=0.15 ad={wn_o4_um*0.29} as={wn_o4_um*0.29} pd={2*(wn_o4_um+0.29)} ps={2*(wn_o4_um+0.29)}
xmio4_p ck250 o3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o4_um} l=0.15 ad={wp_o4_um*0.29} as={wp_o4_um*0.29} pd={2*(wp_o4_um+0.29)} ps={2*(wp_o4_um+0.29)}
xmio4b_n ck250_b o3 vss vss sky130_fd_pr__nfet_01v8 w={wn_o4_um} l=0.15 ad={wn_o4_um*0.29} as={wn_o4_um*0.29} pd={2*(wn_o4_um+0.29)} ps={2*(wn_o4_um+0.29)}
xmio4b_p ck250_b o3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o4_um} l=0.15 ad={wp_o4_um*0.29} as={wp_o4_um*0.29} pd={2*(wp_o4_um+0.29)} ps={2*(wp_o4_um+0.29)}
cw_ck250 ck250 vss 20f
cw_ck250_b ck250_b vss 20f
.ends div4
