# gapcap

gapcap is a die-to-die data slice for accelerator chiplets on a silicon interposer: 16 bits plus a
forwarded clock at 2 Gb/s per bit, NRZ, differential, in SKY130 (sky130A) at 1.8 V +-5% over -40 to
105 C, one silicon for a short (2 mm) and a long (8 mm) route. Its transmitter is a capacitive
pre-emphasis driver: series MIM capacitors Cs inject charge on every transition, and a small
transconductance Gm with a large receiver load RL holds the DC level, sized so that Cs/Gm = RL*Cwire,
all three segmented so that one code set fits each route. Its receiver is two half-rate StrongARM
slicers with a capacitive offset-trim DAC, each followed by a 1:4 deserialiser, clocked from the
forwarded 1 GHz clock.

This is the first lane: every block of one data bit and of the clock lane as first-cut transistors
in hand-written SPICE, carrying PRBS7 through pads and the long route at the typical corner. The
logic, the link model, training, the other benches and the slicer's layout are not built yet; they
stand in [signoff/pending](signoff/pending).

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
```

Blocks, files and ports: [spice/](spice/) holds one `.subckt` a file; the levels `lane_tx`,
`clk_tx`, `lane_rx`, `clk_rx` and `lane` join them; `pad` and `channel` are bench models.

## Results

Every figure names its run. "schematic" means the hand-written transistor netlists with their
estimated wire loads; nothing is extracted yet, and no figure comes from a model.

Figures of the lane bench (`gapcap/lane.py`: PRBS7, long route, 8 mm, route presets, trims at mid
code) come from its design-time runs `python -m gapcap.lane --corner C`, which build the same deck
from the same cells that `signoff run` simulates in CI.

| figure | specification's limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| PRBS7 bit errors, 2 Gb/s, long route | 0 | 0 of 264 bits | 0 of 264 | 0 of 264 | lane bench, schematic |
| slicer-input eye height, differential | >= 80 mV | 301 mV | 330 mV | 265 mV | lane bench, schematic |
| slicer-input eye width | >= 0.55 UI | 0.989 UI | 0.986 UI | 0.989 UI | lane bench, schematic |
| energy per bit, random data (the specification's blocks, 1/16 of the clock lane) | <= 5 pJ/bit at typical (stretch 3) | 1.68 pJ/bit | 1.58 | 1.79 | lane bench, schematic |
| ngspice CPU time per simulated bit | - | 4.9 s | 4.1 s | 5.5 s | lane bench |
| bare route SDD21 at 1 GHz, 2 mm / 8 mm | -1.0 / -3.0 dB (as built) | -0.999 / -3.000 dB | same | same | benches/channel_ac.sp (bench model) |
| pad and ESD capacitance per pin at 1.1 V | 150 fF | 150.0 fF | 154.3 fF | 145.5 fF | benches/channel_pad_cap.sp, schematic |

![slicer-input eye](docs/eye_long_typical.png)

The eye above is the slicer-input differential waveform of the typical run, folded on two UIs
(`python -m gapcap.plots eye build/lane/typical_long docs/eye_long_typical.png` after
`python -m gapcap.lane --corner typical`); the channel's loss and crosstalk are in
[docs/channel_loss.png](docs/channel_loss.png) and [docs/channel.md](docs/channel.md).

Route presets (gapcap/codes.py; reasons in docs/driver.md): long, cs = 12 (194 fF), gm = 6
(6.5 uS), rl = 4 (15.9 kOhm); short, cs = 6, gm = 5, rl = 3. Energy split at typical (pJ/bit):
vdd_tx 0.66 (4:1 stage, predriver, driver), vdd_rx 0.59 (load, two slicers, two deserialisers),
vdd_cb 0.33 (the slicers' clock buffers), clock lane 1.54 of which 1/16 is charged.

Not built yet, and so not signed: the pad, cid and slicer mismatch benches, the link model and
training, the logic and its flow, the slicer's layout, the faults and the datasheet; each is a row
of [signoff/pending](signoff/pending). The binding rows hold on the schematic only: no block is
extracted yet.

## The lane bench

`signoff sim signoff/gapcap.toml lane --corner typical` (or `make lane`) runs `gapcap/lane.py`:
one ngspice transient of spice/lane.spice with every block of the data path and of the clock lane
as transistors. The bench feeds 8 parallel PRBS7 bits a word at 250 MHz into ser8to4 through
200-ohm sources with 30-ps ramps, and the clock phases (ck250, ck500, ck1g, their complements, and
the quadrature ck_q that launches the forwarded clock 0.5 UI late) through 50 ohm with 30-ps ramps;
the neighbouring pair carries PRBS9 through its own predriver and capacitive driver. 36 words (288
bits) are sent; the first 3 words are start-up (div4 reset) and the rest, 264 bits, are compared:
the words of both deserialisers are read at the phase where all eight outputs are settled,
interleaved, aligned once against the sent PRBS7 (latency and word alignment), and then every bit
is compared. It prints `errors`, `bits`, the slicer-input eye (`eye_mv`, `eye_ui`, over the
compared bits), `energy_pj` (per bit over whole words after start-up: vdd_tx, vdd_rx, vdd_cb and
1/16 of the clock lane's vdd_cl and vdd_ck) and `cpu_s_per_bit`.

Simulator settings: ngspice 45, one thread, gear integration, reltol = 2e-3, abstol = 1 pA,
vntol = 1 uV, largest step 20 ps (the truncation error control refines every edge), route presets
of gapcap/codes.py, trim DACs at their mid code. One transient of 164 ns took 1187 to 1585 CPU
seconds on this machine (4.1 to 5.5 s a bit), about a minute of it spent expanding the
netlist; signoff runs the three corners side by side.

## The two commands

On a fresh machine of this kind (ngspice 45, signoff, and the SKY130 kit under `$PDK_ROOT`):

    make lane      # makes the Python venv, then runs the lane bench at typical under signoff and prints its figures
    make test      # makes the venv, runs the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending

`.ci/run` installs the Debian packages it needs and calls `make test`. `make` lists every target.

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
| benches/ | plain ngspice decks, one measurement each: `python -m gapcap.runbench benches/X.sp --corner typical`; benches/standin/ holds the behavioural stand-ins used only while the lane bench was first closed |
| gapcap/ | the Python package: the lane bench (`gapcap.lane`), PRBS, alignment, eye, energy and word sampling, the channel generator, route presets |
| tests/ | pytest: the measurement code's known-answer tests, the channel's checks; tests/cases holds the inputs the project wrote |
| signoff/ | gapcap.toml (cells and benches), gapcap.limits.toml (the locked rows, an equal copy), pending |
| docs/ | channel.md, driver.md, the plots, failures/ (each design failure: symptom, cause, fix) |
| build/ | ignored: runs, waveforms, logs |

Nothing here claims compliance with any standard; the channel is the project's own model.
