# The lane's logic: registers, sequencer, crossings and its benches

The logic of one lane is synthesisable SystemVerilog in `rtl/`, one module a file, top
`gapcap_ctrl`. It is lint-clean in Verilator 5.046 (`verilator --lint-only -Wall`), synthesises
in Yosys (`read_slang rtl/*.sv --top gapcap_ctrl; synth`: no latch, `check` finds no problem;
873 flip-flops and 5.5k generic cells before mapping, with the clock-phase step, the route presets
and the search's walk: `stat` after that `synth` on 5847d4a) and runs in Icarus 13
(`iverilog -g2012`). The stock OpenROAD flow runs it by flow/run.sh, with the crossings below
constrained in flow/constraint.sdc (the note "The logic's OpenROAD flow", docs/flow.md; its
figures are of the RTL before the route presets and the search's walk).

| module | clock | function |
|---|---|---|
| `prbs7_gen` | clk125 | 16 bits of PRBS7 (x^7 + x^6 + 1) a cycle; seed = register state, its MSB sent first (the convention of `gapcap.prbs.prbs7`) |
| `ser16to8` | clk125 -> clk250 | 16-bit words to 8 bits a clk250 cycle, lower byte first; `tx_d_o[i]` to ser8to4's `d<i>`, d0 sent first |
| `des8to16` | clk250rx -> clk125 | interleaves `rx_qe_i`/`rx_qo_i` (q0 earliest) in one of two orders, cuts 16-bit words at one of 16 bit offsets (32 slip values), crosses to clk125 through `cdc_fifo` |
| `cdc_fifo` | clk250rx -> clk125 | 8-word asynchronous FIFO, Gray pointers, two-flop synchronisers |
| `prbs7_chk` | clk125 | self-synchronising checker, saturating error counter (three cycles after a word: error bits, popcount and add each registered), lock flag |
| `regs` | clk125 | register block (map below), combinational read; the route presets by the strap |
| `seq` | clk125 | bring-up sequencer with a time-out on every step; it trains clkbuf's delay code |
| `rst_sync`, `sync2` | each domain | reset synchroniser (asynchronous assert, synchronous release); two-flop bus synchroniser |
| `gapcap_ctrl` | all | the top: ports below |

Ports of `gapcap_ctrl`: `clk125_i`, `rst_ni`, `clk250_i`, `clk250rx_i`; the static route strap
`route_long_i` (tied on the die: 1 for the long route, 8 mm; 0 for the short, 2 mm), which
selects the route's presets as the start codes (section Route presets); codes `cs_o[3:0]`,
`gm_o[2:0]`, `idle_o` (the far transmitter's, over the sideband), `rl_o[2:0]`, `trim_e_o[5:0]`,
`trim_o_o[5:0]`, `dly_o[3:0]` (this die's receiver; `dly_o` is clkbuf's delay code dly0..dly3,
bit 0 = dly0, set by the sequencer's phase steps, the DLY register in MANUAL, 8 at reset);
`tx_d_o[7:0]` (clk250); `rx_qe_i[3:0]`, `rx_qo_i[3:0]` (clk250rx); the register port
`reg_we_i`, `reg_addr_i[5:0]`, `reg_wdata_i[15:0]`, `reg_rdata_o[15:0]`; status `done_o`,
`fail_o`, `step_o[3:0]`, `score_o[6:0]` (the span of the last scored candidate), `score_n_o[5:0]`
(candidates scored since the start, wraps at 64).

## Conventions

- A 16-bit word's bit 0 is the earliest bit on the line, in both directions.
- Trims are handled as signed steps t = -31..+31. The register code is sign-magnitude: bit 5 is
  the sign (0: threshold up, +; 1: down), bits 4..0 are |t|. The sequencer assumes a slicer
  decides 1 when in_p - in_n is above its threshold, so moving the threshold up lowers the
  fraction of ones.
- The checker counts an error for every bit that differs from r[k-6] XOR r[k-7] of the received
  stream, and for every bit that follows seven received zeros (PRBS7 has at most six zeros in a
  row). Without the second rule a dead line (all zeros) satisfies the recurrence and would count
  no error. So all zeros or all ones count 16 errors a word, one flipped bit counts 3.

## Register map

16-bit registers at word addresses; writes at a clk125 edge with `reg_we_i`; reads are
combinational; an address not listed reads 0. rw = read/write, ro = read only.

| addr | name | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | restart | 0 | write 1: restart the sequencer (a one-cycle pulse; reads 0) |
| | | 1 | manual | 0 | 1: sequencer held in MANUAL, the CODES and TRIM registers drive the outputs; writing 0 restarts |
| | | 2 | route_long (ro) | - | the route strap `route_long_i` |
| 0x01 | STATUS (ro) | 3:0 | step | - | 0 START, 1 IDLE_CAL, 2 ALIGN, 3 PHASE, 4 SEARCH, 5 REPHASE, 6 CHECK, 7 DONE, 8 FAIL, 9 MANUAL (= step_o) |
| | | 7:4 | fail_step | - | the step that failed (same codes) |
| | | 10:8 | reason | - | 0 none, 1 offset beyond trim range, 2 no lock, 3 no code error-free, 4 errors in check, 5 time-out, 6 no error-free clock phase |
| | | 11 | done | - | = done_o |
| | | 12 | fail | - | = fail_o |
| | | 13 | lock | - | the checker's lock flag |
| | | 14, 15 | cal_fail_e, cal_fail_o | - | which slicer's offset is beyond the trim range |
| 0x02 | CODES | 3:0 | cs | long 10, short 9 | start code of the search (and the MANUAL code): the strapped route's preset until CODES is written |
| | | 6:4 | gm | long 4, short 4 | the same |
| | | 9:7 | rl | long 4, short 3 | RL code, held by the sequencer (0 would leave the line without a DC path: never a reset value) |
| | | 10 | idle | 1 | MANUAL only: the far driver's idle (the sequencer drives idle itself) |
| 0x03 | TRIM | 5:0, 11:6 | trim_e, trim_o | 0, 0 | MANUAL trims (sign-magnitude) |
| 0x04 | DLY | 3:0 | dly | 8 | clkbuf's delay code: ALIGN's first code (then XOR 8, 4, 12), and the MANUAL code; read at START |
| 0x05 | SEED | 6:0 | seed | 0x7f | PRBS7 seed of the transmitter; a write loads it (0 loads 0x7f) |
| 0x06 | CAL_SET | 7:0 | cal_words | 16 | words per calibration trial (8 decisions of each slicer a word) |
| | | 15:8 | trial_settle | 16 | cycles between setting a trial's codes and counting its words |
| 0x07 | TX_SETTLE | 15:0 | tx_settle | 128 | cycles waited after every transmitter code change (covers the sideband latency) |
| 0x08 | MARGIN_WORDS | 15:0 | margin_words | 32 | words per margin trial |
| 0x09 | CHECK_WORDS | 15:0 | check_words | 1024 | words of the final check |
| 0x0A | ALIGN_SET | 7:0 | align_words | 32 | words tried at each slip value |
| | | 15:8 | lock_words | 8 | consecutive error-free words for lock |
| 0x0B | CS_WIN | 3:0, 7:4 | cs_min, cs_max | 2, 15 | cs search window |
| | | 11:8 | cs_rad | 1 | the cs walk's first window: the start cs +- cs_rad, inside the window (15: the whole window) |
| 0x0C | GM_WIN | 2:0, 6:4 | gm_min, gm_max | 2, 7 | gm search window (gm 1 holds the long route's level after 32 equal bits at only 47.7 mV at slow, -40 C: the cid deck at the trained cs 10 and rl 4; the note "cid: the slicer-input level after 32 equal bits") |
| | | 10:8 | gm_rad | 1 | the gm walk's first window: the start gm +- gm_rad (7: the whole window) |
| 0x0D | TO_CAL | 15:0 | | 1024 | time-out of IDLE_CAL, cycles (408 needed) |
| 0x0E | TO_ALIGN | 15:0 | | 4096 | time-out of ALIGN (fails "no lock") |
| 0x0F | TO_SEARCH | 15:0 | | 20000 | time-out of SEARCH |
| 0x10 | TO_CHECK | 15:0 | | 2048 | time-out of CHECK |
| 0x11 | RES_CODES (ro) | 3:0, 6:4, 9:7, 13:10 | cs, gm, rl, dly | 8, 4, preset rl, 8 | trained codes (dly: the last phase step's choice; DLY until one has chosen) |
| 0x12 | RES_TRIM (ro) | 5:0, 11:6 | trim_e, trim_o | 0, 0 | calibrated trims (register codes) |
| 0x13 | RES_SCORE (ro) | 6:0, 14:8 | best, last | 0 | best span found, span of the last candidate |
| 0x14 | ERR_CNT | 15:0 | | 0 | checker's error count since its last clear (saturating; it counts a word three cycles after the word reaches the checker); a write clears it |
| 0x15 | SLIP (ro) | 4:0 | slip | 0 | slip value (bit 4 interleave order, bit 3 word phase, bits 2:0 bit offset) |
| | | 15 | overflow | 0 | the receive FIFO dropped a word (sticky until reset) |
| 0x16 | OUT_CODES (ro) | 3:0, 6:4, 9:7, 10, 14:11 | cs, gm, rl, idle, dly | | the codes on the outputs now |
| 0x17 | OUT_TRIM (ro) | 5:0, 11:6 | trim_e, trim_o | | the trims on the outputs now |
| 0x18 | CYCLES (ro) | 15:0 | | 0 | clk125 cycles since the last start, held at done or fail (saturating) |
| 0x19 | PHASE_SET | 7:0 | phase_words | 32 | words per phase trial (one trial a delay code) |
| 0x1A | TO_PHASE | 15:0 | | 1920 | time-out of PHASE and of REPHASE, each (two passes of the scan) |
| 0x1B | RES_PHASE (ro) | 3:0, 7:4, 12:8 | dly, run_start, run_len | 8, 0, 0 | the last phase step's choice, the first code and the length (0..16) of its longest error-free run |
| 0x1C | PHASE_MAP (ro) | 15:0 | | 0 | bit k = 1: delay code k was error-free in the last phase scan |

## The sequencer

```
 reset release, CTRL.restart, or leaving MANUAL
        |
      START ---------------- safe codes: idle = 1, cs/gm = CODES (the route's presets), trims 0, slip 0, dly = DLY
        |
  1 IDLE_CAL  wait tx_settle; trial at t = +31 (both slicers): nearly all ones -> beyond range;
        |     trial at t = -31: nearly all zeros -> beyond range;  any -> FAIL (offset beyond trim range)
        |     SAR over u = t + 32, bits 5..0: keep a bit when ones >= half;
        |     result t = u - 32 (clamped to -31): the last code with ones >= half
        |
  2 ALIGN     idle = 0, cs/gm = CODES, trims calibrated; wait tx_settle;
        |     trials of align_words words, each ending at the checker's lock, in the order
        |     for bit offset b = 0..15: for dly = DLY, DLY^8, DLY^4, DLY^12: slip b, then slip 16 + b
        |     lock -> PHASE;  time-out -> FAIL (no lock)
        |
  3 PHASE     for dly = 0..15: trial of phase_words words (error flag only)
        |     the longest run of consecutive error-free codes (the first on a tie), its centre
        |     rounded down: dly = start + (length - 1) / 2;  no error-free code -> FAIL (no error-free
        |     clock phase), dly back to DLY
        |
  4 SEARCH    at that dly: a walk over cs at gm = CODES.gm, then over gm at the chosen cs, each
        |     seeded at the start code (CODES): candidates up through the first window
        |     start +- rad (cs_rad, gm_rad; inside cs_min..cs_max, gm_min..gm_max), on up while a
        |     candidate reaches the best span so far, then, when the chosen run begins at the
        |     window's first code, down from there while each candidate reaches the best span;
        |     each: set codes, wait tx_settle; trial at k = 0 (calibrated trims):
        |     errors -> span 0; up: trial at k = kmax_up (= 31 - max(t_e, t_o)); errors -> binary
        |     search on 0..kmax_up-1; down: the same with kmax_dn = 31 + min(t_e, t_o); span = up + down
        |     choice: the centre (rounded down) of the longest run of consecutive candidates with
        |     the best span (first run on a tie); no span > 0 in either walk -> FAIL (no code error-free)
        |
  5 REPHASE   the chosen cs, gm; wait tx_settle; the scan of PHASE again at these codes
        |     (no error-free code -> FAIL (no error-free clock phase), fail_step REPHASE)
        |
  6 CHECK     chosen codes and dly, calibrated trims; wait tx_settle; trial of check_words words;
        |     any error -> FAIL (errors in check)
        |
  7 DONE      done_o = 1, codes held                     FAIL: fail_o = 1, step and reason in STATUS
```

A trial waits `trial_settle` cycles after its codes were set (the trims and the delay code reach
the slicers at once; the decisions then pass des8to16, the FIFO and the checker; the codes and
the step's status leave the sequencer through one register stage, a cycle after the state that
sets them, and the settle count includes that cycle, so a trial counts its words as many cycles
after its codes reach the ports as before the stage was added), clears the
checker's counter, then takes the next N valid words: it sums the ones at even and odd word
positions (during IDLE_CAL slip = 0, so even positions are the even slicer's decisions), ORs the
words' error flags, and notes the checker's lock. "Nearly all" is at least 15/16 of the trial's
decisions, "nearly none" at most 1/16. Every step counts its cycles from its entry; at its
time-out the sequencer fails with that step named (reason "time-out", or "no lock" in ALIGN). A
reset or a write of CTRL.restart starts again from START at any time. MANUAL puts the DLY
register's code on `dly_o` with the other register codes.

Since the checker is self-synchronising, any bit offset of the right interleave order locks;
the slip search in effect finds the interleave order (the word phase and bit offset only shift
the PRBS). So ALIGN tries both orders at one delay code before it moves to the next: a working
lane whose DLY code samples inside the eye locks within two trials.

### The clock-phase step

The phase steps judge a delay code by the checker's error flag, so they come after ALIGN (the
checker must follow the stream; lock itself is not required in a phase trial) and are made
twice: PHASE at the start codes, so that the emphasis search runs at a centred phase, and
REPHASE at the chosen codes, since cs and gm move the pulse and with it the eye's centre in time.

- One trial a code, 16 codes: a full scan, not a search from the current code, because the
  error-free window can sit anywhere in the range and can be split (a tie or two runs).
- Words a trial: `phase_words` = 32 (PHASE_SET, reset value): 512 decisions, 256 of each slicer.
  An error rate of 6e-3 or more at a code is then seen with 95 % chance (1 - e^-3 at 512
  bits). The trial only has to find where the eye's timing edge starts, and the bathtub's edge
  rises over a few codes, so the chosen centre keeps several codes from any code with errors;
  the final check (1024 words at the chosen codes) catches a marginal centre. 32 words keep the
  two scans at 1.8k cycles together (the time-out budget below).
- The choice: the longest run of consecutive error-free codes (0 and 15 are not neighbours: the
  range is less than 1 UI), the first run on a tie; its centre rounded down, start +
  (length - 1) / 2 (a run 2..9 gives 5; 3..14 gives 8; 0..15 gives 7). The choice is in RES_PHASE
  and RES_CODES.dly, every error-free code of the scan in PHASE_MAP.
- Where every code reads error-free, the scan runs a second pass with both trims 16 steps
  (PhStress, about 22 to 29 mV) above the calibrated ones, and that pass's run decides; where it
  finds no error-free code (an eye smaller than the stress), the first pass's all-free run does
  (the range's centre, 7). The checker is self-synchronising, so a code whose instant has moved
  past a data crossing reads error-free again (a one-bit shift of a good stream), and only a code
  on the crossing reads errors; at the calibrated threshold the crossings' spread (about 0.02 UI
  on the long route) is narrower than a delay step (0.036 to 0.055 UI), so a crossing could fall
  between two codes and the first pass read all sixteen error-free (at slow in the CI run of
  0c9001d: code 7, 0.14 UI from the next crossing; the failure note "seq: a data crossing between
  two delay codes"). The stress widens the crossing's closed zone by about twice 16 steps over
  the line's slope there, past a step. It costs a second scan, about 850 cycles (6.8 us), in
  PHASE and in REPHASE wherever the first pass is all error-free (typical and fast).
- The scan centres the sampling instants on the eye only when both of the eye's error edges fall
  inside the delay range. When every code is error-free at the stressed threshold too (an eye
  wider than the range at 512 decisions a code) the choice is the range's centre, 7; when only one edge falls inside, the
  run reaches the end of the range and the choice is the centre of that run, half way to the
  edge. Either way the choice is error-free, but not the eye's centre.
- No error-free code: FAIL with reason 6 "no error-free clock phase" and fail_step PHASE or
  REPHASE; `dly_o` goes back to the last chosen code (DLY before any choice).
- ALIGN at a code that samples on a crossing can't lock, so ALIGN moves the delay code itself:
  DLY, then DLY XOR 8 (half the range away: at least 0.3 UI for the block list's clkbuf range of
  at least 0.6 UI), then XOR
  4 and XOR 12 (for DLY = 8: 8, 0, 12, 4). An eye that contains none of these four codes (three
  codes or fewer between them: 1..3, 5..7, 9..11 or 13..15) fails ALIGN with "no lock".
- The step code grew to 4 bits (step_o[3:0], STATUS bits 3:0 and fail_step bits 7:4), the steps
  numbered in their order; the overflow flag moved from STATUS to SLIP bit 15 to make room.

### Route presets and the search's walk

One silicon serves both routes, and the route is known when the die is placed: `route_long_i`
is a static strap (tied on the die), and the register block's CODES register holds the strapped
route's preset until it is written (a write replaces it until the next reset). The register
itself has a constant reset value and a flag "written since reset"; CODES' value is the register
when the flag is set, else the strap's preset (a multiplexer): no flip-flop takes the strap as
an asynchronous reset value.

| route | strap | cs | gm | rl | the codes training found at typical |
|---|---|---|---|---|---|
| long (8 mm) | 1 | 10 | 4 | 4 | cs 10, gm 4, rl 4, trims 33 / 33, dly 7 |
| short (2 mm) | 0 | 9 | 4 | 3 | cs 9, gm 4, rl 3, trims 33 / 33, dly 7 |

The presets are the codes of the model bench at typical before they existed
(`signoff sim signoff/gapcap.toml model --corner typical --samples 0` on commit fc19ff7,
extracted slicer; its model_figures.txt), also in gapcap/codes.py (`REG_PRESETS`; a test checks
that rtl/regs.sv and it agree). Both routes trained to delay code 7, so the delay code has no
route preset: DLY keeps its reset value 8, ALIGN's first code (the order 8, 0, 12, 4 covers the
range). The trims have none either: they are calibrated from the idle line on every die. Each
preset is safe at reset: the far driver is idle through START and IDLE_CAL, rl is never 0, and cs
and gm lie inside the search windows. The driver-design codes of gapcap/codes.py (`PRESETS`: long
cs 12, gm 6, rl 4; short cs 6, gm 5, rl 3; docs/driver.md), which the benches wrote into CODES
before the strap, stay the clock lane's codes and those the block benches measure at.

The search starts from the preset by seeding a walk with it, not by sweeping the whole window
from it. The span saturates at the trim range (62 steps) on a wide plateau of codes, and a
candidate off the plateau costs about three times one on it (806 cycles against 286: its two edges
are found by binary search). In that typical run, the whole window's sweep (at the start gm 6
then) scored cs 2..5 on the long route at spans 8, 22, 39 and 52 (3224 cycles, 26 us) before the
plateau cs 6..15 at 62; the short route's plateau was cs 3..15 (cs 2 at 38), and every gm 2..7
was at 62 on both routes. With the walk (the model bench at typical on 31b746c) the long route
scored cs 9..15, then 8, 7, 6 and 5 (5 at 60, at the preset gm 4), then gm 3..7 and 2 at cs 10:
17 candidates; the short route cs 8..15, then 7 down to 2 (2 at 45), then the six gm: 20. A
sweep that only began at the preset would score the same candidates in another order and save
nothing. The walk scores the preset and its neighbours (the first window, radius CS_WIN.cs_rad =
GM_WIN.gm_rad = 1), goes on up while a candidate reaches the best span so far, and then down from
the window's first code while the chosen run begins there: on a plateau that holds the preset it
finds the same run, and so the same centre, as the whole sweep, and scores one code beyond each
edge of the plateau instead of every code beyond it. A larger radius only adds codes that the walk
scores anyway on a plateau; 15 and 7 sweep the whole window, as before the presets.

The walk is a local search: it follows the run of the best span that it meets, and a longer run
of the same span elsewhere, not joined to it, is not seen (a preset on an isolated code keeps it:
`test_walk_is_local`). Here the plateau comes from the trim range's saturation, it holds the
preset at typical, and at another corner it moves by a few codes (the long route trained cs 9,
10 and 13 at slow, typical and fast in the clean-clone CI run of 422cf10: README), which the walk
follows past its first window (`test_walk_climbs_past_the_window`). A rising span beyond the window's end is
followed the same way (each new best span restarts the run).

Training time from the preset and from the neutral code (`make train-compare
PARAMS=P`, on 5847d4a, P the params.json of the model bench at typical on 31b746c,
`signoff sim signoff/gapcap.toml model --corner typical --samples 0`, extracted slicer; the same
file as that of the run on fc19ff7 above): the preset start is what the model bench runs, the
neutral code is cs 8, gm 4 with the route's rl (the CODES reset value before the presets),
written through the register port and followed by CTRL.restart.

| route | from the preset (the strap) | from the neutral code, the walk | from the neutral code, the whole window (the logic before the presets) | sooner from the preset |
|---|---|---|---|---|
| long | 71.416 us (8927 cycles) | 71.448 us | 90.808 us | 19.39 us |
| short | 78.280 us (9785 cycles) | 78.312 us | 78.328 us | 0.05 us |

Every run trained the same codes (long cs 10, gm 4, rl 4, trims 33 / 33, dly 7; short cs 9, gm 4,
rl 3, trims 33 / 33, dly 7). The model bench on 31b746c printed train_long_us = 71.416 and
train_short_us = 78.28 (on fc19ff7, before the presets: 90.792 and 78.312, the same codes). At
typical both the preset and the neutral code lie on the plateau, so the walk from either scores
the same codes and the preset itself gains only the four cycles of the neutral code's register
writes: the long route's 19.4 us come from the walk, which does not score cs 2..4 (three codes
off the plateau at 806 cycles each), and the short route's plateau covers nearly the whole
window (cs 3..15, the walk scores cs 2..15 as the sweep did). The preset's own part would show
where the neutral code falls off the plateau; at typical it does not.

At slow (`make train-compare CORNER=slow`: the block benches at slow in a design-time run,
extracted slicer, then the six trainings; started on 1a12606, its Verilator build read rtl/ of
88cf334, which differs by comments only) every start trained the same codes again (long cs 9,
gm 4, rl 4, trims 33 / 33, dly 4; short cs 8, gm 4, rl 3, trims 33 / 33, dly 4), the walk from
the typical preset included:

| route, slow | from the preset | from the neutral code, the walk | from the neutral code, the whole window | sooner from the preset |
|---|---|---|---|---|
| long | 75.992 us (9499 cycles) | 76.024 us | 82.488 us | 6.50 us |
| short | 74.120 us (9265 cycles) | 74.152 us | 74.168 us | 0.05 us |

At fast (`make train-compare CORNER=fast`, the same kind of run, on 88cf334) the codes again
agree between the three starts (long cs 13, gm 4, rl 4, trims 33 / 33, dly 7; short cs 9, gm 4,
rl 3, trims 33 / 33, dly 7), and here the preset's own part shows: on the long route the neutral
code cs 8 lies below the plateau, so the walk from it climbs through codes off the plateau that
the walk from the preset never scores.

| route, fast | from the preset | from the neutral code, the walk | from the neutral code, the whole window | sooner from the preset |
|---|---|---|---|---|
| long | 66.424 us (8303 cycles) | 79.352 us | 106.200 us | 39.78 us (12.93 us of it the preset's own) |
| short | 75.992 us (9499 cycles) | 76.024 us | 82.488 us | 6.50 us |

## Word counts, settle counts, time-outs and the training time

Defaults (register reset values): calibration trial 16 words, margin trial 32 words, align
trial 32 words per slip, lock after 8 good words, phase trial 32 words, final check 1024
words, trial settle 16 cycles, transmitter settle 128 cycles (the benches' sideband latency is
32 cycles), windows cs 2..15 and gm 2..7 (20 candidates). A trial costs its settle, its words
and about 3 cycles of hand-over: 35 cycles (calibration), 51 (margin, phase, a failed align
trial). Since the registered compares (section Timing at the slow corner) a trial's hand-over
is a cycle longer and each search candidate takes one cycle more (StSrScore), which the
estimates below leave out (about 130 cycles, 1 us, on a working route).

| step | cycles, estimate | worst on a working route |
|---|---|---|
| IDLE_CAL | 128 + 8 x 35 = 408 | 408 |
| ALIGN | 128 + about 30 (lock at the first slip of the right order, DLY inside the eye) | 128 + 8 x 51 = 536 (the fourth delay code, the second order) |
| PHASE | 16 x 52 = 832 | 832 |
| SEARCH, per candidate | 128 + 3 x 51 = 281 when the span is the full trim range | 128 + 13 x 51 = 791 (both edges by binary search, 5 + 1 trials each) |
| SEARCH, the whole window's 20 candidates | 5620 | 15,820 |
| SEARCH, the walk | each code at most once: up to 20 candidates (17 on the long route, 20 on the short at typical: the table of section Route presets and the search's walk) | 15,820 |
| REPHASE | 128 + 832 = 960 | 960 |
| CHECK | 128 + 16 + 1024 + 3 = 1171 | 1171 |
| total | about 9,200 (74 us) | about 19,700 (158 us) |

The two phase steps add about 1,800 cycles (14 us). Time-outs 1024 (IDLE_CAL, which needs
408; it was 4096) + 4096 (ALIGN) + 1920 (PHASE) + 20000 (SEARCH) + 1920 (REPHASE) + 2048 (CHECK)
= 31,008 cycles (248 us; 1536 a phase step before its second pass, 30,240 cycles): even a
training that ends in a time-out stops within the 250 us of the specification's training row.
Each phase step takes up to 128 + 2 x 848 = 1,824 cycles with both passes.

The logic bench in the clean-clone CI run of deef2ef (the phase scan's second pass in the RTL; the
defaults below): 0 failures, 0 outputs unknown after reset; long 89.376 us, short 94.064 us, reset
89.376 us (every code error-free at both thresholds: the second pass ran in PHASE and REPHASE,
about 14 us), long_tx_slow_rx_fast 70.864 us (delay code 10; code 4 erred in the first pass) and
long_tx_fast_rx_slow 75.552 us (code 11; code 6 erred), each with 0 errors in 4096 words after
training. The table below is of earlier RTL, named in it.

Measured by the logic bench with its defaults (`python -m gapcap.logic_bench --out
build/logic/bench`: tests/cases/model_params_typical.json for the first five cases, the slow and
fast files for the mixed ones; one fixed seed, receive clock 1.3 ns after clk250, sideband 32
cycles, each case on its route's strap), on the RTL of 2696f8a (the registered compares; 6158cfd
and 97950c0 gave the same figures) and, for the column before, of fabd80a (the same run
command, the same files): 0 failures, reset_unknowns 0 in both.

| case | outcome (2696f8a) | before (fabd80a) | codes cs, gm, rl, trims, dly (both) | error-free delay codes (both) |
|---|---|---|---|---|
| long | DONE, 72.376 us (9047 cycles) | 69.336 us (8667 cycles) | 10, 4, 4, 33 / 33, 7 | 0..15 |
| short | DONE, 79.336 us (9917 cycles) | 78.280 us (9785 cycles) | 9, 4, 3, 33 / 33, 7 | 0..15 |
| offset +90 mV, even slicer | FAIL in IDLE_CAL, offset beyond trim range (even), 206 cycles | 204 cycles | | |
| dead route | FAIL in ALIGN, no lock (its time-out), 4525 cycles | 4517 cycles | | |
| reset at cycle 3000 | DONE, 74.696 us after the second release | 71.416 us | 10, 4, 4, 33 / 33, 7 | 0..15 |
| long_tx_slow_rx_fast | DONE, 65.616 us; 0 errors in 4096 words after training | 64.760 us | 11, 4, 4, 33 / 33, 10 | 0..3, 5..15 |
| long_tx_fast_rx_slow | DONE, 74.696 us; 0 errors in 4096 words after training | 73.704 us | 10, 4, 4, 33 / 33, 11 | 0..5, 7..15 |

With the code and status outputs registered, the FIFO's full flag registered and ser16to8's byte
select taken from a clk250 flip-flop (the note "flow: setup slack negative at the slow corner",
third attempt; the RTL of 7fce2dc, and of 5f72939 with the search's two-stage next step and
the FIFO's slot register, which gave every figure the same), the same run command against the
RTL of b81950b before it: 0
failures and reset_unknowns 0 in both, the same codes and error-free delay codes in every case,
and each trial a cycle longer: long 74.696 -> 75.552 us (9337 -> 9444 cycles), short 79.336 ->
80.240 us (9917 -> 10030), offset 206 -> 209 cycles, dead 4525 -> 4534 cycles, reset 70.256 ->
75.552 us, long_tx_slow_rx_fast 70.056 -> 70.864 us, long_tx_fast_rx_slow 74.696 -> 75.552 us.
The reset case's change is not the stage's: after its reset at cycle 3000 the training runs at a
different place in the model's noise, and on b81950b one search candidate (cs 5) scored a span
of 61, not 62, which ended the walk's descent a candidate sooner (its trace); on the new RTL
the case trains as the long case does, cycle for cycle. `make train-compare CORNER=typical
PARAMS=tests/cases/model_params_typical.json` on b81950b and on 7fce2dc (not run on 5f72939): the same codes from every start; long
from the preset 74.696 -> 75.552 us, from the neutral code by the walk 74.728 -> 75.584 us, by
the whole window 89.984 -> 91.088 us; short 79.336 -> 80.240, 79.368 -> 80.272, 79.384 ->
80.288 us.

The training-time tables of section Route presets and the search's walk (make train-compare)
are of the RTL before the registered compares; they were not run again.

The delay tables of the three parameter files are measured (clkbuf's delay trim; the model_clk
block bench, which steps the code on the running clock line): code 0 to code 15 span 0 to 324 ps
at typical, 0 to 351 ps at slow and 0 to 291 ps at fast (t_dly_e_s in
tests/cases/model_params_typical.json, _slow.json, _fast.json; before the code moved into model_clk
323, 351 and 289 ps). With the
typical file every delay code is error-free on both routes and the phase choice is the centre of
0..15, 7. In the two mixed cases one code inside the range has errors (4 and 6), so the longest
error-free run is the one above it and the choice is its centre (10, 11), not 7: the phase scan
is judged on a split window there, not only on the stand-in's. Every full-span candidate ties
(span 62), so the emphasis choice is the centre of the plateau that the walk follows
(section Route presets and the search's walk). The model bench's training at each corner is
in the README's results table; there the slow corner's long route trained to delay code 4 in the
clean-clone CI run of 422cf10, where the scan's run ends at the code that puts the instant on
the next crossing (README).

## Timing at the slow corner

At ss, 1.60 V, 100 C with the specification's 5 % derate a sky130hd gate takes 0.3 to 1.2 ns,
so a clk125 cycle (8 ns, 0.2 ns uncertainty) holds about 10 to 15 gates. No magnitude compare
or adder chain feeds the next-state logic in the cycle it is taken:

- prbs7_chk registers a word's error bits, then their popcount, then adds the popcount to the
  saturating count: ERR_CNT counts a word three cycles after it arrives (one before). A clear
  drops the words in flight (those before the clearing word, which the count without the
  pipeline had already counted before the clear) and the clearing word, as before. lock_o is a
  register: the run count's compares with lock_words (the count, and the count plus one) are
  taken on registers and picked by the conditions that set the count's next value, so lock_o is
  the same cycle for cycle.
- seq: the trial engine reports done a cycle after its last word, by when the ones counts'
  compares with the calibration thresholds are registered (the threshold W*8 - W/2 is itself a
  register). The settle (TX_SETTLE) and time-out flags are registered compares on the counter
  and the counter plus one, picked by the counter's next value (0, the same, or one more):
  equal to the compares they replace, since a count restarts at every change between steps that
  time out. One state, StSrScore, between a candidate's score and the walk's next step lets the
  span's and the candidates' compares (span above the best and above the best of all,
  candidate against the window's end and the range, the run lengths) be registered. The binary
  search's next midpoint, the trims there and the span are computed for both trial outcomes
  from registers that hold while a trial runs, registered, and picked by the outcome. The walk's
  first windows (the start code clamped into the window, then +- the radius) are compares of
  static settings and take two register stages.
- Settings read by these compares (TX_SETTLE, LOCK_WORDS, CAL_WORDS, CODES and the strap, the
  windows and radii, the time-outs) are static while training runs; a write to one takes effect
  a cycle later (the windows: two).

The slack before and after (the flow's synthesis step with OpenSTA at the slow Liberty, and the
flow run to the clock tree and its repair) is in the note "flow: setup slack negative at the slow corner"
(docs/failures/flow-setup-at-slow.md): clk125's worst register-to-register setup slack at slow
-1.911 ns on fabd80a and -0.005 ns on 2696f8a from synthesis alone; after the clock tree and
its repair -2.351 ns on fabd80a and -0.364 ns on 2696f8a (design-time runs).

## Clock-domain crossings (for the flow's SDC)

- clk125 and clk250 come from one source with rising edges together: the flow's SDC declares
  both on their ports with aligned waveforms (8 and 4 ns), which STA times as related clocks,
  as a clk125 generated from clk250 divided by 2 would be. `ser16to8` is then an ordinary synchronous path
  (word_q, tog_q in clk125 -> tog_seen_q, tx_d_q in clk250, a full or half clk250 period).
- clk250rx is asynchronous to both (same frequency, unknown phase). Registers that cross:
  - clk125 -> clk250rx: `u_des.u_sync_slip.sync1_q` (slip, quasi-static: the sequencer holds it
    and waits `trial_settle` before reading words);
    `u_des.u_fifo.u_sync_rptr.sync1_q` (FIFO read pointer, Gray).
  - clk250rx -> clk125: `u_des.u_fifo.u_sync_wptr.sync1_q` (write pointer, Gray);
    `u_des.u_fifo.rdata_q` from `u_des.u_fifo.mem_q` (read only after the pointer covering the
    entry has passed the synchroniser); `u_sync_ovf.sync1_q` (sticky overflow flag).
  - Resets: `rst_ni` to every `rst_sync` (asynchronous assert).
  flow/constraint.sdc bounds each crossing above by `set_max_delay -ignore_clock_latency 4.0`
  (one clk250 period) with `set_false_path -hold`, and uses no `set_clock_groups` (which would
  remove the bounds); synthesis names `rdata_q` after the port it drives, `rdata_o`.

## How the benches connect the logic to the link model

`gapcap/cocotb_link.py` (cocotb 2.1 on Verilator 5.046) drives clk125 8 ns and clk250 4 ns
(both start high at t = 0) and clk250rx 4 ns started `rx_phase_ns` later (1.3 ns by default).
At each clk250 falling edge it reads `tx_d_o` and calls the model's `run()` with those 8 bits
(d0 first); the 4 even and 4 odd decisions are driven on `rx_qe_i`/`rx_qo_i` at the next
clk250rx falling edge. Once a clk125 cycle it reads the codes: `cs_o`, `gm_o`, `idle_o` reach
the model's `set_tx_codes` through a sideband of 32 clk125 cycles (a queue), `rl_o`, the trims
and the delay code `dly_o` reach `set_rx_codes(rl, trim_e, trim_o, dly=...)` at once. The model
class is named as `module:Class` or `file.py:Class`; one whose `set_rx_codes` takes no `dly` is
refused before the simulation starts.
The route strap `route_long_i` is held from t = 0 at the route's value (1 long, 0 short; a case
may give the other), so training starts from the strapped route's presets, as on the die; no
register is written by default. A case may give register writes, made one a cycle right after
every reset release (a reset clears the registers), e.g. the neutral code for the comparison
below. The run stops at `done_o` or `fail_o` after the
last release, or after `max_cycles` (100,000 = 800 us), reported as status "timeout". With
`post_cycles` > 0 a run that reaches `done_o` goes on at the trained codes: ERR_CNT is read at
done (the final check's count), cleared, and read again after `post_cycles` cycles (one word a
cycle): `post_errors`, with the lock flag at the end as `post_lock`.

`gapcap/training.py` builds the simulation from `rtl/` into a given folder (emptied first; no
object cache; Verilator and make with the flags of the section The Verilator build's cost, no
-march flag) and runs one case:
`python -m gapcap.training --build DIR --params P.json --route long --case NAME --out R.json
[--model module:Class] [--neutral full|walk]` (`--neutral` starts from the neutral code by
register writes instead of the strapped presets). Its result holds the status, failing step and
reason, the training time (us from the last reset release to done_o), the trained codes as register values
(cs, gm, rl, trim_e, trim_o, dly), the last phase scan (`phase`: the chosen code, the longest
error-free run's start and length, every error-free code), the cycles run and a trace (time,
step, cs, gm, dly, score; an entry at every step, score or delay-code change) for a plot.

`gapcap/logic_bench.py` is the `logic` command bench (`python -m gapcap.logic_bench
[--params FILE] [--params-slow FILE] [--params-fast FILE] [--model module:Class] [--out DIR]`,
default folder `$SIGNOFF_DIR`). It runs seven cases two at a time, each on its route's strap
(long and short trained to DONE with 0 checker errors in the check; +90 mV even-slicer offset
that must end in IDLE_CAL with "offset beyond trim range" flagged on the even slicer; a dead
route that must fail in ALIGN with "no lock", no other step or reason; rst_ni low for 10 cycles
at cycle 3000, then DONE; and the long route across
two dies at two corners, `long_tx_slow_rx_fast` and `long_tx_fast_rx_slow`, with
`gapcap.params.mixed(tx, rx)` of tests/cases/model_params_slow.json and _fast.json, written to
the run folder as params_<case>.json, that must train to DONE and then run 4096 words at the
trained codes with 0 checker errors and the checker locked) and Icarus's reset test (`tests/logic/tb_reset.sv`: 20 clk125 cycles of reset with
every clock running and every input 0, then 200 cycles; every output bit that is X or Z at any
clk125 sample from the 10th reset cycle on counts; run once with the route strap at 0 and once
at 1, the counts added). It prints `failures`, `reset_unknowns`,
`training_us` (the larger of long and short, when both trained) and per case `training_us_<case>`, `cycles_<case>`
and `wall_s_<case>`; the trained codes (dly among them) and the error-free delay codes of each
trained case go to stderr, in words. A missing or garbled parameter file fails before the build;
it exits non-zero only when a simulation could not run.

`tests/test_logic.py` runs the generator against `gapcap.prbs`, the serialiser's byte order,
the checker's known answers, the reset test (and that it sees a register without its reset
value), and training on the stand-in: both routes, calibration known answers with unequal offsets
in both orders, an offset beyond range on each slicer, a dead route, a reset in the middle, the
search's choice on a table of spans over the whole window (known answer cs 8, gm 3), the walk
on that table from the long presets (the candidates it scores, in order, and the same answer),
climbing past its first window from cs 4, and kept on an isolated code (cs 12: it is local), the
neutral code's register writes, the swapped interleave order at two clock phases, the strap at
each value selecting its presets, the presets in rtl/regs.sv against gapcap/codes.py, a CODES
write replacing the strapped presets, MANUAL mode
(with the DLY register on `dly_o`), a cycle-limit time-out, and bad inputs. The phase step:
known windows of error-free delay codes 3..14 (centre 8), 2..9 (5: rounded down), every code
0..15 (7; the model at typical), at the low
end 0..4 (2; ALIGN locks at its second code, 0) and at the high end 11..15 (13; ALIGN locks at
its third code, 12), two runs of unequal length in both orders (1..3 and 7..12: 9; 2..8 and
11..13: 5) and a tie (1..4 and 9..12: 2), no error-free code (a link that locks but flips one
decision in 64: FAIL in PHASE, "no error-free clock phase"), no eye at any code (ALIGN tries 8,
0, 12, 4 and fails "no lock"), the STATUS layout with unequal fields, a model without the
`dly` keyword refused, and the run after training (0 errors on a clean link, errors counted on a
link that turns noisy after DONE, both judged as the mixed cases are), and the bench's
judgement (a dead route passes only as a failure in ALIGN with "no lock") (51 tests, 288 s
beside other work, `pytest -q tests/test_logic.py` on 31b746c; 217 s on 848ae47, with the
build's final flags).

## The Verilator build's cost

Every lane, model and pad bench run builds the logic's simulation once in its own folder
(benches share no results) and trains one route on it (lane, pad) or both (model); the logic
bench builds once and runs its seven cases; tests/test_logic.py builds once for its cases on the
stand-in. `gapcap.training.build` runs Verilator and make itself, with cocotb's runner's
commands but the project's flags:

- C++ per file. Of a build's CPU, the compiler takes nearly all, and most of it goes to
  Verilator's runtime library. Only verilated_vpi bears on the simulation's speed (every port
  read and edge callback of cocotb runs through it): with it at -O0 a training on the stand-in
  took 6.1 to 6.8 CPU-s against 4.5 to 5.5 at -Os (two runs each, beside other work). It and the
  design's fast code keep verilated.mk's -Os; verilated, verilated_threads (one thread: not used
  at run time) and the design's slow (start-up) code are compiled at -O0, through a make fragment
  read after Vtop.mk (`OPT_MAKEFILE`).
- Public signals: `--public-depth 1` (gapcap_ctrl's own signals, which hold its ports) instead
  of the runner's `--public-flat-rw` (every signal of the hierarchy): the generated design is
  smaller (Vtop___024root__0.cpp 331 kB against 445 kB for the same rtl/) and needs no
  verilated_dpi.
- No trace support (VM_TRACE=0 and no --trace, as before). Two make jobs, as before: one job
  took the same CPU (18.0 against 18.5 CPU-s for the make of an all -O0 build) and more wall time.

CPU per compile, one make -j1 each, beside other work (seconds of user time):

| file | the runner's flags (-Os everywhere, --public-flat-rw; the generated files of fc19ff7's rtl/) | the project's flags (5847d4a), two runs |
|---|---|---|
| cocotb's verilator.cpp (the simulator's main) | 1.52 | 1.69, 1.60 (-Os) |
| verilated.cpp | 7.34 | 4.65, 5.20 (-O0) |
| verilated_vpi.cpp | 5.62 | 5.56, 6.17 (-Os) |
| verilated_threads.cpp | 3.40 | 2.48, 2.83 (-O0) |
| verilated_dpi.cpp | 2.40 | not built |
| the design (Vtop__ALL.cpp) | 7.79 | 4.17, 4.73 (-Os, the slow code -O0) |
| link | 0.18 | 0.24, 0.25 |

The whole build and a training per route, user + system CPU of each command
(`/usr/bin/time python -m gapcap.training --build D`, then `--no-build --build D --params P
--route R`, P the params.json of the model bench at typical on fc19ff7, the same as on 31b746c),
the old and the new made in turn, two rounds each, beside other work:

| piece | fc19ff7 (before the presets) | 079dab2 (the presets and the walk, the runner's build, the link before) | 5847d4a |
|---|---|---|---|
| build | 31.7, 30.8 | 32.9, 29.4 | 24.4, 21.2 and 21.9, 24.8 |
| training, long route | 19.0, 20.2 (11,359 cycles, 90.792 us) | 16.8, 17.9 (8,937 cycles, 71.416 us) | 18.8, 16.3 and 17.1, 17.7 (8,937 cycles, 71.416 us) |
| training, short route | 20.9, 18.5 (9,799 cycles, 78.312 us) | 18.2, 20.7 (9,795 cycles, 78.28 us) | 21.6, 17.5 and 19.5, 18.6 (9,795 cycles, 78.28 us) |

(The 5847d4a column holds its two rounds against fc19ff7 and its two against 079dab2.) The
build fell by about a quarter, 31 to 23 CPU-s. Every training of 079dab2 and 5847d4a trained the
same codes in the same time (long cs 10, gm 4, rl 4, trims 33 / 33, dly 7, 71.416 us; short cs
9, gm 4, rl 3, trims 33 / 33, dly 7, 78.28 us), and the flags and the link's change left a
training's CPU within the spread of these runs (about 2 CPU-s). The link now looks up its
handles and edge triggers once: on the stand-in, whose own Python is small, a training took 4.5
to 4.8 CPU-s against 5.2 to 5.7 (three runs each, the same build). With the link model a
training is mostly the model's own Python: a profile of the long route's training on 079dab2
(cocotb's profiler, 21 s in all) gave 12.9 s to the model's `run` and the pulse responses it computes for
each new code set (the S-parameter cascades alone 2.5 s), and about 4.5 s to the link and
cocotb's reads and triggers. The cycle limit (100,000 cycles) bounds only a training that does
not end, so it was left alone.

## Not done

- The phase step has run on the stand-in's windows and on the measured delay tables of the
  three parameter files (every code error-free at typical; one code with errors inside the
  range in the mixed cases); a window whose two error edges both fall inside the range has
  only run on the stand-in.
- The presets and the walk were run here on the model at typical (the model bench, the logic
  bench's files, make train-compare) and at slow and fast (make train-compare, design-time
  runs); the model bench under signoff at slow, fast and slow_cold and the lane bench were not
  run with them (the pad
  bench at typical was: short route cs 9, gm 4, rl 3 through the strap, eye 426.37 mV, model
  3.07 % from it, `signoff sim signoff/gapcap.toml pad --corner typical --samples 0` on 848ae47).
- CTRL.restart is tested only as part of loading the presets (a restart right after the release),
  not in the middle of a training.
- The flow's setup slack at the slow corner was negative (docs/flow.md; the note "flow: setup
  slack negative at the slow corner"). The registered compares (section Timing at the slow
  corner) were checked by the flow's synthesis step and OpenSTA alone; the whole flow has not
  run on them, so the routed slack is not known.
