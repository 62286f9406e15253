* model_slicer_noise -- the slicer's own input-referred noise density at the start of evaluation
*
* Composed by gapcap.blocks.slicer (measure_slicer): title, signoff's header and netlist, then
*   `.param vcm_v=<V> vx_v=<V>` (the input common mode; the integrating nodes' level just before
*   the clock edge, read from model_slicer_timing), then this body. Not a runbench deck.
* Device under test: xdut, one slicer cell at trim code 000000, no mismatch.
* Small-signal bench (no transient): clk is held high (tail on), in_p and in_n sit at vcm_v on
*   noiseless sources (the slicer's own noise only), and the integrating nodes x_p, x_n are held
*   at vx_v by bench sources through 0 V ammeters: the instant the evaluation starts. The output
*   is the differential current the nodes receive, i(x_p) - i(x_n), made a voltage by two
*   current-controlled sources (1 V/A); .noise refers it to in_p's source (a differential input
*   of v, since in_n is held), so inoise_spectrum is the input-referred density (V/sqrt(Hz)).
* Figures: noise_done = 1 last; the spectrum is written to slicer_noise.txt (f, inoise).
*
* ---- supplies and a held clock ----
vsup vdd 0 {vdd}
vclk clk 0 {vdd}

* ---- inputs: noiseless sources at the common mode, the drive on in_p ----
vinp in_p 0 dc {vcm_v} ac 1
vinn in_n 0 dc {vcm_v}

* ---- trim code 000000 ----
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 0

* ---- device under test ----
xdut in_p in_n clk tr0 tr1 tr2 tr3 tr4 tr5 q q_b vdd 0 slicer

* ---- the integrating nodes held at their precharge level, ammeters ----
vxp xh_p 0 {vx_v}
vxpm xh_p xdut.x_p 0
vxn xh_n 0 {vx_v}
vxnm xh_n xdut.x_n 0
* ---- output: i(vxpm) - i(vxnm) as a voltage (1 V/A) ----
hdp hd_p 0 vxpm 1
hdn hd hd_p vxnm -1
rhd hd 0 1meg

.control
set num_threads=1
op
let ixp = i(vxpm)
let ixn = i(vxnm)
echo "ix_p_a = $&ixp"
echo "ix_n_a = $&ixn"
noise v(hd) vinp dec 20 1k 1T
setplot noise1
wrdata slicer_noise.txt inoise_spectrum
echo "noise_done = 1"
.endc
.end
