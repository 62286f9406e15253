"""Energy drawn from a supply over a time window, and energy per bit.

Definitions
-----------
Current convention: i_supply_a is the current delivered BY the supply into the circuit,
positive when the supply sources power. ngspice reports i(vsrc) as the current flowing into
the source's + terminal (through the source from + to -), so a supply that sources current
reads negative: pass -i(vdd_src), e.g. sourced_current_a(i_vsrc_a).

    p(t) = v_supply(t) * i_supply(t)                      (power delivered, W)
    E    = integral from t_start to t_stop of p(t) dt     (J)

p is taken at each sample and linear between samples (trapezoid rule on the simulator's
non-uniform time grid); at the window ends p is interpolated linearly, so a window may cut a
time step anywhere. The window must lie inside the record.

Sign check: over a window a correctly signed supply delivers energy. If
E < -NEG_TOL * integral |p| dt (negative beyond 1% of the energy exchanged either way),
energy_j raises ValueError: that is a swapped current sign.

    energy per bit = E / n_bits * 1e12      (pJ/bit)
"""
from __future__ import annotations

import numpy as np

from gapcap.eye import check_waveform

NEG_TOL = 0.01


def sourced_current_a(i_vsrc_a):
    """Current delivered by a supply from ngspice's i(vsrc) (into the + terminal): -i(vsrc)."""
    return -np.asarray(i_vsrc_a, dtype=float)


def _power_w(t_s, v_supply_v, i_supply_a) -> tuple[np.ndarray, np.ndarray]:
    """(t, p): p = v * i at each sample; v may be a number (a constant supply)."""
    t, i = check_waveform(t_s, i_supply_a, "i_supply_a")
    v = np.asarray(v_supply_v, dtype=float)
    if v.ndim == 0:
        v = np.full_like(t, float(v))
    _, v = check_waveform(t, v, "v_supply_v")
    return t, v * i


def _window(t: np.ndarray, f: np.ndarray, t_start_s: float, t_stop_s: float):
    """Samples of f (linear between samples) on [t_start, t_stop], the ends interpolated."""
    if not (t[0] <= t_start_s < t_stop_s <= t[-1]):
        raise ValueError(f"window {t_start_s:g} .. {t_stop_s:g} s must be increasing and inside "
                         f"the record {t[0]:g} .. {t[-1]:g} s")
    inner = (t > t_start_s) & (t < t_stop_s)
    tw = np.concatenate(([t_start_s], t[inner], [t_stop_s]))
    fw = np.concatenate(([np.interp(t_start_s, t, f)], f[inner], [np.interp(t_stop_s, t, f)]))
    return tw, fw


def _trapezoid(t: np.ndarray, f: np.ndarray) -> float:
    """sum over steps of (t[n+1] - t[n]) * (f[n] + f[n+1]) / 2."""
    return float(np.sum(np.diff(t) * (f[1:] + f[:-1]) / 2))


def energy_j(t_s, v_supply_v, i_supply_a, t_start_s: float, t_stop_s: float) -> float:
    """Energy (J) delivered by a supply over [t_start_s, t_stop_s]: integral of v*i dt."""
    t, p = _power_w(t_s, v_supply_v, i_supply_a)
    tw, pw = _window(t, p, t_start_s, t_stop_s)
    e = _trapezoid(tw, pw)
    e_abs = _trapezoid(tw, np.abs(pw))  # approximate near sign changes; used as a scale only
    if e < -NEG_TOL * e_abs:
        raise ValueError(f"the supply absorbs {-e:.4g} J over {t_start_s:g} .. {t_stop_s:g} s: "
                         f"the current sign is swapped (pass -i(vsrc), the current sourced)")
    return e


def energy_pj_per_bit(t_s, v_supply_v, i_supply_a, t_start_s: float, t_stop_s: float,
                      n_bits: int) -> float:
    """Energy per bit (pJ/bit): energy_j over the window / n_bits * 1e12."""
    if int(n_bits) != n_bits or n_bits < 1:
        raise ValueError(f"n_bits = {n_bits} must be a positive whole number")
    return energy_j(t_s, v_supply_v, i_supply_a, t_start_s, t_stop_s) / int(n_bits) * 1e12
