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

RESULTS_TABLE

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
