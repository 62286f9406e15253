"""Known-answer tests of gapcap.words: crossings, the settled sampling phase, reading words."""
import numpy as np
import pytest

from gapcap import words

T_WORD = 4e-9
VDD = 1.8


def _line(bits, t_change_s, t_word_s=T_WORD, t_edge_s=40e-12, dt_s=5e-12):
    """A digital line that takes bits[k] at t_change + k*t_word, with linear edges."""
    n = len(bits)
    t = np.arange(0, t_change_s + (n + 1) * t_word_s, dt_s)
    v = np.zeros_like(t)
    level = bits[0] * VDD
    v[:] = level
    for k in range(1, n):
        tc = t_change_s + k * t_word_s
        new = bits[k] * VDD
        ramp = np.clip((t - (tc - t_edge_s / 2)) / t_edge_s, 0, 1)
        sel = t >= tc - t_edge_s / 2
        v[sel] = level + (new - level) * ramp[sel]
        level = new
    return t, v


def test_crossings_known_times():
    """A rising and a falling ramp cross vdd/2 at their mid-points, both directions found."""
    t = np.array([0, 1, 2, 3, 4, 5], float)
    v = np.array([0, 0, 1.8, 1.8, 0, 0])
    tc = words.crossings_s(t, v, 0.9)
    assert np.allclose(tc, [1.5, 3.5]), f"crossings at {tc}, expected 1.5 and 3.5"


def test_sample_phase_is_mid_gap():
    """Lines that change at 0.25 of the word period are read half a period later, at 0.75."""
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 20)
    t, v = _line(bits, 0.25 * T_WORD)
    phase, gap = words.sample_phase(t, [v], VDD / 2, 0.0, T_WORD, 0.0)
    assert abs(phase - 0.75) < 0.02, f"phase {phase:.3f}, expected 0.75 (mid-way between changes)"
    assert gap > 0.9, f"settled window {gap:.3f} of the period; one change a period leaves ~1"


def test_sample_phase_two_groups_either_order():
    """Two lines changing at 0.1 and 0.4 of the period: the wide gap (0.4 -> 1.1) is chosen, whichever line comes first."""
    rng = np.random.default_rng(2)
    ta, va = _line(rng.integers(0, 2, 20), 0.1 * T_WORD)
    tb, vb = _line(rng.integers(0, 2, 20), 0.4 * T_WORD)
    n = min(len(ta), len(tb))
    for lines in ([va[:n], vb[:n]], [vb[:n], va[:n]]):
        phase, gap = words.sample_phase(ta[:n], lines, VDD / 2, 0.0, T_WORD, 0.0)
        assert abs(phase - 0.75) < 0.02, f"phase {phase:.3f}, expected 0.75 (centre of 0.4..1.1)"
        assert abs(gap - 0.7) < 0.03, f"gap {gap:.3f}, expected 0.7 of the period"


def test_sample_words_reads_bits():
    """Reading at the settled phase gives back the bits each line carried, not a shifted copy."""
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 16)
    t, v = _line(bits, 0.25 * T_WORD)
    got = words.sample_words(t, [v], VDD / 2, 0.75 * T_WORD, T_WORD, 16)[:, 0]
    assert np.array_equal(got, bits), f"read {got}, sent {bits}"


def test_sample_phase_needs_activity():
    """A line that never moves can't locate the words: a clear error, not phase 0."""
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError, match="crosses"):
        words.sample_phase(t, [np.zeros_like(t)], VDD / 2, 0.0, T_WORD, 0.0)


def test_sample_words_past_the_end():
    """Asking for more words than the record holds fails instead of extrapolating."""
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError, match="after the end"):
        words.sample_words(t, [np.zeros_like(t)], VDD / 2, 1e-9, T_WORD, 5)


def test_crossings_garbled_input():
    """Arrays of unequal length are refused with a message."""
    with pytest.raises(ValueError, match="equal length"):
        words.crossings_s(np.arange(5.0), np.arange(4.0), 0.5)
