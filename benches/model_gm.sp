* model_gm -- the capacitive driver's DC and small-signal readings for the link model: G per gm code and the tx pin's capacitance
* Run: `python -m gapcap.blocks --corner typical --out build/blocks_tx/typical` (gapcap.blocks.driver puts signoff's
*   header and netlist, or the design-time ones, ahead of this body; the .param values below are the long route's
*   and are set from gapcap.codes).
* Instance (the held copy of benches/model_tx.sp, alone so that its operating points converge fast): predrv from a
*   bench data pair (din/din_b behind 50 ohm; din_b a bench copy of vdd - din) -> capdrv (the route's cs code, gm
*   from the loop), both tx pins held by bench sources at the line's DC level (v_hold = 0.611 vdd, rxterm's level
*   with the Gm on: 1.10 V at typical).
* Printed:
*   g_us_G      (G = 0..7) the DC current into the held pin with data high minus with data low, over vdd (a
*               two-point DC sweep of the data a code; mean of both sides): the Gm conductance per side
*   c_tx_ff     the held pin's capacitance to AC ground, -Im(I)/(2 pi f) at 1 GHz, data static low, the route's
*               cs and gm codes (every Cs unit's plate sits at a rail, so the code hardly matters)
* Pass rule: none here (the link model's parameters; gapcap.blocks checks them for sanity).
.param cs_code=12 gm_code=6
.param v_hold={0.611*vdd}
.csparam vdd_param={vdd} gm_code={gm_code}
vsup_h vdd_h 0 {vdd}
vcs0 cs0 0 dc {vdd*(floor(cs_code/1)-2*floor(cs_code/2))}
vcs1 cs1 0 dc {vdd*(floor(cs_code/2)-2*floor(cs_code/4))}
vcs2 cs2 0 dc {vdd*(floor(cs_code/4)-2*floor(cs_code/8))}
vcs3 cs3 0 dc {vdd*(floor(cs_code/8)-2*floor(cs_code/16))}
vgm0 gm0 0 dc 0
vgm1 gm1 0 dc 0
vgm2 gm2 0 dc 0
vlo lo 0 dc 0
vdat dat_src 0 dc 0
* the complement follows vdat exactly (a bench copy), so one DC sweep of vdat sets both
edatb datb_src 0 vdd_h dat_src 1
rdat dat_src din 50
rdatb datb_src din_b 50
xpd_h din din_b pdp_h pdn_h vdd_h 0 predrv
xdrv_h pdp_h pdn_h cs0 cs1 cs2 cs3 gm0 gm1 gm2 lo tx_p_h tx_n_h vdd_h 0 capdrv
vhold_p tx_p_h 0 dc {v_hold} ac 1
vhold_n tx_n_h 0 dc {v_hold}
* --- operating-point start: the Gm chains at the line's level (capdrv-open-chain-op in docs/failures)
.nodeset v(xdrv_h.gmo_p)=1.1 v(xdrv_h.gmr0_1_p)=1.1 v(xdrv_h.gmr0_2_p)=1.1 v(xdrv_h.gmr0_3_p)=1.1
+ v(xdrv_h.gmr1_1_p)=1.1 v(xdrv_h.gmsw0_p)=1.1 v(xdrv_h.gmsw1_p)=1.1 v(xdrv_h.gmsw2_p)=1.1
+ v(xdrv_h.gmo_n)=1.1 v(xdrv_h.gmr0_1_n)=1.1 v(xdrv_h.gmr0_2_n)=1.1 v(xdrv_h.gmr0_3_n)=1.1
+ v(xdrv_h.gmr1_1_n)=1.1 v(xdrv_h.gmsw0_n)=1.1 v(xdrv_h.gmsw1_n)=1.1 v(xdrv_h.gmsw2_n)=1.1
.options reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
set num_threads=1                                  $ one thread a run
set vddv = "$&vdd_param"
set gmc = "$&gm_code"
$ ---- every gm code: the DC current into the held pins with data low and high (i(v): from the pin into the source)
foreach g 0 1 2 3 4 5 6 7
  let b0 = ($g - 2*floor($g/2))*$vddv
  let b1 = (floor($g/2) - 2*floor($g/4))*$vddv
  let b2 = (floor($g/4) - 2*floor($g/8))*$vddv
  alter vgm0 dc = $&b0
  alter vgm1 dc = $&b1
  alter vgm2 dc = $&b2
  dc vdat 0 $vddv $vddv
  let gus = ((i(vhold_p)[1] - i(vhold_p)[0]) + (i(vhold_n)[0] - i(vhold_n)[1]))/2/$vddv*1e6
  echo "g_us_$g = $&gus"
end
$ ---- C_tx: the held pin at 1 GHz, data static low, the route's codes
let b0 = ($gmc - 2*floor($gmc/2))*$vddv
let b1 = (floor($gmc/2) - 2*floor($gmc/4))*$vddv
let b2 = (floor($gmc/4) - 2*floor($gmc/8))*$vddv
alter vgm0 dc = $&b0
alter vgm1 dc = $&b1
alter vgm2 dc = $&b2
ac lin 1 1e9 1e9
let c_tx_ff = -imag(i(vhold_p))/(2*pi*1e9)*1e15
echo "c_tx_ff = $&c_tx_ff"
echo "model_gm_done = 1"
.endc
.end
