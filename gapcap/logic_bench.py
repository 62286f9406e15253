"""The `logic` command bench: gapcap_ctrl's training cases on the link model, and its reset test.

    python -m gapcap.logic_bench [--params tests/cases/model_params_typical.json]
                                 [--params-slow tests/cases/model_params_slow.json]
                                 [--params-fast tests/cases/model_params_fast.json]
                                 [--model gapcap.model:LinkModel] [--out FOLDER]

Every case straps its route (gapcap_ctrl's route_long_i: 1 for the long route, 0 for the short),
so that training starts from the route's register presets (gapcap.codes.REG_PRESETS; again after
the reset of the reset case); a case writes registers only where it says so (one write a cycle
after the release, gapcap.training's writes). Works in $SIGNOFF_DIR (or --out; else
build/logic/bench). Builds the Verilator simulation of rtl/ (gapcap.training.build), runs the
cases below two at a time (--jobs), then Icarus's reset test (iverilog -g2012 on rtl/*.sv and
tests/logic/tb_reset.sv). Each case has an expectation:

    long      long route, trains to DONE (error-free check passed)
    short     short route, trains to DONE
    offset    long route, even slicer offset +90 mV (beyond the trim DAC's range): must fail
              in IDLE_CAL with "offset beyond trim range" flagged on the even slicer
    dead      long route with no signal: must fail in ALIGN with "no lock" (no other step or
              reason)
    reset     long route, rst_ni pulled low for 10 cycles at cycle 3000 (mid-SEARCH), then
              must train to DONE
    long_tx_slow_rx_fast, long_tx_fast_rx_slow
              long route across two dies at two corners (gapcap.params.mixed of the slow and
              fast parameter files: the transmitting die at the first, the receiving die at the
              second): must train to DONE, then run error-free for 4096 more words at the
              trained codes (the checker's count after training is 0 and it stays locked)
    centre    long route at --params with the shared phase code's tables scaled to 12.5 ps a code
              (the interpolator's T/64 step 20 % short, at the edge of its +-20 % over the corners,
              so that half a UI is 20 codes against N_half's 16; at 14 ps, 10 % short, the typical
              parameter file of the interpolator's blocks put the one-zone rule's code 1.48 codes
              from the centre, too near to tell the rules apart) and the receive clock 150 ps
              earlier (centre_params), where the scan sees two closed zones: must train to DONE
              by the rule between two zones, at the centre between them that the model gives
              (phase_expectation, +- 1 code; the one-zone rule's codes lie at least 1.5 codes
              from it there), with both slicers' instants 0.5 +- 0.1 UI after the data crossing
              (trained_instants: the model's noise-free waveform at the trained codes, as the
              lane bench states it)
    to_idle_cal, to_phase, to_search, to_rephase, to_check
              long route with that step's time-out register written below what the step needs
              (TO_CAL 200, TO_PHASE 1000, TO_SEARCH 400; TO_PHASE 7600 with TX_SETTLE 1280, which
              REPHASE waits and PHASE does not; TO_CHECK 600), then CTRL.restart: must fail in
              that step with reason "time-out", STATUS.step and step_o FAIL, the step lasting its
              time-out +- 4 cycles (to_rephase and to_check with the search narrowed to the
              presets, NARROW_LONG, to keep them short)
    restart, manual
              long route, search narrowed; CTRL.restart, or MANUAL for 8 cycles, in the middle of
              a calibration trial of 255 words, timed so that its last word comes a cycle before
              the new training's first trial (FIRST_AFTER, LINK_AFTER), five times in a row at
              that cycle -2..+2: must never enter FAIL and then train to DONE, with every
              restart or MANUAL seen on step_o and every step after the last

Every case, whatever its outcome, must have moved its clock codes (the shared phase code and
the fine code) one code step at a time, at least codestep's 4 cycles apart (the result's
delay_steps; single_steps).
The cases but the mixed ones use --params (centre a file made from it); the mixed ones
--params-slow and --params-fast (the composed files are written to the run folder as
params_<case>.json).
Prints `failures = N` (cases that missed their expectation, each named on stderr, and the reset
test when a port or register differs from its reset value), `reset_unknowns = N` (output bits of
gapcap_ctrl that were X or Z after reset, Icarus), `reset_mismatches = N` (ports and registers
off their reset values, both straps), per case its cycles and the cycles of each step, and for
each DONE case its training time and the trained instants after the data crossing
(`instant_e_ui_<case>`, `instant_o_ui_<case>`). Exits non-zero only when a simulation could not
run (a build or a case that did not run, or a reset test that printed no count).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gapcap import training

ROOT = training.ROOT
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_typical.json"
TB_RESET = ROOT / "tests" / "logic" / "tb_reset.sv"
DEFAULT_PARAMS_SLOW = ROOT / "tests" / "cases" / "model_params_slow.json"
DEFAULT_PARAMS_FAST = ROOT / "tests" / "cases" / "model_params_fast.json"
TRAINING_LIMIT_US = 250.0
INSTANT_UI = (0.4, 0.6)     # the trained instant after the data crossing: 0.5 +- 0.1 UI
STEP_GAP_CYCLES = 4         # rtl/codestep.sv's StepGap: two clock-code steps at least 32 ns apart
RESET_DELAY_CODES = (16, 10)  # cdly, dly at reset (rtl/codestep.sv)
STRAP_VALUES = (0, 1)      # route_long_i in the reset test: short, long
POST_CYCLES = 4096          # words of data after DONE in the mixed cases (65,536 bits)

# register addresses the cases write (the register map in the design note "The lane's logic")
A_CTRL, A_STATUS, A_CAL_SET, A_TX_SETTLE = 0x00, 0x01, 0x06, 0x07
A_CS_WIN, A_GM_WIN, A_TO_CAL, A_TO_SEARCH, A_TO_CHECK, A_TO_PHASE = 0x0B, 0x0C, 0x0D, 0x0F, 0x10, 0x1A
RESTART = (A_CTRL, 1)       # CTRL.restart
N_HALF_RESET = 16           # PHASE_SET.n_half at reset: the phase step's one-zone rule
# the long route's search narrowed to its presets (cs 10..10, gm 4..4, radii 0): two candidates
# instead of about 17, so that the cases that must get past SEARCH stay short
NARROW_LONG = [(A_CS_WIN, 10 | 10 << 4), (A_GM_WIN, 4 | 4 << 4)]
# The restart and MANUAL cases. A trial engine that CTRL.restart (or MANUAL) does not abort
# reports an old trial's done in the new training's first trial when the old trial's last word
# comes one cycle before that trial starts. The cases make that happen: IDLE_CAL's second trial
# (threshold fully down on the idle line: nearly all ones) runs 255 words (CAL_SET), and the
# restart comes in its middle on the cycle that puts its last word there. CAL_SET is written
# back to 16 words right after each restart, so that a leaked done, judged against the
# nearly-all-ones threshold of 16 words, reads nearly all ones at the threshold fully up: FAIL
# "offset beyond trim range". Cycles of the RTL of 34745a5, seen on the ports, with a
# CTRL.restart written at index i of the writes (one a cycle): the new training's first trial
# (threshold fully up) starts at i + 146; a trial of 16 words takes 38 cycles, of 255 words 277.
# The first restart starts a training whose trials are all 255 words, so the next restart comes
# FIRST_AFTER = 146 + 277 + 277 - 2 - 146 cycles after it; a restart of the chain writes CAL_SET
# 16 at once (its first trial: 16 words) and 255 again LINK_CAL_AT cycles later (in that trial,
# for the second), so the next comes LINK_AFTER = 38 + 277 - 2 after it. So that a schedule a
# cycle or two longer or shorter is caught too, the chain has five restarts, each d cycles off
# that interval (d in RESTART_OFFSETS; after the last CAL_SET stays at 16 and training runs on):
# a restart on the right cycle ends its training in FAIL, and the run stops there (the link's
# run ends at the first done_o or fail_o after the release); the judge also refuses any FAIL
# in the trace.
CAL_LONG = (A_CAL_SET, 255 | 16 << 8)
CAL_RESET = (A_CAL_SET, 16 | 16 << 8)
FIRST_AFTER = 552
LINK_AFTER = 313
LINK_CAL_AT = 150
RESTART_OFFSETS = (-2, -1, 0, 1, 2)
MANUAL_CYCLES = 8           # MANUAL held over the old trial's last words (CTRL.manual 1, then 0)


def timed_writes(*at: tuple[int, int, int]) -> list[tuple[int, int]]:
    """A case's register writes with each (index, address, value) at its index in the list (the
    writes are made one a cycle after the release): the gaps are filled with writes to STATUS,
    which is read-only, so they change nothing. The indices must rise."""
    out: list[tuple[int, int]] = []
    for k, addr, value in at:
        if k < len(out):
            raise ValueError(f"write index {k} is not after the one before ({len(out) - 1})")
        out += [(A_STATUS, 0)] * (k - len(out)) + [(addr, value)]
    return out


def restart_writes(manual: bool) -> list[tuple[int, int]]:
    """The writes of the restart case (manual False) or the MANUAL case: the search narrowed,
    CAL_SET 255 words and CTRL.restart; then for each d in RESTART_OFFSETS, FIRST_AFTER + d
    (the first) or LINK_AFTER + d cycles after the restart before, CTRL.restart (or MANUAL_CYCLES
    of MANUAL ending then) and CAL_SET 16 words at once, and but after the last, CAL_SET 255 words
    LINK_CAL_AT cycles later."""
    i = len(NARROW_LONG) + 1                  # the first CTRL.restart's index
    w = [(k, a, v) for k, (a, v) in enumerate(NARROW_LONG + [CAL_LONG, RESTART])]
    for n, d in enumerate(RESTART_OFFSETS):
        i += (FIRST_AFTER if n == 0 else LINK_AFTER) + d
        w += ([(i - MANUAL_CYCLES, A_CTRL, 2), (i, A_CTRL, 0)] if manual else [(i, *RESTART)])
        w += [(i + 1, *CAL_RESET)]
        if n < len(RESTART_OFFSETS) - 1:
            w += [(i + LINK_CAL_AT, *CAL_LONG)]
    return timed_writes(*w)


CASES = {
    "long": dict(route="long", expect="done"),
    "short": dict(route="short", expect="done"),
    "offset": dict(route="long", expect="offset", offset_mv=(90.0, 0.0)),
    "dead": dict(route="long", expect="no_lock", dead=True),
    "reset": dict(route="long", expect="done", restart_at=3000),
    # mix: (the transmitting die's corner, the receiving die's)
    "long_tx_slow_rx_fast": dict(route="long", expect="done_post", mix=("slow", "fast")),
    "long_tx_fast_rx_slow": dict(route="long", expect="done_post", mix=("fast", "slow")),
    # --params with the shared phase code's tables scaled to 14 ps a code (T/64 less 10 %) and the
    # receive clock path 150 ps earlier: the scan sees both crossings, and the one-zone rule's
    # N_half (16) is 1.9 codes off half a UI, so the case tells the rules apart
    "centre": dict(route="long", expect="done_centre", centre=dict(cdly_step_s=12.5e-12, rxclk_shift_s=-150e-12)),
    # each step's time-out written below what the step needs (then CTRL.restart)
    "to_idle_cal": dict(route="long", expect="timeout", step="IDLE_CAL", to=200,
                        writes=[(A_TO_CAL, 200), RESTART]),
    "to_phase": dict(route="long", expect="timeout", step="PHASE", to=1000,
                     writes=[(A_TO_PHASE, 1000), RESTART]),
    "to_search": dict(route="long", expect="timeout", step="SEARCH", to=400,
                      writes=[(A_TO_SEARCH, 400), RESTART]),
    # REPHASE waits TX_SETTLE before its scan, PHASE does not: TX_SETTLE 1280 makes REPHASE about
    # 8,200 cycles and PHASE stays about 7,000 (the 64-code scan), so TO_PHASE 7600 ends REPHASE
    # only (TO_CAL raised for IDLE_CAL's longer wait)
    "to_rephase": dict(route="long", expect="timeout", step="REPHASE", to=7600,
                       writes=NARROW_LONG + [(A_TX_SETTLE, 1280), (A_TO_CAL, 2048), (A_TO_PHASE, 7600), RESTART]),
    "to_check": dict(route="long", expect="timeout", step="CHECK", to=600,
                     writes=NARROW_LONG + [(A_TO_CHECK, 600), RESTART]),
    # CTRL.restart, and MANUAL entered and left, in the middle of a trial: training must then
    # complete (search narrowed as above)
    # (seen: the step entered, and how often in all, that shows the restarts or MANUAL applied:
    # START at the release, the first CTRL.restart and each restart in a trial)
    "restart": dict(route="long", expect="done_restart", seen=("START", 2 + len(RESTART_OFFSETS)),
                    writes=restart_writes(False)),
    "manual": dict(route="long", expect="done_restart", seen=("MANUAL", len(RESTART_OFFSETS)),
                   writes=restart_writes(True)),
}
STEPS = ("IDLE_CAL", "ALIGN", "PHASE", "SEARCH", "REPHASE", "CHECK")


def _eye_at(params, route: str, codes: dict, n_words: int = 36, skip_words: int = 3):
    """The model's noise-free slicer-input waveform at (cs, gm, rl) (gapcap.model, as
    model_eye_full) for the lane's PRBS7 words and its aggressor, its 0-V crossings folded on the
    UI: (the pulse set, the eye's left edge as a phase of the UI, the widest gap in UI)."""
    import numpy as np
    from gapcap import model as mdl
    from gapcap import prbs
    from gapcap import sampling
    ps = mdl.pulse_set(params, route, int(codes["cs"]), int(codes["gm"]), int(codes["rl"]), dly=0)
    n_bits = 8 * n_words
    sent = prbs.prbs7(n_bits, seed=mdl.DATA_SEED)
    t_stop = n_bits * mdl.T_UI_S + 16e-9
    agg = prbs.prbs(int(t_stop / mdl.T_UI_S) + 2, mdl.AGG_ORDER, mdl.AGG_SEED)
    t = np.arange(0.0, t_stop, mdl.T_UI_S / 128)
    v = mdl.waveform_v(ps, sent, agg, t)
    tc = sampling.crossings(t, v, 0.0, 0, skip_words * 8 * mdl.T_UI_S, n_bits * mdl.T_UI_S)
    phi = sampling.fold_ui(tc, mdl.T_UI_S)
    i, width, _ = sampling.eye_gap(phi)
    return ps, float(np.sort(phi)[i]), width


def trained_instants(params, route: str, codes: dict, n_words: int = 36, skip_words: int = 3) -> dict:
    """The slicers' sampling instants after the data crossing (UI) at the trained codes, as the
    lane bench states them (gapcap.sampling): the model's noise-free slicer-input waveform for the
    lane's PRBS7 words and its aggressor at (cs, gm, rl) (gapcap.model, as model_eye_full), its
    0-V crossings folded on the UI, the eye's left edge the crossing that opens the widest gap;
    each slicer's instant (the forwarded clock's crossing + its clock path at both delay codes 0
    + gapcap.model.dly_delays_s + the sampling offset) folded the same way, taken after that edge.
    Returns {"e": UI, "o": UI, "eye_width_ui": the widest gap}."""
    import numpy as np
    from gapcap import model as mdl
    from gapcap import sampling
    ps, left, width = _eye_at(params, route, codes, n_words, skip_words)
    d_e, d_o = mdl.dly_delays_s(params, int(codes["dly"]), int(codes["cdly"]))
    t_e = ps.t_cr_s + params.t_rxclk_rise_s + d_e + params.t_sample_offset_s
    t_o = ps.t_cf_s + params.t_rxclk_fall_s + d_o + params.t_sample_offset_s
    after = [float(np.mod(float(sampling.fold_ui(np.array([x]), mdl.T_UI_S)[0]) - left, 1.0))
             for x in (t_e, t_o)]
    return {"e": after[0], "o": after[1], "eye_width_ui": width}


def phase_expectation(params, route: str, codes: dict, n_half: int = N_HALF_RESET) -> dict:
    """What the phase step should choose at these codes, from the model alone (not from the
    logic): each slicer's instant after the data crossing at shared code 0 (trained_instants)
    plus t_cdly[c] - t_cdly[0] gives its instant at every code c, unwrapped, in UI; a crossing's
    closed zone is centred where that instant reaches the middle of the crossings' spread,
    n + (1 + W) / 2 UI after the eye's left edge (W the eye's width, n whole), at a fractional
    code found by interpolation (the even and odd slicers' codes averaged). Returns {"zones": the
    zones' centres inside codes 0..63 (fractional codes), "centre": the centre between the two
    zones farthest apart or None with fewer than two, "one_zone": the codes the one-zone rule
    would give from each zone (its centre rounded half up, +- n_half, inside 0..63)}."""
    import math
    import numpy as np
    from gapcap import model as mdl
    n_codes = len(params.t_cdly_e_s)
    a = trained_instants(params, route, dict(codes, cdly=0))
    w = a["eye_width_ui"]
    per = []
    for s_, tab in (("e", params.t_cdly_e_s), ("o", params.t_cdly_o_s)):
        tab = np.asarray(tab, dtype=float)
        u = a[s_] + (tab - tab[0]) / mdl.T_UI_S
        if np.any(np.diff(u) <= 0):
            raise ValueError(f"t_cdly_{s_}_s does not rise with the code")
        z = [n + (1.0 + w) / 2.0 for n in range(int(math.ceil(u[-1])) + 1)]
        per.append([float(np.interp(x, u, np.arange(n_codes))) for x in z if u[0] <= x <= u[-1]])
    if len(per[0]) != len(per[1]):
        raise ValueError(f"the even and odd slicers see {len(per[0])} and {len(per[1])} zones")
    zones = [(x + y) / 2.0 for x, y in zip(*per)]
    centre = (zones[0] + zones[-1]) / 2.0 if len(zones) >= 2 else None
    one = []
    for x in zones:
        r = int(math.floor(x + 0.5))
        one += [c for c in (r + n_half, r - n_half) if 0 <= c < n_codes]
    return {"zones": zones, "centre": centre, "one_zone": one}


def centre_params(params, cdly_step_s: float, rxclk_shift_s: float):
    """The centre case's parameters: params with both shared-code tables scaled to cdly_step_s a
    code on average (their shape kept: t_cdly[c] x step x 63 / t_cdly[63]) and the receive
    clock's path (t_rxclk_rise_s, t_rxclk_fall_s) moved by rxclk_shift_s."""
    import copy
    p = copy.deepcopy(params)
    src = dict(p.source) if isinstance(p.source, dict) else {}
    for name in ("t_cdly_e_s", "t_cdly_o_s"):
        tab = [float(x) for x in getattr(p, name)]
        if tab[-1] <= 0:
            raise ValueError(f"{name} does not rise: it cannot be scaled")
        setattr(p, name, [x * cdly_step_s * (len(tab) - 1) / tab[-1] for x in tab])
        src[name] = (f"{src.get(name, p.corner)}, scaled to {cdly_step_s * 1e12:g} ps a code on average "
                     f"by the logic bench's centre case")
    p.t_rxclk_rise_s += rxclk_shift_s
    p.t_rxclk_fall_s += rxclk_shift_s
    for name in ("t_rxclk_rise_s", "t_rxclk_fall_s"):
        src[name] = f"{src.get(name, p.corner)}, moved by {rxclk_shift_s * 1e12:+g} ps by the logic bench's centre case"
    if isinstance(p.source, dict):
        p.source = src
    p.check()
    return p


def single_steps(res: dict, gap: int = STEP_GAP_CYCLES) -> str | None:
    """None if every change of the clock codes' outputs (the result's delay_steps) is one code
    step of one code, at least gap cycles after the one before; else the first that is not. The
    one exception is rst_ni itself (the result's reset_at): it resets every flip-flop at once, so
    the change to the reset codes (cdly 16, dly 10) in the two cycles after its assertion is not
    a step, and the gap counts again from it."""
    prev = None
    resets = list(res.get("reset_at", []))
    for cyc, cdly, dly in res.get("delay_steps", []):
        if any(0 <= cyc - r <= 2 for r in resets) and (cdly, dly) == RESET_DELAY_CODES:
            prev = (cyc, cdly, dly)
            continue
        if prev is not None:
            moved = abs(cdly - prev[1]) + abs(dly - prev[2])
            if moved != 1:
                return f"the delay codes moved by {moved} steps at cycle {cyc} ({prev[1:]} -> {[cdly, dly]})"
            if cyc - prev[0] < gap:
                return f"two delay-code steps {cyc - prev[0]} cycles apart at cycle {cyc}"
        prev = (cyc, cdly, dly)
    return None


def step_cycles(res: dict) -> dict:
    """Cycles spent in each training step of the last training (after the last reset release or
    restart), from the trace: the first entry of each step to the first entry of the next."""
    first: dict = {}
    order = {name: k for k, name in enumerate(("START",) + STEPS)}
    last = -1
    for t in res.get("trace", []):
        k = order.get(t["step"], len(order))
        if k < last:
            first = {}                 # a reset or restart: training begins again
        last = k
        first.setdefault(t["step"], t["cycle"])
    order = sorted(first.items(), key=lambda kv: kv[1])
    return {a: cb - ca for (a, ca), (_, cb) in zip(order, order[1:]) if a in STEPS}


def judge_done(name: str, res: dict) -> str | None:
    """None if the case trained to DONE with an error-free final check, else why not."""
    st = res.get("status")
    if st != "done":
        return f"expected DONE, got {st} ({res.get('fail_step')}: {res.get('reason')})"
    if res.get("checker_errors", 1) != 0:
        return f"DONE with {res.get('checker_errors')} checker errors in the final check"
    if name == "reset" and res.get("resets") != 2:
        return f"the reset in the middle was not applied ({res.get('resets')} resets)"
    return None


CENTRE_TOL_CODES = 1.0      # the trained shared code against the model's centre between the zones
CENTRE_APART_CODES = 1.5    # the one-zone rule's codes at least this far from it: the case tells them apart
TIMEOUT_TOL_CYCLES = 4      # a timed-out step's cycles (from the trace) against its written time-out


def _judge_expectation(name: str, res: dict) -> str | None:
    c = CASES[name]
    exp = c["expect"]
    st = res.get("status")
    if exp == "done_post":
        why = judge_done(name, res)
        if why:
            return why
        if res.get("post_cycles", 0) < POST_CYCLES:
            return f"the run after training lasted {res.get('post_cycles')} cycles, not {POST_CYCLES}"
        if res.get("post_errors") != 0:
            return f"{res.get('post_errors')} checker errors in the run after training"
        if not res.get("post_lock"):
            return "the checker was not locked at the end of the run after training"
        return None
    if exp == "done":
        return judge_done(name, res)
    if exp == "done_centre":
        why = judge_done(name, res)
        if why:
            return why
        ph, pe = res.get("phase", {}), res.get("phase_expect")
        if not pe:
            return f"no expected shared code computed ({res.get('phase_expect_error', 'not run')})"
        if pe["centre"] is None:
            return f"the model shows {len(pe['zones'])} closed zone(s) in the range: the case cannot test the centring"
        near = [k for k in pe["one_zone"] if abs(k - pe["centre"]) < CENTRE_APART_CODES]
        if near:
            return (f"the one-zone rule's code {near[0]} lies within {CENTRE_APART_CODES} codes of the centre "
                    f"{pe['centre']:.2f}: the case cannot tell the rules apart")
        if ph.get("rule") != "between two zones":
            return (f"phase rule {ph.get('rule')!r} with {ph.get('zones')} closed zones, expected the centre "
                    f"between two zones (the model's zones at codes {[round(x, 2) for x in pe['zones']]})")
        if abs(res["codes"]["cdly"] - pe["centre"]) > CENTRE_TOL_CODES:
            return (f"trained shared code {res['codes']['cdly']}, the model's centre between the zones "
                    f"{pe['centre']:.2f} (one zone's rule would give {pe['one_zone']})")
        ins = res.get("instants")
        if not ins:
            return f"no trained instant computed ({res.get('instants_error', 'not run')})"
        for s_ in ("e", "o"):
            if not INSTANT_UI[0] <= ins[s_] <= INSTANT_UI[1]:
                return (f"the {'even' if s_ == 'e' else 'odd'} slicer's instant lies {ins[s_]:.3f} UI "
                        f"after the data crossing, outside {INSTANT_UI[0]}..{INSTANT_UI[1]}")
        return None
    if exp == "done_restart":
        why = judge_done(name, res)
        if why:
            return why
        steps = [t["step"] for t in res.get("trace", [])]
        entered = sum(1 for k, x in enumerate(steps) if x == c["seen"][0] and (k == 0 or steps[k - 1] != x))
        if entered != c["seen"][1]:
            return (f"{c['seen'][0]} entered {entered} times, expected {c['seen'][1]}: the {name} was "
                    f"not applied as written")
        if "FAIL" in steps:
            k = steps.index("FAIL")
            return (f"FAIL entered at cycle {res['trace'][k]['cycle']} before the last {c['seen'][0]} "
                    f"(the training after a restart in a trial failed)")
        missing = [x for x in STEPS if x not in step_cycles(res)]
        if missing:
            return f"the training after the {name} skipped {missing}"
        return None
    if exp == "timeout":
        if (st, res.get("fail_step"), res.get("reason")) != ("fail", c["step"], "time-out"):
            return (f"expected the time-out of {c['step']}, got {st} "
                    f"({res.get('fail_step')}: {res.get('reason')})")
        if res.get("step") != "FAIL":
            return f"STATUS.step reads {res.get('step')}, expected FAIL"
        steps = [t["step"] for t in res.get("trace", [])]
        if not steps or steps[-1] != "FAIL":
            return f"step_o's last step is {steps[-1] if steps else None}, expected FAIL"
        n = step_cycles(res).get(c["step"])
        if n is None or abs(n - c["to"]) > TIMEOUT_TOL_CYCLES:
            return (f"{c['step']} lasted {n} cycles, expected its written time-out {c['to']} "
                    f"+- {TIMEOUT_TOL_CYCLES}")
        return None
    if exp == "offset":
        if st != "fail" or res.get("reason") != "offset beyond trim range":
            return f"expected the calibration failure, got {st} ({res.get('fail_step')}: {res.get('reason')})"
        if res.get("fail_step") != "IDLE_CAL" or not res.get("cal_fail_even") or res.get("cal_fail_odd"):
            return (f"calibration failure reported as step {res.get('fail_step')}, even "
                    f"{res.get('cal_fail_even')}, odd {res.get('cal_fail_odd')} (expected IDLE_CAL, even only)")
        return None
    if exp == "no_lock":
        if st != "fail" or res.get("fail_step") != "ALIGN" or res.get("reason") != "no lock":
            return (f"expected the failure in ALIGN with \"no lock\", got {st} "
                    f"({res.get('fail_step')}: {res.get('reason')})")
        return None
    raise ValueError(f"case {name}: unknown expectation {exp}")


def judge(name: str, res: dict) -> str | None:
    """None if the case met its expectation and moved its delay codes one step at a time (every
    case, whatever its outcome: single_steps), else why not."""
    return _judge_expectation(name, res) or single_steps(res)


def reset_test(folder: Path, rtl_dir: Path | None = None) -> dict:
    """Icarus reset test of rtl_dir/*.sv (default rtl/), run once with the route strap
    route_long_i at each value (0, 1). Returns {"unknowns": the unknown output bits of both runs
    added (reset_unknowns), "mismatches": the ports and registers that differed from their
    reset values in both runs added, "lines": each mismatch the runs named, with the strap}.
    Raises RuntimeError if it could not run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "tb_reset.vvp"
    rtl = sorted(Path(rtl_dir).glob("*.sv")) if rtl_dir is not None else training.rtl_sources()
    if not rtl:
        raise RuntimeError(f"no SystemVerilog sources in {rtl_dir}")
    srcs = [str(p) for p in rtl] + [str(TB_RESET)]
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset", *srcs],
                       capture_output=True, text=True)
    (folder / "iverilog.log").write_text(c.stdout + c.stderr)
    if c.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed (exit {c.returncode}): {c.stderr.strip()[-400:]}")
    out = {"unknowns": 0, "mismatches": 0, "lines": []}
    for strap in STRAP_VALUES:             # the route strap at each value: one run each
        r = subprocess.run(["vvp", "-n", str(vvp), f"+route_long={strap}"], capture_output=True,
                           text=True, cwd=folder)
        log = folder / f"vvp_route_long_{strap}.log"
        log.write_text(r.stdout + r.stderr)
        m = re.search(r"^reset_unknowns = (\d+)$", r.stdout, re.M)
        n = re.search(r"^reset_mismatches = (\d+)$", r.stdout, re.M)
        if r.returncode != 0 or m is None or n is None:
            raise RuntimeError(f"the reset test at route_long = {strap} printed no count "
                               f"(exit {r.returncode}); see {log}")
        lines = [f"route_long {strap}: {ln[len('mismatch '):]}" for ln in r.stdout.splitlines()
                 if ln.startswith("mismatch ")]
        if len(lines) != int(n.group(1)):
            raise RuntimeError(f"the reset test at route_long = {strap} counted {n.group(1)} "
                               f"mismatches and named {len(lines)}; see {log}")
        out["unknowns"] += int(m.group(1))
        out["mismatches"] += int(n.group(1))
        out["lines"] += lines
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", type=Path, default=DEFAULT_PARAMS, help="ModelParams JSON")
    ap.add_argument("--params-slow", type=Path, default=DEFAULT_PARAMS_SLOW,
                    help="ModelParams JSON at the slow corner (the mixed cases)")
    ap.add_argument("--params-fast", type=Path, default=DEFAULT_PARAMS_FAST,
                    help="ModelParams JSON at the fast corner (the mixed cases)")
    ap.add_argument("--model", default=training.DEFAULT_MODEL, help="module:Class or file.py:Class")
    ap.add_argument("--out", type=Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--cases", nargs="*", default=list(CASES), choices=list(CASES))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    out = a.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    case_params = {}
    try:                                   # inputs first: a missing file fails before the build
        from gapcap import params as params_mod
        from gapcap.cocotb_link import load_class
        from gapcap.params import ModelParams
        ModelParams.from_json(a.params)
        load_class(training.absolute_model(a.model))
        by_corner = {}
        for name in a.cases:
            c = CASES[name]
            if "centre" in c:
                p = centre_params(ModelParams.from_json(a.params), **c["centre"])
                case_params[name] = out / f"params_{name}.json"
                p.to_json(case_params[name])
                continue
            if "mix" not in c:
                case_params[name] = Path(a.params)
                continue
            for corner in c["mix"]:
                if corner not in by_corner:
                    f = {"slow": a.params_slow, "fast": a.params_fast}[corner]
                    by_corner[corner] = ModelParams.from_json(f)
            mixed = params_mod.mixed(by_corner[c["mix"][0]], by_corner[c["mix"][1]])
            case_params[name] = out / f"params_{name}.json"
            mixed.to_json(case_params[name])
    except (ValueError, ImportError, AttributeError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 2
    try:
        b = training.build(out)
    except training.TrainingError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 2
    print(f"verilator_build_s = {b['build_s']}")

    def one(name: str) -> dict:
        c = CASES[name]
        return training.run_case(
            Path(b["build_dir"]), case_params[name], c["route"], name, 1, out / f"{name}.json",
            model=a.model, offset_mv=c.get("offset_mv", (0.0, 0.0)), dead=c.get("dead", False),
            restart_at=c.get("restart_at"), writes=c.get("writes", ()),
            post_cycles=POST_CYCLES if c["expect"] == "done_post" else 0)

    results, broken = {}, []
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {name: ex.submit(one, name) for name in a.cases}
        for name, f in futs.items():
            try:
                results[name] = f.result()
            except (training.TrainingError, ValueError) as err:
                broken.append(name)
                print(f"logic bench: case {name} did not run: {err}", file=sys.stderr)
    for name, res in results.items():     # the trained instants, from the model at the trained codes
        if res.get("status") == "done":
            try:
                params = ModelParams.from_json(case_params[name])
                res["instants"] = trained_instants(params, CASES[name]["route"], res["codes"])
            except (ValueError, KeyError, IndexError) as err:
                res["instants_error"] = str(err)
            if CASES[name]["expect"] == "done_centre":
                try:
                    res["phase_expect"] = phase_expectation(params, CASES[name]["route"], res["codes"])
                except (ValueError, KeyError, IndexError) as err:
                    res["phase_expect_error"] = str(err)
    failures = 0
    for name in a.cases:
        if name in broken:
            failures += 1
            continue
        res = results[name]
        why = judge(name, res)
        if why:
            failures += 1
            print(f"logic bench: case {name} missed: {why}", file=sys.stderr)
        if res["status"] == "done":
            print(f"training_us_{name} = {res['training_us']}")
            c = res["codes"]
            ins = res.get("instants")
            if ins:
                print(f"instant_e_ui_{name} = {ins['e']:.4f}")
                print(f"instant_o_ui_{name} = {ins['o']:.4f}")
            ph = res["phase"]
            print(f"logic bench: case {name}: DONE after {res['training_us']} us, codes cs {c['cs']} "
                  f"gm {c['gm']} rl {c['rl']} trims {c['trim_e']} {c['trim_o']} cdly {c['cdly']} "
                  f"dly {c['dly']}, phase rule {ph['rule']}, candidate {ph['cand']}, "
                  f"{ph['zones']} closed zones, error-free shared codes {ph['error_free']}"
                  + (f", instants {ins['e']:.3f} / {ins['o']:.3f} UI after the data crossing "
                     f"(eye {ins['eye_width_ui']:.3f} UI)" if ins else
                     f", no instant ({res.get('instants_error')})")
                  + (f", {res['post_errors']} errors in {res['post_cycles']} words after training"
                     if res.get("post_errors") is not None else "")
                  + (f"; the model's closed zones at codes {[round(x, 2) for x in res['phase_expect']['zones']]}, "
                     f"centre {res['phase_expect']['centre']}, one zone's rule {res['phase_expect']['one_zone']}"
                     if res.get("phase_expect") else ""), file=sys.stderr)
        elif res["status"] == "fail":
            print(f"logic bench: case {name}: FAIL in {res['fail_step']} ({res['reason']}) after "
                  f"{res['cycles_since_release']} cycles", file=sys.stderr)
        print(f"cycles_{name} = {res['cycles_since_release']}")
        for st, n in step_cycles(res).items():
            print(f"cycles_{st.lower()}_{name} = {n}")
        print(f"wall_s_{name} = {res['wall_s']}")
    try:
        rt = reset_test(out / "icarus")
    except (RuntimeError, OSError) as err:
        print(f"logic bench: reset test did not run: {err}", file=sys.stderr)
        print(f"failures = {failures + 1}")
        return 2
    unknowns = rt["unknowns"]
    if rt["mismatches"]:                  # a port or register off its reset value: a failed test
        failures += 1
        for ln in rt["lines"]:
            print(f"logic bench: reset test: {ln}", file=sys.stderr)
    summary = {"failures": failures, "reset_unknowns": unknowns, "reset_mismatches": rt["mismatches"],
               "cases": {
        n: {k: v for k, v in r.items() if k != "trace"} for n, r in results.items()},
        "broken": broken, "cases_wall_s": round(time.time() - t0, 1), "build_s": b["build_s"]}
    (out / "logic_bench.json").write_text(json.dumps(summary, indent=1) + "\n")
    done = [results[n]["training_us"] for n in ("long", "short")
            if n in results and results[n]["status"] == "done"]
    if len(done) == 2:
        print(f"training_us = {max(done)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_mismatches = {rt['mismatches']}")
    return 2 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
