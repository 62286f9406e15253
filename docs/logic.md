# The lane's logic: registers, sequencer, crossings and its benches

The logic of one lane is synthesisable SystemVerilog in `rtl/`, one module a file, top
`gapcap_ctrl`. It is lint-clean in Verilator 5.046 (`verilator --lint-only -Wall`), synthesises
in Yosys (`read_slang rtl/*.sv --top gapcap_ctrl; synth`: no latch, `check` finds no problem;
1,574 flip-flops and 8,736 generic cells before mapping with the 64-code phase scan and the
thermometer fine code, against 1,507 and 8,036 on the 32-code scan of d746ff4: `stat` after that
`synth`, design-time runs; the transmit die's code register clkpi_code alone, the same command
with `--top clkpi_code`, 82 flip-flops and 236 generic cells) and runs in Icarus 13
(`iverilog -g2012`). The stock OpenROAD flow runs it by flow/run.sh, with the crossings below
constrained in flow/constraint.sdc (the note "The logic's OpenROAD flow", docs/flow.md; its
figures are of the RTL before the route presets and the search's walk).

| module | clock | function |
|---|---|---|
| `gapcap_bit` | all three | the bit's data path: `prbs7_gen`, `ser16to8`, `des8to16` with its `cdc_fifo`, the FIFO's overflow flag through `sync2`, `prbs7_chk`, and the bit's trim codes' output register |
| `prbs7_gen` | clk125 | 16 bits of PRBS7 (x^7 + x^6 + 1) a cycle; seed = register state, its MSB sent first (the convention of `gapcap.prbs.prbs7`) |
| `ser16to8` | clk125 -> clk250 | 16-bit words to 8 bits a clk250 cycle, lower byte first; `tx_d_o[i]` to ser8to4's `d<i>`, d0 sent first |
| `des8to16` | clk250rx -> clk125 | interleaves `rx_qe_i`/`rx_qo_i` (q0 earliest) in one of two orders into a registered history, cuts 16-bit words at one of 16 bit offsets (32 slip values) in two registered stages, crosses to clk125 through `cdc_fifo` |
| `cdc_fifo` | clk250rx -> clk125 | 8-word asynchronous FIFO, Gray pointers, two-flop synchronisers; a registered write port, at most one write every two cycles, whose entry enables are flip-flops of their own (one an entry) |
| `prbs7_chk` | clk125 | self-synchronising checker, saturating error counter (three cycles after a word: error bits, popcount and add each registered), lock flag |
| `regs` | clk125 | register block (map below), registered read (a one-hot address register, then the read register: two cycles of read latency); the route presets by the strap |
| `seq` | clk125 | the sequencer's top: a one-hot step register over the step modules below, the codes' and the status's output stage, the time-out's and the failure's bookkeeping; it trains the shared phase code (the transmit die's phase interpolator clkpi) |
| `seq_cal` | clk125 | step IDLE_CAL: offset calibration of both slicers |
| `seq_align` | clk125 | step ALIGN: slip values and ALIGN's four shared codes until the checker locks |
| `seq_phase` | clk125 | steps PHASE and REPHASE: the shared code's scan, its choice and check |
| `seq_search` | clk125 | step SEARCH: the emphasis codes' walks scored by vertical margin |
| `seq_check` | clk125 | step CHECK: the final error-free trial |
| `seq_trial` | clk125 | the trial engine all steps share: settle, checker clear, words, ones counts, error flag, lock |
| `seq_timer` | clk125 | the timer all steps share: the running step's time-out and the settle wait after a transmitter code change |
| `codestep` | clk125 | the clock codes' output stage: the shared phase code (binary, `cpi_o`, to the sideband) and the bit's fine code (as clkbuf's thermometer lines `dt_o`) move one code step at a time, at least 4 cycles (32 ns) apart; a trial waits CPI_SETTLE cycles after a step of the shared code |
| `clkpi_code` | the transmit die's logic clock | the transmit die's code register of clkpi (not in `gapcap_ctrl`, which has no sideband receiver for cs and gm either): the 6-bit code from the sideband through a synchroniser that takes it only when two consecutive samples agree, decoded to clkpi's 64 one-hot lines u<j>p<p> in flip-flops (section The clock codes) |
| `rst_sync`, `sync2` | each domain | reset synchroniser (asynchronous assert, synchronous release); two-flop bus synchroniser |
| `gapcap_ctrl` | all | the top: one bit (`gapcap_bit`), the controller (`seq`, `codestep`), the registers; ports below |

The per-bit parts (`gapcap_bit`) are kept apart from the controller that owns what the bits
share: the far driver's codes, the shared phase code and the clock codes' one-step rule
(`codestep` steps the bit's fine code too, since the rule spans both codes). This version has
one bit; the bit count is not a parameter yet (section Not done).

Each file's header lists its states, its time-out, what it reads and what it drives.

Ports of `gapcap_ctrl`: `clk125_i`, `rst_ni`, `clk250_i`, `clk250rx_i`; the static route strap
`route_long_i` (tied on the die: 1 for the long route, 8 mm; 0 for the short, 2 mm), which
selects the route's presets as the start codes (section Route presets); codes `cs_o[3:0]`,
`gm_o[2:0]`, `idle_o` and `cpi_o[5:0]` (the far transmitter's, over the sideband; `cpi_o` is
the shared phase code of the transmit die's phase interpolator clkpi, 0..63 in binary, one
flip-flop a bit in codestep, set by the sequencer's phase steps, the CDLY register in MANUAL, 16 at
reset), `rl_o[2:0]`, `trim_e_o[5:0]`, `trim_o_o[5:0]`, `dt_o[19:0]` (this die's receiver; `dt_o`
is clkbuf's per-bit fine deskew code 0..20 as its 20 thermometer lines dt1..dt20, bit k - 1 =
dt<k>, set for every k up to the code, one flip-flop a line, the DLY register's code, held through
training, 10 at reset; both clock codes move one step at a time, section The clock codes);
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

16-bit registers at word addresses; writes at a clk125 edge with `reg_we_i`. Reads are
registered, with a read latency of two clk125 cycles: the address on `reg_addr_i` at a clk125
edge is taken into the address register (one-hot) at that edge, the register it names is read
into the read register at the next edge, and `reg_rdata_o` holds that value until the edge after
(a register written at the edge that takes the address reads its new value). A host drives the
address before an edge and takes the data after the second edge from it (gapcap/cocotb_link.py,
`READ_LATENCY`). An address not listed reads 0. rw = read/write, ro = read only.

| addr | name | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | restart | 0 | write 1: restart the sequencer (a one-cycle pulse; reads 0) |
| | | 1 | manual | 0 | 1: sequencer held in MANUAL, the CODES and TRIM registers drive the outputs; writing 0 restarts |
| | | 2 | route_long (ro) | - | the route strap `route_long_i` |
| 0x01 | STATUS (ro) | 3:0 | step | - | 0 START, 1 IDLE_CAL, 2 ALIGN, 3 PHASE, 4 SEARCH, 5 REPHASE, 6 CHECK, 7 DONE, 8 FAIL, 9 MANUAL (= step_o) |
| | | 7:4 | fail_step | - | the step that failed (same codes) |
| | | 10:8 | reason | - | 0 none, 1 offset beyond trim range, 2 no lock, 3 no code error-free, 4 errors in check, 5 time-out, 6 no eye edge (the phase scan saw no closed zone, or in REPHASE no error-free code) |
| | | 11 | done | - | = done_o |
| | | 12 | fail | - | = fail_o |
| | | 13 | lock | - | the checker's lock flag |
| | | 14, 15 | cal_fail_e, cal_fail_o | - | which slicer's offset is beyond the trim range |
| 0x02 | CODES | 3:0 | cs | long 10, short 9 | start code of the search (and the MANUAL code): the strapped route's preset until CODES is written |
| | | 6:4 | gm | long 4, short 4 | the same |
| | | 9:7 | rl | long 4, short 3 | RL code, held by the sequencer (0 would leave the line without a DC path: never a reset value) |
| | | 10 | idle | 1 | MANUAL only: the far driver's idle (the sequencer drives idle itself) |
| 0x03 | TRIM | 5:0, 11:6 | trim_e, trim_o | 0, 0 | MANUAL trims (sign-magnitude) |
| 0x04 | DLY | 4:0 | dly | 10 | clkbuf's per-bit fine deskew code, 0..20 (a write above 20 sets 20): on `dt_o` as its thermometer lines through training and in MANUAL (not trained in this version) |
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
| 0x0E | TO_ALIGN | 15:0 | | 3072 | time-out of ALIGN (fails "no lock") |
| 0x0F | TO_SEARCH | 15:0 | | 20000 | time-out of SEARCH |
| 0x10 | TO_CHECK | 15:0 | | 1536 | time-out of CHECK |
| 0x11 | RES_CODES (ro) | 3:0, 6:4, 9:7, 14:10 | cs, gm, rl, dly | 8, 4, preset rl, 10 | trained codes (dly: the DLY register, held; the trained shared code is in RES_PHASE) |
| 0x12 | RES_TRIM (ro) | 5:0, 11:6 | trim_e, trim_o | 0, 0 | calibrated trims (register codes) |
| 0x13 | RES_SCORE (ro) | 6:0, 14:8 | best, last | 0 | best span found, span of the last candidate |
| 0x14 | ERR_CNT | 15:0 | | 0 | checker's error count since its last clear (saturating; it counts a word three cycles after the word reaches the checker); a write clears it |
| 0x15 | SLIP (ro) | 4:0 | slip | 0 | slip value (bit 4 interleave order, bit 3 word phase, bits 2:0 bit offset) |
| | | 15 | overflow | 0 | the receive FIFO dropped a word (sticky until reset) |
| 0x16 | OUT_CODES (ro) | 3:0, 6:4, 9:7, 10, 15:11 | cs, gm, rl, idle, dly | | the codes on the outputs now (dly: the fine code on `dt_o`, in binary; the shared phase code: OUT_CDLY) |
| 0x17 | OUT_TRIM (ro) | 5:0, 11:6 | trim_e, trim_o | | the trims on the outputs now |
| 0x18 | CYCLES (ro) | 15:0 | | 0 | clk125 cycles since the last start, held at done or fail (saturating) |
| 0x19 | PHASE_SET | 7:0 | phase_words | 32 | words per phase trial (one trial a shared phase code, and each trial of the check) |
| | | 12:8 | n_half | 16 | N_half: shared phase codes in half a UI, for the phase step's one-zone rule (16: the interpolator's code is T/64, 1/32 UI, at every corner) |
| 0x1A | TO_PHASE | 15:0 | | 8960 | time-out of PHASE and of REPHASE, each |
| 0x1B | RES_PHASE (ro) | 5:0 | cdly | 16 | the last phase step's shared code (before a choice: CDLY, then the code ALIGN locked at) |
| | | 7:6 | rule | 0 | 0 none (PHASE: no error-free code, ALIGN's code kept; or the step failed), 1 the centre of an error-free run between two closed zones, 2 one zone, x + N_half, 3 one zone, x - N_half |
| | | 9:8 | cand | 0 | the candidate the check took: 0 c0, 1 c0 + 1, 2 c0 - 1, 3 none passed (c0 kept) |
| | | 10 | check_failed | 0 | cand = 3 |
| | | 14:11 | zones | 0 | closed zones (runs of codes in error) seen by the scan, saturating at 15 |
| 0x1C | PHASE_MAP (ro) | 15:0 | | 0 | bit k = 1: shared phase code k was error-free in the last phase scan (codes 0..15) |
| 0x1D | CDLY | 5:0 | cdly | 16 | the shared phase code (the transmit die's interpolator clkpi, 0..63): ALIGN's first code (then XOR 16, 8, 24), and the MANUAL code; read at START and at ALIGN's entry |
| 0x1E | PHASE_MAP_HI (ro) | 15:0 | | 0 | the same for codes 16..31 (bit k - 16) |
| 0x1F | OUT_CDLY (ro) | 5:0, 11:6, 15 | cdly, target, stepping | 16, 16, 0 | the shared code on `cpi_o` now, the code it moves toward, 1 while either clock code is not at its target or the sideband's settle after a shared-code step (CPI_SETTLE) is still counting |
| 0x20 | PHASE_MAP_2 (ro) | 15:0 | | 0 | the same for codes 32..47 (bit k - 32) |
| 0x21 | PHASE_MAP_3 (ro) | 15:0 | | 0 | the same for codes 48..63 (bit k - 48) |
| 0x22 | CPI_SETTLE | 7:0 | cpi_settle | 48 | clk125 cycles after a step of the shared phase code before a trial's settle count starts: the sideband's latency to the transmit die and its code register's 3 to 4 cycles (48: the benches' sideband of 32 cycles, 4 for the register, 12 to spare) |

## The sequencer

```
 reset release, CTRL.restart, or leaving MANUAL
        |
      START ---------------- safe codes: idle = 1, cs/gm = CODES (the route's presets), trims 0, slip 0, cdly = CDLY
        |                    (dly = DLY throughout; both clock codes step one code at a time, 4 cycles apart)
        |
  1 IDLE_CAL  wait tx_settle; trial at t = +31 (both slicers): nearly all ones -> beyond range;
        |     trial at t = -31: nearly all zeros -> beyond range;  any -> FAIL (offset beyond trim range)
        |     SAR over u = t + 32, bits 5..0: keep a bit when ones >= half;
        |     result t = u - 32 (clamped to -31): the last code with ones >= half
        |
  2 ALIGN     idle = 0, cs/gm = CODES, trims calibrated; wait tx_settle;
        |     trials of align_words words, each ending at the checker's lock, in the order
        |     for bit offset b = 0..15: for cdly = CDLY, CDLY^16, CDLY^8, CDLY^24: slip b, then slip 16 + b
        |     lock -> PHASE;  time-out -> FAIL (no lock)
        |
  3 PHASE     trims = calibrated + 24 (PhStress, the stressed threshold); for cdly = 0..63: trial of
        |     phase_words words (error flag only); closed zones = runs of codes in error
        |     c0: the centre (rounded down) of the longest error-free run between two zones (the
        |     first on a tie); else one zone at x (its centre, rounded half up): x + N_half or
        |     x - N_half, whichever lies inside 0..63 with more room (+ on a tie)
        |     check: c0, c0 + 1, c0 - 1 in turn (inside the range, error-free in the scan): trials at
        |     the calibrated trims + 24 and - 24; the first with no error in both is taken (none:
        |     c0 kept, the check flag set); trims back to calibrated
        |     no zone -> FAIL (no eye edge), cdly back; no error-free code -> ALIGN's code kept
        |
  4 SEARCH    at that cdly: a walk over cs at gm = CODES.gm, then over gm at the chosen cs, each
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
  5 REPHASE   the chosen cs, gm; wait tx_settle; the scan and check of PHASE again at these codes
        |     (no zone or no error-free code -> FAIL (no eye edge), fail_step REPHASE)
        |
  6 CHECK     chosen codes and cdly, calibrated trims; wait tx_settle; trial of check_words words;
        |     any error -> FAIL (errors in check)
        |
  7 DONE      done_o = 1, codes held                     FAIL: fail_o = 1, step and reason in STATUS
```

A trial waits until both clock codes' outputs have reached the codes under trial (they step one
code at a time, section The clock codes) and, after a step of the shared phase code,
CPI_SETTLE cycles more (the sideband to the transmit die), then `trial_settle` cycles (the trims
reach the slicers at once; the decisions then pass des8to16, the FIFO and the checker; the codes and
the step's status leave the sequencer through one register stage, a cycle after the state that
sets them, and the settle count includes that cycle, so a trial counts its words as many cycles
after its codes reach the ports as before the stage was added), clears the
checker's counter, then takes the next N valid words: it sums the ones at even and odd word
positions (during IDLE_CAL slip = 0, so even positions are the even slicer's decisions), ORs the
words' error flags, and notes the checker's lock. "Nearly all" is at least 15/16 of the trial's
decisions, "nearly none" at most 1/16. Every step counts its cycles from its first cycle; when
it has run more than its time-out's cycles (a time-out of T ends the step in its cycle T + 1)
the sequencer fails with that step named (reason "time-out", or "no lock" in ALIGN). A reset or
a write of CTRL.restart starts again from START at any time. MANUAL puts the register codes on
the outputs; the CDLY and DLY registers' codes reach `cpi_o` and `dt_o` by single steps.
Every change of step (a step's end, CTRL.restart, MANUAL, a time-out) aborts the trial engine:
a trial in flight is dropped with any done still in its pipeline, so an old trial's outcome
never lands in a new step or a new training.

### The sequencer's modules

`seq` is a small top: a one-hot register of the ten steps (START ... MANUAL, their codes the
STATUS step codes), a flag for a step's first cycle, the failed step and reason, the codes'
output stage and the status's. Each step is a module of its own, started in its step's first
cycle and ending it with a one-cycle ok or fail pulse; all share one trial engine (`seq_trial`)
and one timer (`seq_timer`), and a module returns to idle whenever its step is not the running
one. The states of each (every module's states are one-hot flip-flops):

| module | states | time-out | reads | drives |
|---|---|---|---|---|
| `seq` | START, IDLE_CAL, ALIGN, PHASE, SEARCH, REPHASE, CHECK, DONE, FAIL, MANUAL (one-hot) | the running step's, from `seq_timer` | CTRL, the settings, the modules' pulses | cs, gm, idle (registered), the trims' next codes and load, the shared code's target, slip, STATUS's fields |
| `seq_cal` | WAIT, HI, LO, SAR | TO_CAL | CAL_SET's words, the trial's ones counts | the trims under trial, the calibrated trims, cal_fail_e / _o |
| `seq_align` | WAIT, TRY | TO_ALIGN ("no lock") | CDLY, the trial's lock | slip, the shared code under trial |
| `seq_phase` | WAIT (REPHASE only), SCAN, EVAL, CAND, CHKHI, CHKLO, REJ | TO_PHASE, each of PHASE and REPHASE | the calibrated trims, the last chosen shared code, N_half, the trial's error flag | the shared code under trial and chosen, the trims under trial, RES_PHASE's and PHASE_MAP's fields |
| `seq_search` | WAIT, K0, UPEND, UPBIN, DNEND, DNBIN, SCORE, NEXT, FIN | TO_SEARCH | CODES, CS_WIN, GM_WIN, the calibrated trims, the trial's error flag | cs and gm under trial, the trims under trial, the choice, RES_SCORE, score_o, score_n_o |
| `seq_check` | WAIT, RUN | TO_CHECK | the trial's error flag | the trial's start (the codes are the choices, driven by `seq`) |
| `seq_trial` | SETTLE, COUNT | none (the step's) | the running step's trial start and word count, trial_settle, at_tgt, the checker | the checker's clear, done, error flag, lock, ones counts |
| `seq_timer` | (two down counters) | counts them | the step's first cycle and time-out register, TX_SETTLE | the time-out flag, the settle wait's end |

Timing: no trial outcome drives a select in the cycle it arrives through a state decode. The
outcome (the trial engine's registered error flag, lock or done) meets a one-hot state flip-flop
and picks among registers computed while the trial ran: the calibration's compares of the ones
counts (registered the cycle after done, acted on the cycle after that), the binary search's
next bounds, midpoint, end flag, result, trims and span for both outcomes (two register stages),
the search's static arithmetic (the windows, kmax_up, kmax_dn, the trims at them) and the phase
step's stressed and lowered trims (registers of static values), the phase scan's run lengths
and its choice's three stages. The time-out and settle counts are down counters ended by a
zero test of a flip-flop bus. A trial's two popcounts are registered before they are added, so
done comes two cycles after the last word as before (the calibration acts a cycle later).

After DONE or FAIL nothing of the sequencer moves: every step module is idle, the trial
engine's counters and the timer stand still and the codes hold (the checker and the FIFO keep
running for ERR_CNT and the run after training). No clock is gated.

Since the checker is self-synchronising, any bit offset of the right interleave order locks;
the slip search in effect finds the interleave order (the word phase and bit offset only shift
the PRBS). So ALIGN tries both orders at one shared code before it moves to the next: a working
lane whose CDLY code samples inside the eye locks within two trials. ALIGN's entry sets the
shared code to CDLY again, and its other codes CDLY XOR 16, 8 and 24 (for CDLY = 16: 16, 0,
24, 8): with 32 codes a UI the four lie a quarter of a UI apart over one UI, so a crossing's
closed zone at the calibrated threshold (about 0.03 to 0.1 UI noise-free, section The
clock-phase step) spoils at most one of them.

### The clock-phase step

The phase steps judge a shared phase code (the transmit die's phase interpolator clkpi: 64
codes, code c at c x T/64, T = 1 ns = 2 UI, so 1/32 UI a code and half a UI exactly 16 codes at
every corner) by the checker's error flag, so they come after ALIGN (the checker must follow the
stream; lock itself is not required in a phase trial) and are made twice: PHASE at the start
codes, so that the emphasis search runs at a centred phase, and REPHASE at the chosen codes,
since cs and gm move the pulse and with it the eye's centre in time. clkbuf's per-bit fine code
(DLY) is held at the register's value throughout.

The scan covers the whole range, 0..63: two UI, so it holds two data crossings 32 codes apart,
and the longest error-free run is no longer the eye's centre by itself: a run can run from a
crossing to the range's end, or across a crossing that falls between two codes (the
self-synchronising checker reads a code whose instant has moved past a crossing error-free: a
one-bit shift of a good stream). So the scan looks for the crossings themselves:

- One trial a code, 64 codes, all at the stressed threshold: both trims PhStress = 24 steps above
  the calibrated ones (clamped at +31). A code in error is on a crossing's closed zone; a run of
  such codes is one closed zone. The stress makes each zone wider than a code's step, so that no
  crossing falls between two codes unseen: the noise-free zone at each route's preset codes
  (`python -m gapcap.phase_zone` on the three parameter files of the clock blocks before the
  interpolator) was 0.066 UI on the long route at typical at 24 steps and 0.078 to 0.41 UI on the
  other five route and corner pairs, against the interpolator's 1/32 UI (0.031 UI) a code.
- Words a trial: `phase_words` = 32 (PHASE_SET, reset value): 512 decisions, 256 of each slicer;
  an error rate of 6e-3 or more at a code is seen with 95 % chance (1 - e^-3 at 512 bits).
- The choice c0:
  - where an error-free run lies between two closed zones: the centre of the longest such run
    (the first on a tie), rounded down, start + (length - 1) / 2. The two zones are two
    crossings 1 UI apart, so the run's centre is the eye's centre whatever the code's step. Over
    two UI the scan normally sees both crossings and this rule applies.
  - where only one zone is seen (the other cut by the range's end, or missed), its centre x
    ((first + last) / 2, rounded half up): x + N_half or x - N_half, whichever lies inside 0..63
    with more room to the nearer end (+ on a tie). N_half is PHASE_SET bits 12:8 (reset 16: half a
    UI is 16 codes of the interpolator at every corner; its error is (true half UI in codes -
    N_half) x the step, which only the interpolator's own step error makes nonzero).
  - no closed zone (every code error-free at the stressed threshold): FAIL with reason 6 (no eye
    edge), and the shared code goes back to the last choice. A range of two UI holds a crossing,
    so a scan that saw none has missed it and any code could lie on it.
  - no error-free code: in PHASE, where the start codes' eye can be smaller than the stress
    (a die whose presets miss), the code ALIGN locked at (at the calibrated threshold) is kept
    for SEARCH (RES_PHASE rule 0) and REPHASE centres at the chosen codes; in REPHASE, FAIL with
    reason 6.
- The check: at the candidate, two trials at the calibrated trims + 24 and - 24 steps (PhStress
  is the reach). A candidate with an error in either is rejected for the next, in the order c0,
  c0 + 1, c0 - 1 (a candidate outside 0..63 or in error in the scan is skipped without a trial);
  the first with no error in both is taken. Where all three are rejected c0 is kept, RES_PHASE's
  check flag is set, and training goes on (CHECK judges the code at the calibrated threshold).
- The choice is in RES_PHASE (with its rule, the candidate taken, the check flag and the count of
  closed zones), every error-free code of the scan in PHASE_MAP (codes 0..15), PHASE_MAP_HI
  (16..31), PHASE_MAP_2 (32..47) and PHASE_MAP_3 (48..63).
- ALIGN at a code that samples on a crossing can't lock, so ALIGN moves the shared code itself:
  CDLY, then CDLY XOR 16 (half a UI away), then XOR 8 and XOR 24 (for CDLY = 16: 16, 0, 24, 8),
  a quarter of a UI apart. An eye that contains none of these four codes (seven codes or fewer
  between them, under a quarter of a UI) fails ALIGN with "no lock".
- The scan never crosses the code's wrap (section The clock codes), so it runs 0 up to 63 and the
  check's candidates stay inside 0..63.

A phase step takes, on the stand-in link at the long route's presets (`pytest
tests/test_logic.py`'s cases, design-time run): PHASE 7,000 cycles (the move from ALIGN's code to
0, 16 steps of 4 cycles, then 64 trials of about 105 cycles: the step, CPI_SETTLE's 48, the
trial's settle of 18, its 32 words and the hand-over; the choice's 4 cycles, the move to c0 and
the check's two trials), REPHASE 7,129 (with tx_settle's 128). Its worst case, with the move to
or from code 63 and the check rejecting all three candidates, is about 7,900 cycles; the
time-out TO_PHASE is 8,960 for each.

### The clock codes

The shared phase code leaves codestep (rtl/codestep.sv) in binary on `cpi_o`, one flip-flop a
bit, and crosses the sideband, as cs and gm do, to the transmit die's code register
rtl/clkpi_code.sv. That register takes it into the transmit die's logic clock through a
synchroniser: each bit through two flip-flops, then a third stage, and the code is taken only
when two consecutive samples agree. The sideband is assumed to be six static wires whose bits of
one change arrive within one period of that clock (less the flip-flops' setup and hold), each
code held at least 32 ns (3 periods of a 125 MHz clock or more); then at most one sample of a
change mixes old and new bits (31 -> 32 changes all six and could read 0 or 63 there), it
differs from both its neighbours, and it is never taken. The code is decoded to clkpi's 64
one-hot lines u<j>p<p> (unit j takes phase floor((c + j) / 16) mod 4; the line is high when unit
j takes phase p), each a flip-flop, so a +-1 step changes exactly one unit's two lines at one
clock edge, 63 -> 0 among them (the unit tests step every code both ways, and once with the six
bits arriving 1.2 ns apart). From codestep's step to clkpi's lines the code takes the
sideband's latency and the register's 3 to 4 cycles; codestep holds its at-target flag low for
CPI_SETTLE cycles (reset 48: the benches' sideband of 32 cycles, 4 for the register, 12 to
spare) after each step of the shared code, so that a trial's settle count starts only once the
phase has moved. The link bench (gapcap/cocotb_link.py) hands the code to the model through the
same sideband and CPI_REG_CYCLES = 4 cycles for the register.

The fine code leaves as clkbuf's 20 thermometer lines (`dt_o`, one flip-flop a line): a step
toggles exactly one line, and any mix of lines is a valid code, so it is safe while data runs.
Both codes move toward their targets (the sequencer's shared code, or CDLY in MANUAL; the DLY
register) by +1 or -1 on the code's value, and two steps, of either code, are no closer than
StepGap = 4 clk125 cycles (32 ns); the shared code goes first where both differ. Whether each
code is at its target and which way it steps are registered every cycle, so that no magnitude
compare lies between a target's source and the outputs' flip-flops (the fine code's compare,
unregistered, was the slowest path into codestep at synthesis, 0.32 ns of setup slack at slow
with ideal clocks: the stock flow's synthesis and OpenSTA on its netlist, design-time run; 2.14 ns
registered); a target changed in the cycle of a step is followed from the next step on. StepGap is a
localparam, not a register, so that no write can shorten the gap: a MANUAL write of CDLY from 15
to 0 comes out as fifteen steps over 60 cycles (`test_manual_write_steps_one_code_at_a_time`).

The logic never takes the shared code across its wrap (63 -> 0), although clkpi takes that as one
step: the 64 codes span the clock's whole period, so every phase is reachable without it, and a
phase moved forward through the wrap samples two bits later than the same code reached the other
way, which would move the received stream against ALIGN's slip value (and the model's numbering
of the bits).

The trial engine starts a trial's settle count only once both outputs have reached the codes
under trial and CPI_SETTLE has passed (`at_tgt`), so each trial's words are taken at its own
code. OUT_CDLY shows the shared code on the output, its target and whether a code is still
stepping or settling. On a FAIL the shared code goes back by single steps; fail_o rises at once,
before the code has arrived. rst_ni is the one exception: it sets every flip-flop at once, so an
assertion in the middle of operation puts the reset codes (cdly 16, dly 10) on the outputs in
one change (the link is down during a reset anyway), and the transmit die's register follows
in one change too; CTRL.restart and leaving MANUAL go through the steps. The logic bench's check
of every DONE case allows exactly that change in the two cycles after a reset's assertion (the
reset case).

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
route preset: DLY kept its reset value (8 then, 10 on the 21-code fine code); the shared code
CDLY has none either (reset 16, ALIGN's first code; the order 16, 0, 24, 8 covers one UI). The trims have none either: they are calibrated from the idle line on every die. Each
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
32 cycles), CPI_SETTLE 48 cycles after each step of the shared phase code, windows cs 2..15 and
gm 2..7 (20 candidates). A trial costs its settle, its words
and about 3 cycles of hand-over: 35 cycles (calibration), 51 (margin, phase, a failed align
trial). Since the registered compares (section Timing at the slow corner) a trial's hand-over
is a cycle longer and each search candidate takes one cycle more (StSrScore), which the
estimates below leave out (about 130 cycles, 1 us, on a working route).

| step | cycles, estimate | worst on a working route |
|---|---|---|
| IDLE_CAL | 128 + 8 x 35 = 408 | 408 |
| ALIGN | 128 + about 30 (lock at the first slip of the right order, CDLY inside the eye) | 128 + 8 x 51 + 64 steps x 4 + 3 x 48 = about 940 (the fourth shared code, the second order; 16, 24, 16 and 8 steps between the codes, CPI_SETTLE after each move) |
| PHASE | 16 steps x 4 + 64 x 105 + 4 + the move to c0 + 2 x 105 = about 7,000 (7,000 on the stand-in) | about 7,900 (the moves to and from code 63, the check rejecting all three candidates) |
| SEARCH, per candidate | 128 + 3 x 51 = 281 when the span is the full trim range | 128 + 13 x 51 = 791 (both edges by binary search, 5 + 1 trials each) |
| SEARCH, the whole window's 20 candidates | 5620 | 15,820 |
| SEARCH, the walk | each code at most once: up to 20 candidates (17 on the long route, 20 on the short at typical: the table of section Route presets and the search's walk) | 15,820 |
| REPHASE | 128 + the move to 0 + about 6,900 = about 7,150 (7,129 on the stand-in) | about 8,100 |
| CHECK | 128 + 16 + 1024 + 3 = 1171 | 1171 |
| total | about 22,000 (176 us; 22,026 cycles, 176.2 us on the stand-in's long route) | about 32,300 (258 us) |

The two phase steps take about 14,000 cycles (112 us) on the 64-code scan with CPI_SETTLE 48:
three times the 32-code scan of clkdly, which took about 4,000 (32 us) with no sideband wait. A
training on a working route stays under the 250 us of the specification's training row (176 us
on the stand-in), but the worst case on a working route, the search's 15,820 cycles with both
phase steps at their worst, is about 258 us: above it. Time-outs (register reset values) 1024
(IDLE_CAL, which needs 433 measured) + 3072 (ALIGN, which needs at most about 940) + 8960 (PHASE)
+ 20000 (SEARCH) + 8960 (REPHASE) + 1536 (CHECK, which needs 1175 measured) = 43,552 cycles =
348.4 us: a training that ends in a time-out no longer stops within 250 us (it did with the
32-code scan: 30,752 cycles, 246.0 us). What the phase steps spend is mostly CPI_SETTLE (64 x 48
cycles a scan) and the words (64 x 32); a shorter sideband, or a scan of one UI (33 codes: the
eye repeats every 32 codes), would bring both back under 250 us. The measured step lengths
(cycles from a step's first trace entry to the next step's) are printed by the logic bench per
case (`cycles_<step>_<case>`).

The logic bench on the split sequencer (the step modules, the shared trial engine and timer,
the registered read port and the FIFO's and des8to16's registered stages: `python -m
gapcap.logic_bench --out build/logic/r4`, design-time run on the RTL of a684ff1, the committed
parameter files), against the same command on 34745a5 before it (`--out build/logic/base`):
0 failures and 0 outputs unknown after reset in both; every case trained the same codes, the
same shared code with the same rule and the same error-free codes, at the same instants; each
training 19 cycles (0.152 us) longer:

| case | 34745a5 | a684ff1 | IDLE_CAL, ALIGN, PHASE, SEARCH, REPHASE, CHECK (cycles, a684ff1) |
|---|---|---|---|
| long | DONE, 93.216 us (11,652 cycles) | DONE, 93.368 us (11,671) | 443, 162, 1979, 5818, 2088, 1177 |
| short | DONE, 97.936 us (12,242) | DONE, 98.088 us (12,261) | 443, 162, 1983, 6404, 2088, 1177 |
| offset +90 mV, even slicer | FAIL in IDLE_CAL, offset beyond trim range (even), 209 cycles | the same, 213 cycles | 209 |
| dead route | FAIL in ALIGN, no lock, 3,510 cycles | the same, 3,521 cycles | 443, 3074 |
| reset at cycle 3000 | DONE, 93.216 us | DONE, 93.368 us | as long |
| long_tx_slow_rx_fast | DONE, 90.392 us, 0 errors in 4096 words after | DONE, 90.544 us, 0 errors | 443, 162, 1919, 5525, 2088, 1177 |
| long_tx_fast_rx_slow | DONE, 93.088 us, 0 errors | DONE, 93.24 us, 0 errors | 443, 162, 1963, 5818, 2088, 1177 |
| centre | DONE, 93.216 us | DONE, 93.368 us, instants 0.514 / 0.513 UI | as long |

The same command on 9e94aee (`--out build/logic/r5`, the search's trims a stage later and the
trial engine's abort from its own flip-flop) gave every figure of the a684ff1 column the same.
Where the 19 cycles go: 10 in IDLE_CAL (its eight trials act a cycle after the ones counts'
registered compares, and its module starts in the step's first cycle), 1 to 3 in each other
step (a step's module starts in the step's first cycle and ends it with a pulse). The trained
codes: long cs 10, gm 4, rl 4, trims 33 / 33, cdly 11 (one zone, - N_half), dly 8; short cs 9,
gm 4, rl 3, trims 33 / 33, cdly 10.

The runs of the logic bench below, and their tables, are of the RTL before the transmit die's
phase interpolator (clkdly's 32-code shared scan, clkbuf's 4-bit binary fine code) on the
parameter files of those clock blocks; on this RTL the bench needs the parameter files of the new
clock blocks (section Not done), and the step lengths of the 64-code scan are those of section
The clock-phase step.

The logic bench on the 32-code phase step (`python -m gapcap.logic_bench --out
build/logic/bench3`, design-time run, beside other work): the RTL and benches of 726d265 merged
with main at 05ff930 in a scratch tree (main's link model with clkdly's shared code; the three
parameter files' placeholder table of 20 ps a shared code; N_half 12): 0 failures, 0 outputs
unknown after reset. Cycles per step are from each case's trace.

| case | outcome | cdly (rule), closed zones | instants after the data crossing, even / odd | IDLE_CAL, ALIGN, PHASE, SEARCH, REPHASE, CHECK (cycles) |
|---|---|---|---|---|
| long | DONE, 90.488 us (11,311 cycles) | 23 (one zone at 10..11, + N_half), 1 | 0.483 / 0.487 UI (eye 0.974 UI) | 433, 160, 1930, 5522, 2087, 1175 |
| short | DONE, 97.552 us (12,194 cycles) | 22 (one zone at 9..11, + N_half), 1 | 0.416 / 0.420 UI (eye 0.884 UI: its centre 0.442) | 433, 160, 1934, 6401, 2087, 1175 |
| offset +90 mV, even slicer | FAIL in IDLE_CAL, offset beyond trim range (even), 209 cycles | | | |
| dead route | FAIL in ALIGN, no lock (its time-out, 3072), 3,510 cycles | | | |
| reset at cycle 3000 | DONE, 90.488 us after the second release | 23, 1 | 0.483 / 0.487 UI | 433, 160, 1930, 5522, 2087, 1175 |
| long_tx_slow_rx_fast | DONE, 90.904 us; 0 errors in 4096 words after training | 10 (one zone at 20..23, - N_half), 1 | 0.468 / 0.469 UI | 433, 160, 1982, 5522, 2087, 1175 |
| long_tx_fast_rx_slow | DONE, 93.216 us; 0 errors in 4096 words after training | 11 (one zone at 23, - N_half), 1 | 0.514 / 0.516 UI | 433, 160, 1978, 5815, 2087, 1175 |
| centre | DONE, as long | 23, 1 | 0.483 / 0.487 UI, inside 0.5 +- 0.1 | as long |

Every trained code is cs 10, gm 4, rl 4 (long) or cs 9, gm 4, rl 3 (short), trims 33 / 33, dly 8;
no check rejected a candidate. The instants agree with main's `model_eye_full` at the same codes
(the long route's even instant 0.0035 UI before the pulse's centre, the eye 0.974 UI wide). Against
the 16-code scan with its second pass (the clean-clone CI run of deef2ef, below: long 89.376,
short 94.064 us) training takes 1.1 and 3.5 us more (not broken down by step for that run). `make train-compare`'s recipe on the same
tree (`python -m gapcap.train_compare --corner typical --params
tests/cases/model_params_typical.json`): long 90.488 us from the preset, 90.520 from the neutral
code by the walk, 110.528 by the whole window (20.04 us saved); short 97.552, 97.584, 97.600
(0.048 us); the same codes from every start.

Design-time runs with a stand-in of the link model's shared-code interface (build folder only:
LinkModel with set_clock_delay(t_cdly[cdly]), synthetic tables) on the RTL of 36c83f9 and the
typical file, long / short route, instants after the data crossing (even slicer): 17.7 ps a
code (1.1 UI over 31 steps) 0.413 / 0.350 UI (one zone; half a UI is 14.1 codes there against
N_half 12); 20 ps 0.483 / 0.416; 25 ps (0.05 UI) 0.463 / 0.436 UI (two zones, the run's centre).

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

Of the 16-code trim before the shared code (the runs named in this paragraph): the delay tables of the three parameter files are measured (clkbuf's delay trim; the model_clk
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
- seq, the 32-code phase step: the scan's run-length compare (the run before the code under
  trial against the longest run between zones) is registered on registers that hold while a
  trial runs; the choice's arithmetic (the run's centre, x +- N_half, each one's room, the rooms'
  compare) takes three register stages in StPhEval's four cycles; the check's outcome only picks
  the next state (StPhRej or StPhAcc), where the next candidate and the step's change are
  decoded from the state alone. A first cut (8e82e78) took the step change from the trial's
  error flag in the same cycle: of its two design-time flow runs, the one with the register map
  folded for an experiment (CDLY in DLY's bits 8:4, no OUT_CDLY) had its worst setup path at
  slow on tr_err_q -> step_q, -0.661 ns; the one as committed had the register read port worst,
  -0.606 ns, the sequencer's paths met. codestep's step decisions read its own registered
  compares of each code with its target (section The clock codes); only at_tgt, the codes'
  equality with the targets, is a compare in the cycle it is used (in the trial engine's settle
  count, as before).
- Since the split into step modules (section The sequencer's modules) these stages live in the
  modules: StSrScore is seq_search's SCORE, StPhEval seq_phase's EVAL, StPhRej and StPhAcc its
  REJ and its ok pulse; the settle and time-out flags are seq_timer's down counters, ended by a
  registered zero (no compare of a counter with a setting); the calibration's compares are
  seq_cal's, a cycle after the trial's done.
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
the model's `set_tx_codes` through a sideband of 32 clk125 cycles (a queue); the shared phase
code `cpi_o` through the same sideband and 4 cycles more for the transmit die's code register
(CPI_REG_CYCLES); `rl_o`, the trims and clkbuf's fine code (its lines `dt_o`, read back by
therm_code) at once; both clock codes reach `set_rx_codes(rl, trim_e, trim_o, dly=..., cdly=...)`
(the link model adds t_cdly[cdly] + t_dly[dly] to each slicer's clock delay). Every change of a
clock code's output at the logic's ports is noted (`delay_steps`: cycle, cdly, dly). The model class is named as `module:Class` or
`file.py:Class`; one whose `set_rx_codes` takes no `dly` or no `cdly` is refused before the
simulation starts.
The route strap `route_long_i` is held from t = 0 at the route's value (1 long, 0 short; a case
may give the other), so training starts from the strapped route's presets, as on the die; no
register is written by default. A case may give register writes, made one a cycle right after
every reset release (a reset clears the registers), e.g. the neutral code for the comparison
below. The run stops at `done_o` or `fail_o` after the
last release, or after `max_cycles` (100,000 = 800 us), reported as status "timeout". With
`post_cycles` > 0 a run that reaches `done_o` goes on at the trained codes: ERR_CNT's address
and its clear are written at done, its count read two edges later (the final check's count, the
read port's latency), and it is read again after `post_cycles` cycles (one word a cycle):
`post_errors`, with the lock flag at the end as `post_lock`. The results are read after the run
with the link model still fed every cycle (each read takes the read port's two cycles).

`gapcap/training.py` builds the simulation from `rtl/` into a given folder (emptied first; no
object cache; Verilator and make with the flags of the section The Verilator build's cost, no
-march flag) and runs one case:
`python -m gapcap.training --build DIR --params P.json --route long --case NAME --out R.json
[--model module:Class] [--neutral full|walk]` (`--neutral` starts from the neutral code by
register writes instead of the strapped presets). Its result holds the status, failing step and
reason, the training time (us from the last reset release to done_o), the trained codes as register values
(cs, gm, rl, trim_e, trim_o, dly, cdly), the last phase step (`phase`: the chosen shared code,
its rule, the candidate the check took, the check flag, the closed zones seen, every error-free
code of the 64), OUT_CDLY (`out_cdly`), the clock codes' steps, the cycles run and a trace (time,
step, cs, gm, cdly, dly, score; an entry at every step, score or clock-code change) for a plot.

### The logic bench

`gapcap/logic_bench.py` is the `logic` command bench (`python -m gapcap.logic_bench
[--params FILE] [--params-slow FILE] [--params-fast FILE] [--model module:Class] [--out DIR]
[--cases NAME ...] [--jobs N]`, default folder `$SIGNOFF_DIR`). It runs fifteen cases, two at a
time by default, each on its route's strap, writing registers only where a case says so (one
write a cycle after the release): long and short trained to DONE with 0 checker errors in the
check; +90 mV even-slicer offset that must end in IDLE_CAL with "offset beyond trim range"
flagged on the even slicer; a dead route that must fail in ALIGN with "no lock", no other step or
reason; rst_ni low for 10 cycles at cycle 3000, then DONE; the long route across two dies at two
corners, `long_tx_slow_rx_fast` and `long_tx_fast_rx_slow`, with `gapcap.params.mixed(tx, rx)`
of tests/cases/model_params_slow.json and _fast.json, written to the run folder as
params_<case>.json, that must train to DONE and then run 4096 words at the trained codes with 0
checker errors and the checker locked; and the cases below. Every case, whatever its outcome,
must have moved its clock codes one step at a time, at least 4 cycles apart (`single_steps`;
rst_ni's own change to the reset codes excepted).

- `centre`: the phase step's rule between two zones. The long route at --params with the two
  shared tables scaled to 12.5 ps a code on average (the interpolator's T/64 less 20 %, the edge
  of its +-20 % over the corners; their shape kept) and the receive clock's path 150 ps earlier
  (`centre_params`; written as params_centre.json), so that the 64 codes span 1.6 UI, the scan
  sees both crossings and half a UI is 20 codes against N_half's 16: the one-zone rule then lands
  about 4 codes off the centre, and the case tells the rules apart (at 14 ps a code it landed 1.48
  codes off on the measured typical file: the failure note "Logic bench: the centre case could not
  tell the phase rules apart on the interpolator's table"). The expected code comes
  from the model alone (`phase_expectation`: each slicer's instant after the data crossing at
  code 0, from `trained_instants`, plus the table; a closed zone centred where the instant
  reaches the middle of the crossings' spread, (1 + W) / 2 UI after the eye's left edge). The
  case must train to DONE by the rule between two zones, within 1 code of that centre, with the
  one-zone rule's codes at least 1.5 codes from it (else the case is a miss: it could not tell
  the rules apart), and both instants 0.5 +- 0.1 UI after the data crossing. With the
  interpolator's own step, T/64, half a UI is exactly N_half and the two rules agree within a
  code.
- `to_idle_cal`, `to_phase`, `to_search`, `to_rephase`, `to_check`: each step's time-out
  register written below what the step needs, then CTRL.restart: TO_CAL 200, TO_PHASE 1000,
  TO_SEARCH 400, TO_CHECK 600; for REPHASE, which shares TO_PHASE with PHASE, TX_SETTLE 1280
  (REPHASE waits it before its scan, PHASE does not) with TO_PHASE 7600 and TO_CAL 2048.
  to_rephase and to_check narrow the search to the long presets (CS_WIN 10..10, GM_WIN 4..4,
  radii 0: two candidates) to stay short. Each must fail in its step with reason "time-out",
  STATUS.step and step_o at FAIL, the step lasting its written time-out +- 4 cycles (from the
  trace).
- `restart`, `manual`: CTRL.restart, or MANUAL for 8 cycles (CTRL.manual 1, then 0), in the
  middle of a trial, then training must complete: DONE with 0 errors in the check, no FAIL on
  the way, every restart (START entered seven times) or MANUAL (five times) seen on step_o, and
  every step after the last. The search is narrowed as above. The restart comes in IDLE_CAL's
  second trial (threshold fully down, nearly all ones; 255 words by CAL_SET) on the cycle that
  puts that trial's last word one cycle before the new training's first trial (threshold fully
  up), and CAL_SET goes back to 16 words at once. A trial engine that the restart does not abort
  reports the old trial's done in the new one, which then reads nearly all ones against the
  16-word threshold: FAIL in IDLE_CAL, "offset beyond trim range" on both slicers. The cycle is
  that of the RTL of 34745a5 (552 cycles after a restart whose training's trials are all 255
  words; 313 after one whose first trial is 16 words, CAL_SET written 255 again 150 cycles after
  it); so that a schedule a cycle or two longer or shorter is caught too, the case restarts five
  times in a row, at that cycle -2, -1, 0, +1 and +2 (on the stand-in, design-time: a leak at
  the offset 0 wherever it stands in the chain, none at the others). Both cases miss on that
  RTL (below); with the trial engine aborted by restart_i and manual_i (a scratch variant of
  seq.sv, not committed; `--cases restart manual`, design-time run) both trained to DONE with
  the long case's codes and steps (IDLE_CAL 433 cycles; 8,234 cycles from the release, the five
  restarts included).

Icarus's reset test (`tests/logic/tb_reset.sv`, run once with the route strap at 0 and once at
1): rst_ni low with every clock running and every input 0; from the 10th clk125 cycle of reset
on, at every sample, every output bit that is X or Z counts (`reset_unknowns`, also through the
200 cycles after the release), and every port is compared with its documented reset state (cs_o
8, gm_o 4, idle_o 1, rl_o the strapped preset, trims 0, dt_o code 10, cpi_o 16, tx_d_o 0,
done_o, fail_o 0, step_o START, score_o, score_n_o 0); each address 0x00..0x22 and three unused
ones is held 4 cycles in reset and reg_rdata_o compared at the last with the register map's
reset column at that strap (STATUS, OUT_CODES and OUT_TRIM, which have none, with the ports'
reset states they show). A port or register that differs counts once (`reset_mismatches`, each
named on stderr) and makes the reset test one failure of `failures`.

It prints `failures`, `reset_unknowns`, `reset_mismatches`, `training_us` (the larger of long and
short, when both trained), per case `cycles_<case>`, `cycles_<step>_<case>` (the cycles of each
training step, from the trace) and `wall_s_<case>`, and for each DONE case `training_us_<case>`,
`instant_e_ui_<case>` and `instant_o_ui_<case>`: the trained sampling instants after the data
crossing, as the lane bench states them (`trained_instants`: the model's noise-free
slicer-input waveform at the trained cs, gm, rl, its 0-V crossings folded on the UI, the eye's
left edge the crossing that opens the widest gap, each slicer's instant from the forwarded
clock's crossing, its clock path, t_cdly[cdly] + t_dly[dly] and the sampling offset, taken after
that edge). The trained codes (cdly and dly among them), the phase rule and the error-free
shared codes of each trained case, and each failed case's step and reason, go to stderr, in
words. A missing or garbled parameter file fails before the build; it exits non-zero only when
a simulation could not run. The bench's clk250rx stays 1.3 ns after clk250 whatever the delay
codes (the model applies them to the slicers' instants; a receive clock that follows them would
need a clock driven from Python, which costs CPU: not built).

The bench of 5db6400 on the RTL of 34745a5 (`python -m gapcap.logic_bench --out build/logic/bench --jobs
1`, design-time run beside other work, typical, slow and fast files): failures 2 (restart and
manual, above), reset_unknowns 0, reset_mismatches 0; 312.9 s user + 13.1 s system CPU, 258 s of
wall time, against 242.5 + 10.8 s and 196 s for the eight cases before (the same command on
34745a5's bench, the same host, beside other work): 73 CPU-s more, about 29 %. On an RTL whose
trial engine the restart aborts, the restart and manual cases train to the end (8,234 cycles
each, above) and add about 15 CPU-s more.

| case | outcome | cycles (IDLE_CAL, PHASE, SEARCH, REPHASE, CHECK) | wall s |
|---|---|---|---|
| long | DONE, 93.216 us, cdly 11 (one zone, - N_half) | 11,652 (433, 1978, 5815, 2087, 1175) | 22.8 |
| short | DONE, 97.936 us, cdly 10 (one zone, - N_half) | 12,242 (433, 1982, 6401, 2087, 1175) | 20.3 |
| offset | FAIL in IDLE_CAL, offset beyond trim range (even) | 209 | 6.3 |
| dead | FAIL in ALIGN, no lock | 3,510 | 7.6 |
| reset | DONE, 93.216 us after the second release | 11,652 (as long) | 24.5 |
| long_tx_slow_rx_fast | DONE, 90.392 us, cdly 26; 0 errors in 4096 words after | 11,299 | 22.7 |
| long_tx_fast_rx_slow | DONE, 93.088 us, cdly 15 (between two zones); 0 errors in 4096 words after | 11,636 | 24.3 |
| centre | DONE, 90.776 us, cdly 14 between two zones (codes 5 and 24 in error; the model's centre 14.41); instants 0.468 / 0.467 UI | 11,347 (433, 1966, 5522, 2087, 1175) | 17.9 |
| to_idle_cal | FAIL in IDLE_CAL, time-out, after 201 cycles of it | 209 | 5.1 |
| to_phase | FAIL in PHASE, time-out, after 1001 | 1,602 | 8.5 |
| to_search | FAIL in SEARCH, time-out, after 401 | 2,980 | 7.2 |
| to_rephase | FAIL in REPHASE, time-out, after 2301 (IDLE_CAL 945, SEARCH 1611 at TX_SETTLE 640) | 7,519 | 9.4 |
| to_check | FAIL in CHECK, time-out, after 601 | 5,856 | 11.1 |
| restart | missed: FAIL in IDLE_CAL, offset beyond trim range, after the third restart in a trial (offset 0) | 1,354 | 4.2 |
| manual | missed: the same, after the third MANUAL | 1,354 | 6.3 |

On the committed RTL (the split sequencer, whose trial engine restart_i and manual_i abort; the
logic bench under signoff in the clean-clone CI run of b8e4c52): failures 0, reset_unknowns 0,
reset_mismatches 0. Training times and cycles: long 93.368 us (11,671), short 98.088 us (12,261),
reset 93.368 us, long_tx_slow_rx_fast 90.544 us, long_tx_fast_rx_slow 93.24 us, centre 90.928 us
(11,366); offset FAIL after 213 cycles, dead after 3,521; the time-outs after 210 / 1,615 / 2,994
/ 7,536 / 5,874 cycles (to_idle_cal, to_phase, to_search, to_rephase, to_check); restart and
manual both DONE in 66.024 us (8,253 cycles from the release, the five restarts included). The
table above is of 34745a5's RTL, where restart and manual missed.

The unit tests of the bench's additions (tests/test_logic.py): the judgement of the time-out,
restart and centre cases on result records (each with the outcomes that must miss),
`timed_writes` and the restart cases' writes, `phase_expectation` against known answers (the
typical file's one zone and the centre case's two zones, cross-checked by `trained_instants`
at the codes it names) and `centre_params`; the reset test's check of values on a copy of rtl/
with three wrong reset values (TO_CAL at both straps, the short route's cs preset at strap 0
only, cs_o's register at both: exactly those 7 named); and the deliberate test bug
tests/faults/codestep_two_codes_at_once.patch (the shared code moves two codes at once when two
or more away), applied with `patch -p1` to a copy of the project, on which the bench's to_phase
case is the one failure, reported by the one-step check ("the delay codes moved by 2 steps";
32 s of wall time and about 46 CPU-s, most of it the copy's Verilator build: `pytest -q
tests/test_logic.py -k codestep_fault`, beside other work). The whole file: 77 passed in 332 s
(`pytest -q tests/test_logic.py` on 5db6400, beside other work).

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
(with the DLY and CDLY registers on `dt_o` and `cpi_o`, CDLY 43 with its sixth bit set), a
cycle-limit time-out, and bad inputs. The phase step on the 64 shared codes (every case DONE with
the code set in both phase steps, the search at it, the fine code at 10 and every clock-code
change a single step; the stand-in's windows are not periodic in the code, each sets the zones
its case needs): error-free runs between two closed zones, 4..28 (16, the stand-in's default) and
5..26 (15: rounded down); one zone at 41..63 (x 52: 36), 0..9 (21), 38..41 (x 39.5 -> 40: 24 with
room 24 over 56 with room 7), 14..17 (x 16: 32 with room 31 over 0 with room 0; ALIGN locks at
its second code, 0), 3..6 (21), 54..57 (40) and, with N_half written 7, 54..57 again (49); two
runs between three zones in both orders (3..8 and 12..27: 19; 2..17 and 21..26: 9) and a tie
(2..7 and 12..17: 4); a crossing seen only at the stressed threshold (codes 9..10: 26); the
scan with CPI_SETTLE written 0, whose trials count words taken at the code before (the window
4..28 reads 5..28); a DLY write of 31 held at 20; no closed zone (FAIL in PHASE, "no eye edge") and no error-free code at the stressed
threshold (PHASE keeps ALIGN's code, REPHASE fails "no eye edge"); the check rejecting c0 (17
taken) and all three (16 kept, the flag set); a link that flips one decision in 64 (PHASE keeps
ALIGN's 16, SEARCH fails "no code error-free"); no eye at any code (ALIGN tries 16, 0, 24, 8
and fails "no lock"); a MANUAL write of CDLY 15 -> 0 (fifteen single steps, 4 cycles apart);
the STATUS and RES_PHASE layouts with unequal fields, models without the `dly` or
the `cdly` keyword refused, and the run after training (0 errors on a clean link, errors counted on a
link that turns noisy after DONE, both judged as the mixed cases are), and the bench's
judgement (a dead route passes only as a failure in ALIGN with "no lock") (67 tests; with
tests/test_bench.py and tests/test_datasheet.py 115 passed in 131 s beside other work, `pytest -q`
on 726d265). The transmit die's code register (Icarus, tests/logic/tb_clkpi.sv): every code and both
single steps from it, 63 -> 0 and 0 -> 63 among them, change exactly two lines (one unit's) at
one clock edge, from the old code's decode (gapcap.codes.cpi_lines) to the new one's; the same
with the six bits arriving 1.2 ns apart across a clock edge (31 -> 32 and back, 15 -> 16, 63 ->
0); and the lines in and after reset are code 16's.

## The Verilator build's cost

Every lane, model and pad bench run builds the logic's simulation once in its own folder
(benches share no results) and trains one route on it (lane, pad) or both (model); the logic
bench builds once and runs its fifteen cases; tests/test_logic.py builds once for its cases on the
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

- The 64-code phase step on the transmit die's interpolator has run on the stand-in and on the
  committed parameter files with the made-up clock tables of tests/cases/clock_tables_standin.json
  (the unit tests, design-time runs): the parameter files at the corners are still those of the
  clock blocks before the interpolator (32 shared and 16 fine codes), which ModelParams refuses,
  so the model, lane, pad and logic benches need the parameter files that the new clock blocks'
  benches give (t_cdly_e_s, t_cdly_o_s: 64 entries; t_dly_e_s, t_dly_o_s: 21).
- The 64-code scan with CPI_SETTLE 48 takes about 14,000 cycles (112 us) for the two phase steps:
  a working route trains within 250 us (176 us on the stand-in), its worst case (about 258 us)
  and a training that ends in a time-out (348 us) do not (section Word counts, settle counts,
  time-outs and the training time).
- clkpi_code, the transmit die's code register, is not in `gapcap_ctrl` (this die's logic has no
  receiver of the sideband's cs and gm either) and not in the flow; the sideband itself (its
  wires or link, and its latency) is not designed.
- clkbuf's per-bit fine code is held at DLY (10) through training; training it is not built.
- The check (calibrated trims +- 24 steps at the candidate) has rejected candidates only on the
  stand-in.
- The presets and the walk were run here on the model at typical (the model bench, the logic
  bench's files, make train-compare) and at slow and fast (make train-compare, design-time
  runs); the model bench under signoff at slow, fast and slow_cold and the lane bench were not
  run with them (the pad
  bench at typical was: short route cs 9, gm 4, rl 3 through the strap, eye 426.37 mV, model
  3.07 % from it, `signoff sim signoff/gapcap.toml pad --corner typical --samples 0` on 848ae47).
- The flow's setup slack at the slow corner: before this round it stayed negative (34745a5:
  -0.407 ns, design-time runs; the earlier runs in the note "The logic's OpenROAD flow"); on the
  split sequencer the design-time flow runs gave -0.285, -0.029, +0.291 and +0.503 ns at slow
  as the paths were registered (run1 to run4 of that note, section The split sequencer; run4,
  the committed RTL: hold +0.138 ns at fast); the flow bench under signoff has not run on it.
- Area: 7,227 cells and 87,249 um^2 in run4 (34745a5: 7,274 and 82,649 um^2), far from the
  4,000 cells aimed at. The split's registered stages (the search's three stages for both
  outcomes, the static arithmetic's stages, the FIFO's and des8to16's write stages, the
  one-hot read address) added flip-flops where logic was taken out; the register block (its
  settings and read multiplexer), the FIFO's 128 entry bits and the search's arithmetic are
  the largest parts (a Yosys `synth` of each module alone: seq_search 1,875 generic cells,
  seq_phase 1,222, regs 1,180, seq_cal 756, des8to16 with the FIFO 625, of 7,903 for
  gapcap_ctrl, on the RTL of a684ff1). Power at typical fell from 32.9 to 28.1 mW (run4).
- Nothing is clock-gated: after DONE the sequencer's modules, trial engine and timer hold
  their values (no flip-flop of theirs toggles) but stay clocked; the kit's clock gate was not
  tried in the flow.
- The bit count is not a parameter: gapcap_ctrl has one bit (gapcap_bit) and the sequencer
  calibrates, scans and checks that bit; more bits need a calibration, trims and a trial
  outcome per bit in the sequencer, not built.
- CTRL.restart and MANUAL abort the trial engine (every change of step does); the logic bench's
  restart and manual cases start them in the middle of a trial, five times in a row (section The
  logic bench), and both train to DONE on the committed RTL.
- Training takes 19 cycles (0.152 us) longer than on 34745a5 (section Word counts, settle
  counts, time-outs and the training time).
- `pytest tests/test_logic.py` on 9e94aee (design-time run): 67 passed, 1 failed,
  test_phase_stressed_scan_sees_a_crossing_between_codes: the training ends DONE at the
  expected shared code 22 by the expected rule with the expected error-free codes, but the odd
  slicer calibrated to t = -1 (code 33), not 0, where the test asks for 0. On the stand-in the
  idle slicer at t = 0 sees only its noise (1.4 mV against a 2 mV step), so the SAR's first
  trial (ones >= half of 128 decisions at t = 0) decides 0 or -1 by the noise drawn; the split
  sequencer's trials and des8to16's registered stages take their words at other times of the
  seeded noise than before (IDLE_CAL 443 cycles against 433, the receive path a word later).
  The case stays a listed miss; the test was not changed. On the committed RTL (after the read
  port's and rl's reset-less stages) it passes: the unit tests of the clean-clone CI run of
  b8e4c52 gave 560 passed, none failed.
