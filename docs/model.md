# The link model: bit by bit, its eye and its margin

The link model (`gapcap/model.py`) computes what one data bit of gapcap receives, bit by bit, from
the block benches' figures at one corner: the capacitive driver as a Norton source, the pads, the
route's coupled RLGC ladder with its neighbour, the receiver loads, the forwarded clock's timing
and the two slicers' thresholds and noise. It is linear and time-invariant; a rate from it is an
estimate under the noise and jitter it assumes, never a proof of a low error rate. The margin code
(`gapcap/margin.py`) turns it into a bathtub (BER against sampling phase) and a 1e-12 timing margin.

| file | what |
|---|---|
| gapcap/model.py | the equations below, `LinkModel` (the training bench's interface), `model_eye` |
| gapcap/margin.py | `bathtub`, `margin_ui`, `margin_estimate`, `plot` |
| gapcap/params.py | `ModelParams`: every figure the model may use (filled by the block benches); `mixed(tx, rx)`: a link across two dies at two corners |
| tests/test_model.py, tests/test_margin.py | known answers (list below) |
| tests/cases/model_params_example.json | a STAND-IN parameter file: figures typed in from the block headers, not measured |

Commands (`--params` takes a `ModelParams` JSON file written by the block benches):

    python -m gapcap.model  --params FILE --route long [--cs 12 --gm 6 --rl 4] [--dly 8] [--runtime 2000]
    python -m gapcap.margin --params FILE --route long [--dly 8] --png docs/bathtub_long.png

`docs/bathtub_long.png` is made by the second command from the block benches' parameter file at
typical; it is not made from the stand-in file.

## Equations

All per frequency, s = j 2 pi f; each conductor is one side of a pair; conductor order victim p,
victim n, aggressor p, aggressor n (victim n runs beside aggressor p).

1. **Driver**, per side, Norton at the tx pin, from the bottom plates' waveform V_bot (0..vdd, the
   n side driven by vdd - V_bot):
   `I_inj = (s Cs_on[cs] + G[gm]) V_bot`, pin admittance `Y_tx = s C_tx + G[gm]`.
   V_bot has linear edges of 0-100 % time `t_e = mean(t_bot_rise, t_bot_fall) / 0.8` (the
   parameters are 10-90 %). idle = 1: no injection and G off.
2. **Pads** at both ends of each conductor: C_pad at the bump, r_pad between bump and core.
3. **Route**: the channel generator's values (`channel_gen.fit()`, the values spice/channel.spice
   is written from) as the same ladder: R_end, N = 16 pi-sections of Z' len/N and Y' len/N, R_end,
   cascaded as 8 x 8 ABCD matrices: `T = T_end T_Y/2 (T_Z T_Y)^(N-1) T_Z T_Y/2 T_end`; with the
   pads `T_path = T_rpad T_Cpad T_route T_Cpad T_rpad`.
4. **Receiver**, per side: victim `Y_rx = 1/RL[rl] + s (c_rx + 2 c_in_slicer)`; aggressor (a
   receiver load without slicers) `1/RL[rl] + s c_rx`; clock pair `1/RL[rl] + s (c_rx + c_clkrx_in)`.
   The clock route's neighbour is quiet: 150 fF and 15.9 kOhm (25.5k || 42.3k) at both ends, the
   bench terminations of spice/lane.spice. A gmin of 1e-12 S sits at every network end.
5. **Far-end voltages**: with `I2 = Y_rx V2`, `[V1; I1] = T_path [V2; I2]` and `I_inj = Y_tx V1 + I1`:
   `V2 = M^-1 I_inj`, `M = Y_tx (A + B Y_rx) + C + D Y_rx`.
6. **Pulses and superposition**: with symbols d_k = 2 b_k - 1, `V_bot,p = vdd/2 (1 + sum_k d_k u(t - kT))`,
   u a 1-UI pulse (50 % width T = 500 ps, edges t_e). The victim's differential rx voltage is
   `v(t) = sum_k d_k p(t - kT) + sum_k a_k x(t - kT)` (+ a mean of 0: no path from the common mode
   to the difference in a symmetric pair) with
   `p = vdd/2 F^-1{H_vic U}`, `H_vic = V2_vp - V2_vn` for `I_inj = (s Cs + G)(+1, -1, 0, 0)`, and the
   aggressor's FEXT pulse `x = vdd/2 F^-1{H_x U_x}`, `I_inj = (s Cs + G)(0, 0, +1, -1)`.
   Fourier synthesis by an inverse real FFT on a uniform grid: period 512 UI (256 ns; RL x Cwire is
   about 31 ns on the long route), transfers to 80 GHz, time step T/128.
7. **Timing** (as gapcap/lane.py): bit k launched at kT, its plates cross at `kT + t_tx_data`;
   aggressor bit k (PRBS9, seed 0x1AB) changes at `kT + 100 ps`, its plates at `+ t_tx_clk` (its
   own predriver and driver, as the clock's). The forwarded clock's plates rise at
   `250 ps + t_tx_clk + m x 1 ns` and fall 500 ps later; its far-end differential waveform is the
   periodic steady state (63 harmonics of 1 GHz through the clock route, at the clock lane's own codes, the route's preset, as spice/lane.spice runs it);
   its 0-V crossings t_cr (rising) and t_cf (falling). The sampling instants at clkbuf's delay
   code k (0..15) are
   `even: t_cr + t_rxclk_rise + t_dly_e[k] + t_sample_offset`, `odd: t_cf + t_rxclk_fall + t_dly_o[k] + t_sample_offset`
   (t_rxclk_* are the path at code 0, t_dly_*[0] = 0),
   taken after the launch of the bit they decide and reduced by whole UIs to within half a UI of
   the data pulse's centre t_mid (the midpoint of its main lobe's 50 % points): tau_e, tau_o.
   (with clkdly's shared code c, t_cdly_e[c] / t_cdly_o[c] add to these: the shared code moves
   both slicers' clocks ahead of clkbuf, gapcap.model's dly_delays_s)
   LinkModel numbers the bits at code 0 and adds t_dly_e[k] / t_dly_o[k] to each slicer's code-0
   instant (past half a UI a slicer then decides the next bit); `LinkModel.set_clock_delay(t)`
   adds t to both on top of the code's delay. The odd slicer is numbered against the even one
   (`odd_numbering_shift`): its instant after its own bit is tau_e + s, s the small skew of ck_b
   rising against ck rising (`s = ((tau_o_abs - tau_e_abs) mod 2T) - T`); where tau_e + s passes
   the half-UI end and tau_o wrapped, the odd slicer decides its nominal bit + m,
   `m = round((tau_e + s - tau_o) / T)`, so the two slicers always decide adjacent bits (the fast
   corner's short route at code 0 sat on that wrap: the failure note "Link model: the two slicers
   numbered a bit apart when the code-0 instant sits on a crossing").
8. **Decision** of stream bit n by slicer s:
   `q = 1 if v(nT + tau_s) + noise > th_s`, `th_s = trim[code_s] + offset_s + hyst/2 (after a 0) or
   - hyst/2 (after a 1)`, trim = `trim_data_mv` while data run, `trim_idle_mv` when idle or dead;
   `noise ~ N(0, sigma^2)`, `sigma^2 = v_noise_rms^2 + v_noise_slicer_rms^2`, from a seeded numpy
   Generator. The trim register is sign-magnitude: bit 5 = 0 moves the threshold up, bits 4..0 the
   magnitude, 000000 and 100000 both mid; the tables are indexed by the register's value.
   Idle or dead: v = 0 (the line rests at its DC level) and the bits sent meanwhile count as d = 0.

### LinkModel (the training bench's interface)

    m = LinkModel(params, route, seed=1, offset_mv=(0.0, 0.0), dead=False, latency_bits=21)
    m.set_tx_codes(cs, gm, idle); m.set_rx_codes(rl, trim_e, trim_o, dly=codes.DLY_RESET)
    even, odd = m.run(tx_bits)      # 8 serial bits in (d0 first); 4 + 4 decisions of one 4-ns word

`even[i]` decides stream bit `8w + 2i - latency_bits` of word w, `odd[i]` bit `8w + 2i + 1 -
latency_bits` (an odd latency swaps which slicer sees stream bit 0; before the stream, zeros on a
line at rest), at delay code 0. The delay code `dly` (0..15, default the register's reset value
`codes.DLY_RESET` = 8, also a new LinkModel's) moves the even slicer's instant by `t_dly_e_s[dly]`
and the odd one's by `t_dly_o_s[dly]` from the next call on, like the other codes; past half a UI a
slicer decides the next bit (a table entry of one UI shifts that slicer's decisions by one bit). A
code outside 0..15, or a table entry that puts an instant beyond +-8 UI (the model's room in its
bit history), is a ValueError and leaves the codes as they were. The pulses of a code set (cs, gm, rl) are computed once (about 0.3 s) and kept in
the object with the two slicers' cursors (cut where the rest of the tail sums below 1e-4 of the
main cursor, 418 cursors on the long presets) and the aggressor's part for each stream index mod
511. A call costs about 0.1 ms (measured: `python -m gapcap.model --params
tests/cases/model_params_example.json --route long --runtime 5000`, 129 us a call on this machine
beside other runs), so 60,000 calls take about 8 s. Code changes act at the next call, on the
whole bit history. A code set that passes no pulse or no clean clock (cs = gm = 0: `NoSignal`)
gives decisions on noise alone, as a dead link. `m.set_clock_delay(t_s)` (optional, default 0)
delays both slicers' clock by t_s on top of the delay code's, for a phase scan.

### model_eye

`model_eye(params, route, (cs, gm, rl), n_words=36, skip_words=3, dly=8)` returns the eye height (mV) and
width (UI) (a named pair: `.height_mv`, `.width_ui`) of the noise-free slicer-input waveform for the lane bench's own PRBS7 words
(`prbs7(8 x 36, seed 0x7F)`, 8 bits a word, d0 first) and PRBS9 aggressor, through gapcap.eye's
`find_t0` (t0 from 0 to 12 ns in 5 ps steps) and `eye` (skipping the first 24 bits), as the lane
bench calls them. Before bit 0 the line carries zeros. The aggressor's alignment to the data is
the model's (bit k at kT + 100 ps), not the lane's, which also holds its serialiser's latency.
The height and width are the eye's own (its best phase, as the lane bench measures them) and do
not depend on the delay code; `model_eye_full(..., dly=k)` adds each slicer's instant at code k
(`instant_e_ui`, `instant_o_ui`, after t_mid, as in the margin) and the vertical opening there
(`height_e_mv`, `height_o_mv`: the lowest 1 minus the highest 0 of v(nT + tau) over the counted
bits, every bit at each slicer's instant). `pulse_set(..., dly=k)` gives tau_e, tau_o at code k.

## Parameters

Every field of `ModelParams` (gapcap/params.py), where the model uses it, and the bench that
measures it. The 'bench' column names the block benches' decks (benches/model_*.sp, run by
gapcap.blocks at the corner of every `model` and `lane` bench run, through signoff's header and
netlist).

| field | meaning | used in | bench |
|---|---|---|---|
| vdd_v | supply | 6 (plate swing) | corner |
| temp_c | temperature | (not used) | corner |
| cs_on_f[16] | series Cs switched by the data, per cs code, per side | 1 || model_tx: pins held at the line's level, each pin's charge over the highest enabled plate's move |
| g_s[8] | Gm conductance per gm code, per side | 1 || model_gm: DC sweeps, current difference data high / low over vdd |
| c_tx_f | tx pin capacitance to AC ground (all Cs units, wire, junctions) | 1 || model_gm: AC at 1 GHz |
| t_bot_rise_s, t_bot_fall_s | bottom-plate 10-90 % edges (mean used) | 1, 6, 7 || model_txmux: mux4to1 -> predrv -> capdrv -> pads -> channel -> rxterm |
| t_tx_data_s | ck1g crossing to the plates' 50 % crossing (mux4to1, predrv, capdrv) | 7 || model_txmux |
| t_tx_clk_s | ck_q crossing to the plates' 50 % crossing (predrv, capdrv); also the aggressor's | 7 || model_clk: ck_q behind 50 ohm -> predrv -> capdrv (line-loaded) |
| e_tx_transition_j[16] | tx energy per transition | (not used: energy is the lane's figure) || model_tx (line-loaded copy, dynamic) + model_txmux (the 4:1 stage at density 0.5) |
| c_pad_f, r_pad_ohm | pad and ESD capacitance, series R | 2 || model_rx: AC at the line's DC level |
| rl_ohm[8] | RL per rl code (code 0: no DC path) | 4 || model_rx: DC, per code; code 0 reads the off switches' leak, which must be at least 50 x the largest RL in use (the presets' smallest rl code): at most 2 % of any load a route runs |
| v_line_idle_v, v_line_data_v | the line's DC level idle / with data | (not used: the thresholds are given per common mode) || model_tx (driver idle, whole line) / model_clk (clock running through the same driver, pads, route, rxterm) |
| c_rx_f | rx node capacitance without the slicers | 4 || model_rx |
| c_in_slicer_f | one slicer's input capacitance (mean of precharge and decided) | 4 || model_slicer_timing (gapcap.blocks.slicer): AC at 100 MHz, precharged and decided |
| c_clkrx_in_f | clkrx's input capacitance | 4 || model_rx |
| trim_data_mv[64], trim_idle_mv[64] | threshold per trim register value, data / idle common mode | 8 || model_slicer_trim: per code, mean of the thresholds after a 1 and after a 0 (o_p - o_n zero while regenerating, q as a check), inputs 50 ohm + 1 pF, q into deser1to4's input inverter; at the data's common mode every code; at the idle line's the codes 0, 31, 63, 32, 16, 48 (the deck's list mode) and the line `a + b trim_data` through them fills the table (below), or the whole table where the line misses a code by more than 0.1 mV |
| t_sample_offset_s | effective sampling instant after the slicer's clk crossing | 7 || model_slicer_timing: a -100 to +100 mV step moved across the clock edge by bisection |
| t_clk_q_s, clk_q_overdrive_mv | clk -> q at an overdrive | (not used: the decision is taken as made in time) || model_slicer_timing: +-10 mV alternating, the slower q edge |
| hysteresis_mv | threshold after a 0 minus after a 1 (code 000000) | 8 || model_slicer_trim |
| t_rxclk_rise_s, t_rxclk_fall_s | the clock line's mean crossing to ck rising / ck_b rising at the slicers' pins, at clkbuf's delay code 0 (their difference: the pins' skew, ck_b against ck less half a period) | 7 || model_clk: the line's two 0-V crossings at the rx pads give its mean crossing (the 50 % square wave that fits both; the model's linear line crosses there), then ck / ck_b rising at the slicers (real slicers and div4), started at the running state's mean (the line at its common mode, the enabled plates at vdd/2) and read in windows of 6 cycles until two agree within 0.5 ps, delay code 0, largest step 20 ps |
| t_dly_e_s[16], t_dly_o_s[16] | clkbuf's extra delay of ck rising / ck_b rising at delay code k against code 0 (entry 0 = 0) | 7 || model_clk, in the same transient once the path has settled: the code stepped on the running line, one code a window of whole periods (below) |
| t_cdly_e_s[32], t_cdly_o_s[32] | clkdly's extra delay of the spine's out rising / out_b rising at shared code c against code 0 (entry 0 = 0); the slicers' clock delay at codes (c, k) is t_cdly[c] + t_dly[k] | 7 || model_clkdly: a bench source of 250 mV per side into clkrx and clkdly alone (the spine's load inside clkdly), the shared code stepped 0..31 and back on the running clock, each window searched from the one before's delay (the failure note "model_clk: stepping the shared code in the whole path's deck took 316 s of analysis") |
| v_noise_rms_v, noise_band_hz | differential noise at the slicer input from .noise, its band | 8, bathtub || model_tx: .noise of rx_p - rx_n, driver idle, 10 kHz to 10 GHz |
| v_noise_slicer_rms_v | the slicer's own input-referred noise | 8, bathtub || model_slicer_noise: .noise of the front end at the start of evaluation, sinc^2 window of the integration time |
| t_rj_rms_s | random jitter of the sampling clock | bathtub || model_clk: .noise of clkrx's first stage over its slew at the crossings |
| source | field -> where the number came from | (printed by the benches) || every bench |

### The idle common mode's trim table (benches/model_slicer_trim.sp, list mode)

The trim moves the slicer's threshold by charge on the StrongARM's integrating nodes against what
the input pair integrates; the input common mode sets the pair's current, so between the data's
common mode and the idle line's the whole table scales and shifts: `trim_idle[k] = a + b
trim_data[k]`. With both tables measured whole (typical, extracted slicer, `python -m
gapcap.blocks --corner typical` at commit fc19ff7) a line through six codes held every one of the
64 idle codes within 0.045 mV (b = 1.036, a = 0.013 mV). So the idle deck measures the codes 0,
31, 63, 32, 16 and 48 alone (the deck's list mode: each code predicted from the data table, its
shift and gain taken from the first two codes measured) and the line fills the table
(`gapcap.blocks.slicer.fit_idle_mv`); where the line misses a measured code by more than 0.1 mV
(twice the largest miss over the whole table at typical) the whole idle table is measured instead
and the field's source says so. At typical the six codes cost 5.6 CPU s against about 38 for the
whole table (design-time, the deck run alone beside other runs), and the filled table is within
0.047 mV and 0.7 % of the whole one at every code. At slow, fast and slow_cold the line missed
(0.35, 0.24 and 0.57 mV; the lane bench under signoff at slow and at fast, the model bench at
slow_cold, at commits 5f0cf1c, 71e5800 and eb3904f; at the design-time point fast_hot it held) and
the whole table was measured: there the drawn slicer's thresholds are not repeatable to that level. At slow the six codes read 0.41 to 0.79 mV
away from the same codes in the whole table of the same run (its deck visits the codes in order,
the list mode jumps between them: the latch's memory of the decisions before differs), and no line
through all 64 codes comes nearer than 0.5 mV rms (1.4 mV at code 40). So the six codes save about
30 CPU s a run where the slicer repeats (typical) and cost 29 to 39 decisions more where it does
not.

### The delay code (benches/model_clk.sp, once the path has settled)

In the same transient as the path at code 0, on the running line (the driver, the route, the
pads, rxterm, clkrx, clkbuf, the two real slicers, div4 and the deserialisers' clock pins as in the
rest of the deck): once two windows of 6 cycles agree, clkbuf's code steps 0, 1, .., 15 and back to
0, one code a window. A window's code is set by `alter` of the four bit sources at a stop and the
run resumed, each bit behind 1 kOhm into 10 fF; the switch comes 400 ps before a rising 0-V
crossing of the line at the rx pads' core side (the crossings' phase from the last settled cycle),
and that crossing and the falling one after it are read: ck rising after the rising crossing, ck_b
rising after the falling one, `t_ck_ps_K` and `t_ckb_ps_K`. Code 0's edges are searched from 150 ps
after their crossing (no path is that fast), every other code's from code 0's delay less 100 ps, so
a table reads from 100 ps below code 0 to 900 ps above it (past a period a delay is a phase already
reached). A window lasts whole periods: the fewest that put the next switch 50 ps after the later
edge, sized for the longest delay read so far and 100 ps more (`gapcap.blocks.clock.T_AHEAD_PS`,
four of the largest steps measured; a code that steps further fails the hold check or leaves its
edge outside the run, a failed run, never a reading). That is 2 ns at typical and fast, at slow
2 ns up to code 12 and 3 ns above, at slow_cold 2 ns up to code 3 and 3 ns above. Every window prints how long before the
next change its edges were out (`t_hold_ps_K`), how long after its own change its crossing came
(`t_settle_ps_K`) and its length (`t_win_ns_K`); less than 50 ps or 300 ps is a BenchError, as is a
reading outside its search window or a missing code. gapcap.blocks.clock takes `t_dly_e_s[K] =
t_ck_ps_K - t_ck_ps_0`, `t_dly_o_s[K] = t_ckb_ps_K - t_ckb_ps_0`. A table that falls between two
codes is a measured fact and is kept, and the codes where it falls are recorded in the fields'
`source` and in blocks_figures.json (`dly_table_notes`), with code 0 read again at the end (its
drift). A `tran` run again after an `alter` crashed ngspice 45 on the test stand-ins' ideal lines
(the failure note "model_clkdly bench: ngspice 45 crashed on a transient run again after an
alter"); a stopped transient resumed after an `alter` is the same run and has run cleanly on the
kit's cells at the four corners and on the stand-ins. The transient's largest step is 20 ps, as the lane's (with the source
copy of the line, 10 ps read every delay 2.2 to 4.9 ps earlier and the tables up to 2.7 ps larger,
and 50 ps moved the delays by 10 to 33 ps: design-time runs of benches/model_clkdly.sp at typical).

Before, benches/model_clkdly.sp ran the code in a deck of its own: a differential source at the rx
bumps behind 50 ohm a side copied model_clk's line (its common mode, a quarter of its differential
peak-to-peak a side, and as the ramp's edge the swing over its crossing slope), 13 ns at code 0
came before the first window (the failure note "model_clkdly bench: clkrx's start-up read as a
delay-code table"), and the windows were 3 ns. The real line is the better model of the lane: the
lane's clkrx sees the line itself, and the source did not reproduce it. The source-driven path at
code 0 read 490.5 ps at typical, 652.6 ps at slow and 873.2 ps at slow_cold where the line gives
491.1, 673.3 and 888.2 ps (ck rising; design-time runs, extracted slicer, the run table below): up
to 21 ps faster, so the code steps acted on a path other than the one model_clk measures. The
tables themselves moved by less than that (below).

With clkbuf's delay trim (spice/clkbuf.spice as of this writing), before the delay code moved into
model_clk (the figures of this table come from the two decks as they were then), design-time runs of the model
bench (`python -m gapcap.bench model --corner C`, the locked corners' headers; fast_hot, the
design-time point ff, 1.89 V, 105 C, by `python -m gapcap.blocks --corner fast_hot`; extracted
slicer): the path from the line at the rx pads to the slicers' pins at delay code 0 (model_clk,
read once settled, at commit 71e5800's benches: typical and slow from the deck run alone), and the
code's tables (model_clkdly; typical and slow at commit eb3904f's benches, whose model_clk read
the path over 9 to 15 ns):

| figure | typical | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ck after the line's rising crossing / ck_b after its falling one | 490.2 / 493.3 ps | 671.5 / 675.8 ps | 367.3 / 368.9 ps | 886.5 / 892.0 ps | 389.8 / 391.6 ps |
| the line's duty error | -1.3 ps | -2.3 ps | -0.9 ps | -0.9 ps | -1.1 ps |
| t_rxclk_rise / t_rxclk_fall (from the line's mean crossing) | 490.9 / 492.7 ps | 672.6 / 674.7 ps | 367.7 / 368.4 ps | 886.9 / 891.6 ps | 390.4 / 391.1 ps |
| the pins' skew, t_rxclk_fall - t_rxclk_rise | +1.8 ps | +2.1 ps | +0.7 ps | +4.7 ps | +0.8 ps |
| settled: the last window's start | 27 ns | 39 ns | 15 ns | 45 ns | 21 ns |
| t_dly_e[1] / [8] / [15] (ck rising) | 17.9 / 162.4 / 323.6 ps | 17.3 / 176.0 / 351.1 ps | 16.5 / 145.7 / 288.8 ps | 21.9 / 195.4 / 378.1 ps | 15.6 / 147.0 / 300.4 ps |
| t_dly_o[1] / [8] / [15] (ck_b rising) | 17.8 / 162.9 / 323.9 ps | 17.4 / 176.4 / 351.7 ps | 16.4 / 146.0 / 288.8 ps | 21.9 / 195.2 / 377.8 ps | 15.4 / 147.4 / 300.4 ps |
| monotonic; code 0 again at the end (e / o) | yes; -0.17 / +0.13 ps | yes; -0.35 / +0.32 ps | yes; -0.08 / +0.05 ps | yes; -0.01 / +0.01 ps | yes; -0.07 / +0.09 ps |
| model_clkdly's window | 3 ns | 3 ns | 3 ns | 3 ns | 3 ns |

Read over 9 to 15 ns only, as before, the pins' skew came out +2.4 ps at typical, +9.4 ps at
slow and +8.4 ps at slow_cold: the path had not settled there (clkrx's self-bias is slowest at
slow_cold), and the model put the odd slicer that much late.

### The block benches' cost, and what the changes to them moved

The block-bench set runs inside every lane, model and pad bench run. Its CPU at typical,
design-time runs on this machine beside other runs (ngspice's user and system time; each of
this package's decks from `blocks_figures.json`, the slicer's decks as the whole run's less
those), before (commit fc19ff7, `python -m gapcap.blocks --corner typical`, load 9 to 12 on 8
cores) and after (commit 71e5800, the same command with the slicer's decks one at a time, load
about 5). The two loads inflate the seconds differently (model_clkdly's unchanged work read 106
and 65 s), so ngspice's counts are the figures to compare:

| deck | before | after | what changed, and its counts |
|---|---|---|---|
| model_tx | 32.7 s | 30.2 s | nothing (at its 100-ps step every figure is within 0.9 % of a 20-ps run's) |
| model_gm, model_rx | 1.8, 2.0 s | 1.8, 2.1 s | nothing |
| model_txmux | 6.0 s | 8.7 s | largest step 50 -> 20 ps: 1393 -> 1905 iterations, 355 -> 526 time points |
| model_clk | 44.6 s | 82.1 s | largest step 50 -> 20 ps, and the path read once settled (windows of 6 cycles until two agree: 4 windows at typical, 7 at slow_cold): 3623 -> 9795 iterations, 777 -> 2296 time points; 21.3 s of it is setting the netlist up (the deck with `op` alone; 10.0 s with its two extracted slicers taken out) |
| model_clkdly | 106.5 s | 64.9 s | windows from the path, lead-in 12 -> 13 ns: about the same work (16703 iterations and 4016 time points with the 12-ns lead-in); 13.2 s of set-up (`op` alone) |
| slicer decks (timing, noise, trim at two common modes) | 86 s | 39 s | the idle common mode's trim deck 262 -> 29 decisions (six codes, the line through them; at slow, fast and slow_cold it missed and the whole table followed, below) |
| the set | 279.5 s (4.7 min) | 228.7 s (3.8 min) | |

The set did not come down to a third. The idle table's six codes save about 233 of 524 slicer
decisions at typical (none elsewhere: there they add 29 to 39); the launch and clock decks'
corrections cost more than that: the 20-ps step (50 ps misread them, the decks' headers have the
figures) and reading the clock path once settled (read at 9 to 15 ns it was 7 ps off the settled
skew at slow and 4 ps at slow_cold). Where the rest goes: model_clkdly's 17 windows of 3 ns at the
20-ps step (50 ps moves its delays by 10 to 33 ps, so the step stays), model_clk's settling, and
the two extracted slicers that load clkbuf in both clock decks (the heaviest part of both netlists'
set-up and of their device evaluation). Not done, with what each would save (estimates from the
counts above): model_clk and model_clkdly as one transient, the code steps run on the real line
once model_clk's windows have settled (one set-up and one lead-in fewer, about 30 s); a start
nearer the running state for clkrx's coupling capacitors in model_clk (its settling, about 30 s at
typical and more at slow_cold); the slicers' clock pins in the two clock decks as their measured
charge (about 70 s, but clkbuf would then no longer be loaded by its next stage, as the
specification asks of a bench); windows of 2.5 ns where the path allows it (about 10 s).

Every parameter at typical against commit fc19ff7's (the two runs of the table above) is within
0.6 % except

| field | change | why |
|---|---|---|
| t_bot_rise_s, t_bot_fall_s | -4.1 %, -2.6 % (140.5 -> 134.7, 138.7 -> 135.1 ps) | model_txmux's step, 50 -> 20 ps |
| t_tx_data_s | -1.8 % (393.3 -> 386.0 ps) | the same |
| t_rxclk_rise_s, t_rxclk_fall_s | -0.6 %, -3.0 % (493.8 -> 490.9, 507.7 -> 492.7 ps) | read from the line's mean crossing (the line's duty error -1.3 ps), model_clk's step 50 -> 20 ps (at 10 ps, over 9 to 15 ns: 490.6 / 493.1 ps), and the path read once settled (27 ns) |
| t_rj_rms_s | -20.7 % (0.209 -> 0.165 ps) | the first stage's slew at the crossing, 15.7 -> 20.1 V/ns with the 20-ps step (19.8 at 10 ps) |
| t_dly_e_s, t_dly_o_s | up to +2.7 ps (codes 5 and 6; code 1 +1.5 ps, 9 %; code 15 +1.0 / +0.8 ps) | the source copies model_clk's line at the 20-ps step (105 mV a side and an 84-ps edge, against 127 mV and 168 ps), the crossing read a cycle after the change earlier; the deck's own step moves the same codes by as much (10 vs 20 ps: 2.7 ps at code 6) |
| trim_idle_mv | within 0.010 mV, 0.75 % (code 33) | six codes and the line against the data table |

The parameter file's format is unchanged (the same fields); t_rxclk_rise_s and t_rxclk_fall_s
now hold the pins' edges after the line's mean crossing.

#### The transmit decks since: model_tx on one sweep, its charges integrated by the transient

model_tx (25-35 CPU s a run so far) and model_txmux (4-7) run in every block-bench set. model_tx now runs its
three instances on one code sweep and one data pair (code k at 2k + 4.3 ns for all three, the
data high from 2k + 5.0 to 5.8 ns: three events a slot, not five; the line instance's pulse was
one UI wide, the energy window moved from 2k + 4.4 .. 6.4 to 2k + 4.25 .. 6.25 ns), takes each
charge from a copy of its current integrated on 1 pF by the transient itself in place of `meas
integ` (docs/failures/model-tx-meas-integ-charge.md), and runs at trtol 14. The op, the noise
analysis and model_txmux are unchanged. Design-time runs at typical (the design-time header,
each deck alone through gapcap.blocks.deck.run_bench with a copy of the deck that prints `rusage
all`; 100-ps largest step unless said), ngspice's counts, and the largest distance of the fields
the driver hands the model (e_tx_transition = e_tr + model_txmux's e_mux of 132.2 fJ; Cs_on over
codes 1..15) from the deck before and from that deck's 20-ps run (its energy window at 2k + 4.2 ..
6.2 ns, which moved no e_tr by more than 0.04 % at 100 ps):

| model_tx run | iterations | time points | e_tx (e_tr) from the deck before | from its 20-ps run | Cs_on from the deck before / its 20-ps run |
|---|---|---|---|---|---|
| the deck before | 5740 | 1473 | | 0.71 % (0.89 %) | - / 0.89 % |
| the deck before at 20 ps | 7985 | 2299 | 0.71 % (0.88 %) | | 0.88 % / - |
| the deck before at 200 ps | 5710 | 1453 | 1.02 % (1.37 %) | 0.95 % (1.36 %) | 0.33 / 0.82 % |
| one sweep, `meas integ` | 5039 | 1401 | 1.36 % (1.94 %) | 1.54 % (2.21 %) | 0.47 / 0.93 % |
| one sweep, data one UI wide, `meas integ` | 5063 | 1404 | 3.16 % (3.66 %) | 3.19 % (3.81 %) | 1.31 / 0.74 % |
| one sweep, integrators | 5115 | 1430 | 0.81 % (1.09 %) | 0.64 % (0.77 %) | 0.49 / 0.54 % |
| **the same at trtol 14 (the deck now)** | **3995** | **1050** | **0.58 % (0.83 %)** | **0.77 % (1.10 %)** | **0.43 / 0.54 %** |
| the same at trtol 20 | 3587 | 915 | 1.46 % (1.88 %) | 1.09 % (1.20 %) | 0.44 / 0.54 % |
| the same at trtol 30 | 3326 | 816 | 1.40 % (1.80 %) | 0.72 % (0.92 %) | 0.50 / 0.54 % |
| trtol 30, the sweep 4 ns earlier, 200 ps | 3080 | 714 | 1.76 % (2.04 %) | 1.18 % (1.37 %) | 0.42 / 0.56 % |

v_idle_mv (1119.05) and vn_rms_uv (104.626) are the same to the printed digit in every run, and
bot_swing_min_v is within 0.12 % except in the last row (1.6 %). The step is not what sets
model_tx's points: 200 ps gave 20 fewer of 1473, so they are the events' (about 12 to 20 at each
code change and data edge); the shared sweep took out two of five events a slot but only 5 % of the
points, and the tolerance the rest. With `meas integ`'s trapezoid of the saved currents the
energies moved by 1.4 % with the largest step alone and by 3.7 % with the shared sweep, where the
steps fell rather than what the circuit did; with the integrators they hold within the figures
above, and trtol 14 is the loosest setting tried that keeps every field within 1 % of the deck
before (trtol 20 and 30 did not, at 1.1 % and 0.7 % from the 20-ps run: the spread between
settings is of the order of the deck before's own 0.7-0.9 % from that run).

Cost: model_tx's transient takes 3995 Newton iterations against 5740 (-30 %) and 1050 time points
against 1473 (-29 %); its netlist set-up (4.6 s of the deck before's 29.7 CPU s) and the op and
noise analysis (1.0 s) are as before. Side by side, the two decks started at once (load about
11 on 8 cores): 17.7 against 25.7 CPU s (-31 %), their transients 13.3 against 21.1 s. In the
block-bench set (`python -m gapcap.blocks --corner typical`, extracted slicer, beside other runs)
model_tx took 23.9 s, model_txmux 9.1 s, model_clk 95.5 s and model_clkdly 97.7 s (82.1 and
64.9 s in the table above: a heavier load), and the set's parameters passed their check, the
fields from these decks as in the table. model_txmux is unchanged: its points are its 20-ps
step's (430 of 526; 50 ps moved its delays by 2 to 4 %, above) and 2.6 s of its 6.4 s is
set-up. So the two decks cost about 75-80 % of what they did, not the 60 % aimed at. What would
take more: model_txmux's 4.5-ns lead-in before the first launched nibble (its clocks and
dynamic latches started nearer their running state; about 40 % of its points), and model_tx's
instance c (a quarter of its devices; its subtraction of the code change and the Gm's static
current would need another route to the same energy). Neither was tried.

#### The clock decks as one transient

benches/model_clkdly.sp's delay code moved into benches/model_clk.sp's own transient, on the running
line once the path has settled (above, "The delay code"); model_clk's start moved to the running
state's mean (its header's Start; the failure note "model_clk: a settled read that was still
drifting"); and a cycle's falling crossing is now the one after its rising crossing (the failure
note "model_clk: the line's falling crossing read at the edge of its search"). Design-time runs on
this machine beside other runs (load 6 to 16 on 8 cores), extracted slicer, the decks alone through
`gapcap.blocks.clock.measure_clock` with the driver and receiver fields of the CI run of b5fb42a;
before: the two decks at commit b81950b, whose figures equal that CI run's within 0.01 ps at
typical and slow_cold. ngspice's counts (`rusage all`):

| corner | before: model_clk + model_clkdly | after: model_clk | change |
|---|---|---|---|
| typical | 9795 + 16975 = 26770 iterations, 2296 + 4068 = 6364 time points; 34 + 64 ns simulated; two set-ups (expansion 14.2 + 12.4 s) | 18275 iterations, 4353 time points; 63 ns (settled from 21 ns); one set-up (expansion 13 to 19 s over four runs) | -32 % iterations, -32 % time points |
| slow_cold | 13986 + 16627 = 30613, 3365 + 4063 = 7428; 52 + 64 ns; expansion 22.0 + 11.9 s | 23737 iterations, 5690 time points; 88 ns (settled from 33 ns) | -22 % iterations, -23 % time points |
| slow | (the CI run's logs hold no counts: 92.6 + 78.3 CPU-s there) | 15322 iterations, 3806 time points; 61 ns (from 15 ns) | |
| fast | (the CI run's logs hold no counts: 74.3 + 95.5 CPU-s there) | 23113 iterations, 4161 time points; 57 ns (from 15 ns) | |

CPU side by side at typical (the old pair and the new deck started together, one ngspice each,
load about 6): 76.3 + 89.7 = 166.0 s before, 144.3 s after (-13 %); an earlier pair of the same
kind, with the new deck before the falling-crossing fix (19709 iterations, settled from 27 ns),
152.4 and 133.3 s (-12.5 %). The CPU falls less than the counts: the code's windows now carry the
driver, the route and the quiet neighbour (696 kit transistors against model_clkdly's 580), about
7.0 ms of CPU an iteration against model_clkdly's 4.7 ms and the old model_clk's 6.2 ms in the same
run (expansion and the operating point taken out). The CPU of the other runs above is not
comparable from run to run (the same deck took 113 to 144 CPU-s at typical at different loads,
and under signoff's model bench 165 CPU-s at typical and 275 at slow_cold beside other work).
Where the nanoseconds went, per change:

- the start at the running state's mean: the path settles from 15 ns at slow and fast and from 21
  ns at typical (39, 15 and 27 ns before); at slow_cold the windows agree from 21 or 33 ns (45
  before), where each cycle's ck_b read scatters by about +-1 ps (889.0 to 891.8 ps over 9 to 39
  ns), so that two means of 6 cycles meet the rule's 0.5 ps only now and then;
- one transient: model_clkdly's set-up (10 to 13 s of expansion) and its 13-ns lead-in at code 0 are
  gone;
- windows of whole periods sized for the longest delay read so far (2 ns at typical and fast, at
  slow 2 ns up to code 12 and 3 ns above, at slow_cold 2 ns up to code 3 and 3 ns above) in place of
  3 ns for every code: 34 ns of code windows at typical against 51, 47 at slow_cold;
- the falling crossing read after the rising one: the settle windows are read 1.6 ns after their
  end (1.1 ns before), half a nanosecond more a window, and at typical no cycle is read off by 6 to
  9 ps any more (one such cycle had held the rule back to 27 ns).

Not taken: reltol 1e-2 (7 to 8 % fewer iterations and time points a nanosecond, the figures within
0.6 ps and the tables within 1.3 ps at typical and slow_cold, but the test stand-ins' tables then
read 5.7 ps off, outside their known answer), a larger step (the 20 ps was chosen for accuracy, the
deck's header), lighter saving (the deck saves 14 vectors; nothing to gain), the slicers' clock
pins as a measured charge (the extracted slicers stay as the clock's load). The two together did
not come to half: the path must settle (two windows of 6 cycles) and every code needs a window of
at least two periods at the 20-ps step on the whole path, about 57 to 88 ns of the 696-transistor
netlist.

What the change moved (before: the CI run of b5fb42a; after: the runs above; the model's fields
as gapcap.blocks.clock gives them):

| figure | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| t_tx_clk_s (ps) | 222.7 -> 222.7 (+0.0, +0.02 %) | 302.6 -> 302.6 (+0.0, +0.00 %) | 165.7 -> 165.9 (+0.2, +0.14 %) | 292.2 -> 292.3 (+0.0, +0.01 %) |
| t_rxclk_rise_s (ps) | 490.9 -> 491.1 (+0.2, +0.04 %) | 672.6 -> 673.0 (+0.4, +0.07 %) | 366.7 -> 367.4 (+0.7, +0.19 %) | 886.9 -> 887.7 (+0.8, +0.09 %) |
| t_rxclk_fall_s (ps) | 492.7 -> 492.5 (-0.2, -0.04 %) | 674.7 -> 674.2 (-0.5, -0.08 %) | 367.6 -> 368.3 (+0.7, +0.19 %) | 891.6 -> 890.7 (-0.9, -0.10 %) |
| t_rj_rms_s (fs) | 165 -> 165 (-0.3, -0.15 %) | 355 -> 355 (+0.0, +0.01 %) | 100 -> 101 (+0.6, +0.64 %) | 565 -> 565 (+0.1, +0.01 %) |
| v_line_data_v (v_cm_clk) (mV) | 1101.8 -> 1101.0 (-0.8, -0.08 %) | 1047.6 -> 1048.3 (+0.6, +0.06 %) | 1157.8 -> 1156.5 (-1.2, -0.11 %) | 1108.7 -> 1109.2 (+0.5, +0.04 %) |
| vl_pp (docs) (mV) | 418.7 -> 417.9 (-0.8, -0.19 %) | 363.1 -> 362.6 (-0.4, -0.12 %) | 589.7 -> 585.7 (-4.0, -0.68 %) | 360.3 -> 360.1 (-0.3, -0.07 %) |
| sr_l (docs) (V/ns) | 4.99 -> 4.99 (+0.00, +0.09 %) | 3.46 -> 3.46 (-0.01, -0.20 %) | 5.88 -> 5.93 (+0.05, +0.82 %) | 3.40 -> 3.41 (+0.01, +0.17 %) |
| e_cl / e_ck / e_cb (docs) (fJ) | 2385 -> 2381 (-0.2 %) / 676 -> 676 (+0.0 %) / 1154 -> 1151 (-0.3 %) | 2372 -> 2372 (+0.0 %) / 562 -> 562 (-0.0 %) / 1054 -> 1054 (+0.0 %) | 2401 -> 2400 (-0.0 %) / 878 -> 880 (+0.2 %) / 1257 -> 1256 (-0.0 %) | 2276 -> 2276 (-0.0 %) / 380 -> 386 (+1.5 %) / 1034 -> 1033 (-0.0 %) |
| the line's duty error (docs) (ps) | -1.26 -> 0.83 | -2.26 -> 0.71 | -0.89 -> 1.01 | -0.89 -> 0.96 |
| settled: the last window's start (ns) | 27 -> 21 | 39 -> 15 | 15 -> 15 | 45 -> 33 |
| t_dly_e_s (ps) | code 15 323.6 -> 323.9; largest change +1.7 ps (code 3); code 1 17.9 -> 16.5 | code 15 351.1 -> 350.6; largest change +1.2 ps (code 8); code 1 17.3 -> 18.3 | code 15 287.2 -> 290.5; largest change +3.6 ps (code 10); code 1 16.4 -> 15.1 | code 15 378.1 -> 379.2; largest change +2.7 ps (code 8); code 1 21.9 -> 23.9 |
| t_dly_o_s (ps) | code 15 323.8 -> 324.9; largest change +1.2 ps (code 10); code 1 17.8 -> 17.7 | code 15 351.7 -> 351.2; largest change +0.7 ps (code 8); code 1 17.4 -> 18.1 | code 15 287.2 -> 290.2; largest change +3.4 ps (code 10); code 1 16.2 -> 16.2 | code 15 377.8 -> 380.1; largest change +2.2 ps (code 15); code 1 21.9 -> 24.0 |
| the path at code 0 where the code is stepped, ck / ck_b (ps) | 490.5 / 490.4 -> 491.1 / 492.1 | 652.6 / 652.1 -> 673.3 / 673.8 | 368.2 / 368.2 -> 368.0 / 367.8 | 873.2 / 873.3 -> 888.2 / 891.3 |
| code 0 again at the end, e / o (ps) | -0.17 / +0.13 -> +0.35 / -0.54 | -0.34 / +0.33 -> -0.10 / +0.01 | -0.08 / +0.06 -> +0.28 / +0.63 | +0.00 / +0.01 -> -0.77 / -1.80 |

Every model field but the tables is within 1 % and 0.9 ps at the four corners. The line's duty
error changes sign (by 1.9 to 3.0 ps): read at the running state's mean it is +0.7 to +1.0 ps
wherever the path settles, where the start at the low phase still carried the start-up's skew;
t_rxclk_rise and t_rxclk_fall, which take it out (the line's mean crossing), move by 0.2 to 0.9 ps.
e_ck at slow_cold (+1.5 %, not a model field) is read over 33 to 39 ns against 45 to 51 ns before.
The tables move by up to 1.7 ps at typical, 1.2 ps at slow, 3.6 ps at fast and 2.7 ps at slow_cold
(at most 1.3 % of a table's span; at code 1 up to 2.1 ps, slow_cold's): the code now acts on the
path that model_clk measures, fed by the line (the source-driven path at code 0 was 15 to 21 ps
faster at slow and slow_cold), and each code is read on one cycle of the running line, whose
cycles scatter by about +-0.7 ps a read at typical and +-1 ps at slow_cold (ck rising over a
settled window at typical: 490.6 to 492.0 ps; code 0 read again at the end: within 0.54 ps at
typical, 1.80 ps at slow_cold), where the source's did within 0.34 ps. The settle rule and every
read-out check are as before.

The model bench on the new deck (`signoff sim signoff/gapcap.toml model --corner C --samples 0`,
extracted slicer): at typical the deck settled from 21 ns under signoff's header (18153 iterations,
4333 time points) and the model trained in 74.696 us (long) and 79.336 us (short) with a margin of
0.456 UI (the CI run of b5fb42a: 74.696, 79.336 us, 0.454 UI); at slow_cold it settled from 33 ns
(23744, 5690) and trained in 79.336 / 75.096 us with 0.313 UI (there: 79.336 / 75.096 us, 0.306 UI).
The parameter files tests/cases/model_params_typical.json, _slow.json and _fast.json were made
again (`make params-typical`, `params-slow`, `params-fast`, one at a time). Besides the clock's
fields, the slicer's moved with v_line_data_v (-0.84, +0.63 and -1.23 mV at typical, slow and
fast), which the slicer's benches take as the data's common mode: trim_data_mv within 0.11, 0.56
and 0.24 mV, t_sample_offset_s +0.5, 0.0 and +0.7 %, hysteresis_mv -0.4, -0.1 and -0.5 %; at
typical the idle trim deck's line through its six codes still held (worst miss 0.010 mV; an
earlier run of these benches, before the falling-crossing fix, read v_line_data_v 0.2 mV lower and
missed by 0.167 mV, so that deck measured the whole idle table, as its rule says). The logic bench
(`python -m gapcap.logic_bench`) on the new files and on the files before gave the same cases,
codes and training times (0 failures; long 74.696 us, short 79.336 us, reset 70.256 us, the mixed
cases 70.056 and 74.696 us).

#### The slicer's decks cheaper: a carried slope, a narrow first bracket

The slicer's four decks (the data's trim table, the idle line's, timing, noise) run in every
block-bench set. What changed:

- model_slicer_trim, every code at the data's common mode (and the whole idle table where its
  line misses): the third test C (after a 1, above thr1) runs at every 8th code only (and in the
  retries that need it); a code between runs A and B and takes od's slope from the last code
  that ran C. The table holds the mean of the thresholds after a 1 and after a 0, and A and B sit
  on either side of theirs, so a slope error moves the mean only by that error times the
  predictions' mean miss. A code that q did not bracket is taken where q is on od's side at every
  test and both estimates lie within 2 DLT (1.5 mV) of their levels; a retry where only thr0
  missed runs A and B alone on that try's slope. Cost where the predictions hold: 3 decisions a
  code, 4 at the codes with C, against 4 at every code.
- The idle deck's list mode (six codes, the line through them) runs as before: C at every code,
  neither new rule. A first version that took codes by extrapolation within 4 DLT in list mode
  too took fast's code 31 on its first try at 64.948 mV, where the deck before read 64.845 mV
  after a retry, and the filled idle table moved by up to 0.058 mV at codes 24 to 31.
- model_slicer_timing: the sampling-instant bisection first over +-31.25 ps at the sources in 8
  halvings, a bracket on the grid of the +-250 ps search in 11; where the flip lies inside, the
  same last bracket (0.24 ps); where a bracket end never moved, the wide search follows
  (timing_wide = 1). The flips lay at -2.8, +6.2 and +17.7 ps (fast, typical, slow). And 4
  clk->q cycles in place of 8, read in cycles 2 and 3 (every cycle from 1 on had read the same
  clk->q to 0.01 ps in the deck of 8): 20 cycles against 30.
- model_slicer_noise: unchanged (no transient; its cost is the netlist's set-up).

Design-time runs, extracted slicer, the design-time header of each corner, data 1.10 V and idle
1.12 V, every deck through `gapcap.blocks.slicer.measure_slicer` with `rusage all` added at the
end of each deck and one deck at a time (`--jobs 1`), beside other work on this machine; "before"
is the deck before with its new switches set to the old behaviour (CPER 1, XOK 0, BRT 0; the
timing deck of the commit before), which reproduced the command's own run of the deck before to
the last digit at typical and at slow (every table entry and field). Newton iterations of each deck's
transient (time points in brackets):

| deck | typical before | typical now | fast before | fast now | slow before | slow now |
|---|---|---|---|---|---|---|
| trim, data (decisions) | 62 285 [17 746] (262) | 49 313 [13 994] (206), -20.8 % | 64 488 [17 746] (262) | 51 097 [13 994] (206), -20.8 % | 105 561 [30 409] (451) | 102 982 [29 538] (438), -2.4 % |
| trim, idle list (decisions) | 7 760 (33) | 7 761 (33) | 8 152 (33) | 8 149 (33) | 11 943 (51) | 11 696 (50) |
| trim, idle whole (decisions) | - | - | - | - | 115 324 [33 223] (493) | 83 120 [23 843] (353), -27.9 % |
| timing, narrow bracket (cycles) | 6 997 [2 025] (30) | 5 691 [1 638] (24), -18.7 % | 7 304 [2 025] (30) | 5 899 [1 638] (24), -19.2 % | 6 983 [2 025] (30) | 5 668 [1 638] (24), -18.8 % |
| timing, and 4 clk->q cycles (cycles) | | 4 751 [1 370] (20), -32.1 % | | 4 912 [1 370] (20), -32.7 % | | 4 731 [1 370] (20), -32.3 % |
| the four decks | 77 042 | 61 825, -19.8 % | 79 944 | 64 158, -19.7 % | 239 811 | 202 529, -15.5 % |
| CPU of the command (user + sys of its ngspice runs; the timing deck of 24 cycles) | 51.2 s | 32.1 s | 46.8 s | 33.0 s | 148.4 s | 119.5 s |

(The CPU of separate runs beside other work compares only roughly; the iterations are the
figures. The timing deck of 20 cycles ran alone through `run_timing` at each corner, with
`rusage all`: its fields within 0.001 ps and 0.001 fF of the 24-cycle deck's, and the noise deck's input, the x
precharge level, within 0.5 uV.) Side by side at typical, the decks before and the decks now
(20-cycle timing deck) started at once, each run one deck at a time (load about 5 to 6 on 8
cores): 50.5 against 38.8 CPU s (-23 %); ngspice's analysis time of the data's trim deck 32.5
against 23.1 s, of the timing deck 3.3 against 2.1 s, the idle deck and the noise deck the same
work (the rest of each run is the decks' set-up). Every field against the deck before, the same runs: trim_data_mv within 0.0092 mV at
typical and 0.0121 mV at fast (code 4 in both), trim_idle_mv within 0.0081 and 0.0129 mV (code
4); t_sample_offset_s, t_clk_q_s, c_in_slicer_f, hysteresis_mv and v_noise_slicer_rms_v the same
to every printed digit (47.044 ps, 266.07 ps, 7.277 fF, 0.7383 mV, 0.5261 mV at typical). At slow (the idle line's fit missed
by 0.83 and 0.90 mV in the two runs, so both measured the idle table whole) the timing deck's
fields are the same to every digit, and the tables moved by up to 1.29 mV (data, code 55; rms
0.69 mV) and 1.25 mV (idle, code 63; rms 0.59 mV), at 45 and 42 codes by more than 0.05 mV:
there the drawn slicer's thresholds follow the decisions before them by about that much (its
threshold after a 0 lies -0.52 to +2.46 mV from the one after a 1 over the data table before,
above 1 mV at 29 codes, near 0 at most others; idle code 33's after a 0 read +0.42 mV before,
by q's walk after q gave 0 at -0.33 mV where od's zero said -1.08 mV, and -1.07 mV now, where
q agreed with od at its first test), as the idle line's six codes, read 0.41 to 0.79 mV away
from the same codes of the whole table, showed above ("The idle common mode's trim table"). Any
change to the order of decisions moves the slow tables by that much (a first version, every
retry with C and extrapolations within 4 DLT, moved them by up to 1.27 mV). Both slow tables
are monotonic; codes 0 and 32 read the same in both (their tests follow the same decisions).

The logic's calibration on the model: `python -m gapcap.training` (Verilator) on
tests/cases/model_params_typical.json with its slicer fields replaced by each typical run's
(before, now): the same trim codes and training times in all three cases run, long route with
no offset (33 / 33, 74.7 us), long route with offsets of +7.3 / -4.1 mV (37 / 1, 74.7 us) and
short route, seed 2, -12.6 / +19.4 mV (5 / 42, 79.3 us). At slow, the same on
tests/cases/model_params_slow.json with each slow run's slicer fields: the long route with no offset (33 / 33, 77.0 us) and with +7.3 / -4.1 mV (37 / 1)
the same; the short route with -12.6 / +19.4 mV ended at 7 / 44 before and 6 / 44 now (77.2 us
both), where the slow idle table moved: codes 6 and 7 read 12.07 and 12.68 mV before, 10.93 and
12.70 mV now, against the 12.6 mV the even slicer's offset needs. At fast it was
not run.

The model-row fault (tests/faults/trimdac_sign_select_on_trim5.patch: a trim that does not move
the threshold) on the decks now: applied to a copy of the project (the patch, its build line,
`make extract`), `signoff sim signoff/gapcap.toml model --corner typical --samples 0` measured
the data table flat (0.60 to 0.75 mV over the 64 codes, 206 decisions, 55 codes on a carried
slope) and the idle table whole and flat (0.65 to 0.80 mV; the list mode refused, its first two
predictions 0.15 mV apart), and training_long and training_short missed (800 us, the cycle
limit: both routes ended in IDLE_CAL, "offset beyond trim range").

What was tried and not kept, and what was not tried:

- A code that q did not bracket taken with thr0's estimate within 4 DLT (3 mV) of B's level
  (thr1's within 2 DLT): the stand-in comparator's thr0 read 0.023 and 0.032 mV off (its known
  answer holds every threshold to 0.02 mV; docs/failures/slicer-trim-deck-wide-extrapolation.md).
  At slow that rule took 313 decisions for the data table against 438 with 2 DLT.
- Predicting the threshold after a 0 as the prediction after a 1 plus the code before's
  hysteresis: at slow 476 decisions against 438 (the slow slicer's hysteresis jumps from code to
  code, above).
- BRT 0 (every retry with C): at slow 586 decisions for the data table against 438.
- CPER 32 (C at codes 0 and 32 alone): 199 decisions for the data table at typical and at fast,
  49 358 and 47 607 iterations against 49 313 and 51 097 with CPER 8, the tables within 0.0135
  and 0.0133 mV of the decks before's (against 0.0092 and 0.0129): no gain at typical, so CPER
  stays 8.
- Fewer codes, the rest filled from a measured model of the binary-weighted DAC (threshold =
  a0 + A x / (1 + b x) + c x^2 with x the bits' weights, 8 parameters a half): fitted to all 32
  codes of each half of both tables in tests/cases/model_params_{typical,slow,fast}.json (the
  logic bench's parameter files), the largest miss is 0.011-0.026 mV at typical, 0.044-0.077 mV
  at fast and 0.65-0.85 mV at slow. A fill through a dozen codes a half would miss more, and at
  fast and slow the whole table would follow the listed codes (more than today's cost there), so
  it was not built; at typical it would take the data deck from 206 to about 90 decisions (an
  estimate: about 22 codes at 4 decisions).
- Larger steps in the reset phase: ngspice 45 cannot change a running transient's largest step,
  and slicer_mm's cheaper decisions (a clock without breakpoints, a 25-ps step) moved its figures
  (docs/slicer.md). The trim deck already saves q, o_p and o_n alone.

So the slicer's decks cost about 80 % of their Newton iterations at typical and fast and 84 % at
slow, not the half aimed at: a decision costs about 238 iterations whatever its kind, and each code still needs
a settling decision and two tests.

## Two dies at two corners: `mixed(tx, rx)` (gapcap/params.py)

`mixed(tx, rx)` gives the parameters of a link whose transmitting die is at tx's corner and whose
receiving die is at rx's; its corner is `tx_<a>_rx_<b>`, and each field's `source` names the die it
came from. The rule (each field of ModelParams is in exactly one list, so a new field can't be left
out silently):

- from tx (`TX_FIELDS`): `vdd_v` (the plates swing to the transmitting die's supply), `cs_on_f`,
  `g_s`, `c_tx_f`, `t_bot_rise_s`, `t_bot_fall_s`, `t_tx_data_s`, `t_tx_clk_s`, `e_tx_transition_j`;
- from rx (`RX_FIELDS`): `temp_c`, `rl_ohm`, `v_line_idle_v` and `v_line_data_v` (rxterm's
  Thevenin sets them, and rx's slicer tables were measured at them), `c_rx_f`, `c_in_slicer_f`,
  `c_clkrx_in_f`, the slicer's fields, `t_rxclk_rise_s`, `t_rxclk_fall_s`, `t_dly_e_s`,
  `t_dly_o_s`, `v_noise_slicer_rms_v`, `t_rj_rms_s`;
- the larger of the two (`WORSE_FIELDS`): `c_pad_f`, `r_pad_ohm` (the model holds one pad for both
  ends of the route) and `v_noise_rms_v` (the line's noise: the line, RL and the idle driver, one
  figure for both dies);
- equal on both (`EQUAL_FIELDS`): `noise_band_hz` (the benches' own band); a difference is an error.

Both inputs are checked first, the result after.

The route's values are not parameters: they come from the channel generator (ChannelParams after
its fit, R_s = 1.32 ohm/mm and R_end = 1.45 ohm; the dataclass's own defaults, 1.9 and 1.25, are
the fit's starting values). A test reads spice/channel.spice's header and checks that it states the
same R_dc, R_s, L', C', tan(delta), R_end, Cm/C, Lm/L and N as the model uses.

## Margin (gapcap/margin.py)

Over one joint period of the victim's PRBS7 and the aggressor's PRBS9 (127 x 511 = 64,897 bits,
each pair of pattern positions once), on phases phi from -1 to +1 UI about t_mid in steps of
1/256 UI:

- levels `v_n(phi) = V[n mod 127](phi) + X[n mod 511](phi)`, circular convolutions of the folded
  cursors: the pattern's own deterministic jitter and noise (ISI, crosstalk);
- `BER_0(phi) = mean_n Q(s_n (v_n(phi) - th) / sigma_v)`, s_n = 2 b_n - 1, th per slicer (trim
  table at the data's common mode + offset), sigma_v from the two noise fields;
- random jitter: `BER(phi) = integral BER_0(phi + delta) N(delta; 0, t_rj_rms) d delta` (the jitter
  is independent of the bits and the noise, so this convolution is exact; computed on log BER_0
  interpolated to steps of t_rj/8, kernel to +-10 sigma);
- `margin_estimate(params, route, codes, trim)` returns `margin_ui`, the timing margin (the
  distance from the slicers' effective sampling instants to the nearer 1e-12 edge, worse slicer),
  `width_ui` (the 1e-12 opening's width, worse slicer) and `describe()`, the figures with their
  assumptions as text; the model bench prints them as `margin_ui` and `opening_ui`;
- the opening: the run of phases around the lowest BER with BER <= 1e-12, edges interpolated in
  log BER; `width_ui` is its width and `margin_ui` the distance from each slicer's instant (tau_e, tau_o:
  the clock's duty error is in them) to the nearer edge, negative outside; a closed opening gives
  width 0 and a NaN margin.

Assumptions: Gaussian voltage noise, independent from bit to bit; Gaussian jitter on the sampling
instant only (no transmit jitter, no ISI on the clock line); no hysteresis in the bathtub; PRBS7
with the lane's aggressor is the pattern (longer runs, e.g. 32 equal bits, are not in it); no
mismatch unless an offset is given.

## Checks (tests/test_model.py, tests/test_margin.py; 34 tests, about 40 s)

- RC known answer: a Gm-only driver into R || C through the whole network code (a 1-nm route)
  equals the closed-form ramp response within 0.2 % of its level (tau and 2 tau are told apart).
- Norton swings: after an edge vdd Cs/(Cs + Cwire), long after vdd G RL/(1 + G RL), the one-pole
  step between (to 0.5 %), flat within 0.5 % when Cs/G = RL Cwire, rising with G doubled.
- Lossless line: the exact ABCD gives |H| = 1/2 and a delay of len sqrt(L C) = 73.98 ps (8 mm) at
  every frequency; a 256-section ladder's pulse within 0.5 ps of it.
- The route: the model's ladder terminated in 50 ohm equals channel_gen's cascade (to 1e-9);
  against the exact distributed line of the same Z', Y' (eigen-decomposition of Z'Y'), SDD21
  differs by 0.0004 dB at 1 GHz and 0.008 dB at 5 GHz (long). In the lane's terminations
  (`data_transfers` with each ABCD, stand-in parameters, long presets) the two pulses differ by at most 2.9 mV of 212 mV (1.3 %, ringing of
  the LC line at the edges; 0.10 mV on the short route). The model keeps the 16-section ladder, the
  same network as spice/channel.spice, so the model and the lane simulate one route.
- The model's circuit in ngspice: equations 1-5 written as a linear deck around spice/channel.spice
  (PWL plates with Cs and 1/G to the pin, C_tx - Cs, pads, RL and loads): victim pulse and FEXT
  pulse within 0.5 % of the victim's peak over 30 ns (long presets; one ngspice run). A longer run
  (60 ns, reltol 1e-5, 2 ps steps, `build/model/eqv_*`): 0.47 mV of 212 mV long, 0.68 mV of 192 mV
  short at the steepest edge; at the sampling instants the cursors agree within 0.001 mV (long) and
  0.05 mV (short); the FEXT pulse (9.5 mV peak, long) within 0.08 mV.
- The eye: model_eye at the long presets on the stand-in file equals the eye's definition worked by
  hand on the same waveform (lowest 1 minus highest 0 per phase; the run open at 0 V) within 0.5 mV
  and 1/64 UI, lies between the pulse's peak-distortion bound and twice its main cursor, and equals
  the figures recorded below for that file (303.5 mV, 0.988 UI) within 1 % and 0.005 UI.
- Superposition: bits 1, 1 on a line of zeros = 2 p(t) + 2 p(t - T) (to 1e-9 V); LinkModel's
  levels = the direct sum over cursors and the aggressor (to 0.2 mV, the tail cut).
- Clock: a first-order lag's periodic steady state puts the rising crossing tau ln(1 + tanh(H/2 tau))
  after the plates' edge (0.5 ps), the falling one 500 ps later; tau_o - tau_e is the duty error.
- Trim decode (both mid codes, sign), and through the model (dead link, no noise: code 000001
  decides 0, 100001 decides 1, per slicer); latency and even/odd order for an odd and an even
  latency (the received stream is the sent one delayed, exactly); a clock delay of one UI makes
  each slicer decide the next bit; dead and idle: decisions do not depend on the data sent; a
  code set with no signal decides on the thresholds and noise alone; the hysteresis's sign (a
  negative one makes a dead, noise-free slicer alternate, a positive one holds its decision).
- Delay code (known, unequal tables for the two edges): set_rx_codes(dly=k) moves each slicer's
  instant by its own table entry (counted with the bit shift), set_clock_delay adds to it, the
  default is the reset value 8; an entry of one UI makes each slicer decide the next bit (the stream
  one bit earlier); a code outside 0..15 or an entry beyond +-8 UI is refused and changes nothing;
  pulse_set(dly=k) and model_eye_full(dly=k) move the instants by the tables, model_eye's opening
  at an instant equals one computed by hand, and the eye itself does not move; margin_estimate(dly=k)
  moves the instants and not the opening. check() refuses a table of the wrong length, a non-finite
  entry or an entry 0 that is not 0. mixed(): each listed field from its side in both orders, the
  pads and line noise the larger, the corner's name, the sources; unlike noise bands are refused.
- Margin: BER at the centre of a clean NRZ = Q(A/sigma) (and with a threshold offset, each side's
  share); with linear edges and RJ the 1e-12 opening is 1 - 2 sigma_eff Q^-1(1e-12/D)/T at 2 and
  4 ps (within 0.002 UI); unequal walls and their mirror image give the analytic edges and the same
  margin; a 200-mV offset closes one slicer's opening. Garbled, incomplete or missing parameter
  files fail with the reason (exit 2 on the command lines).

## Figures with the block benches' parameters

The lane bench under signoff (`signoff sim signoff/gapcap.toml lane --corner C --samples 0`:
block benches, training of the long route by the logic on the model, the transistor lane at the
trained codes, the model's eye at the same codes) and the model bench at design time (`python -m
gapcap.bench model --corner C`: block benches, training of both routes, the 1e-12 estimate), each
with the extracted slicer. The benches changed between these runs: the table's last row names the
commits that each column's two runs ran at.

| figure | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| trained codes, long route, in the lane run (cs, gm, rl, trims, delay code) | 10, 4, 4, 33, 33, 7 | 9, 4, 4, 33, 33, 4 | 14, 4, 4, 33, 33, 7 | 9, 4, 4, 33, 33, 8 |
| PRBS7 errors, lane | 0 of 264 | 0 of 264 | 0 of 264 | 0 of 264 |
| lane eye height / width | 249.7 mV / 0.989 UI | 244.0 mV / 0.987 UI | 303.4 mV / 0.990 UI | 226.2 mV / 0.972 UI |
| model eye height / width at those codes | 237.6 mV / 0.973 UI | 235.8 mV / 0.945 UI | 274.3 mV / 0.977 UI | 183.9 mV / 0.862 UI |
| model error (the row model_agreement_long) | 4.9 % | 3.4 % | 9.6 % | 18.7 % |
| sampling margin, lane (sample_margin_ui) | 0.454 UI | 0.277 UI | 0.301 UI | 0.306 UI |
| sampling instants after the data crossing, even / odd (lane) | 0.529 / 0.532 UI | 0.706 / 0.708 UI | 0.306 / 0.308 UI | 0.335 / 0.330 UI |
| energy per bit (lane) | 2.12 pJ | (1.88) | (2.42) | (1.86) |
| training, long / short route (model bench) | 90.8 / 78.3 us | 82.5 / 74.2 us | 109.5 / 82.5 us | 80.4 / 74.2 us |
| timing margin at 1e-12 / 1e-12 opening (model bench) | 0.454 / 0.983 UI | 0.265 / 0.967 UI | 0.305 / 0.991 UI | 0.306 / 0.948 UI |
| the runs' commits: lane; model bench | d38641b; eb3904f | 5f0cf1c; eb3904f | 71e5800; 71e5800 | cbc1971; 71e5800 |

What the commits changed for these figures: eb2cf14 and d38641b ran model_clk and model_txmux at
the 50-ps step; eb3904f and 5f0cf1c at 20 ps but with the clock path read over 9 to 15 ns; 71e5800
reads it once settled. The lane's transistor figures do not depend on them; its trained codes and
the model's eye do through the parameters. The model reads low at every corner, by 3 to 10 % at
typical, slow and fast and by 18.7 % at slow_cold, within the specification's 20 % but near it
(18.3 % in the lane run of commit eb2cf14 at slow_cold, whose training picked delay code 9).
At slow_cold the model's eye rests on G x RL: rxterm's high-resistance poly falls to about half
its typical value in the cold with the high-R corner (RL[4] 8.38 kOhm against 15.8 at typical and
18.4 at slow, model_rx), so G RL is a quarter of the Cs / Cwire the presets balance, and the
model's eye follows it closely (at the lane's codes, slow_cold's parameters: 183.9 mV as measured,
212.2 mV with RL doubled, 214.4 mV with G doubled; `model_eye` on the model bench's parameters).
The block benches take G (model_gm) and RL (model_rx) about 0.611 vdd, 1.045 V at slow_cold, where
the line sits at 1.12 V; held at 1.121 V instead, G[4] reads 3.64 against 2.95 uS and RL[4] 7.75
against 8.38 kOhm (the two decks alone at slow_cold): G RL 14 % higher. That is one cause the
bench does not yet take out (the hold level from the line's own level); the rest is the model's
linear Gm against a current-starved stage that the cold supply leaves little headroom.

The two slicers' spacing, the model against the lane: the
model's odd instant comes t_rxclk_fall - t_rxclk_rise + t_dly_o[k] - t_dly_e[k] after the even one
less a UI, at the lane's trained delay code k; the lane's is ck_b rising against ck rising less a
UI at the slicers' pins (gapcap.sampling.pin_skew on the lane run's lane_rx.txt, the same as its
sample_instant_o_ui - sample_instant_e_ui):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| model, the path read once settled (commit 71e5800's model_clk; typical and slow: the deck run alone), at the lane's code | +2.0 ps | +2.6 ps | +1.0 ps | +4.5 ps |
| lane, the compared bits (21 to 153 ns) | +1.5 ps | +0.9 ps | +1.0 ps | -2.5 ps |
| lane, 120 to 153 ns | +1.5 ps | +0.6 ps | +1.2 ps | +3.7 ps |
| model read over 9 to 15 ns (the runs before 71e5800) | +2.6 ps | +9.8 ps | - | +8.5 ps |

At typical, slow and fast the lane's skew holds over the whole run and the model is within 1.7 ps
of it. At slow_cold the lane's clock path is still settling during the compared bits (-14.1 ps
from 21 to 60 ns, +0.8 ps from 60 to 100 ns, +3.5 ps from 100 to 153 ns in the cbc1971 run; the
eb2cf14 run alike, docs/clock.md), so its mean is 7.0 ps from the model's; its last part is within
0.8 ps of it (and of the model read at 39 to 45 ns, 4.9 ps at code 0). The lane bench starts its
clock line at rest; the model bench's clock deck starts it running and reads it once settled.

## First figures, from the STAND-IN parameters (not measured)

`tests/cases/model_params_example.json` holds figures typed in from the block headers (and a few
placeholders where no header states one: t_sample_offset 30 ps, the noise fields 0.1 mV and
0.8 mV, t_rj 1 ps). With it, at the route presets (`python -m gapcap.model --params
tests/cases/model_params_example.json --route long`, and `--route short`):

| figure | model, stand-in | transistors (schematic, typical) |
|---|---|---|
| long route eye height, cs 12 gm 6 rl 4 | 303.5 mV | 301 mV (lane bench) |
| long route eye width | 0.988 UI | 0.989 UI (lane bench) |
| short route eye height, cs 6 gm 5 rl 3, neighbour quiet (`model_eye(..., aggressor=False)`) | 348.5 mV | 339.2 mV (benches/driver_line_tb.sp, quiet neighbour) |
| short route eye height, aggressor running | 343.0 mV | - |
| long route eye height, neighbour quiet | 311.3 mV | - |
| long route 1e-12 opening (python -m gapcap.margin) | 0.964 UI | - |
| long route margin from the slicers' instants | 0.138 UI even, 0.132 UI odd | - |
| slicers' instants after the pulse centre | +0.34 UI | - |

The logic's training (`python -m gapcap.training --build build/model/sim --params
tests/cases/model_params_example.json --route long --case long --seed 1 --out ...`, Verilator,
cocotb driving gapcap_ctrl against this LinkModel) ended done on both routes with the stand-in
parameters: long in 76.6 us of link time (cs 10, gm 4, rl 4, trims 33 / 0; 17 s of wall time),
short in 66.2 us (cs 9, gm 4, rl 4); a dead link failed at ALIGN ("no lock") and an even-slicer
offset of 80 mV (beyond the 56.6-mV trim) at IDLE_CAL ("offset beyond trim range").

This is a first sanity check of the equations, not an agreement figure: the parameters are not
the block benches' measurements. With these figures the slicers sample 0.34 UI after the pulse's
centre (the clock path's 292 ps against the data's 151 ps more of launch delay), which the
clock-phase training would move.

## Limits

- Linear: no slicer kickback (0.09 mV on the line, spice/slicer.spice), no supply noise, no
  common-mode to differential conversion, no edge asymmetry (the mean edge is used).
- The bottom plates' waveform is a trapezoid; the predriver's and the segments' real edge shapes
  are not in it.
- The forwarded clock is a periodic steady state: no clock ISI, no jitter in LinkModel; the
  clock lane runs its own codes (the route's preset, spice/lane.spice: it serves 16 bits) and
  idle does not stop it (its idle pin is its own, cidle).
- idle silences the aggressor too (in spice/lane.spice the aggressor pair, another data bit,
  shares the data bit's codes and idle).
- The clock path's delay (t_rxclk_rise_s, t_rxclk_fall_s) is measured on the long route at its
  preset; the short route uses the same figures, though its clock line's swing differs (the
  short route's own figures are not measured by the benches). The delay code's tables come from a
  source that copies the long route's line at the pads (swing, slope, common mode), not from the
  line itself, and are added to the code-0 path as they are (the code's effect is taken not to
  depend on the line's edge beyond what the source reproduces).
- A code change acts on the whole history at once (no transient of the line's DC state).
- The trim tables are per common mode (data, idle); the threshold does not follow the line's
  level between them. The slicer's clk -> q, metastability and aperture are not modelled.
- The bathtub's rate is an estimate from assumed Gaussian noise and jitter over PRBS7.
