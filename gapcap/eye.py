"""The eye of a differential NRZ waveform, from the bits it carries.

Definitions
-----------
Inputs: a waveform v(t) in volts at times t_s (1-D, non-decreasing, steps need not be uniform;
v is linear between samples), the unit interval t_ui_s, the bits as they arrive (bit k's unit
interval starts at t0 + k*UI) and t0_s.

Sampling: bit k at phase p (in UI) is the sample

    s_k(p) = v(t0 + (k + p) * UI),       p on a grid of n_phases per UI (64 by default).

Per phase, over the counted bits (k >= skip_bits, and the bit's window from -0.5 to +1.5 UI
inside the record):

    top(p) = min over bits == 1 of s_k(p)      (the lowest '1')
    bot(p) = max over bits == 0 of s_k(p)      (the highest '0')
    h(p)   = top(p) - bot(p)                   (inner vertical opening; negative when closed)

    height     = max over p in [0, 1) of h(p),   best_phase = the p where it is reached
                 (a flat top, to 1e-6 of the peak |v|, gives the centre of the flat run)
    width      = horizontal opening at the decision threshold v_th (0 V differential):
                 the length of the run of phases around the best one where
                 g(p) = min(top(p) - v_th, v_th - bot(p)) > 0, i.e. every '1' above and
                 every '0' below the threshold
    left, right = the ends of that run (phases from t0; width = right - left), centre their mean:
                 the centre of the eye's open interval
    width_free = the length of the run of phases around best_phase where h(p) > 0 (open at
                 some threshold: the threshold-free inner eye; width <= width_free)

Run ends are the zero crossings of g (or h), interpolated linearly between phases. A run may
cross the UI boundary (t0 a little off): g and h are also evaluated, with bit k's label, from
-0.5 to 0 and from 1 to 1.5 UI, so a run is followed up to half a UI past either boundary.
A closed eye has a negative height and zero widths.

Note for ideal NRZ with linear edges of rise time tr, all crossings fall on the UI boundary:
width = width_free = 1 UI, and h(p) = 2A * min(1, 2 p UI / tr) for p in [0, 0.5] (the flat
top, where h = 2A, spans 1 - tr/UI). The width shrinks by edge spread: ISI, or rising and
falling edges at different times (a rising-edge delay d gives width = 1 - d/UI).

find_t0: for each candidate t0 in t_lo, t_lo + step, ..., t_hi, the correlation of v at the
UI centres with the symbols 2*b - 1,

    c(t0) = mean over k of v(t0 + (k + 0.5) UI) * (2 b_k - 1),

over the same bits for every candidate (those whose centre lies in the record for all of
them); t0 = argmax c (a flat top gives its centre; a flat top cut by the range's end gives the
centre of its part inside the range). The bits must already be in arrival order. A candidate a
whole number k of UIs off correlates the bits with their own shift by k: for PRBS7 that is
about -1/127 of the peak over a period, so a range of many UIs finds the true t0 (the lane's and
the model's 12 ns, 24 UI, on PRBS7: tests/test_eye.py), while a pattern that repeats within the
range (a clock-like 1010..., or a period shorter than the range) can let a shift win.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

N_PHASES = 64
MIN_EYE_BITS = 8
FLAT_TOL = 1e-6  # flat-top tolerance, relative to the peak |v|


@dataclass(frozen=True)
class Eye:
    """The eye at one node (see the module docstring); volts and UI."""
    height_v: float          # max over p of h(p)
    width_ui: float          # opening at the threshold v_th_v around the best phase
    width_free_ui: float     # run of h(p) > 0 around the best phase
    best_phase_ui: float     # phase of the height
    phases_ui: np.ndarray    # p, n_phases in [0, 1)
    h_v: np.ndarray          # h(p), the inner vertical opening per phase
    n_bits: int              # bits counted
    left_ui: float = float("nan")    # the width's run at v_th: its ends (phases from t0, UI;
    right_ui: float = float("nan")   # width = right - left; nan when closed)

    @property
    def centre_ui(self) -> float:
        """The centre of the open interval at v_th (phase from t0, UI; nan when closed)."""
        return 0.5 * (self.left_ui + self.right_ui)


def check_waveform(t_s, v, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    """t_s and v as float arrays, or ValueError: 1-D, equal lengths, finite, time non-decreasing."""
    t = np.asarray(t_s, dtype=float)
    y = np.asarray(v, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise ValueError(f"time and {name} must be 1-D, got shapes {t.shape} and {y.shape}")
    if t.size != y.size:
        raise ValueError(f"time has {t.size} samples but {name} has {y.size}")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds NaN or infinite values")
    if not np.all(np.isfinite(y)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        k = int(np.flatnonzero(np.diff(t) < 0)[0])
        raise ValueError(f"time is not monotonic: t[{k + 1}] = {t[k + 1]:g} < t[{k}] = {t[k]:g}")
    if t[-1] <= t[0]:
        raise ValueError("time does not advance: the record has zero length")
    return t, y


def _check_bits(bits) -> np.ndarray:
    b = np.asarray(bits)
    if b.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    return b.astype(np.uint8)


def _check_ui(t_ui_s: float) -> float:
    if not (np.isfinite(t_ui_s) and t_ui_s > 0):
        raise ValueError(f"t_ui_s = {t_ui_s} must be a positive time")
    return float(t_ui_s)


def _flat_top_centre(f: np.ndarray, j: int, tol: float) -> float:
    """Centre index of the run of f within tol of f[j] that contains j."""
    a = b = j
    while a > 0 and f[a - 1] >= f[j] - tol:
        a -= 1
    while b < f.size - 1 and f[b + 1] >= f[j] - tol:
        b += 1
    return 0.5 * (a + b)


def open_run_ends_ui(f: np.ndarray, j: int, q_ui: np.ndarray) -> tuple[float, float]:
    """(left, right): the ends (UI, on q's axis) of the run of f > 0 around index j, interpolated
    at f = 0; (nan, nan) when f[j] <= 0 (closed)."""
    if f[j] <= 0:
        return float("nan"), float("nan")
    a = b = j
    while a > 0 and f[a - 1] > 0:
        a -= 1
    while b < f.size - 1 and f[b + 1] > 0:
        b += 1
    dq = q_ui[1] - q_ui[0]
    # f[a-1] <= 0 < f[a]: zero at q[a-1] + dq * (0 - f[a-1]) / (f[a] - f[a-1])
    left = q_ui[a] if a == 0 else q_ui[a - 1] + dq * (-f[a - 1]) / (f[a] - f[a - 1])
    right = q_ui[b] if b == f.size - 1 else q_ui[b] + dq * f[b] / (f[b] - f[b + 1])
    return float(left), float(right)


def open_run_ui(f: np.ndarray, j: int, q_ui: np.ndarray) -> float:
    """Length (UI) of the run of f > 0 around index j, ends interpolated at f = 0."""
    if f[j] <= 0:
        return 0.0
    left, right = open_run_ends_ui(f, j, q_ui)
    return float(right - left)


def eye(t_s, v, t_ui_s: float, bits, t0_s: float, skip_bits: int = 0,
        n_phases: int = N_PHASES, v_th_v: float = 0.0) -> Eye:
    """The eye of v for these bits, bit k's unit interval starting at t0_s + k*t_ui_s."""
    t, y = check_waveform(t_s, v)
    ui = _check_ui(t_ui_s)
    b = _check_bits(bits)
    if n_phases < 8 or n_phases % 2:
        raise ValueError(f"n_phases = {n_phases} must be even and at least 8")
    k = np.arange(b.size)
    # a bit counts if its window from -0.5 to +1.5 UI lies in the record
    keep = (k >= skip_bits) & (t0_s + (k - 0.5) * ui >= t[0]) & (t0_s + (k + 1.5) * ui <= t[-1])
    k, b = k[keep], b[keep]
    if k.size < MIN_EYE_BITS or b.all() or not b.any():
        raise ValueError(f"too few bits for an eye: {k.size} counted ({int(b.sum())} ones) of "
                         f"{len(bits)} given, need {MIN_EYE_BITS} with both ones and zeros inside "
                         f"the record {t[0]:g} .. {t[-1]:g} s")
    # phases q from -0.5 to 1.5 UI; the main phases p in [0, 1) are q[n/2 : 3n/2]
    q = (np.arange(2 * n_phases) - n_phases // 2) / n_phases
    s = np.interp(t0_s + (k[:, None] + q[None, :]) * ui, t, y)   # s_k(q)
    top = s[b == 1].min(axis=0)                                   # lowest '1'
    bot = s[b == 0].max(axis=0)                                   # highest '0'
    h = top - bot                                                 # h(q) = top - bot
    g = np.minimum(top - v_th_v, v_th_v - bot)                    # > 0: open at v_th
    main = slice(n_phases // 2, 3 * n_phases // 2)
    j = n_phases // 2 + int(np.argmax(h[main]))
    jc = _flat_top_centre(h, j, FLAT_TOL * np.max(np.abs(y)))
    jg = n_phases // 2 + int(np.argmax(g[main]))
    left, right = open_run_ends_ui(g, jg, q)
    return Eye(height_v=float(h[j]),
               width_ui=open_run_ui(g, jg, q),
               width_free_ui=open_run_ui(h, j, q),
               best_phase_ui=float((jc - n_phases // 2) / n_phases),
               phases_ui=q[main].copy(), h_v=h[main].copy(), n_bits=int(k.size),
               left_ui=left, right_ui=right)


def find_t0(t_s, v, t_ui_s: float, bits, t_lo_s: float, t_hi_s: float, step_s: float) -> float:
    """The t0 in [t_lo_s, t_hi_s] (grid step_s) where v at UI centres best matches 2*bits - 1."""
    t, y = check_waveform(t_s, v)
    ui = _check_ui(t_ui_s)
    b = _check_bits(bits)
    if not (step_s > 0 and t_hi_s >= t_lo_s):
        raise ValueError(f"search t0 in [{t_lo_s:g}, {t_hi_s:g}] s with step {step_s:g} s: "
                         f"need t_hi >= t_lo and step > 0")
    t0 = t_lo_s + step_s * np.arange(int(np.floor((t_hi_s - t_lo_s) / step_s + 1e-9)) + 1)
    k = np.arange(b.size)
    # the same bits for every candidate: centres inside the record for t_lo and t_hi
    keep = (t_lo_s + (k + 0.5) * ui >= t[0]) & (t_hi_s + (k + 0.5) * ui <= t[-1])
    if keep.sum() < MIN_EYE_BITS:
        raise ValueError(f"too few bits to find t0: {int(keep.sum())} of {b.size} have their "
                         f"centres in the record for every candidate, need {MIN_EYE_BITS}")
    k, sym = k[keep], 2.0 * b[keep] - 1.0
    # c(t0) = mean_k v(t0 + (k + 0.5) UI) * (2 b_k - 1)
    c = (np.interp(t0[:, None] + (k[None, :] + 0.5) * ui, t, y) * sym).mean(axis=1)
    j = int(np.argmax(c))
    jc = _flat_top_centre(c, j, FLAT_TOL * np.max(np.abs(y)))
    return float(t_lo_s + step_s * jc)
