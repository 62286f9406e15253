"""A stand-in of the link model's interface (gapcap.model.LinkModel) for the logic's benches.

Not a model of the circuits: an ideal channel with a latency, used only to develop and test the
training logic while the real model is written. Per received bit k (time order)

    v[k]   = a_mv * s[k] - h1_mv * s[k-1]          s = 2 b - 1, b the bit sent latency_bits earlier
    a_mv   = A_route * cs / 15                     (A_route: 420 mV short, 300 mV long)
    h1_mv  = a_mv * p_route * (1 - gm / 8)         (p_route: 0.15 short, 0.35 long)
    q[k]   = 1 if v[k] + n[k] > th(slicer) else 0  n: Gaussian, sigma noise_mv (seeded)
    th     = offset_mv + trim_mv[trim code]        the data or idle table of ModelParams

With idle = 1 (or dead) the slicers see v = 0. Even-slicer decisions are the received bits at
even positions of each 8-bit receive word, odd-slicer decisions the odd positions. The
transmitter's codes act at once (the harness applies the sideband latency).

Clock phase: clkbuf's delay code dly (set_rx_codes(..., dly=8)) samples inside the eye when it is
in phase_window (lo, hi), inclusive; outside it every decision is a coin flip (a sample on a
crossing), so no code outside the window is error-free and none locks. The default window 3..14
has its centre (rounded down) at 8, the register's reset code.
"""
from __future__ import annotations

import dataclasses
import math
from collections import deque

import numpy as np

from gapcap import params as params_mod
from gapcap.params import N_CS, N_GM, N_RL, N_TRIM, ModelParams

N_DLY = getattr(params_mod, "N_DLY", 16)
DLY_RESET = 8

A_ROUTE_MV = {"short": 420.0, "long": 300.0}
P_ROUTE = {"short": 0.15, "long": 0.35}


def trim_table_mv(step_mv: float = 2.0) -> list[float]:
    """Threshold shift per 6-bit sign-magnitude trim code: bit 5 = 0 up, 1 down, |t| * step_mv."""
    return [(-1.0 if c & 0x20 else 1.0) * (c & 0x1F) * step_mv for c in range(N_TRIM)]


def standin_params() -> ModelParams:
    """A complete ModelParams for the stand-in (every field set; only the trim tables and the
    noise are read by StandinLink). Built from the dataclass so added fields are filled too."""
    lengths = {"cs_on_f": N_CS, "g_s": N_GM, "rl_ohm": N_RL, "trim_data_mv": N_TRIM,
               "trim_idle_mv": N_TRIM, "e_tx_transition_j": N_CS, "t_dly_e_s": N_DLY,
               "t_dly_o_s": N_DLY}
    kw = {}
    for f in dataclasses.fields(ModelParams):
        if f.name == "corner":
            kw[f.name] = "standin"
        elif f.name == "source":
            kw[f.name] = {"all": "tests/logic/standin_link.py (stand-in values, not measured)"}
        elif f.name in lengths:
            kw[f.name] = [1.0] * lengths[f.name]
        else:
            kw[f.name] = 1.0
    kw.update(vdd_v=1.8, temp_c=27.0, trim_data_mv=trim_table_mv(2.0), trim_idle_mv=trim_table_mv(2.0),
              rl_ohm=[math.inf] + [63.6e3 / k for k in range(1, N_RL)], v_noise_rms_v=1.0e-3)
    if "v_noise_slicer_rms_v" in kw:
        kw["v_noise_slicer_rms_v"] = 1.0e-3
    for name in ("t_dly_e_s", "t_dly_o_s"):        # 20 ps a code, 0 at code 0
        if name in kw:
            kw[name] = [20e-12 * k for k in range(N_DLY)]
    p = ModelParams(**kw)
    p.check()
    return p


class StandinLink:
    """Stand-in with the interface of gapcap.model.LinkModel (see the module docstring)."""

    odd_first = 0      # 1: the odd slicer decides the earlier bit of each pair
    phase_window = (3, 14)   # delay codes that sample inside the eye (inclusive)

    def __init__(self, params: ModelParams, route: str, seed: int = 1,
                 offset_mv: tuple[float, float] = (0.0, 0.0), dead: bool = False,
                 latency_bits: int = 21):
        if route not in A_ROUTE_MV:
            raise ValueError(f"route {route!r} is not one of {sorted(A_ROUTE_MV)}")
        self.route = route
        self.rng = np.random.default_rng(seed)
        self.offset_mv = (float(offset_mv[0]), float(offset_mv[1]))
        self.dead = bool(dead)
        self.trim_data_mv = np.asarray(params.trim_data_mv, dtype=float)
        self.trim_idle_mv = np.asarray(params.trim_idle_mv, dtype=float)
        self.noise_mv = 1e3 * math.hypot(params.v_noise_rms_v,
                                         getattr(params, "v_noise_slicer_rms_v", 0.0))
        self.line = deque([0] * int(latency_bits) + [0], maxlen=int(latency_bits) + 1)
        self.prev_s = -1.0
        self.cs, self.gm, self.idle = 8, 4, 1
        self.rl, self.trim_e, self.trim_o = 4, 0, 0
        self.dly = DLY_RESET

    def cursors_mv(self, cs: int, gm: int) -> tuple[float, float]:
        """Main cursor and first post-cursor (mV) at these driver codes."""
        a_mv = A_ROUTE_MV[self.route] * cs / 15.0
        return a_mv, a_mv * P_ROUTE[self.route] * (1.0 - gm / 8.0)

    def set_tx_codes(self, cs: int, gm: int, idle: int) -> None:
        self.cs, self.gm, self.idle = int(cs), int(gm), int(idle)

    def set_rx_codes(self, rl: int, trim_e: int, trim_o: int, dly: int = DLY_RESET) -> None:
        for name, v, n in (("trim_e", trim_e, N_TRIM), ("trim_o", trim_o, N_TRIM), ("dly", dly, N_DLY)):
            if not 0 <= int(v) < n:
                raise ValueError(f"{name} = {v} is not a code 0..{n - 1}")
        self.rl, self.trim_e, self.trim_o, self.dly = int(rl), int(trim_e), int(trim_o), int(dly)

    def in_eye(self) -> bool:
        lo, hi = self.phase_window
        return lo <= self.dly <= hi

    def run(self, tx_bits: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        tx_bits = np.asarray(tx_bits, dtype=np.uint8)
        if tx_bits.shape != (8,):
            raise ValueError(f"tx_bits must hold 8 bits, got shape {tx_bits.shape}")
        quiet = self.dead or self.idle
        table = self.trim_idle_mv if quiet else self.trim_data_mv
        th = (self.offset_mv[0] + table[self.trim_e], self.offset_mv[1] + table[self.trim_o])
        a_mv, h1_mv = self.cursors_mv(self.cs, self.gm)
        noise = self.rng.normal(0.0, self.noise_mv, 8)
        flips = self.rng.integers(0, 2, 8)           # drawn every word: the noise stays seeded alike
        q = np.zeros(8, dtype=np.uint8)
        for i in range(8):
            self.line.append(int(tx_bits[i]))
            s = 2.0 * self.line[0] - 1.0
            v = 0.0 if quiet else a_mv * s - h1_mv * self.prev_s
            self.prev_s = s
            q[i] = 1 if v + noise[i] > th[(i + self.odd_first) % 2] else 0
            if not quiet and not self.in_eye():
                q[i] = flips[i]                      # sampled on a crossing
        if self.odd_first:
            return q[1::2].copy(), q[0::2].copy()
        return q[0::2].copy(), q[1::2].copy()


# main cursor (mV) per cs code and its factor per gm code of TableLink: the best span's longest
# run of cs is 6..10 (an isolated full-span code at 12 must not win), of gm 3..4 (6 is alone)
TABLE_CS_MV = [0, 0, 10, 20, 30, 40, 150, 150, 150, 150, 150, 50, 150, 40, 30, 20]
TABLE_GM = [0.0, 0.2, 0.3, 1.0, 1.0, 0.3, 1.0, 0.2]


class TableLink(StandinLink):
    """StandinLink with a main cursor from TABLE_CS_MV * TABLE_GM and no ISI: the search's
    known answer is cs = 8 (centre of 6..10) and gm = 3 (centre of 3..4, rounded down)."""

    def cursors_mv(self, cs: int, gm: int) -> tuple[float, float]:
        return TABLE_CS_MV[cs] * TABLE_GM[gm], 0.0


class SwappedLink(StandinLink):
    """StandinLink whose odd slicer (trim_o, offset_mv[1]) decides the earlier bit of each pair
    (stream o0 e0 o1 e1 ..): the alignment must find the second interleave order (slip 16..31)."""

    odd_first = 1


def window_link(lo: int | None, hi: int | None = None) -> type:
    """A StandinLink class whose error-free delay codes are lo..hi (None: none)."""
    class _W(StandinLink):
        phase_window = (lo, hi) if lo is not None else (N_DLY, -1)
    _W.__name__ = f"Window_{lo}_{hi}"
    return _W


# the known answers of the phase tests (tests/test_logic.py): error-free delay codes lo..hi
Window2to9 = window_link(2, 9)      # centre 5 (2 + 7 // 2: rounded down)
Window0to4 = window_link(0, 4)      # low end: 2; ALIGN's code 8 is outside, its second code 0 locks
Window11to15 = window_link(11, 15)  # high end: 13; ALIGN locks at its third code, 12
Window0to15 = window_link(0, 15)    # every code error-free (an eye wider than the range): 7
WindowNone = window_link(None)      # no code error-free


class CrossingBetweenCodes(StandinLink):
    """Every delay code error-free at the calibrated threshold (a data crossing lies between codes
    9 and 10, and the self-synchronising checker does not see the one-bit shift past it), but codes
    9 and 10 sample inside the crossing's closed zone once the even slicer's threshold sits more
    than STRESS_MV from zero (the stressed threshold of the phase scan's second pass): that pass's
    error-free runs are 0..8 and 11..15, the longer first, centre 4."""

    STRESS_MV = 10.0

    def in_eye(self) -> bool:
        return not (self.dly in (9, 10) and abs(self.trim_data_mv[self.trim_e]) > self.STRESS_MV)


class StressClosesEye(StandinLink):
    """Every delay code error-free at the calibrated threshold, and none once the even slicer's
    threshold sits more than STRESS_MV from zero (an eye smaller than the phase scan's stress): the
    second pass finds nothing and the first pass's all-free run decides, centre 7."""

    STRESS_MV = 10.0

    def in_eye(self) -> bool:
        return abs(self.trim_data_mv[self.trim_e]) <= self.STRESS_MV


class TwoRunsLink(StandinLink):
    """Two error-free runs of delay codes: runs[0] and runs[1] (inclusive pairs); a code in either
    is error-free. Subclasses set runs."""

    runs = ((1, 3), (7, 12))

    def in_eye(self) -> bool:
        return any(lo <= self.dly <= hi for lo, hi in self.runs)


class RunsShortFirst(TwoRunsLink):
    """codes 1..3 (3) then 7..12 (6): the longer second run wins, centre 9."""
    runs = ((1, 3), (7, 12))


class RunsLongFirst(TwoRunsLink):
    """codes 2..8 (7) then 11..13 (3): the longer first run wins, centre 5."""
    runs = ((2, 8), (11, 13))


class RunsTie(TwoRunsLink):
    """codes 1..4 and 9..12 (4 each): the first run wins the tie, centre 2; ALIGN's codes 8 and 0
    are outside both, its third code 12 locks."""
    runs = ((1, 4), (9, 12))


class NoisyLink(StandinLink):
    """Every delay code in the eye, but one decision in 64 flipped (its own seeded generator):
    8 clean words for lock come often enough (about 1 trial in 8), a phase trial's 32 words
    (512 decisions, about 8 flips expected) almost never: the scan finds no error-free code."""

    phase_window = (0, 15)
    p_flip = 1.0 / 64.0

    def run(self, tx_bits):
        even, odd = super().run(tx_bits)
        if not hasattr(self, "_flip_rng"):
            self._flip_rng = np.random.default_rng(12345)
        if not (self.dead or self.idle):
            fe = self._flip_rng.random(4) < self.p_flip
            fo = self._flip_rng.random(4) < self.p_flip
            even = even ^ fe.astype(np.uint8)
            odd = odd ^ fo.astype(np.uint8)
        return even, odd


class LateErrorsLink(NoisyLink):
    """StandinLink that is clean until its 22,000th call of run() (11,000 clk125 cycles, after
    the long route's training on the stand-in, about 10,600 cycles), then flips one decision in
    64: the run after training must count errors."""

    phase_window = StandinLink.phase_window
    late_calls = 22_000

    def run(self, tx_bits):
        self._calls = getattr(self, "_calls", 0) + 1
        if self._calls < self.late_calls:
            return StandinLink.run(self, tx_bits)
        return NoisyLink.run(self, tx_bits)
