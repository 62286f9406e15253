"""The closed zone around a data crossing at a stressed slicer threshold, from the link model.

    python -m gapcap.phase_zone PARAMS.json [--steps 0 8 16 24 31]

The clock-phase scan (rtl/seq.sv) finds a data crossing as a run of shared delay codes in error
at the stressed threshold (the calibrated trims + PhStress steps); a crossing is never missed
between two codes when its closed zone is wider than a delay step (at most 0.05 UI). This tool
gives the zone's noise-free width for a trim code's threshold, at each route's register preset
(gapcap.codes.REG_PRESETS):

    v_n(phi)   the model's slicer-input waveform (gapcap.model: the lane's PRBS7 words, d0 first,
               and its aggressor, as model_eye_full) sampled at n T + t_mid + (phi - 1/2) T for
               the counted bits n (skipping the first 3 words), phi on 512 points of the UI
               (the crossing near phi = 0 and 1, the pulse's centre at phi = 1/2)
    closed     phi where the lowest 1 is at or below th, or the highest 0 at or above it,
               th = trim_data_mv[k] (trim code +k: threshold k steps up)
    zone_ui    the fraction of the UI that is closed

Prints `zone_ui_<route>_<k> = W` per route and step count. Noise widens the zone that a trial of
phase_words words sees; hysteresis and the slicers' own offsets are left out.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model as mdl
from . import prbs
from .codes import REG_PRESETS
from .params import ModelParams


def closed_at(samples: np.ndarray, bits: np.ndarray, th_v: float) -> np.ndarray:
    """The closed-zone rule at each phase: samples (n_phase, n_bits) of the counted bits, bits their
    sent values; a phase is closed where the lowest 1 is at or below th_v, or the highest 0 at or
    above it. Returns one bool a phase. Bits that are not all 0 and 1, or counted bits without
    both a 1 and a 0, raise ValueError."""
    s = np.asarray(samples, dtype=float)
    b = np.asarray(bits)
    if s.ndim != 2 or b.shape != (s.shape[1],):
        raise ValueError(f"samples {s.shape} must be (phases, bits) with one bit value a column ({b.shape})")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 and 1")
    if not (np.any(b == 1) and np.any(b == 0)):
        raise ValueError("the counted bits need both a 1 and a 0")
    if not np.all(np.isfinite(s)):
        raise ValueError("the samples hold NaN or infinite values")
    return (s[:, b == 1].min(axis=1) <= th_v) | (s[:, b == 0].max(axis=1) >= th_v)


def closed_phases(tt: np.ndarray, v: np.ndarray, sent: np.ndarray, t_mid_s: float, th_v: float,
                  skip_bits: int, n_phase: int = 512, t_ui_s: float = mdl.T_UI_S) -> tuple[np.ndarray, np.ndarray]:
    """The phases phi = k / n_phase of the UI and whether each is closed (closed_at) for a waveform
    v(tt) carrying the bits sent, bit n's pulse centred at n T + t_mid_s: bit n sampled at
    n T + t_mid_s + (phi - 1/2) T for n from skip_bits on. A waveform whose times are not
    increasing, whose length differs from its times', or that ends before the last sample, raises
    ValueError."""
    tt = np.asarray(tt, dtype=float)
    v = np.asarray(v, dtype=float)
    sent = np.asarray(sent)
    if tt.ndim != 1 or tt.shape != v.shape or tt.size < 2:
        raise ValueError(f"times {tt.shape} and values {v.shape} must be 1-D of one length (2 or more)")
    if np.any(np.diff(tt) <= 0):
        raise ValueError("the waveform's times are not increasing")
    if n_phase < 2 or not 0 <= skip_bits < sent.size:
        raise ValueError(f"n_phase {n_phase} (2 or more) and skip_bits {skip_bits} (< {sent.size} bits)")
    ph = np.arange(n_phase) / n_phase
    n = np.arange(skip_bits, sent.size)
    t = (n[None, :] + ph[:, None] - 0.5) * t_ui_s + t_mid_s
    if t.min() < tt[0] or t.max() > tt[-1]:
        raise ValueError(f"the samples span {t.min():.4g} .. {t.max():.4g} s, the waveform "
                         f"{tt[0]:.4g} .. {tt[-1]:.4g} s")
    return ph, closed_at(np.interp(t, tt, v), sent[n], th_v)


def zone_ui(params: ModelParams, route: str, codes: tuple[int, int, int], th_mv: float,
            n_words: int = 36, skip_words: int = 3, n_phase: int = 512) -> float:
    """The closed fraction of the UI at threshold th_mv (see the module docstring)."""
    cs, gm, rl = codes
    ps = mdl.pulse_set(params, route, cs, gm, rl, dly=0)
    n_bits = 8 * n_words
    sent = prbs.prbs7(n_bits, seed=mdl.DATA_SEED)
    t_stop = n_bits * mdl.T_UI_S + 16e-9
    agg = prbs.prbs(int(t_stop / mdl.T_UI_S) + 2, mdl.AGG_ORDER, mdl.AGG_SEED)
    tt = np.arange(0.0, t_stop, mdl.T_UI_S / 128)
    v = mdl.waveform_v(ps, sent, agg, tt)
    _, closed = closed_phases(tt, v, sent, ps.t_mid_s, th_mv * 1e-3, 8 * skip_words, n_phase)
    return float(closed.mean())


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", type=Path)
    ap.add_argument("--steps", type=int, nargs="*", default=[0, 8, 16, 24, 31])
    a = ap.parse_args(argv)
    try:
        p = ModelParams.from_json(a.params)
    except ValueError as err:
        print(f"phase_zone: {err}".replace("=", " is "), file=sys.stderr)
        return 1
    for route, pre in REG_PRESETS.items():
        for k in a.steps:
            if not 0 <= k <= 31:
                print(f"phase_zone: step {k} is not 0..31", file=sys.stderr)
                return 1
            w = zone_ui(p, route, (pre.cs_code, pre.gm_code, pre.rl_code), p.trim_data_mv[k])
            print(f"# {route}, cs {pre.cs_code} gm {pre.gm_code} rl {pre.rl_code}, trim +{k} "
                  f"({p.trim_data_mv[k]:.1f} mV)")
            print(f"zone_ui_{route}_{k} = {w:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
