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

Clock phase: the shared phase code cdly (set_rx_codes(..., dly=10, cdly=16); 64 codes) samples
inside the eye when it is in phase_window (lo, hi), inclusive; outside it every decision is a coin
flip (a sample on a crossing), so no code outside the window is error-free and none locks. The
default window 4..28 lies between two closed zones (0..3 and 29..63) and has its centre at 16,
the CDLY register's reset code. The windows are not periodic in the code (a real eye repeats
every 32 codes, one UI): each stand-in sets the zones its test needs. clkbuf's fine code dly is
taken and checked, and moves nothing.
"""
from __future__ import annotations

import dataclasses
import math
from collections import deque

import numpy as np

from gapcap import params as params_mod
from gapcap.params import N_CS, N_GM, N_RL, N_TRIM, ModelParams

N_DLY = params_mod.N_DLY
N_CDLY = params_mod.N_CDLY
DLY_RESET = 10
CDLY_RESET = 16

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
               "t_dly_o_s": N_DLY, "t_cdly_e_s": N_CDLY, "t_cdly_o_s": N_CDLY}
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
    for name in ("t_cdly_e_s", "t_cdly_o_s"):      # the same for the shared code (when the field exists)
        if name in kw:
            kw[name] = [20e-12 * k for k in range(N_CDLY)]
    p = ModelParams(**kw)
    p.check()
    return p


class StandinLink:
    """Stand-in with the interface of gapcap.model.LinkModel (see the module docstring)."""

    odd_first = 0      # 1: the odd slicer decides the earlier bit of each pair
    phase_window = (4, 28)   # shared delay codes that sample inside the eye (inclusive)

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
        self.cdly = CDLY_RESET

    def cursors_mv(self, cs: int, gm: int) -> tuple[float, float]:
        """Main cursor and first post-cursor (mV) at these driver codes."""
        a_mv = A_ROUTE_MV[self.route] * cs / 15.0
        return a_mv, a_mv * P_ROUTE[self.route] * (1.0 - gm / 8.0)

    def set_tx_codes(self, cs: int, gm: int, idle: int) -> None:
        self.cs, self.gm, self.idle = int(cs), int(gm), int(idle)

    def set_rx_codes(self, rl: int, trim_e: int, trim_o: int, dly: int = DLY_RESET,
                     cdly: int = CDLY_RESET) -> None:
        for name, v, n in (("trim_e", trim_e, N_TRIM), ("trim_o", trim_o, N_TRIM), ("dly", dly, N_DLY),
                           ("cdly", cdly, N_CDLY)):
            if not 0 <= int(v) < n:
                raise ValueError(f"{name} = {v} is not a code 0..{n - 1}")
        self.rl, self.trim_e, self.trim_o = int(rl), int(trim_e), int(trim_o)
        self.dly, self.cdly = int(dly), int(cdly)

    def in_eye(self) -> bool:
        lo, hi = self.phase_window
        return lo <= self.cdly <= hi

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
    """A StandinLink class whose error-free shared delay codes are lo..hi (None: none)."""
    class _W(StandinLink):
        phase_window = (lo, hi) if lo is not None else (N_CDLY, -1)
    _W.__name__ = f"Window_{lo}_{hi}"
    return _W


# the known answers of the phase tests (tests/test_logic.py): error-free shared codes lo..hi,
# closed zones below and above (where the window does not reach the range's end)
Window5to26 = window_link(5, 26)    # between two zones: centre 15 (5 + 21 // 2: rounded down)
Window0to40 = window_link(0, 40)    # one zone, 41..63 (x = 52): x - 16 = 36 (x + 16 is outside)
Window10to63 = window_link(10, 63)  # one zone, 0..9 (x = 4.5, rounded half up 5): x + 16 = 21
Window0to63 = window_link(0, 63)    # every code error-free: no eye edge (FAIL, reason 6)
WindowNone = window_link(None)      # no code error-free


class ClosedZones(StandinLink):
    """Error-free everywhere but at the shared codes of closed (inclusive pairs): each a data
    crossing's closed zone, the codes past it error-free again (the self-synchronising checker
    sees a one-bit shift). Subclasses set closed."""

    closed: tuple = ((14, 17),)

    def in_eye(self) -> bool:
        return not any(lo <= self.cdly <= hi for lo, hi in self.closed)


class ZoneMid(ClosedZones):
    """One zone 38..41 (x = 39.5, rounded half up 40): x - 16 = 24 (room 24) over x + 16 = 56
    (room 7): 24."""
    closed = ((38, 41),)


class ZoneAtAlign(ClosedZones):
    """One zone 14..17 (x = 15.5 -> 16): x + 16 = 32 (room 31) over x - 16 = 0 (room 0): 32;
    ALIGN's first code 16 lies in the zone, its second, 0, locks."""
    closed = ((14, 17),)


class ZoneLow(ClosedZones):
    """One zone 3..6 (x = 4.5 -> 5): x + 16 = 21, x - 16 outside."""
    closed = ((3, 6),)


class ZoneHigh(ClosedZones):
    """One zone 54..57 (x = 55.5 -> 56): x - 16 = 40, x + 16 outside."""
    closed = ((54, 57),)


class CrossingBetweenCodes(StandinLink):
    """Every shared delay code error-free at the calibrated threshold (a data crossing lies
    between codes 9 and 10, and the self-synchronising checker does not see the one-bit shift past
    it), but codes 9 and 10 sample inside the crossing's closed zone once the even slicer's
    threshold sits more than STRESS_MV above zero (the phase scan's stressed threshold): the scan
    sees one zone, 9..10 (x = 9.5 -> 10), and the choice is x + 16 = 26."""

    STRESS_MV = 10.0

    def in_eye(self) -> bool:
        return not (self.cdly in (9, 10) and self.trim_data_mv[self.trim_e] > self.STRESS_MV)


class StressClosesEye(StandinLink):
    """Every shared delay code error-free at the calibrated threshold, and none once the even
    slicer's threshold sits more than STRESS_MV from zero (an eye smaller than the phase scan's
    stress): the scan finds no error-free code, FAIL with reason 6 (no eye edge)."""

    STRESS_MV = 10.0

    def in_eye(self) -> bool:
        return abs(self.trim_data_mv[self.trim_e]) <= self.STRESS_MV


class CheckRejects(StandinLink):
    """The default window 4..28 (centre 16), but at the codes of weak the even slicer errs once its
    threshold sits more than STRESS_MV below zero (the phase check's second trial, calibrated trims
    - PhStress): weak = (16,) rejects c0 = 16, and c0 + 1 = 17 passes."""

    STRESS_MV = 10.0
    weak: tuple = (16,)

    def in_eye(self) -> bool:
        if self.cdly in self.weak and self.trim_data_mv[self.trim_e] < -self.STRESS_MV:
            return False
        return super().in_eye()


class CheckRejectsAll(CheckRejects):
    """c0 = 16, c0 + 1 and c0 - 1 all rejected by the check: c0 is kept (RES_PHASE's check flag)."""
    weak = (15, 16, 17)


class FreeRuns(StandinLink):
    """Error-free shared codes in runs (inclusive pairs), closed zones between and around them.
    Subclasses set runs."""

    runs: tuple = ((3, 8), (12, 27))

    def in_eye(self) -> bool:
        return any(lo <= self.cdly <= hi for lo, hi in self.runs)


class RunsShortFirst(FreeRuns):
    """runs 3..8 (6) then 12..27 (16), each between two zones: the longer second wins, centre 19."""
    runs = ((3, 8), (12, 27))


class RunsLongFirst(FreeRuns):
    """runs 2..17 (16) then 21..26 (6): the longer first wins, centre 9."""
    runs = ((2, 17), (21, 26))


class RunsTie(FreeRuns):
    """runs 2..7 and 12..17 (6 each): the first wins the tie, centre 4; ALIGN locks at 16."""
    runs = ((2, 7), (12, 17))


class NoisyLink(StandinLink):
    """Every shared delay code in the eye, but one decision in 64 flipped (its own seeded
    generator): 8 clean words for lock come often enough (about 1 trial in 8), a phase trial's 32
    words (512 decisions, about 8 flips expected) almost never: the scan finds no error-free code."""

    phase_window = (0, 63)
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
    """StandinLink that is clean until its 45,000th call of run() (22,500 clk125 cycles, after
    the long route's training on the stand-in, about 22,000 cycles with the 64-code phase scan),
    then flips one decision in 64: the run after training must count errors."""

    phase_window = StandinLink.phase_window
    late_calls = 45_000

    def run(self, tx_bits):
        self._calls = getattr(self, "_calls", 0) + 1
        if self._calls < self.late_calls:
            return StandinLink.run(self, tx_bits)
        return NoisyLink.run(self, tx_bits)
