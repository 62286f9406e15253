# gapcap

gapcap is a die-to-die data slice for accelerator chiplets on a silicon interposer: 16 bits plus a
forwarded clock at 2 Gb/s per bit, NRZ, differential, in SKY130 (sky130A) at 1.8 V +-5% over -40 to
105 C, one silicon for a short (2 mm) and a long (8 mm) route. Its transmitter is a capacitive
pre-emphasis driver: series MIM capacitors Cs inject charge on every transition, and a small
transconductance Gm with a large receiver load RL holds the DC level, sized so that Cs/Gm = RL*Cwire,
all three segmented so that one code set fits each route. Its receiver is two half-rate StrongARM
slicers with a capacitive offset-trim DAC, each followed by a 1:4 deserialiser, clocked from the
forwarded 1 GHz clock.

## Block diagram

```
 bench words d0..d7 at 250 MHz          bench phases ck250, ck500, ck1g (+ quadrature ck_q, 0.5 UI late)
   |
 ser8to4 -> mux4to1 -> predrv -> capdrv ==pad== channel (2 or 8 mm) ==pad== rxterm -> slicer (even, ck)  -> deser1to4 -> qe0..3
   8:4        4:1      skew-     Cs + Gm                                  RL      \-> slicer (odd, ck_b) -> deser1to4 -> qo0..3
  250 MHz   2 Gb/s     matched   segmented       neighbour pair (aggressor:        +trimdac                     ^ ck250 (div4)
                                                  PRBS9 from a bench source with the
                                                  driver's impedance and edges)
 ck1g, ck_q (i, q and their complements) -> clkpi (the clock's phase: 64 codes over 2 UI, wraps; shared) -> predrv -> capdrv
        ==pad== channel ==pad== rxterm -> clkrx -> clkspine (the spine, both ways from the clock lane) -> clkbuf (one a bit:
                                          (low-Vt, self-biased)   (clock lane: 1/16 a bit)            fine deskew, dt1..dt20)
                                                                        \-> div4 -> ck250 (the port's word clock)   -> ck, ck_b to the slicers
 (the clock lane runs fixed codes, the driver's design codes for the route; it serves all 16 bits)

 logic (rtl/, 125 MHz core, 16-bit words)                      link model (gapcap/model.py)
 prbs7_gen -> ser16to8 -> d0..d7            <- same corner ->   block benches (gapcap/blocks)
 prbs7_chk <- des8to16 <- qe0..3, qo0..3       (cocotb on        -> ModelParams -> pulse responses,
 regs, seq -> cs gm idle (far tx, sideband)     Verilator)           slicer thresholds, clock timing
           -> rl, trim_e, trim_o, dt (fine code), cpi (the phase code, sideband to clkpi_code) (one step at a time, codestep)
 route_long_i (strap) -> the route's register presets
```

Blocks, files and ports: [spice/](spice/) holds one `.subckt` a file; the levels `lane_tx`,
`clk_tx`, `lane_rx`, `clk_rx` and `lane` join them; `pad` and `channel` are bench models.

## Results

Figures of the clean-clone CI run named below, at each corner; "extracted slicer": the
transistor netlists with the slicer replaced by its extraction from the drawn layout; "model":
the link model on the block benches of the same run and corner; "-": the row does not run there.

| figure | specification's limit | typical | slow | fast | slow_cold | run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, 2 Gb/s, long route, trained codes | 0 | 0 of 264 bits | 0 of 264 | 0 of 264 | 0 of 264 | lane bench, extracted slicer |
| slicer-input eye height, differential | >= 80 mV | 250.4 mV | 245.3 mV | 236.4 mV | 225.6 mV | lane bench, extracted slicer |
| slicer-input eye width | >= 0.55 UI | 0.986 UI | 0.982 UI | 0.987 UI | 0.966 UI | lane bench, extracted slicer |
| sampling margin: effective sampling instant to the nearer edge of the open eye, both slicers | >= 0.25 UI | 0.489 UI | 0.468 UI | 0.481 UI | 0.477 UI | lane bench, extracted slicer (clock crossings of that run plus the slicer bench's sampling offset) |
| sampling instant after the data crossing, even / odd slicer (mean) | - | 0.490 / 0.493 UI | 0.510 / 0.513 UI | 0.500 / 0.501 UI | 0.479 / 0.481 UI | lane bench, extracted slicer |
| receiver-pad eye height, short route, trained codes | >= 80 mV | 466.9 mV | 451.7 mV | 426.4 mV | - | pad bench, extracted slicer (the slicers are the pad's load; the line starts at rest) |
| model eye height against the pad bench's, short route | <= 20 % | 0.9 % | 3.2 % | 0.8 % | - | pad bench, model against extracted slicer |
| slicer-input level after 32 equal bits, long route, -40 / 105 C | >= 50 mV | 125.3 / 148.7 mV | 94.8 / 161.3 mV | 130.5 / 120.1 mV | - | cid deck, the driver's design codes, extracted slicer |
| the same, short route, -40 / 105 C | >= 50 mV | 134.8 / 163.6 mV | 97.2 / 175.9 mV | 145.8 / 137.0 mV | - | cid deck, the driver's design codes, extracted slicer |
| slicer offset after the logic's trim search, worst of 30 mismatch samples (the worse of the thresholds after a 1 and after a 0) | <= 10 mV | 2.78 mV | 2.39 mV | 4.54 mV | - | slicer_mm deck, extracted slicer with the kit's mismatch (the same in signoff/slicer.toml) |
| raw slicer offset before trim, sigma of 30 samples (stretch) | - | 9.16 mV | 9.03 mV | 9.54 mV | - | slicer_mm deck, extracted slicer with the kit's mismatch |
| energy per bit, random data (the specification's blocks, 1/16 of the clock lane) | <= 5 pJ/bit at typical (stretch 3) | 2.29 pJ/bit | (2.08) | (2.51) | (1.96) | lane bench, extracted slicer |
| the slicers' clock buffers with the fine deskew (vdd_cb), energy per bit | - (the whole clock 0.30 aimed at, pending) | 0.591 pJ/bit | (0.530) | (0.654) | (0.482) | lane bench, extracted slicer |
| training, reset to error-free, long route, from the route's preset | <= 250 us | 170.8 us | 176.1 us | 168.9 us | 176.0 us | model bench, model (logic on Verilator) |
| training, reset to error-free, short route, from the route's preset | <= 250 us | 177.8 us | 174.2 us | 175.9 us | 174.1 us | model bench, model (logic on Verilator) |
| model eye height against the lane's, long route | <= 20 % | 1.1 % | 1.2 % | 2.9 % | 0.8 % | lane bench, model against extracted slicer |
| model eye width against the lane's (model less lane), long route | - | +0.002 UI | -0.005 UI | +0.006 UI | -0.002 UI | lane bench, model against extracted slicer |
| timing margin at 1e-12, sampling instant to the nearer edge (stretch); its assumed clock jitter, rms: all terms together (random at clkrx's first stage; under 10 mV rms of supply noise; clkpi's and the receive path's stage noise) | - | 0.425 UI; 5.00 ps (0.16, 4.97, 0.39, 0.34) | 0.385 UI; 6.57 ps (0.35, 6.50, 0.68, 0.57) | 0.444 UI; 3.39 ps (0.10, 3.37, 0.24, 0.22) | 0.358 UI; 9.11 ps (0.25, 9.08, 0.48, 0.37) | model bench, model estimate (the supply-noise and stage-noise jitter from benches/clkpath_noise_tb.sp and benches/clkpath_stage_noise.sp, design-time runs) |
| logic bench: cases that missed their expectation (15 cases) | 0 | 0 | | | | logic bench (Verilator, typical parameters; the mixed-corner cases on the slow and fast parameter files) |
| logic reset test: outputs unknown after reset, and ports and registers off their reset values (both strap values) | 0 | 0 | | | | logic bench (Icarus 13) |
| the logic's flow: route violations; worst setup / hold slack over slow and fast, 5 % derate | 0; >= 0 / >= 0 ns | 0; +0.261 / +0.151 ns | | | | flow bench (stock OpenROAD flow, sky130hd, ss 1.60 V 100 C and ff 1.95 V -40 C) in that CI run |
| the logic: cells, area, utilisation, power at typical | - | 7,530 cells, 91,690 um^2, 36.1 %, 28.35 mW (activity 0.5 on the rx words, 0.1 elsewhere) | | | | flow bench in that CI run |
| trained codes, long route: cs, gm, rl, trim even, trim odd, fine deskew (held), phase | - | 10, 4, 4, 33, 33, 10, 40 | 9, 4, 4, 33, 33, 10, 19 | 11, 4, 4, 33, 33, 10, 25 | 9, 4, 4, 33, 33, 10, 22 | lane bench, logic on the model |
| lane transient's CPU time per simulated bit | - | 2.70 s | 2.58 s | 3.29 s | 2.83 s | lane bench under signoff, in that CI run |

Every figure names its run. "extracted slicer" means the transistor netlists with the slicer (and
its trim DAC) replaced by its C-only extraction from the drawn layout (layout/slicer.py, signoff's
pex); every other block is still the hand-written schematic with its estimated wire loads, so
signoff labels these rows "met on the schematic". "model" means the link model with its
parameters from the block benches of the same run at the same corner (themselves transistor runs
with the extracted slicer). The whole table, every row at every corner with its source, the
trained codes, the energy split, the register map and the pins, is the datasheet,
[docs/datasheet.md](docs/datasheet.md), built by `make datasheet` from the whole run below.

Figures of `signoff run` (its spec/values.csv and the benches' logs) in `.ci/run` on a clean clone
of commit 1482bc4 on this machine, with an empty HOME and the machine to itself: rc 0 in 52.3
minutes of wall time and 305.6 CPU-minutes (user 300.5 + sys 5.1 of `/usr/bin/time -v bash
.ci/run`), 625 unit tests passed, signoff/gapcap.toml SIGNOFF PASS (22 of 22 rows in a spec phase
of 2234 s, 4 of 4 faults caught in 743 s) and signoff/slicer.toml SIGNOFF PASS. That is over CI's
budget of 30 minutes and 150 CPU-minutes (the pending row ci_cost; docs/ci_cost.md). The lane ran the codes that the logic trained on
the model at each corner (long route, 8 mm, PRBS7, the neighbouring pair with PRBS9 from its bench
source); the pad bench ran the short route's trained codes; cid runs the driver's design codes (a
plain deck cannot train). slow_cold is ss, 1.71 V, -40 C with the resistors and capacitors high;
it holds the lane's and the model's rows ("-": the row does not run there).


The sampling margin at slow (0.468 UI) is the tightest lane row; every trained instant lies within
0.03 UI of the eye's centre. The model starts its line in the pattern's periodic steady state, the
state the lane's compared bits are in: it agrees with the lane's eye within 2.9 % in height and
0.006 UI in width at the four corners, and with the pad bench's within 3.3 % (docs/model.md,
section Agreement with the transistor benches). CI's cost per bench is in [docs/ci_cost.md](docs/ci_cost.md). The logic's flow: 7,530 cells, 91,690 um^2, 36.1 %, 28.35 mW at
typical, routed with +0.261 ns of setup slack at slow and +0.151 ns of hold at fast, the flow bench
in the CI run above (the same as its design-time run on the RTL of f667ab3; docs/flow.md); its sequencer is one module a step under a small top, with a registered read port of two cycles'
latency (docs/logic.md).

Trim codes are the 6-bit register values (bit 5 the sign: 33 is one step down, 0 and 32 are the
mid code); the fine code is clkbuf's dt thermometer (0..20, held at the register's 10), the phase
code clkpi's (0..63 over one 1 GHz period, two UI). Energy at typical splits (pJ/bit, same run):
transmit (4:1 stage, predriver, driver) 0.594, receive (load, slicers,
deserialisers) 0.709, the slicers' clock buffers with the fine deskew 0.587, the 4:1 stage's clock
pins 0.066, 1/16 of the clock lane 0.325 (clkpi with the clock's driver 2.907 of it, the spine with
div4 1.919, before the share; the design-time lane run of 4eb0f1b at typical; the datasheet has
every corner of the CI run). The clock path (docs/clock.md): the clock's phase is set on the transmit die by
clkpi, an interpolator on the quadrature clocks ahead of the clock lane's driver (its step 1/32 UI
by construction at every corner, 15.6 ps mean), whose code the logic sends over the sideband; the
receive path is clkrx, the spine (clkspine, its load from a floorplan of the 16 bits) and each bit's
clkbuf, whose fine deskew is a 20-line thermometer of 101 to 128 ps in steps of at most 8.2 ps,
safe to step while data runs; div4 on the spine drives the port's word clock. The phase step scans
the 64 codes at a stressed threshold and centres on the crossings it finds (docs/logic.md).
Not met (signoff/pending): the interpolator's steps at fast and slow_cold (20.7 / 20.6 ps
against 20), their spread and the one-period change of an edge in flight, and its walk against the
glitch rule at slow_cold (three attempts recorded); the receive path's 549 ps against 400 at
typical; the supply sensitivity (0.93 ps/mV at typical, 2.04 at slow_cold, all supplies together,
against 0.5); the drift between -40 and 105 C at ss (the cold die's instant 55 ps early at the hot
die's codes, `make hot-cold`: the model's margin 0.386 UI hot, 0.268 UI cold, against 0.40); the
clock's 0.91 pJ/bit against 0.30; the ck/ck_b skew at clkbuf's pins (7.8 ps at slow_cold; the
spine's far end now under 5 ps at every corner). The margin estimate assumes Gaussian noise at the
slicer (the line's `.noise` run and the slicer's own front-end estimate) and Gaussian clock jitter:
the clock receiver's first-stage noise over its slew, the path's jitter under 10 mV rms of supply
noise on each supply (benches/clkpath_noise_tb.sp) and the device noise of clkpi and of the receive
path's later stages (benches/clkpath_stage_noise.sp), design-time runs; the deterministic jitter is
the pattern's own ISI and crosstalk and the clock's duty error (docs/model.md). A rate from the
model is an estimate; the lane's 264 bits prove no low error rate.

![slicer-input eye](docs/eye_long_typical.png)

The eye above is the slicer-input differential waveform of the lane bench's typical run in the
clean-clone CI run of 1482bc4 (trained codes cs 10, gm 4, rl 4, the interpolator's phase code 40,
the fine code held at 10; the extracted slicer), folded on two UIs (`python -m gapcap.plots eye DIR
docs/eye_long_typical.png --corner typical --run RUN` on the run's lane_rx.txt and
lane_figures.txt). The short route's receiver-pad eye, from the pad bench's typical run in the same
CI run (`python -m gapcap.plots pad-eye ... --corner typical --run RUN`; `make plots-pad` makes it
from a design-time run):

![receiver-pad eye, short route](docs/eye_short_pad.png)

The channel's loss and crosstalk are in [docs/channel_loss.png](docs/channel_loss.png) and
[docs/channel.md](docs/channel.md). Training of the long route by the logic on the model at
typical, step by step, with the phase code cdly and the fine code dly traced (the model
bench's typical run in the clean-clone CI run of 1482bc4, `python -m gapcap.plots training ... --corner typical
--run RUN`), and the model's bathtub at every trained code of that run, both trims, cdly and dly
among them (`python -m gapcap.plots bathtub` on the run's parameter file and training result;
`make plots-model` makes both from a design-time run):

![training trace](docs/training_long.png)
![bathtub](docs/bathtub_long.png)

Register presets per route: the static strap `route_long_i` selects the route's preset codes as
the CODES register's reset value (rtl/regs.sv; gapcap/codes.py `REG_PRESETS`): long cs 10, gm 4,
rl 4; short cs 9, gm 4, rl 3, the codes that training found at typical (the model bench at typical
on fc19ff7, extracted slicer). The clock codes have no route preset: clkpi's phase code cdly
resets to 16 and the phase step trains it; clkbuf's fine code dly resets to 10 and is held there
through training. Training starts from the preset: the emphasis search scores the preset and its
neighbours first and walks on while the best span holds (docs/logic.md). From the preset
against the neutral code (cs 8, gm 4) with the same search, and against the former full sweep
(`make train-compare CORNER=typical PARAMS=tests/cases/model_params_typical.json` on the RTL of
deef2ef; the same codes from every start): long route 89.4 / 89.4 / 102.8 us, short route
94.1 / 94.1 / 94.1 us at typical (docs/logic.md has the other corners on earlier RTL). The clock lane, the block
benches and the cid deck run the driver's design codes (gapcap/codes.py `PRESETS`, reasons in
docs/driver.md): long cs 12 (194 fF), gm 6 (6.5 uS), rl 4 (15.9 kOhm); short cs 6, gm 5, rl 3.
The search keeps rl and trains cs and gm; since the trim DAC reaches about +-40 to 85 mV while
good codes open several hundred mV, most codes tie at the full span and the search takes the
centre of the best run. Its gm window starts at 2: at gm 1 the long route's level after 32 equal
bits falls to 47.7 mV at slow, -40 C (cid deck at cs 10 and rl 4, a design-time run; docs/cid.md).

The slicer is the one drawn block; the others are schematics with estimated wire loads.

## What is built

One data bit and the forwarded-clock lane, every block first-cut transistors in hand-written SPICE
(spice/), with:

- the slicer and its trim DAC also drawn (layout/slicer.py, DRC- and LVS-clean) and simulated
  everywhere as its C-only extraction;
- the SystemVerilog logic that trains the lane (rtl/, docs/logic.md): PRBS7, the 16:8 and 8:16
  stages with their own alignment, offset calibration of both slicers, clock-phase centring through
  the clock lane's transmit-side interpolator (clkpi, 64 codes over two UI, stepped one unit at a
  time over the sideband) on the eye's
  crossings, the emphasis-code search scored by vertical margin through the trim DAC and seeded by
  the route's register presets, the phase centred again and a final error-free check; taken
  through the kit's stock OpenROAD flow (flow/, docs/flow.md);
- a bit-by-bit Python link model (gapcap/model.py, docs/model.md) whose every parameter comes from
  block benches at the same corner, on which the real logic (cocotb on Verilator) trains both
  routes, also with the two dies at different corners;
- the transistor lane running the codes that training found, carrying PRBS7 through pads and the
  long route at four corners (typical, slow, fast, and the slow process at the cold end,
  slow_cold), with its sampling margin read on its own clock edges;
- the short route's driver-and-channel bench (pad), the level after 32 equal bits on both routes
  (cid), and the slicer's offset over 30 mismatch samples with the logic's trim search (slicer_mm);
- a datasheet built from the CI run's tables ([docs/datasheet.md](docs/datasheet.md), `make datasheet`).

What is not met, or not built yet, stands in [signoff/pending](signoff/pending).

## The drawn slicer

![the drawn slicer](docs/slicer_layout.png)

The StrongARM slicer with its output latch and trim DAC, drawn by layout/slicer.py (gdstk), one
flat cell of 44.60 x 23.77 um = 1060 um^2, mirror-symmetric about its axis: `signoff run
signoff/slicer.toml` in that CI run gave zero DRC errors (the kit's KLayout deck and Magic's full
rules), an LVS match against spice/slicer.spice, its extraction, its offset row on the extracted
cell at three corners and both its faults caught (a via left out of the layout; the schematic's
trim pins swapped alone): SIGNOFF PASS. The extraction adds 6.88 fF to each integrating node
(x_p and x_n equal to 0.004 fF), 3.73 / 3.87 fF to o_p / o_n. docs/slicer_layout.md has the
floorplan, the checks and the drawn slicer's figures against the schematic's at each corner.

## The benches

`signoff run signoff/gapcap.toml` runs five command benches (gapcap/bench.py serves the first two)
and two plain decks:

- **model** (`make model`, or `signoff sim signoff/gapcap.toml model --corner typical`): the block
  benches at the corner (benches/model_*.sp through signoff's header and netlist: the driver's Cs
  and G per code and its bottom-plate edges, the 4:1 stage's and the clock lane's launch delays,
  the receiver load per code and the line's levels, the pads, the slicer's trim table over all 64
  codes at the data's and the idle line's common mode, its sampling offset, clk-to-q and noise,
  the clock path's delay from the line through pads, rxterm, clkrx and clkbuf to the slicers, the
  noise at the slicer input from a `.noise` run, the clock's random jitter), then the logic's
  Verilator simulation built from rtl/, then training of both routes by the logic on the link
  model: `train_long_us`, `train_short_us` (link time from reset release to an error-free done),
  and `margin_ui`, the model's 1e-12 timing-margin estimate on the long route (docs/model.md).
- **lane** (`make lane`): the same block benches and training of the long route, then one ngspice
  transient of spice/lane.spice with every block of the data path and of the clock lane as
  transistors, running every code that training found (cs, gm, rl, both trims, clkpi's phase
  code cdly; clkbuf's fine code dly held at 10), and the model's eye at the same codes. The bench feeds 8 parallel PRBS7 bits a word at 250 MHz into ser8to4
  through 200-ohm sources with 30-ps ramps, and the clock phases (ck250, ck500, ck1g, their
  complements, and the quadrature ck_q: ck1g, ck_q and their complements are clkpi's i, q, i_b,
  q_b) through
  50 ohm with 30-ps ramps; the neighbouring pair carries PRBS9 through its own predriver and
  capacitive driver. 36 words (288 bits) are sent; the first 3 words are start-up (div4 reset) and
  the rest are compared: the words of both deserialisers are read where all eight outputs are
  settled, interleaved, aligned once against the sent PRBS7, and every bit is compared. It prints
  `errors`, `bits`, the slicer-input eye (`eye_mv`, `eye_ui`), `energy_pj` (per bit over whole
  words after start-up: vdd_tx, vdd_rx, vdd_cb and 1/16 of the clock lane's vdd_cl and vdd_ck),
  `model_eye_mv` and `model_error_pct` (the model's eye height against the lane's),
  `sample_margin_ui` (the smallest distance, over the compared bits of both slicers, from the
  effective sampling instant, the clk crossing at the slicer's pin in that run plus the slicer's
  sampling offset from its block bench, to the nearer edge of the open slicer-input eye at 0 V;
  gapcap/sampling.py), each slicer's mean instant after the data crossing, the trained codes, and
  `cpu_s_per_bit` (the lane transient's ngspice CPU time, expansion included). Its energy counts
  what the bench's 50-ohm sources put into the 4:1 stage's clock pins as a CMOS buffer on vdd
  would spend (vdd times the net charge each pin takes while a pull-up would drive it), since the
  specification counts that stage's clock buffers.
- **pad** (gapcap/pad_bench.py): the block benches and the logic's training of the short route on
  the model, then one transient of the short route's driver and channel in transistors at those
  codes (predriver, capacitive driver, pads, 2 mm channel, pads, receiver load, two clocked
  slicers as its load, the neighbouring pair driven): the receiver-pad eye `eye_mv`, and
  `model_error_pct` against the model's eye at the same codes.
- **cid** (benches/cid.sp, a plain deck at each corner and at -40 and 105 C): both routes in
  transistors at their route presets (a plain deck cannot train), 40 bits of PRBS7, then 32 ones
  and 32 zeros: `level_long_mv`, `level_short_mv`, the least slicer-input level at the bit middles
  of either run (docs/cid.md).
- **slicer_mm** (benches/slicer_mm.sp, a plain deck, 30 mismatch samples a corner, in both
  configurations: the same row in signoff/gapcap.toml and, for the drawn cell alone, in
  signoff/slicer.toml): one slicer (its extraction) with its trim DAC, the logic's own offset calibration (range checks, then the 6-bit successive
  approximation) at the idle line's common mode, then the offset read by bisection at the data's:
  `raw_offset_mv` at the mid code (the middle of the thresholds after a 1 and after a 0, signed:
  its sigma is the row) and `offset_mv` at the calibrated one (the worse of the two thresholds,
  max(|thr1|, |thr0|), so that the latch's memory counts; docs/slicer.md).
- **logic** (`make logic`): the logic's self-checking bench on Verilator around the link model with
  the typical corner's parameters (tests/cases/model_params_typical.json, made by
  `make params-typical`): both routes trained to error-free, a slicer offset beyond the trim range
  that must end in the reported calibration failure, a dead route that must end in a reported
  failure, a reset in mid-training, and the long route with the transmitter's die at slow and the
  receiver's at fast and the reverse (tests/cases/model_params_slow.json and _fast.json, made by
  `make params-slow` and `make params-fast`), each of which must train and then run 4096 words
  error-free; the phase step's centring between two closed zones; a time-out of each step
  (IDLE_CAL, PHASE, SEARCH, REPHASE, CHECK) with its reported reason and step; a restart and a
  MANUAL entry in the middle of a trial, five times in a row (no old trial's result may land in the
  new one); the delay codes' one-step rule on every case; and an Icarus reset test that counts
  every output of gapcap_ctrl that is unknown after reset and every port and register off its
  reset value, at both straps. It prints `failures`, `reset_unknowns` and `reset_mismatches`.
- **flow** (`make flow`; gapcap/flow_bench.py runs flow/run.sh): the logic through the kit's stock
  OpenROAD flow on sky130hd, synthesised by Yosys's slang front end, with CORNERS = slow fast
  (ss 1.60 V 100 C and ff 1.95 V -40 C, the kit's nearest views that bound the specification's
  supply and temperature), a 5 % early and late derate, a 0.1 ns hold margin and the timing
  repair after the clock tree; it prints `route_violations`, `setup_slack_ns` and
  `hold_slack_ns` (the worst over both corners, read from the flow's own reports), `derate_pct`
  (read back from the timing), and the cells, area, utilisation and power at typical
  (docs/flow.md). docs/logic_layout.png is drawn from its routed GDS (`make plot-logic-layout`).

Lane simulator settings (docs/lane_cost.md has each one's effect, measured one at a time): ngspice
45, one thread, trapezoidal integration, reltol = 5e-3, abstol = 1 pA, vntol = 1 uV, KLU, device
bypass, largest step 20 ps, only the vectors the analysis reads saved. Block benches and training
add about 2 to 3 minutes of wall time to each `lane` and `model` run. The logic, its register map,
sequencer and time-outs are in docs/logic.md; the model's equations and the bench behind each of
its parameters in docs/model.md.

## The two commands

On a fresh machine of this kind (ngspice 45, signoff, and the SKY130 kit under `$PDK_ROOT`):

    make lane      # makes the Python venv, then runs the lane bench (block benches, training on the model, the transistor lane) at typical under signoff
    make test      # makes the venv, runs the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending

`.ci/run` installs the Debian packages it needs and calls `make test`. `make` lists every target.
Besides ngspice, signoff and the kit, the machine's Verilator 5.046 and Icarus 13 are used (the
logic bench, and the logic's simulation inside the model and lane benches); cocotb 2.1 comes from
PyPI into the venv.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). It judges
every row of the specification's table at its corners (typical, slow, fast, and slow_cold for the
lane's and the model's rows); the project writes
no check of its own for what it checks. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. While rows stay open it ends in SIGNOFF OPEN, which is not a sign-off: every row that
is not met, and every part not built yet, stands in [signoff/pending](signoff/pending), which CI
prints whole.

The last release: `signoff run --release` on both configurations, on the clean clone of commit
b8e4c52 right after its CI run (this machine, empty HOME), on the clock path before the transmit-side
interpolator; the release bars were not run again on the commits after it. Their last lines:

    signoff run --release signoff/slicer.toml   SIGNOFF PASS slicer: 6 passed; not applicable: lef, rebuilt, goals   (2.6 min)
    signoff run --release signoff/gapcap.toml   SIGNOFF PASS gapcap: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals   (44.2 min; 22 of 22 rows, 4 of 4 faults)

What still stands in signoff/pending are parts and aims of the project's own, which signoff does not
judge: CI's cost, the logic's area, the clock-gated idle state, the 16-bit port, and the clock
path's targets of the block list and the clock note (the interpolator's steps and its walk against
the glitch rule, the receive path's delay, the supply sensitivity, the drift over temperature, the
clock's energy and the ck/ck_b skew).

## Where things live

| path | what |
|---|---|
| spice/ | the blocks (one `.subckt` a file, each opening with its topology and the reasons for its sizes), the levels, the pad and channel models |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file (top gapcap_ctrl; docs/logic.md) |
| benches/ | plain ngspice decks, one measurement each: `python -m gapcap.runbench benches/X.sp --corner typical`; benches/model_*.sp are the block benches' deck bodies that gapcap.blocks composes with the corner's header and netlist; `make clock-blocks CORNER=C` and `make clock-noise CORNER=C` run the clock path's benches (benches/supply_noise.inc is generated by gapcap/supply_noise.py); benches/standin/ holds the behavioural stand-ins used only while the lane bench was first closed |
| gapcap/ | the Python package: the command benches (`gapcap.bench`, `gapcap.pad_bench`, `gapcap.logic_bench`), the lane deck (`gapcap.lane`) and its sampling margin (`gapcap.sampling`), the block benches (`gapcap.blocks`), the link model (`gapcap.model`, `gapcap.params`), the margin estimate (`gapcap.margin`), training (`gapcap.training`, `gapcap.cocotb_link`, `gapcap.train_compare`), the flow bench (`gapcap.flow_bench`), the datasheet (`gapcap.datasheet`), the aggressor's bench source (`gapcap.aggressor`) and its crosstalk comparison (`gapcap.xtalk`), the kit's MOSFET file cut to the cards a deck selects (`gapcap.kitmodels`), PRBS, alignment, eye, energy and word sampling, the channel generator, route presets, plots |
| tests/ | pytest: known-answer tests of the measurement code, the model, the margin, the block benches' readings, the channel, the logic; tests/logic holds the Icarus benches and a stand-in model; tests/cases the inputs the project wrote; tests/faults the planted faults (patches) |
| flow/ | the logic's OpenROAD flow: run.sh (`make flow`), config.mk (the stock flow's settings, each with its reason), constraint.sdc (clocks, derates, port budgets, the crossings), post_cts.tcl, pre_grt.tcl (the global router's layer capacity), post_drt.tcl (the antenna repair), report.tcl; the bench that reads it is `gapcap.flow_bench` (docs/flow.md) |
| layout/ | slicer.py, the slicer's layout script (gdstk; `make layout`, `make extract`), and plot.py with plot_legend.py, which draw docs/slicer_layout.png (`make plot-layout`) |
| signoff/ | gapcap.toml (cells, benches, faults; the slicer's layout), slicer.toml (the drawn slicer alone, kind analog: DRC, LVS, extraction, its row, the layout fault), gapcap.limits.toml and slicer.limits.toml (the locked rows, equal copies), pending |
| docs/ | channel.md, driver.md, clock.md (the clock's transmit-side phase, its receive path, the fine deskew, the word clock, supply noise and drift), slicer.md (trim table and mismatch), slicer_layout.md (the drawn slicer, its checks, its extracted figures against the schematic's), attempts/ (the recorded attempts at a missed target), cid.md, logic.md, flow.md (the logic's physical flow), model.md, lane_cost.md, ci_cost.md (CI's time per bench), datasheet.md (made by `make datasheet` from a whole signoff run), the plots, failures/ (each design failure: symptom, cause, fix) |
| build/ | ignored: runs, waveforms, logs, the slicer's GDS and its extraction |

Nothing here claims compliance with any standard; the channel is the project's own model.
