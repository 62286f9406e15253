"""The slicer's block benches for the link model: trim tables, sampling instant, clk->q, input
capacitance and noise, from transistor runs of the slicer cell at one corner.

    from gapcap.blocks.slicer import measure_slicer
    d = measure_slicer(env, v_cm_data_v, v_cm_idle_v)     # env: gapcap.simenv.SimEnv

    python -m gapcap.blocks.slicer --corner typical --out build/blocks_slicer/typical \\
        [--cm-data 1.10 --cm-idle 1.12] [--jobs 2]          # design time: prints the figures

Every deck is the slicer cell (xdut; StrongARM, output latch, trim DAC; no mismatch) from the
netlist that env names, loaded as in the lane (spice/lane_rx.spice): q drives the deserialiser's
input inverter (deser1to4's d inverter, Wn 0.42 / Wp 0.84 um), q_b into a dummy of it, 2 fF of wire on each (as the lane). The trim and
noise decks' clock is a 1 GHz source behind 50 ohm with 58 ps ramps (about 35 ps 20-80 % at the
slicer pin). The timing deck's clock is shaped by CMOS (an ideal pulse through a pre-stage and an
output-stage inverter into the clk pin and a load capacitor searched by the deck) to the clock's
real edge at the corner, CLK_EDGE_20_80_S: its 20..80 % rise time at the clk pin, passed to the
deck as tclk_edge_s: clkbuf's ck edge at each locked corner (its bench's worst code), the 60 ps
target at fast_hot where clkbuf was not run (CLK_EDGE_NOTE says which).
Each input is a source behind 50 ohm with 1 pF at the pin: at the decision's time scale about
the line's load on the pins (its impedance behind the pad, its capacitance), so the latch's
kickback is about as large as in the lane, and a level settles within a cycle (10 time
constants in the 0.54 ns between a level change and the next decision). The source matters at
large codes, where the trim's asymmetry makes the kickback differential: code 31 at typical
(schematic, after 20 mV decisions) reads 58.10 mV behind 50 ohm and 1 pF, 57.95 mV behind
50 ohm and 150 fF, and 54.72 mV behind slicer_tb's 1 kOhm and 50 fF.

What is measured, and how (each deck's header has the details):

    trim_data_mv, trim_idle_mv   benches/model_slicer_trim.sp, one deck a common mode: every
        code at the data's; at the idle line's, the codes IDLE_CODES alone (the deck's list mode,
        predicted from the data table), the table filled by a line through them against the data
        table (fit_idle_mv; the whole table measured instead where the line misses). One
        transient held at the end of every 1-ns cycle (`stop`), levels set by `alter`, `resume`.
        The threshold after a 1 (thr1) and after a 0 (thr0) of every code from test decisions
        near the predicted values (A after a 1 below thr1, B after a 0 above thr0, and at every
        8th code, every listed code and most retries C after a 1 above thr1) and the
        StrongARM's output difference od = o_p - o_n at sample times while it regenerates: od
        is linear in (level - threshold) there, and its zero converges to the level at which q
        flips; q itself must bracket thr1 (A and C) and agree with thr0's side, or, where C did
        not run or A and C fell on one side, agree with od's side at every test with both
        estimates within 2 DLT (1.5 mV) of their levels. A code without C takes od's slope from
        the last code with C; trim = (thr1 + thr0) / 2, the latch's memory taken out, is
        first-order blind to that slope (A and B sit on either side of their thresholds). Cost:
        3 decisions a code when the predictions hold, 4 at the codes with C (typical, extracted
        slicer, design-time, vcm 1.10 V: 206 decisions and 49 313 Newton iterations for the
        data's table against 262 and 62 285 with C at every code; the table within 0.0092 mV
        and the idle one within 0.0081 mV of that deck's; see docs/model.md, "The slicer's
        decks cheaper").
        The first decision after a code change is not a test: x_p, x_n start it from the
        previous code's precharge level (0.10 mV of error at code 12; this deck, typical,
        schematic). A follows a decision 20 mV beyond the prediction, B and C follow the test
        before (0.75 mV from its threshold). The latch's memory grows with the size of the
        decision before: at code 31 (typical, schematic, a deck that repeated levels after
        decisions 0.75 to 200 mV from the threshold) the threshold after a 1 fell by 0.20 mV
        and after a 0 rose by 0.30 mV from the smallest to the largest, their mean by 0.05 mV
        (code 12: 0.10 and 0.17 mV, the mean 0.04 mV); the mean is what the tables hold. Per
        code, od's zero and q's flip agree (code 31, after 20 mV decisions: q flips between
        59.41 and 59.51 mV, od's zero at 160 ps 59.49 mV; after a 0 between 56.62 and 56.72,
        od 56.70 mV). The sample time used is 160 ps at typical, 200 ps at slow, 100 ps at
        fast. The transient's largest step, 20 ps (as the lane's):
        at code 0 (typical, schematic, a deck of fixed levels) 5 ps moved thr1 and thr0 by
        0.025 mV and their mean by 0.002 mV; 40 ps moved them by up to 0.08 mV.
    hysteresis_mv   thr0 - thr1 at code 000000 and the data's common mode (> 0 favours repeating
        the last decision).
    t_sample_offset_s   benches/model_slicer_timing.sp: a differential step from -100 to
        +100 mV (100 ps ramp at the sources, about 135 ps 10-90 % at the pins after 50 ohm and
        1 pF) moved across a clock edge by bisection (first over +-31.25 ps at the sources in 8
        halvings, on the grid of the +-250 ps search in 11, which follows where the flip lies
        outside); each trial a rest decision (a 0) then the test. The offset is the pins' 50 % crossing of the step at which the decision flips,
        read on a copy of the input network without the slicer (no kickback), relative to the
        clk pin's 50 % crossing; positive = after the clock edge. The clock's edge is the
        corner's CLK_EDGE_20_80_S; the deck's pin edge, read again here from its waveform
        (edge_20_80_s, cycle CQ_RISE_CYCLE), must be within CLK_EDGE_TOL_S of it. At the 60 ps
        target the offset reads 51.97 / 74.00 / 34.11 / 62.02 ps at typical / slow / fast /
        slow_cold (the 58 ps linear ramp this deck had before: 47.04 / 67.25 / 32.99 / 53.17 ps at
        a 20 ps step, 47.02 / 68.06 / 31.32 / 54.48 ps at 5 ps; design-time runs, extracted slicer,
        each corner's data common mode). At code 000000 the falling step
        after a 1 is the mirror image (both read -6.96 ps at the sources in a first version of
        this deck that ran both, typical, schematic), so it is not run.
    t_clk_q_s at clk_q_overdrive_mv   the same deck: alternating +-10 mV (each decision the
        opposite of the one before), clk pin 50 % to q 50 %, the slower of q's two edges.
    c_in_slicer_f   the same deck: the mean of in_p's capacitance in precharge and decided (mean
        of in_p winning and losing), small signal at 100 MHz, clk held low and held high. With
        the clock held high an operating point may be either state or the balanced, metastable
        one, so a bench resistor of 1 kOhm from the o node that must be low to ground (no
        current in it once decided) picks the decided state, and q is checked.
    v_noise_slicer_rms_v   benches/model_slicer_noise.sp, a small-signal estimate: .noise with
        clk held high and x_p, x_n held by bench sources at their level just before the clock
        edge (the instant evaluation starts); the output is the differential current into the
        x nodes, referred to the differential input (noiseless input sources): density S_v(f).
        The StrongARM integrates that current over T_int, from the clk pin's 50 % crossing to
        the end of integration, when the cross-coupled nfets conduct (x has fallen to their
        threshold), read as the o nodes' common mode falling 20 mV below its peak after the
        crossing (timing deck, alternating 10 mV). An integration over T_int is a filter
        |H(f)|^2 = sinc^2(pi f T_int) (noise bandwidth 1/(2 T_int)):
            v_noise^2 = integral of S_v(f) sinc^2(pi f T_int) df, 1 kHz .. 1 THz
        plus the tail above 1 THz with S_v at its last value. Noise during regeneration and the
        pair's falling gm as x falls are left out (stated: a small-signal estimate).

Figures go into a dict with exactly the ModelParams fields above plus "source"
({field: "deck, corner"}); decks run in env.sub("slicer_*") folders, at most `jobs` at once.
"""
from __future__ import annotations

import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import kitmodels, spice
from ..params import N_TRIM
from ..simenv import SimEnv

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
TRIM_DECK = BENCHES / "model_slicer_trim.sp"
TIMING_DECK = BENCHES / "model_slicer_timing.sp"
NOISE_DECK = BENCHES / "model_slicer_noise.sp"

T_CYCLE_S = 1e-9          # clock period of the decks
T_EDGE_SRC_S = 0.5e-9     # the clock source's 50 % rising point in every cycle (0.5, 1.5, ... ns)
T_EDGE_START_S = 0.485e-9  # and the start of its ramp (the timing deck's ideal source; the pin's ramp
                           # starts later, behind the deck's clock driver)
CQ_CYCLES = 4             # clk->q cycles at the start of the timing deck
CQ_OVERDRIVE_MV = 10.0    # their alternating differential input
CQ_RISE_CYCLE, CQ_FALL_CYCLE = 3, 2   # q rises (+10 mV after -10 mV) and falls in these cycles
STEP_MV = 100.0           # the sampling step: -STEP_MV .. +STEP_MV differential
T_INT_OCM_DROP_V = 0.020  # end of integration: o common mode this far below its peak
NOISE_F_MAX_HZ = 1e12     # the noise deck's last frequency (tail added above)
TMAX_S = 20e-12           # the transients' largest step (the lane bench's too)
# the timing deck's: its clock's edge is set at the pin, and at 20 ps the edge in the transient read
# 61.95 / 62.29 ps 20..80 % against 60 ps asked (fast / typical); at 5 ps 60.07 ps at fast, and the
# sampling offset within 0.02 ps of a 2-ps run's (34.11 / 34.13 ps; design-time, extracted slicer)
TIMING_TMAX_S = 5e-12

# The clock's real edge at the slicer's clk pin, per corner: its 20..80 % rise time (s), which the
# timing deck shapes its clock to (tclk_edge_s). Every entry is the new clock buffer's target
# (60 ps or less at slow) until that buffer's measured figures are in; when they are, put each
# corner's figure here and set its CLK_EDGE_NOTE to the run that measured it.
CLK_EDGE_20_80_S = {"typical": 48.3e-12, "slow": 52.7e-12, "fast": 43.7e-12, "slow_cold": 63.6e-12,
                    "fast_hot": 60e-12}
CLK_EDGE_NOTE = {c: ("clkbuf's ck edge at its worst code with the drawn slicer's extraction on ck and ck_b "
                     "(benches/clkbuf_dly_tb.sp, design-time run, schematic clkbuf)")
                 for c in ("typical", "slow", "fast", "slow_cold")}
CLK_EDGE_NOTE["fast_hot"] = "the clock buffer's target, 60 ps: clkbuf's bench was not run at fast_hot"
CLK_EDGE_TOL_S = 1e-12    # the deck's pin edge, read from its waveform, within this of the edge asked

FIELDS = ("trim_data_mv", "trim_idle_mv", "t_sample_offset_s", "t_clk_q_s", "clk_q_overdrive_mv",
          "hysteresis_mv", "c_in_slicer_f", "v_noise_slicer_rms_v")


# ----------------------------------------------------------------------------- decks
def _deck(env: SimEnv, path: Path, params: dict[str, float], tmax_s: float = TMAX_S) -> str:
    """The deck: env's title, header and netlist, a .param line, then the body file."""
    if not path.is_file():
        raise FileNotFoundError(f"deck body {path} is missing")
    line = ".param " + " ".join(f"{k}={v:.9g}" for k, v in {**params, "tmax_s": tmax_s}.items())
    return env.deck_text(f"{path.stem} ({env.corner})", line + "\n" + path.read_text())


def _figure(fig: dict[str, float], name: str, where: str) -> float:
    if name not in fig:
        raise ValueError(f"{where}: no '{name} = ...' line")
    v = fig[name]
    if not math.isfinite(v):
        raise ValueError(f"{where}: {name} = {v} is not finite")
    return v


INTERNAL_NODES = ("o_p", "o_n", "x_p", "x_n")  # read or held by the decks (xdut.<node>)


def check_internal_nodes(netlist: Path) -> None:
    """The decks read the StrongARM's o_p, o_n and hold x_p, x_n by name: the slicer subcircuit
    in the netlist must have nets of those names (a drawn slicer's extraction keeps them only if
    the layout labels them). Raise ValueError naming what is missing."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} is missing")
    body, inside = [], False
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "slicer":
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        if inside:
            body += [w.lower() for w in words]
    if not body:
        raise ValueError(f"{netlist} holds no .subckt slicer")
    missing = [n for n in INTERNAL_NODES if n not in body]
    if missing:
        raise ValueError(f"the slicer in {netlist} has no net {', '.join(missing)}: the model's slicer "
                         f"decks read o_p, o_n and hold x_p, x_n by name")


# ----------------------------------------------------------------------------- trim tables
def parse_trim(text: str, where: str = "trim deck",
               code_list: tuple[int, ...] | None = None) -> tuple[list[float], list[float]]:
    """The thresholds after a 1 and after a 0 (mV) of every code (or of the codes of code_list, in
    its order) from a trim deck's log.

    A search that gave up (trim_fail = code), a missing end line or a missing code raises."""
    fig = spice.figures(text)
    if "trim_done" not in fig:
        raise ValueError(f"{where}: the deck did not finish (no 'trim_done = 1')")
    fail = _figure(fig, "trim_fail", where)
    if fail != -1:
        raise ValueError(f"{where}: the threshold search gave up at trim code {int(fail)} "
                         f"(no bracket within its tries)")
    thr1, thr0, missing = [], [], []
    for k in (range(N_TRIM) if code_list is None else code_list):
        for name, out in ((f"thr1_c{k}_mv", thr1), (f"thr0_c{k}_mv", thr0)):
            if name in fig and math.isfinite(fig[name]):
                out.append(fig[name])
            else:
                missing.append(name)
    if missing:
        raise ValueError(f"{where}: missing {len(missing)} thresholds, first {missing[:4]}")
    return thr1, thr0


# The idle common mode's table from a few codes. The trim moves the threshold by charge on the
# StrongARM's integrating nodes against what the input pair integrates; the common mode sets the
# pair's current, so between the two common modes the whole table scales and shifts:
#     trim_idle[k] = a + b trim_data[k]
# (typical, extracted slicer, both tables measured whole, `python -m gapcap.blocks --corner typical`:
# b = 1.036, a = 0.013 mV from six codes; every one of the 64 codes within 0.045 mV of the fit).
# The idle deck measures IDLE_CODES (both ends, both mid codes, the middles of both signs) and the
# fit fills the table; a fit that misses a measured code by more than IDLE_FIT_TOL_MV (twice the
# largest miss seen over the whole table) is not taken: the whole idle table is measured instead.
IDLE_CODES = (0, 31, 63, 32, 16, 48)
IDLE_FIT_TOL_MV = 0.1
LIST_MARK = """let lm = 0
let clist = vector(64)
let nl = 64
let pl1 = vector(1)*0
let pl0 = vector(1)*0
"""


def list_mode_refusal(pred1_mv: list[float], pred0_mv: list[float]) -> str:
    """Why the list mode can't take these predictions (thresholds after a 1 / after a 0, mV, of the
    listed codes), or "" where it can: every prediction finite, and the first two at least 1 mV apart
    (the deck's gain is taken between them). A flat data table (a trim DAC that does not move the
    threshold) gives no gain, so the idle table is then measured whole."""
    for side, pred in (("after a 1", pred1_mv), ("after a 0", pred0_mv)):
        if len(pred) < 2 or not all(math.isfinite(x) for x in pred):
            return f"predictions must be finite ({side}): {pred}"
        if abs(pred[1] - pred[0]) < 1.0:
            return (f"the first two predictions ({side}) are less than 1 mV apart "
                    f"({pred[0]:.4g}, {pred[1]:.4g} mV): no gain to predict from")
    return ""


def list_mode(body: str, code_list: tuple[int, ...], pred1_mv: list[float], pred0_mv: list[float]) -> str:
    """The trim deck's body set to measure code_list alone, in its order, with the predictions
    pred1_mv / pred0_mv (thresholds after a 1 / after a 0, mV) of each listed code. The first code
    must be 0 (the deck starts at the pins' code 0) and the second must differ from it in its
    prediction (the deck's gain is taken between the first two)."""
    n = len(code_list)
    if n < 3 or len(pred1_mv) != n or len(pred0_mv) != n:
        raise ValueError(f"a code list needs at least 3 codes and a prediction each: {code_list}, "
                         f"{len(pred1_mv)}, {len(pred0_mv)}")
    if code_list[0] != 0 or len(set(code_list)) != n or not all(0 <= c < N_TRIM for c in code_list):
        raise ValueError(f"a code list starts at 0 and holds distinct trim codes: {code_list}")
    why = list_mode_refusal(pred1_mv, pred0_mv)
    if why:
        raise ValueError(why)
    if body.count(LIST_MARK) != 1:
        raise ValueError("the trim deck's body has no code-list block to set")

    # each entry set on its own: `compose ... values` reads "a -b" as one difference
    def vec(name, xs):
        return f"let {name} = vector({n})*0\n" + "".join(f"let {name}[{i}] = {x:.9g}\n" for i, x in enumerate(xs))
    block = (f"let lm = 1\n" + vec("clist", code_list) + f"let nl = {n}\n"
             + vec("pl1", [x * 1e-3 for x in pred1_mv]) + vec("pl0", [x * 1e-3 for x in pred0_mv]))
    return body.replace(LIST_MARK, block)


def fit_idle_mv(tab_data: list[float], code_list: tuple[int, ...],
                tab_idle_listed: list[float]) -> tuple[list[float], float, float, float]:
    """(trim_idle[64], a, b, worst miss): the least-squares line trim_idle = a + b trim_data through
    the listed codes' measured idle thresholds (mV), and the largest miss at those codes (mV)."""
    if len(tab_data) != N_TRIM or len(code_list) != len(tab_idle_listed) or len(code_list) < 3:
        raise ValueError("fit_idle_mv: a whole data table and at least 3 listed idle readings")
    x = np.array([tab_data[c] for c in code_list])
    y = np.array(tab_idle_listed, dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.ptp(x) <= 0:
        raise ValueError("fit_idle_mv: non-finite readings, or listed codes that do not span the table")
    b, a = np.polyfit(x, y, 1)
    miss = float(np.max(np.abs(y - (a + b * x))))
    return [float(a + b * v) for v in tab_data], float(a), float(b), miss


def trim_table_mv(thr1: list[float], thr0: list[float]) -> list[float]:
    """The threshold per code with the latch's memory taken out: (after 1 + after 0) / 2."""
    if len(thr1) != N_TRIM or len(thr0) != N_TRIM:
        raise ValueError(f"trim tables need {N_TRIM} codes: got {len(thr1)} and {len(thr0)}")
    return [(a + b) / 2 for a, b in zip(thr1, thr0)]


def signed_order(table: list[float]) -> list[float]:
    """The table in order of the signed trim value: codes 63..33 (-31..-1), 0, 1..31.
    (Code 32, sign set with magnitude 0, is the second mid code and stands apart.)"""
    if len(table) != N_TRIM:
        raise ValueError(f"a trim table has {N_TRIM} codes, got {len(table)}")
    return [table[c] for c in range(63, 32, -1)] + [table[c] for c in range(0, 32)]


def trim_steps(table: list[float]) -> dict[str, float]:
    """Monotonicity and step sizes of a trim table (mV): along the signed code -31..+31 the
    threshold must rise; smallest and largest step, and the two mid codes' difference."""
    s = np.diff(np.array(signed_order(table)))
    return {"monotonic": bool(np.all(s > 0)), "step_min_mv": float(s.min()),
            "step_max_mv": float(s.max()), "mid_codes_mv": float(table[32] - table[0]),
            "range_pos_mv": float(table[31] - table[0]), "range_neg_mv": float(table[0] - table[63])}


# ----------------------------------------------------------------------------- the clock's edge
def clk_edge_for(corner: str) -> float:
    """The clock's 20..80 % edge at the slicer's clk pin at a corner (s), from CLK_EDGE_20_80_S; a
    corner not in the table raises ValueError (no edge is guessed)."""
    if corner not in CLK_EDGE_20_80_S:
        raise ValueError(f"no clock edge for corner {corner!r} in CLK_EDGE_20_80_S "
                         f"(corners: {sorted(CLK_EDGE_20_80_S)})")
    e = CLK_EDGE_20_80_S[corner]
    if not (isinstance(e, (int, float)) and math.isfinite(e) and 5e-12 <= e <= 300e-12):
        raise ValueError(f"CLK_EDGE_20_80_S[{corner!r}] = {e!r} is not an edge in seconds (5..300 ps)")
    return float(e)


def edge_20_80_s(t: np.ndarray, v: np.ndarray, vdd_v: float, t_from: float, t_to: float,
                 rising: bool = True) -> float:
    """The 20..80 % time of the first rising edge (rising=True: 20 % to the next 80 % crossing) or
    falling edge (80 % to the next 20 %) of v in [t_from, t_to], levels as fractions of vdd_v.
    An edge of the other direction alone, an edge that does not finish inside the window, or a
    waveform that is not finite, not of equal length or not in rising time raises ValueError."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"edge_20_80_s: time and value must be 1-D of one length ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("edge_20_80_s: the waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("edge_20_80_s: time does not rise from sample to sample")
    if not (math.isfinite(vdd_v) and vdd_v > 0):
        raise ValueError(f"edge_20_80_s: vdd {vdd_v!r} is not a positive supply")
    lo, hi = 0.2 * vdd_v, 0.8 * vdd_v
    first, last = (lo, hi) if rising else (hi, lo)
    t1 = crossing(t, v, first, t_from, t_to, rising)
    t2 = crossing(t, v, last, t1, t_to, rising)
    return t2 - t1


# ----------------------------------------------------------------------------- the glitch rule
GLITCH_MARGIN_PS = 100.0   # the rule: no ck or ck_b phase shorter than the slowest clk->q + this
SCAN_PREFIX = "slicer_clkq_edge_"   # benches/slicer_clkq_edge.mk's run folders: <prefix><corner>


def glitch_rule(figs: dict[str, dict[str, float]], edges_ps: list[int],
                margin_ps: float = GLITCH_MARGIN_PS) -> dict[int, tuple[float, str, float]]:
    """The glitch rule per clock edge from benches/slicer_clkq_edge.sp's figures at each corner
    (figs: corner -> its figures): {edge: (shortest phase allowed in ps, the slowest corner, its
    clk->q in ps)}, the shortest phase = the slowest corner's tclkq_<e>_ps + margin_ps. A corner
    whose run did not reach an edge (edge_fail_<e>), whose sampling bisection did not bracket the
    flip (bis_ok_<e> not 1), or that lacks a finite, positive clk->q at an edge raises ValueError
    naming the corner and the edge."""
    if not figs or not edges_ps:
        raise ValueError("glitch rule: no corners or no edges")
    out = {}
    for e in edges_ps:
        worst, at = -math.inf, ""
        for c, f in figs.items():
            if f"edge_fail_{e}" in f:
                raise ValueError(f"glitch rule: at {c} the deck did not reach the {e} ps edge")
            if f.get(f"bis_ok_{e}") != 1:
                raise ValueError(f"glitch rule: at {c}, edge {e} ps, the sampling bisection did not "
                                 f"bracket the flip (bis_ok_{e} = {f.get(f'bis_ok_{e}')})")
            v = f.get(f"tclkq_{e}_ps")
            if v is None or not math.isfinite(v) or v <= 0:
                raise ValueError(f"glitch rule: no finite, positive tclkq_{e}_ps at {c} ({v!r})")
            if v > worst:
                worst, at = v, c
        out[e] = (worst + margin_ps, at, worst)
    return out


def scan_figures(paths: list[Path]) -> dict[str, dict[str, float]]:
    """The scan's figures by corner from its figure files, each in a folder named
    SCAN_PREFIX<corner>; a file elsewhere, or a corner given twice, raises ValueError."""
    out = {}
    for p in map(Path, paths):
        name = p.parent.name
        if not name.startswith(SCAN_PREFIX) or len(name) == len(SCAN_PREFIX):
            raise ValueError(f"{p}: not in a folder named {SCAN_PREFIX}<corner>")
        c = name[len(SCAN_PREFIX):]
        if c in out:
            raise ValueError(f"{p}: corner {c} given twice")
        out[c] = spice.figures(p.read_text())
    return out


def glitch_rule_text(figs: dict[str, dict[str, float]], edges_ps: list[int]) -> str:
    """The scan's table (clk->q, the edge reached, the sampling instant's shift, per edge and corner)
    as comment lines, then each corner's figures and the rule as `name = number` lines."""
    rule = glitch_rule(figs, edges_ps)
    cs = list(figs)
    lines = ["# slicer clk->q at 10 mV (the slower q edge) against the clock's 20..80 % edge, "
             "benches/slicer_clkq_edge.sp",
             "# edge (ps) | " + " | ".join(f"{c}: clk->q (edge reached), shift" for c in cs)]
    for e in edges_ps:
        lines.append(f"# {e:>9} | " + " | ".join(
            f"{figs[c][f'tclkq_{e}_ps']:.1f} ps ({figs[c].get(f'edge_{e}_rise_ps', math.nan):.1f}), "
            f"{figs[c].get(f'tsamp_shift_{e}_ps', math.nan):+.1f} ps" for c in cs))
    for e in edges_ps:
        for c in cs:
            lines.append(f"clkq_{e}_{c}_ps = {figs[c][f'tclkq_{e}_ps']:.2f}")
            for k, name in ((f"edge_{e}_rise_ps", f"edge_{e}_{c}_ps"), (f"tsamp_shift_{e}_ps", f"tsamp_shift_{e}_{c}_ps")):
                if k in figs[c]:
                    lines.append(f"{name} = {figs[c][k]:.2f}")
        ph, at, cq = rule[e]
        lines.append(f"# edge {e} ps: the slowest clk->q is at {at} ({cq:.1f} ps)")
        lines.append(f"glitch_min_phase_{e}_ps = {ph:.1f}")
    return "\n".join(lines) + "\n"


def glitch_rule_main(argv: list[str]) -> int:
    """`--edges 30,50,... FILE...`: print glitch_rule_text of the scan's figure files; an error
    prints its reason and returns 1 (benches/slicer_clkq_edge.mk calls this)."""
    ap = argparse.ArgumentParser(description="the glitch rule from the clk->q scan's figure files")
    ap.add_argument("--edges", required=True, help="the edges in ps, comma-separated")
    ap.add_argument("files", nargs="+")
    a = ap.parse_args(argv)
    try:
        edges = [int(x) for x in a.edges.replace(" ", ",").split(",") if x]
        sys.stdout.write(glitch_rule_text(scan_figures(a.files), edges))
    except (ValueError, OSError) as err:
        print(f"glitch rule: {err}", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------------- waveforms
def crossing(t: np.ndarray, v: np.ndarray, level: float, t_from: float, t_to: float,
             rising: bool) -> float:
    """The first time in [t_from, t_to] where v crosses level in the given direction (linear
    interpolation); none raises ValueError."""
    m = (t >= t_from) & (t <= t_to)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        raise ValueError(f"no samples between {t_from:.4g} and {t_to:.4g} s")
    i0, i1 = idx[0], idx[-1]
    a, b = v[i0:i1], v[i0 + 1:i1 + 1]
    hit = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if len(hit) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} "
                         f"between {t_from:.4g} and {t_to:.4g} s")
    i = i0 + hit[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def clk_edge_s(w: dict, cycle: int, vdd_v: float) -> float:
    """The clk pin's 50 % rising crossing in a cycle."""
    t0 = cycle * T_CYCLE_S + T_EDGE_SRC_S
    return crossing(w["time"], w["clk"], vdd_v / 2, t0 - 0.2e-9, t0 + 0.2e-9, True)


def clk_q_s(w: dict, cycle: int, vdd_v: float, rising: bool) -> float:
    """clk pin 50 % to q 50 % in a cycle (q rising or falling)."""
    tc = clk_edge_s(w, cycle, vdd_v)
    return crossing(w["time"], w["q"], vdd_v / 2, tc, tc + 0.48e-9, rising) - tc


def t_int_s(w: dict, cycle: int, vdd_v: float) -> float:
    """End of integration: from the clk pin's 50 % crossing until the o nodes' common mode has
    fallen T_INT_OCM_DROP_V below its peak after that crossing."""
    t = w["time"]
    tc = clk_edge_s(w, cycle, vdd_v)
    ocm = (w["o_p"] + w["o_n"]) / 2
    m = (t >= tc) & (t <= tc + 0.3e-9)
    if np.count_nonzero(m) < 2:
        raise ValueError(f"no o-node samples after the clock edge of cycle {cycle}")
    k_peak = np.nonzero(m)[0][np.argmax(ocm[m])]
    return crossing(t, ocm, ocm[k_peak] - T_INT_OCM_DROP_V, t[k_peak], tc + 0.3e-9, False) - tc


def step_crossing_s(w: dict, which: str, t_from: float, t_to: float) -> float:
    """The differential 0-V crossing (rising) of a pair (src or ref) in a window."""
    return crossing(w["time"], w[f"{which}_p"] - w[f"{which}_n"], 0.0, t_from, t_to, True)


TIMING_VECTORS = ["clk", "q", "o_p", "o_n", "x_p", "x_n", "ref_p", "ref_n", "src_p", "src_n"]


def parse_timing(text: str, wave_path: Path, vdd_v: float, where: str = "timing deck",
                 edge_s: float | None = None) -> dict:
    """Sampling offset, clk->q, input capacitance, T_int, the x precharge level and the clock's
    edge from the timing deck's log and waveform file. edge_s, if given, is the clock edge the
    deck was asked for (its clk_edge_asked_s must be that); the pin's rising edge read from the
    waveform must be within CLK_EDGE_TOL_S of the edge asked."""
    fig = spice.figures(text)
    if fig.get("clk_edge_fail") == 1:
        raise ValueError(f"{where}: the deck's clock driver can't make the edge asked "
                         f"({fig.get('clk_edge_asked_s', math.nan) * 1e12:.1f} ps 20..80 %): with no "
                         f"load it gives {fig.get('clk_edge_rise_s', math.nan) * 1e12:.1f} ps")
    if "timing_done" not in fig:
        raise ValueError(f"{where}: the deck did not finish (no 'timing_done = 1')")
    if int(_figure(fig, "cq_cycles", where)) != CQ_CYCLES:
        raise ValueError(f"{where}: cq_cycles = {fig['cq_cycles']}, expected {CQ_CYCLES}")
    q_win = _figure(fig, "q_dec_win_v", where)
    q_lose = _figure(fig, "q_dec_lose_v", where)
    if not (q_win > vdd_v / 2 > q_lose):
        raise ValueError(f"{where}: the held decisions are not in_p winning then losing "
                         f"(q = {q_win:.3g} V, {q_lose:.3g} V)")
    c_pre = _figure(fig, "cin_pre_ff", where) * 1e-15
    c_win = _figure(fig, "cin_dec_win_ff", where) * 1e-15
    c_lose = _figure(fig, "cin_dec_lose_ff", where) * 1e-15
    for name, c in (("cin_pre_ff", c_pre), ("cin_dec_win_ff", c_win), ("cin_dec_lose_ff", c_lose)):
        if not 0 < c < 1e-12:
            raise ValueError(f"{where}: {name} = {c * 1e15:.4g} fF is not a capacitance")
    d_flip = _figure(fig, "flip_rise_s", where)
    lo, hi = _figure(fig, "flip_rise_lo_s", where), _figure(fig, "flip_rise_hi_s", where)
    if not lo <= d_flip <= hi:
        raise ValueError(f"{where}: flip {d_flip} outside its bracket [{lo}, {hi}]")
    asked = _figure(fig, "clk_edge_asked_s", where)
    if edge_s is not None and not math.isclose(asked, edge_s, rel_tol=1e-5):
        raise ValueError(f"{where}: the deck was asked for a {asked * 1e12:.2f} ps clock edge, "
                         f"not {edge_s * 1e12:.2f} ps")
    w = spice.read_wrdata(wave_path, TIMING_VECTORS)
    t = w["time"]
    out = {}
    t_rise = CQ_RISE_CYCLE * T_CYCLE_S + T_EDGE_SRC_S
    out["t_clk_edge_rise_s"] = edge_20_80_s(t, w["clk"], vdd_v, t_rise - 0.2e-9, t_rise + 0.45e-9, True)
    out["t_clk_edge_fall_s"] = edge_20_80_s(t, w["clk"], vdd_v, t_rise + 0.3e-9, t_rise + 0.95e-9, False)
    if abs(out["t_clk_edge_rise_s"] - asked) > CLK_EDGE_TOL_S:
        raise ValueError(f"{where}: the clk pin's rising edge is {out['t_clk_edge_rise_s'] * 1e12:.2f} ps "
                         f"20..80 % in the waveform, not the {asked * 1e12:.2f} ps asked")
    out["t_clk_edge_asked_s"] = asked
    out["c_clk_load_f"] = _figure(fig, "clk_cload_f", where)
    out["t_clk_q_rise_s"] = clk_q_s(w, CQ_RISE_CYCLE, vdd_v, True)
    out["t_clk_q_fall_s"] = clk_q_s(w, CQ_FALL_CYCLE, vdd_v, False)
    out["t_clk_q_s"] = max(out["t_clk_q_rise_s"], out["t_clk_q_fall_s"])
    out["t_int_s"] = float(np.mean([t_int_s(w, c, vdd_v) for c in (CQ_FALL_CYCLE, CQ_RISE_CYCLE)]))
    t_start = CQ_RISE_CYCLE * T_CYCLE_S + T_EDGE_START_S
    out["v_x_pre_v"] = float(np.interp(t_start, t, (w["x_p"] + w["x_n"]) / 2))
    # the last rising step of the bisection: its crossing at the sources and at the pins (the
    # reference copy of the input network); the clock pin's delay behind its source
    src = w["src_p"] - w["src_n"]
    up = np.nonzero((src[:-1] < 0) & (src[1:] >= 0))[0]
    if len(up) == 0:
        raise ValueError(f"{where}: no rising step in {wave_path}")
    t_src = float(t[up[-1]])
    t_src = step_crossing_s(w, "src", t_src - 0.1e-9, t_src + 0.1e-9)
    t_ref = step_crossing_s(w, "ref", t_src - 0.05e-9, t_src + 0.4e-9)
    cyc = int(round((t_src - T_EDGE_SRC_S) / T_CYCLE_S))
    eps = clk_edge_s(w, cyc, vdd_v) - (cyc * T_CYCLE_S + T_EDGE_SRC_S)
    out["t_step_pin_delay_s"] = t_ref - t_src
    out["t_clk_pin_delay_s"] = eps
    out["t_sample_offset_s"] = d_flip + (t_ref - t_src) - eps
    out["t_sample_bracket_s"] = hi - lo
    ref = w["ref_p"] - w["ref_n"]
    v10, v90 = -0.8 * STEP_MV * 1e-3, 0.8 * STEP_MV * 1e-3
    out["t_step_10_90_s"] = (crossing(t, ref, v90, t_src - 0.1e-9, t_src + 0.6e-9, True)
                             - crossing(t, ref, v10, t_src - 0.2e-9, t_src + 0.6e-9, True))
    out["cin_pre_f"], out["cin_dec_win_f"], out["cin_dec_lose_f"] = c_pre, c_win, c_lose
    out["c_in_slicer_f"] = (c_pre + (c_win + c_lose) / 2) / 2
    return out


# ----------------------------------------------------------------------------- noise
def integrate_noise(f_hz: np.ndarray, s_v_rt_hz: np.ndarray, t_int_s: float) -> float:
    """rms of an input-referred density (V/sqrt(Hz), one-sided) through an integration over
    t_int_s: sqrt(integral S_v(f)^2 sinc^2(pi f T) df) over the points given, plus the tail
    above the last point with the density held (the mean of sinc^2 there is 1/(2 (pi f T)^2))."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s_v_rt_hz, dtype=float)
    if len(f) < 2 or len(f) != len(s) or np.any(np.diff(f) <= 0):
        raise ValueError("noise spectrum: need >= 2 points at rising frequencies")
    if not (t_int_s > 0 and math.isfinite(t_int_s)):
        raise ValueError(f"integration time {t_int_s} is not a positive time")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise ValueError("noise spectrum holds a negative or non-finite density")
    h2 = np.sinc(f * t_int_s) ** 2          # numpy's sinc(x) = sin(pi x) / (pi x)
    y = s ** 2 * h2
    v2 = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(f)))
    v2 += s[-1] ** 2 / (2 * math.pi ** 2 * t_int_s ** 2 * f[-1])
    return math.sqrt(v2)


def parse_noise(text: str, spec_path: Path, where: str = "noise deck") -> tuple[np.ndarray, np.ndarray]:
    """The noise deck's input-referred density (f, V/sqrt(Hz))."""
    if "noise_done" not in spice.figures(text):
        raise ValueError(f"{where}: the deck did not finish (no 'noise_done = 1')")
    w = spice.read_wrdata(spec_path, ["inoise"])
    return w["time"], w["inoise"]


# ----------------------------------------------------------------------------- the whole block
def _run(env: SimEnv, sub: str, deck: str, done: str | None) -> tuple[str, Path, float]:
    d = env.sub(sub)
    t0 = time.time()
    # the kit's MOSFET file cut to the binned cards this deck's instances can select (gapcap.kitmodels)
    deck, _ = kitmodels.prune_deck_where_kit(deck, env.header, d)
    log = spice.run_deck(deck, d, name=sub, done=done)
    return log, d, time.time() - t0


def run_trim(env: SimEnv, v_cm_v: float, sub: str, tmax_s: float = TMAX_S,
             code_list: tuple[int, ...] | None = None,
             pred_mv: tuple[list[float], list[float]] | None = None) -> tuple[list[float], list[float]]:
    """One trim deck at a common mode, in env.sub(sub): thresholds after a 1 / after a 0 (mV) of
    every code, or of code_list's codes in its order (pred_mv: their predicted thresholds after a
    1 and after a 0, see list_mode)."""
    deck = _deck(env, TRIM_DECK, {"vcm_v": v_cm_v}, tmax_s)
    if code_list is not None:
        deck = list_mode(deck, tuple(code_list), *pred_mv)
    log, d, _ = _run(env, sub, deck, "trim_done")
    return parse_trim(log, f"{sub} ({d})", None if code_list is None else tuple(code_list))


def run_timing(env: SimEnv, v_cm_v: float, sub: str = "slicer_timing",
               tmax_s: float = TIMING_TMAX_S, edge_s: float | None = None) -> dict:
    """The timing deck at a common mode, in env.sub(sub), its clock at edge_s (20..80 % at the clk
    pin; default the corner's, clk_edge_for(env.corner)); see parse_timing."""
    edge = clk_edge_for(env.corner) if edge_s is None else float(edge_s)
    deck = _deck(env, TIMING_DECK, {"vcm_v": v_cm_v, "tclk_edge_s": edge}, tmax_s)
    # the end line is checked by parse_timing, which first names a clock edge the deck could not make
    log, d, _ = _run(env, sub, deck, None)
    return parse_timing(log, d / "slicer_timing.txt", env.vdd_v, f"{sub} ({d})", edge)


def run_noise(env: SimEnv, v_cm_v: float, v_x_v: float,
              sub: str = "slicer_noise") -> tuple[np.ndarray, np.ndarray]:
    """The noise deck, x held at v_x_v: the input-referred density (f, V/sqrt(Hz))."""
    log, d, _ = _run(env, sub, _deck(env, NOISE_DECK, {"vcm_v": v_cm_v, "vx_v": v_x_v}), "noise_done")
    return parse_noise(log, d / "slicer_noise.txt", f"{sub} ({d})")


def measure_slicer(env: SimEnv, v_cm_data_v: float, v_cm_idle_v: float, jobs: int = 2,
                   info: dict | None = None) -> dict:
    """Every slicer field of ModelParams at env's corner (see the module docstring).

    info, if given, receives the by-products: thresholds after a 1 / after a 0, the trim tables'
    steps, T_int, the clk->q edges, the capacitances, the noise floor and wall times."""
    for name, v in (("v_cm_data_v", v_cm_data_v), ("v_cm_idle_v", v_cm_idle_v)):
        if not (isinstance(v, (int, float)) and 0.3 < v < env.vdd_v):
            raise ValueError(f"{name} = {v!r} is not an input common mode in volts")
    check_internal_nodes(env.netlist)
    clk_edge_for(env.corner)          # a corner without a clock edge fails before any deck runs
    info = {} if info is None else info
    wall = {}

    def timed(key, fn, *args):
        t0 = time.time()
        r = fn(*args)
        wall[key] = time.time() - t0
        return r

    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        # the timing deck first: the noise deck needs its precharge level; the idle deck needs
        # the data deck's table (its predictions and its fit)
        f_tim = pool.submit(timed, "slicer_timing", run_timing, env, v_cm_data_v)
        f_data = pool.submit(timed, "slicer_trim_data", run_trim, env, v_cm_data_v, "slicer_trim_data")
        tim = f_tim.result()
        f_noise = pool.submit(timed, "slicer_noise", run_noise, env, v_cm_data_v, tim["v_x_pre_v"])
        thr = {"data": f_data.result()}
        tab_data = trim_table_mv(*thr["data"])
        pred = ([thr["data"][0][c] for c in IDLE_CODES], [thr["data"][1][c] for c in IDLE_CODES])
        refusal = list_mode_refusal(*pred)
        if refusal:
            # the data table gives the list mode nothing to predict from (a flat table): the idle
            # table is measured whole, and reported as measured
            listed, fit_a, fit_b, miss = [], math.nan, math.nan, math.nan
            info["idle_fit"] = {"codes": list(IDLE_CODES), "whole_table": True, "refused": refusal}
        else:
            f_idle = pool.submit(timed, "slicer_trim_idle", run_trim, env, v_cm_idle_v, "slicer_trim_idle",
                                 TMAX_S, IDLE_CODES, pred)
            thr_listed = f_idle.result()
            listed = [(a + b) / 2 for a, b in zip(*thr_listed)]
            tab_idle, fit_a, fit_b, miss = fit_idle_mv(tab_data, IDLE_CODES, listed)
            info["idle_fit"] = {"codes": list(IDLE_CODES), "measured_mv": listed, "a_mv": fit_a, "b": fit_b,
                                "worst_miss_mv": miss, "whole_table": miss > IDLE_FIT_TOL_MV}
        if info["idle_fit"]["whole_table"]:
            thr["idle"] = timed("slicer_trim_idle_whole", run_trim, env, v_cm_idle_v, "slicer_trim_idle_whole")
            tab_idle = trim_table_mv(*thr["idle"])
        else:
            thr["idle"] = thr_listed
        f, s = f_noise.result()
    info["wall_s"] = wall
    v_n = integrate_noise(f, s, tim["t_int_s"])
    out = {
        "trim_data_mv": tab_data,
        "trim_idle_mv": tab_idle,
        "t_sample_offset_s": tim["t_sample_offset_s"],
        "t_clk_q_s": tim["t_clk_q_s"],
        "clk_q_overdrive_mv": CQ_OVERDRIVE_MV,
        "hysteresis_mv": thr["data"][1][0] - thr["data"][0][0],
        "c_in_slicer_f": tim["c_in_slicer_f"],
        "v_noise_slicer_rms_v": v_n,
    }
    c = env.corner
    out["source"] = {
        "trim_data_mv": f"model_slicer_trim (slicer_trim_data, vcm {v_cm_data_v:.3f} V), {c}",
        "trim_idle_mv": (f"model_slicer_trim (slicer_trim_idle_whole, vcm {v_cm_idle_v:.3f} V: no list mode, "
                         f"{info['idle_fit']['refused']}), {c}"
                         if info["idle_fit"].get("refused") else
                         f"model_slicer_trim (slicer_trim_idle_whole, vcm {v_cm_idle_v:.3f} V: the fit through "
                         f"codes {list(IDLE_CODES)} missed by {miss:.3g} mV), {c}"
                         if info["idle_fit"]["whole_table"] else
                         f"model_slicer_trim (slicer_trim_idle, vcm {v_cm_idle_v:.3f} V, codes {list(IDLE_CODES)}) "
                         f"and the data table: a + b trim_data, a = {fit_a:.4g} mV, b = {fit_b:.5g}, worst miss "
                         f"{miss:.3g} mV at the measured codes, {c}"),
        "hysteresis_mv": f"model_slicer_trim (slicer_trim_data, code 0), {c}",
        "t_sample_offset_s": (f"model_slicer_timing (slicer_timing, clock edge {clk_edge_for(c) * 1e12:.1f} ps "
                              f"20..80 % at the clk pin: {CLK_EDGE_NOTE[c]}), {c}"),
        "t_clk_q_s": f"model_slicer_timing (slicer_timing), {c}",
        "clk_q_overdrive_mv": f"model_slicer_timing (slicer_timing, stated), {c}",
        "c_in_slicer_f": f"model_slicer_timing (slicer_timing), {c}",
        "v_noise_slicer_rms_v": f"model_slicer_noise (slicer_noise) with T_int from slicer_timing, {c}",
    }
    info.update({"thr_data": thr["data"], "thr_idle": thr["idle"],
                 "steps_data": trim_steps(tab_data), "steps_idle": trim_steps(tab_idle),
                 "timing": tim, "noise_floor_v_rt_hz": float(s[-1]),
                 "noise_at_1ghz_v_rt_hz": float(np.interp(9, np.log10(f), s))})
    return out


# ----------------------------------------------------------------------------- design time
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--out", default=None, help="run folder (default build/blocks_slicer/<corner>)")
    ap.add_argument("--cm-data", type=float, default=1.10, help="the data's common mode (V)")
    ap.add_argument("--cm-idle", type=float, default=1.12, help="the idle line's level (V)")
    ap.add_argument("--jobs", type=int, default=2, help="decks at once (at most 2)")
    a = ap.parse_args(argv)
    out = Path(a.out) if a.out else ROOT / "build" / "blocks_slicer" / a.corner
    env = SimEnv.design_time(a.corner, out)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    info: dict = {}
    d = measure_slicer(env, a.cm_data, a.cm_idle, jobs=min(2, a.jobs), info=info)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    tim = info["timing"]
    print(f"corner = {a.corner}  (cm data {a.cm_data:.3f} V, idle {a.cm_idle:.3f} V)")
    for cm in ("data", "idle"):
        tab = d[f"trim_{cm}_mv"]
        st = info[f"steps_{cm}"]
        print(f"trim_{cm}_c0_mv = {tab[0]:.4f}")
        print(f"trim_{cm}_c31_mv = {tab[31]:.4f}")
        print(f"trim_{cm}_c32_mv = {tab[32]:.4f}")
        print(f"trim_{cm}_c63_mv = {tab[63]:.4f}")
        print(f"trim_{cm}_monotonic = {int(st['monotonic'])}")
        print(f"trim_{cm}_step_min_mv = {st['step_min_mv']:.4f}")
        print(f"trim_{cm}_step_max_mv = {st['step_max_mv']:.4f}")
        hy = [b - a_ for a_, b in zip(*info[f"thr_{cm}"])]
        print(f"hyst_{cm}_min_mv = {min(hy):.4f}")
        print(f"hyst_{cm}_max_mv = {max(hy):.4f}")
    print(f"hysteresis_mv = {d['hysteresis_mv']:.4f}")
    print(f"t_sample_offset_ps = {d['t_sample_offset_s'] * 1e12:.3f}")
    print(f"t_step_10_90_ps = {tim['t_step_10_90_s'] * 1e12:.2f}")
    print(f"t_clk_q_ps = {d['t_clk_q_s'] * 1e12:.2f}")
    print(f"t_clk_edge_asked_ps = {tim['t_clk_edge_asked_s'] * 1e12:.2f}")
    print(f"t_clk_edge_rise_ps = {tim['t_clk_edge_rise_s'] * 1e12:.2f}")
    print(f"t_clk_edge_fall_ps = {tim['t_clk_edge_fall_s'] * 1e12:.2f}")
    print(f"c_clk_load_ff = {tim['c_clk_load_f'] * 1e15:.2f}")
    print(f"t_clk_q_rise_ps = {tim['t_clk_q_rise_s'] * 1e12:.2f}")
    print(f"t_clk_q_fall_ps = {tim['t_clk_q_fall_s'] * 1e12:.2f}")
    print(f"c_in_slicer_ff = {d['c_in_slicer_f'] * 1e15:.3f}")
    print(f"cin_pre_ff = {tim['cin_pre_f'] * 1e15:.3f}")
    print(f"cin_dec_win_ff = {tim['cin_dec_win_f'] * 1e15:.3f}")
    print(f"cin_dec_lose_ff = {tim['cin_dec_lose_f'] * 1e15:.3f}")
    print(f"t_int_ps = {tim['t_int_s'] * 1e12:.2f}")
    print(f"v_x_pre_v = {tim['v_x_pre_v']:.4f}")
    print(f"noise_1ghz_nv_rt_hz = {info['noise_at_1ghz_v_rt_hz'] * 1e9:.3f}")
    print(f"noise_1thz_nv_rt_hz = {info['noise_floor_v_rt_hz'] * 1e9:.3f}")
    print(f"v_noise_slicer_rms_mv = {d['v_noise_slicer_rms_v'] * 1e3:.4f}")
    for k, v in info["wall_s"].items():
        print(f"wall_{k}_s = {v:.1f}")
    print(f"cpu_s = {cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime:.1f}")
    (out / "slicer_params.txt").write_text(
        "\n".join(f"{k} = {d[k]!r}" for k in FIELDS) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
