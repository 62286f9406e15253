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

A pin driven by a bench source (a clock through a resistor), where the chip would have a CMOS
buffer on a supply v_drive. i_pin_a is the current INTO the pin, v_pin_v the pin's voltage.

    E_drive = v_drive * integral of i_pin dt over the pin's pull-up intervals   (drive_energy_j)

is what the buffer spends: while its pull-up drives the pin (from the rising edge until the next
falling one), every charge the pin takes comes from the buffer's supply at v_drive, and every
charge the pin gives back returns there (C v_drive^2 a cycle for a capacitor C swinging
0..v_drive, whatever the source's resistance and ramp). The pull-up intervals are read from the
pin's own crossings of v_drive / 2: each rising crossing's interval starts LEAD_FRACTION of the
low level before it (the level between the falling crossing before and this one) ahead of the
crossing, and ends LEAD_FRACTION of the high level after it ahead of the next falling crossing:
the whole rising edge and the high level, not the falling edge (the bench clocks' edges take a
few tens of ps, their levels at least 500 ps); the record's ends close the first and the last.
The current is integrated signed (trapezoids, the interval ends interpolated) over the parts of
those intervals inside the window. On a clean edge into a capacitive pin this is the integral of
max(i_pin, 0); where the pin's current turns negative while it is high (a load's kick-back
through a gate, or ringing in sign of a stiff pin under trapezoidal integration when the source
sets no breakpoint at its edge) the charge it gives back is returned to the buffer's supply,
where the positive part would count every positive half of it again. The sign
check: a pin takes charge while its voltage rises, so integral of i_pin dv_pin > 0; if it is
below -NEG_TOL * integral |i_pin| |dv_pin|, drive_energy_j raises ValueError (the current is the
one out of the pin). A pin that never crosses v_drive / 2 upwards raises ValueError.

    E_pin = integral of v_pin * i_pin dt                    (pin_energy_j)

is the energy the pin node absorbs (its own loss plus what it stores): close to zero over whole
periods for a capacitive pin, and not a driver's cost. It may be negative; it is not checked.
"""
from __future__ import annotations

import numpy as np

from gapcap.eye import check_waveform

NEG_TOL = 0.01
LEAD_FRACTION = 1.0 / 8.0   # a pull-up interval's ends lead the pin's crossings by this much of a level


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


def drive_energy_j(t_s, v_pin_v, i_pin_a, v_drive_v: float, t_start_s: float, t_stop_s: float) -> float:
    """Energy (J) a CMOS buffer on v_drive_v spends on a pin over [t_start_s, t_stop_s]:
    v_drive x the signed charge the pin takes over its pull-up intervals (pull_up_intervals, the
    module docstring) inside the window; i_pin_a is the current into
    the pin. A current of the wrong sign (out of the pin: charge taken while the pin falls) raises."""
    t, i = check_waveform(t_s, i_pin_a, "i_pin_a")
    _, v = check_waveform(t, v_pin_v, "v_pin_v")
    if not (np.isfinite(v_drive_v) and v_drive_v > 0):
        raise ValueError(f"v_drive_v = {v_drive_v} must be a positive voltage")
    tw, iw = _window(t, i, t_start_s, t_stop_s)
    _, vw = _window(t, v, t_start_s, t_stop_s)
    i_mid = (iw[1:] + iw[:-1]) / 2
    dv = np.diff(vw)
    q_dv = float(np.sum(i_mid * dv))
    q_dv_abs = float(np.sum(np.abs(i_mid * dv)))
    if q_dv < -NEG_TOL * q_dv_abs:
        raise ValueError(f"the pin takes charge while its voltage falls over {t_start_s:g} .. {t_stop_s:g} s: "
                         f"the current sign is swapped (pass the current into the pin)")
    q = 0.0
    for a, b in pull_up_intervals(t, v, v_drive_v / 2):
        lo, hi = max(a, t_start_s), min(b, t_stop_s)
        if hi > lo:
            q += _charge(t, i, lo, hi)
    return float(v_drive_v) * q


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, int]]:
    """(time, +1 rising / -1 falling) of each crossing of level, linear between samples; a sample
    exactly at the level counts with the side it moves to."""
    above = v > level
    out = []
    for n in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = v[n], v[n + 1]
        tc = t[n] + (level - v0) / (v1 - v0) * (t[n + 1] - t[n]) if v1 != v0 else t[n]
        out.append((float(tc), 1 if above[n + 1] else -1))
    return out


def pull_up_intervals(t_s, v_pin_v, level: float) -> list[tuple[float, float]]:
    """The intervals in which a buffer's pull-up drives a clock pin (see the module docstring): one
    per rising crossing of level, from LEAD_FRACTION of the level before it ahead of the crossing
    to LEAD_FRACTION of the level after it ahead of the next (falling) crossing; the record's first
    or last time where there is no crossing before or after. A pin that never rises through level
    raises ValueError."""
    t, v = check_waveform(t_s, v_pin_v, "v_pin_v")
    cr = _crossings(t, v, level)
    if not any(d > 0 for _, d in cr):
        raise ValueError(f"the pin never rises through {level:g} V: no pull-up interval to count")
    out = []
    for k, (tc, d) in enumerate(cr):
        if d < 0:
            continue
        a = tc - LEAD_FRACTION * (tc - cr[k - 1][0]) if k > 0 else float(t[0])
        if k + 1 < len(cr):
            nxt = cr[k + 1][0]
            b = nxt - LEAD_FRACTION * (nxt - tc)
        else:
            b = float(t[-1])
        out.append((a, b))
    return out


def _charge(t: np.ndarray, i: np.ndarray, a: float, b: float) -> float:
    """Signed integral of i over [a, b] (inside the record), i linear between samples."""
    tw, iw = _window(t, i, a, b)
    return _trapezoid(tw, iw)


def pin_energy_j(t_s, v_pin_v, i_pin_a, t_start_s: float, t_stop_s: float) -> float:
    """Energy (J) the pin node absorbs over [t_start_s, t_stop_s]: integral of v_pin * i_pin dt
    (i_pin_a into the pin). Not checked for sign: a capacitive pin gives back what it took."""
    t, p = _power_w(t_s, v_pin_v, i_pin_a)
    tw, pw = _window(t, p, t_start_s, t_stop_s)
    return _trapezoid(tw, pw)
