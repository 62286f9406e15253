# gapcap

gapcap is a die-to-die data slice for accelerator chiplets on a silicon interposer: 16 bits plus a
forwarded clock at 2 Gb/s per bit, NRZ, differential, in SKY130 (sky130A) at 1.8 V +-5% over -40 to
105 C, one silicon for a short (2 mm) and a long (8 mm) route. Its transmitter is a capacitive
pre-emphasis driver: series MIM capacitors Cs inject charge on every transition, and a small
transconductance Gm with a large receiver load RL holds the DC level, sized so that Cs/Gm = RL*Cwire,
all three segmented so that one code set fits each route. Its receiver is two half-rate StrongARM
slicers with a capacitive offset-trim DAC, each followed by a 1:4 deserialiser, clocked from the
forwarded 1 GHz clock.

This is the first lane with its logic and link model: every block of one data bit and of the clock
lane as first-cut transistors in hand-written SPICE; the SystemVerilog logic that trains the lane
(PRBS7, the 16:8 and 8:16 stages with their own alignment, offset calibration, the emphasis-code
search scored by vertical margin through the trim DAC, a final error-free check); a bit-by-bit
Python link model whose every parameter comes from block benches at the same corner; training of
both routes by the real logic (cocotb on Verilator) on that model; and the transistor lane running
the codes that training found, carrying PRBS7 through pads and the long route at three corners.
The clock-phase centring, the pad, cid and slicer-mismatch benches, the logic's flow, the slicer's
layout and the datasheet are not built yet; they stand in [signoff/pending](signoff/pending).

## Block diagram

```
 bench words d0..d7 at 250 MHz          bench phases ck250, ck500, ck1g (+ quadrature ck_q, 0.5 UI late)
   |
 ser8to4 -> mux4to1 -> predrv -> capdrv ==pad== channel (2 or 8 mm) ==pad== rxterm -> slicer (even, ck)  -> deser1to4 -> qe0..3
   8:4        4:1      skew-     Cs + Gm                                  RL      \-> slicer (odd, ck_b) -> deser1to4 -> qo0..3
  250 MHz   2 Gb/s     matched   segmented       neighbour pair (aggressor,        +trimdac                     ^ ck250 (div4)
                                                  PRBS9 through its own driver)
 ck_q -> predrv -> capdrv ==pad== channel ==pad== rxterm -> clkrx -> clkbuf -> ck, ck_b to the slicers
                                                                           \-> div4 -> ck250 to the deserialisers
 (the clock lane runs its own codes, the route's preset; it serves all 16 bits)

 logic (rtl/, 125 MHz core, 16-bit words)                      link model (gapcap/model.py)
 prbs7_gen -> ser16to8 -> d0..d7            <- same corner ->   block benches (gapcap/blocks)
 prbs7_chk <- des8to16 <- qe0..3, qo0..3       (cocotb on        -> ModelParams -> pulse responses,
 regs, seq -> cs gm idle (far tx, sideband)     Verilator)           slicer thresholds, clock timing
           -> rl, trim_e, trim_o, dly
```

Blocks, files and ports: [spice/](spice/) holds one `.subckt` a file; the levels `lane_tx`,
`clk_tx`, `lane_rx`, `clk_rx` and `lane` join them; `pad` and `channel` are bench models.

## Results

Every figure names its run. "schematic" means the hand-written transistor netlists with their
estimated wire loads; nothing is extracted yet. "model" means the link model with its parameters
from the block benches of the same run at the same corner (themselves transistor runs of the
schematic).

Figures of `signoff run signoff/gapcap.toml` (its spec/values.csv and the benches' logs): `.ci/run`
on a clean clone on this machine (18 to 19 minutes on 8 cores, 195 unit tests, SIGNOFF OPEN, both
faults caught; two such runs and an earlier one in the work tree gave the same row figures), except the
last two rows, whose run column names their own bench; the lane ran the codes that
the logic trained on the model at each corner (long route, 8 mm, PRBS7, aggressor PRBS9):

| figure | specification's limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| PRBS7 bit errors, 2 Gb/s, long route, trained codes | 0 | 0 of 264 bits | 0 of 263 | 0 of 264 | lane bench, schematic |
| slicer-input eye height, differential | >= 80 mV | 250.6 mV | 247.0 mV | 265.2 mV | lane bench, schematic |
| slicer-input eye width | >= 0.55 UI | 0.988 UI | 0.987 UI | 0.992 UI | lane bench, schematic |
| energy per bit, random data (the specification's blocks, 1/16 of the clock lane) | <= 5 pJ/bit at typical (stretch 3) | 1.56 pJ/bit | - | - | lane bench, schematic |
| training, reset to error-free, long route | <= 250 us | 78.7 us | 70.4 us | 84.1 us | model bench, model (logic on Verilator) |
| training, reset to error-free, short route | <= 250 us | 66.3 us | 70.4 us | 72.5 us | model bench, model (logic on Verilator) |
| model eye height against the lane's, long route | <= 20 % | 5.2 % (237.6 against 250.6 mV) | 4.5 % (235.9 / 247.0) | 6.0 % (249.3 / 265.2) | lane bench, model against schematic |
| timing margin at 1e-12, sampling instant to the nearer edge (stretch) | - | 0.198 UI | 0.068 UI | 0.323 UI | model bench, model estimate |
| 1e-12 opening, long route | - | 0.980 UI | 0.963 UI | 0.987 UI | model bench, model estimate |
| logic bench: cases that missed their expectation | 0 | 0 of 5 | | | logic bench (Verilator, typical parameters) |
| logic reset test: outputs unknown after reset | 0 | 0 | | | logic bench (Icarus 13) |
| trained codes, long route: cs, gm, rl, trim even, trim odd | - | 10, 4, 4, 33, 33 | 9, 4, 4, 33, 0 | 12, 4, 4, 0, 33 | model bench, logic on the model |
| trained codes, short route: cs, gm, rl | - | 9, 4, 3 | 9, 4, 3 | 10, 4, 3 | model bench, logic on the model |
| lane transient's CPU time per simulated bit | - (aim 2 s) | 1.63 to 1.75 s | 1.55 to 1.65 s | 2.36 to 2.51 s | lane bench under signoff in two clean-clone CI runs (2.32 / 2.11 / 3.23 s in a run beside other work) |
| bare route SDD21 at 1 GHz, 2 mm / 8 mm | -1.0 / -3.0 dB (as built) | -0.999 / -3.000 dB | same | same | benches/channel_ac.sp (bench model) |
| pad and ESD capacitance per pin at 1.1 V | 150 fF | 150.0 fF | 154.2 fF | 145.5 fF | model_rx block bench, design-time runs `python -m gapcap.blocks --corner C`, schematic |

Trim codes are the 6-bit register values (bit 5 the sign: 33 is one step down, 0 and 32 are the
mid code). The margin estimate assumes Gaussian noise of 0.55 mV rms at the slicer (0.10 mV from
the line's `.noise` run, 0.54 mV the slicer's own front-end estimate, typical) and 0.21 ps rms of
random jitter (the clock receiver's first-stage noise over its slew); the deterministic jitter is
the pattern's own ISI and crosstalk and the clock's duty error (docs/model.md). The sampling
instant is not centred yet (the clock-phase step is the next part): at slow it lies 0.07 UI from
the 1e-12 edge. A rate from the model is an estimate; the lane's 263 or 264 bits prove no low error
rate.

![slicer-input eye](docs/eye_long_typical.png)

The eye above is the slicer-input differential waveform of the first lane's typical run at the
route presets (before the deserialiser and simulator-setting changes of docs/lane_cost.md, which
moved its height by under 0.1 %; not redrawn from the trained-code runs), folded on two UIs (`python -m gapcap.plots eye build/lane/typical_long docs/eye_long_typical.png`
after `python -m gapcap.lane --corner typical`); the channel's loss and crosstalk are in
[docs/channel_loss.png](docs/channel_loss.png) and [docs/channel.md](docs/channel.md). Training of
the long route by the logic on the model at typical, step by step (`make plots-model`), and the
model's bathtub at the trained codes:

![training trace](docs/training_long.png)
![bathtub](docs/bathtub_long.png)

Route presets (gapcap/codes.py; reasons in docs/driver.md), the start codes that the benches write
into the logic's register and the clock lane's fixed codes: long, cs = 12 (194 fF), gm = 6
(6.5 uS), rl = 4 (15.9 kOhm); short, cs = 6, gm = 5, rl = 3. The search keeps rl and trains cs and
gm; since the trim DAC reaches about +-40 to 85 mV while good codes open several hundred mV, most
codes tie at the full span and the search takes the centre of the best run (docs/logic.md).

Not built yet, and so not signed: the clock-phase centring and the sampling-margin row, the pad,
cid and slicer mismatch benches, the logic's flow, the slicer's layout, two of the four faults,
register presets per route and the datasheet; each is a row of [signoff/pending](signoff/pending).
The binding rows hold on the schematic only: no block is extracted yet.

## The benches

`signoff run signoff/gapcap.toml` runs three command benches (gapcap/bench.py serves the first two):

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
  transistors, running every code that training found (cs, gm, rl, both trims), and the model's
  eye at the same codes. The bench feeds 8 parallel PRBS7 bits a word at 250 MHz into ser8to4
  through 200-ohm sources with 30-ps ramps, and the clock phases (ck250, ck500, ck1g, their
  complements, and the quadrature ck_q that launches the forwarded clock 0.5 UI late) through
  50 ohm with 30-ps ramps; the neighbouring pair carries PRBS9 through its own predriver and
  capacitive driver. 36 words (288 bits) are sent; the first 3 words are start-up (div4 reset) and
  the rest are compared: the words of both deserialisers are read where all eight outputs are
  settled, interleaved, aligned once against the sent PRBS7, and every bit is compared. It prints
  `errors`, `bits`, the slicer-input eye (`eye_mv`, `eye_ui`), `energy_pj` (per bit over whole
  words after start-up: vdd_tx, vdd_rx, vdd_cb and 1/16 of the clock lane's vdd_cl and vdd_ck),
  `model_eye_mv` and `model_error_pct` (the model's eye height against the lane's), the trained
  codes, and `cpu_s_per_bit` (the lane transient's ngspice CPU time, expansion included).
- **logic** (`make logic`): the logic's self-checking bench on Verilator around the link model with
  the typical corner's parameters (tests/cases/model_params_typical.json, made by
  `make params-typical`): both routes trained to error-free, a slicer offset beyond the trim range
  that must end in the reported calibration failure, a dead route that must end in a reported
  failure, a reset in mid-training; and an Icarus reset test that counts every output of
  gapcap_ctrl that is unknown after reset. It prints `failures` and `reset_unknowns`.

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
every row of the specification's table at the typical, slow and fast corners; the project writes
no check of its own for what it checks. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. While rows stay open it ends in SIGNOFF OPEN, which is not a sign-off: every row that
is not met, and every part not built yet, stands in [signoff/pending](signoff/pending), which CI
prints whole.

## Where things live

| path | what |
|---|---|
| spice/ | the blocks (one `.subckt` a file, each opening with its topology and the reasons for its sizes), the levels, the pad and channel models |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file (top gapcap_ctrl; docs/logic.md) |
| benches/ | plain ngspice decks, one measurement each: `python -m gapcap.runbench benches/X.sp --corner typical`; benches/model_*.sp are the block benches' deck bodies that gapcap.blocks composes with the corner's header and netlist; benches/standin/ holds the behavioural stand-ins used only while the lane bench was first closed |
| gapcap/ | the Python package: the command benches (`gapcap.bench`, `gapcap.logic_bench`), the lane deck (`gapcap.lane`), the block benches (`gapcap.blocks`), the link model (`gapcap.model`, `gapcap.params`), the margin estimate (`gapcap.margin`), training (`gapcap.training`, `gapcap.cocotb_link`), PRBS, alignment, eye, energy and word sampling, the channel generator, route presets, plots |
| tests/ | pytest: known-answer tests of the measurement code, the model, the margin, the block benches' readings, the channel, the logic; tests/logic holds the Icarus benches and a stand-in model; tests/cases the inputs the project wrote; tests/faults the planted faults (patches) |
| signoff/ | gapcap.toml (cells, benches, faults), gapcap.limits.toml and slicer.limits.toml (the locked rows, equal copies), pending |
| docs/ | channel.md, driver.md, logic.md, model.md, lane_cost.md, the plots, failures/ (each design failure: symptom, cause, fix) |
| build/ | ignored: runs, waveforms, logs |

Nothing here claims compliance with any standard; the channel is the project's own model.
