"""Reading parallel words out of sampled digital waveforms.

The deserialisers present 4-bit words that change once every word period (4 ns), at a fixed
but not known phase of the received word clock. `sample_phase` finds that phase from the
waveforms themselves: it folds the times at which any output line crosses vdd/2 onto one word
period, and returns the middle of the widest gap between crossings, where every line is
settled. `sample_words` then reads every line at that phase of each period.

Definitions:
    crossing times   t_c: where a line passes vdd/2 (linear interpolation between points)
    folded phase     phi = ((t_c - t_ref) mod T_word) / T_word, in [0, 1)
    sample phase     the centre of the largest circular gap between sorted folded phases
"""
from __future__ import annotations

import numpy as np


def crossings_s(t_s: np.ndarray, v: np.ndarray, level_v: float) -> np.ndarray:
    """Times at which v crosses level_v, either direction, linearly interpolated."""
    t_s = np.asarray(t_s, float)
    v = np.asarray(v, float)
    if t_s.shape != v.shape or t_s.ndim != 1 or len(t_s) < 2:
        raise ValueError("crossings_s needs two 1-D arrays of equal length (>= 2 points)")
    d = v - level_v
    idx = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t_s[idx] + frac * (t_s[idx + 1] - t_s[idx])


def sample_phase(t_s, lines, level_v, t_ref_s, t_word_s, t_from_s):
    """Phase (fraction of the word period after t_ref_s) at which every line is settled.

    lines: list of waveforms sampled on t_s. Only crossings after t_from_s count.
    Returns (phase, gap): the chosen phase and the width of the settled window, both as
    fractions of t_word_s. Raises ValueError when no line moves (nothing to sample).
    """
    phases = []
    for v in lines:
        tc = crossings_s(t_s, v, level_v)
        tc = tc[tc >= t_from_s]
        phases.append(((tc - t_ref_s) % t_word_s) / t_word_s)
    ph = np.sort(np.concatenate(phases)) if phases else np.array([])
    if len(ph) == 0:
        raise ValueError("no output line crosses vdd/2 after the start: the words can't be located")
    gaps = np.diff(np.concatenate([ph, [ph[0] + 1.0]]))
    k = int(np.argmax(gaps))
    return float((ph[k] + gaps[k] / 2.0) % 1.0), float(gaps[k])


def sample_words(t_s, lines, level_v, t_first_s, t_word_s, n_words):
    """Bits of each line at t_first_s + k*t_word_s, k = 0..n_words-1: array (n_words, n_lines)."""
    t_s = np.asarray(t_s, float)
    ts = t_first_s + t_word_s * np.arange(n_words)
    if ts[-1] > t_s[-1]:
        raise ValueError("sample_words: the last sample lies after the end of the waveform")
    return np.stack([(np.interp(ts, t_s, np.asarray(v, float)) > level_v).astype(np.uint8)
                     for v in lines], axis=1)
