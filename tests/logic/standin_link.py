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
"""
from __future__ import annotations

import dataclasses
import math
from collections import deque

import numpy as np

from gapcap.params import N_CS, N_GM, N_RL, N_TRIM, ModelParams

A_ROUTE_MV = {"short": 420.0, "long": 300.0}
P_ROUTE = {"short": 0.15, "long": 0.35}


def trim_table_mv(step_mv: float = 2.0) -> list[float]:
    """Threshold shift per 6-bit sign-magnitude trim code: bit 5 = 0 up, 1 down, |t| * step_mv."""
    return [(-1.0 if c & 0x20 else 1.0) * (c & 0x1F) * step_mv for c in range(N_TRIM)]


def standin_params() -> ModelParams:
    """A complete ModelParams for the stand-in (every field set; only the trim tables and the
    noise are read by StandinLink). Built from the dataclass so added fields are filled too."""
    lengths = {"cs_on_f": N_CS, "g_s": N_GM, "rl_ohm": N_RL, "trim_data_mv": N_TRIM,
               "trim_idle_mv": N_TRIM, "e_tx_transition_j": N_CS}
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
    p = ModelParams(**kw)
    p.check()
    return p


class StandinLink:
    """Stand-in with the interface of gapcap.model.LinkModel (see the module docstring)."""

    odd_first = 0      # 1: the odd slicer decides the earlier bit of each pair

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

    def cursors_mv(self, cs: int, gm: int) -> tuple[float, float]:
        """Main cursor and first post-cursor (mV) at these driver codes."""
        a_mv = A_ROUTE_MV[self.route] * cs / 15.0
        return a_mv, a_mv * P_ROUTE[self.route] * (1.0 - gm / 8.0)

    def set_tx_codes(self, cs: int, gm: int, idle: int) -> None:
        self.cs, self.gm, self.idle = int(cs), int(gm), int(idle)

    def set_rx_codes(self, rl: int, trim_e: int, trim_o: int) -> None:
        for name, v in (("trim_e", trim_e), ("trim_o", trim_o)):
            if not 0 <= int(v) < N_TRIM:
                raise ValueError(f"{name} = {v} is not a 6-bit trim code")
        self.rl, self.trim_e, self.trim_o = int(rl), int(trim_e), int(trim_o)

    def run(self, tx_bits: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        tx_bits = np.asarray(tx_bits, dtype=np.uint8)
        if tx_bits.shape != (8,):
            raise ValueError(f"tx_bits must hold 8 bits, got shape {tx_bits.shape}")
        quiet = self.dead or self.idle
        table = self.trim_idle_mv if quiet else self.trim_data_mv
        th = (self.offset_mv[0] + table[self.trim_e], self.offset_mv[1] + table[self.trim_o])
        a_mv, h1_mv = self.cursors_mv(self.cs, self.gm)
        noise = self.rng.normal(0.0, self.noise_mv, 8)
        q = np.zeros(8, dtype=np.uint8)
        for i in range(8):
            self.line.append(int(tx_bits[i]))
            s = 2.0 * self.line[0] - 1.0
            v = 0.0 if quiet else a_mv * s - h1_mv * self.prev_s
            self.prev_s = s
            q[i] = 1 if v + noise[i] > th[(i + self.odd_first) % 2] else 0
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
