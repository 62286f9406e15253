"""Known-answer tests for gapcap.eye on synthetic NRZ waveforms of known opening.

The waveforms are piecewise linear (linear edges of rise time tr, centred on the UI boundary
unless delayed) and sampled on a non-uniform time grid that holds every corner, as ngspice
places breakpoints on PWL corners, so linear interpolation reproduces them exactly.
"""
import numpy as np
import pytest

from gapcap.eye import eye, find_t0
from gapcap.prbs import prbs7

UI = 500e-12
A = 0.15          # V, each level +-A
T0 = 1.237e-9     # s, bit 0's unit interval starts here
N_BITS = 160
BITS = prbs7(N_BITS)


def pwl(levels, tr_s, d_rise_s=0.0, t0_s=T0):
    """Corners (t, v) of NRZ at these levels: a linear edge of tr_s at each level change,
    centred on the boundary (rising edges delayed by d_rise_s); a UI of settled level before and after."""
    t = [t0_s - 2 * UI]
    v = [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            c = t0_s + k * UI + (d_rise_s if levels[k] > levels[k - 1] else 0.0)
            t += [c - tr_s / 2, c + tr_s / 2]
            v += [levels[k - 1], levels[k]]
    t.append(t0_s + (len(levels) + 2) * UI)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def grid(corners_t, seed=3):
    """A non-uniform time grid (steps 0.5 to 3 ps, fixed seed) from the first to the last corner,
    holding every corner."""
    rng = np.random.default_rng(seed)
    t = corners_t[0] + np.cumsum(rng.uniform(0.5e-12, 3e-12, int((corners_t[-1] - corners_t[0]) / 1e-12)))
    return np.union1d(t[t < corners_t[-1]], corners_t)


def nrz(bits=BITS, tr_s=100e-12, d_rise_s=0.0, levels=None):
    """(t, v) of an NRZ waveform of +-A for bits (or given levels) on a non-uniform grid."""
    lv = A * (2.0 * bits - 1.0) if levels is None else np.asarray(levels, dtype=float)
    ct, cv = pwl(lv, tr_s, d_rise_s)
    t = grid(ct)
    return t, np.interp(t, ct, cv)


def test_ideal_nrz_height_width_phase():
    """Ideal NRZ: height 2A at the centre, width 1 UI (all crossings on the boundary), all bits counted."""
    t, v = nrz(tr_s=125e-12)
    e = eye(t, v, UI, BITS, T0)
    assert abs(e.height_v - 2 * A) < 0.01 * 2 * A, f"height {e.height_v:.4f} V, expected {2 * A} V"
    assert abs(e.best_phase_ui - 0.5) < 0.01, f"best phase {e.best_phase_ui:.3f} UI, expected 0.5"
    assert abs(e.width_ui - 1.0) < 0.02, f"width {e.width_ui:.3f} UI, expected 1.0"
    assert abs(e.width_free_ui - 1.0) < 0.02, f"threshold-free width {e.width_free_ui:.3f} UI, expected 1.0"
    assert e.n_bits == N_BITS, f"{e.n_bits} bits counted, expected all {N_BITS}"


def test_ideal_nrz_edge_shape():
    """h(p) = 2A * min(1, 2 p UI / tr): A at p = tr/4UI; the flat top 2A spans 1 - tr/UI.

    With tr = 125 ps and 64 phases: h[4] = A; h[8] and h[56] are the flat top's ends at 2A,
    h[7] and h[57] are 7/8 of it. A factor of 2 in tr or in time moves all of these.
    """
    t, v = nrz(tr_s=125e-12)
    h = eye(t, v, UI, BITS, T0).h_v
    assert abs(h[4] - A) < 1e-6, f"h at p = tr/(4 UI) is {h[4]:.5f} V, expected A = {A}"
    for j in (8, 56):
        assert abs(h[j] - 2 * A) < 1e-6, f"h[{j}] = {h[j]:.5f} V, expected the flat top {2 * A}"
    for j in (7, 57):
        assert abs(h[j] - 1.75 * A) < 1e-6, f"h[{j}] = {h[j]:.5f} V, expected 7/8 of 2A"
    top = np.flatnonzero(h > 2 * A - 1e-9)
    flat = (top[-1] - top[0]) / 64
    assert abs(flat - (1 - 125e-12 / UI)) < 1e-9, f"flat top spans {flat} UI, expected 1 - tr/UI"


def test_post_cursor_isi():
    """v = A*(s(t) + c*s(t - UI)), c = 0.2: levels A(+-1 +-c).

    height = 2A(1 - c) = 1.6A at the centre. The 0->1 crossing after 0,0 comes late (edge
    fraction r = (1 + c)/2, i.e. c*tr/2 after the boundary), after 1,0 on time (r = 1/2), so
    width = 1 - c*tr/(2 UI) = 0.95 UI for tr = 250 ps; a factor of 2 in tr gives 0.90 or 0.975.
    """
    tr, c = 250e-12, 0.2
    ct, cv = pwl(2.0 * BITS - 1.0, tr)
    t = grid(np.union1d(ct, ct + UI))
    v = A * (np.interp(t, ct, cv) + c * np.interp(t - UI, ct, cv))
    e = eye(t, v, UI, BITS, T0)
    assert abs(e.height_v - 2 * A * (1 - c)) < 0.01 * 2 * A, f"height {e.height_v:.4f} V, expected {1.6 * A}"
    w = 1 - c * tr / (2 * UI)
    assert abs(e.width_ui - w) < 0.002, f"width {e.width_ui:.4f} UI, expected {w}"
    assert abs(e.width_free_ui - w) < 0.002, f"threshold-free width {e.width_free_ui:.4f} UI, expected {w}"


def test_inverted_waveform_is_closed():
    """The waveform negated with the same bits is a closed eye (-2A), not the same eye."""
    t, v = nrz()
    e = eye(t, -v, UI, BITS, T0)
    assert e.height_v < 0, f"an inverted eye reads open: {e.height_v:.4f} V"
    assert abs(e.height_v + 2 * A) < 0.01 * 2 * A, f"height {e.height_v:.4f} V, expected {-2 * A}"
    assert e.width_ui == 0 and e.width_free_ui == 0, f"closed eye has width {e.width_ui}, {e.width_free_ui}"


def test_rising_edge_delay():
    """Rising edges delayed by d = 50 ps, falling not: the '1's cross 0 V d late, so the width
    at the threshold is 1 - d/UI = 0.9; the threshold-free width stays 1 (d < tr: the crossing
    point moves, both ends by d/2); the flat top [d + tr/2, UI - tr/2] is centred at 0.55 UI."""
    d = 50e-12
    t, v = nrz(tr_s=100e-12, d_rise_s=d)
    e = eye(t, v, UI, BITS, T0)
    assert abs(e.width_ui - (1 - d / UI)) < 0.002, f"width {e.width_ui:.4f} UI, expected {1 - d / UI}"
    assert abs(e.width_free_ui - 1.0) < 0.002, f"threshold-free width {e.width_free_ui:.4f}, expected 1"
    assert abs(e.height_v - 2 * A) < 0.01 * 2 * A, f"height {e.height_v:.4f} V, expected {2 * A}"
    assert abs(e.best_phase_ui - 0.55) < 1 / 64, f"best phase {e.best_phase_ui:.3f}, expected 0.55"


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_bit_first_or_last(value, where):
    """One weak bit (a '1' at 0.4A or a '0' at -0.3A) sets the height wherever it is in the record."""
    idx = np.flatnonzero(BITS == value)
    k = idx[0] if where == "first" else idx[-1]
    levels = A * (2.0 * BITS - 1.0)
    levels[k] = 0.4 * A if value == 1 else -0.3 * A
    expect = 1.4 * A if value == 1 else 1.3 * A
    t, v = nrz(levels=levels)
    e = eye(t, v, UI, BITS, T0)
    assert abs(e.height_v - expect) < 1e-6, \
        f"weak '{value}' at bit {k} ({where}): height {e.height_v:.5f} V, expected {expect:.5f} V"


def isolated(value: int) -> np.ndarray:
    """The bits of this value between two bits of the other (010 or 101) in BITS."""
    k = np.arange(1, N_BITS - 1)
    return k[(BITS[k] == value) & (BITS[k - 1] != value) & (BITS[k + 1] != value)]


@pytest.mark.parametrize("order", ["weaker first", "weaker last"])
@pytest.mark.parametrize("value, weak, expect", [
    (1, (0.4, 0.7), 1.4),          # two weak '1's: the lower one (0.4 A) sets top
    (0, (-0.3, -0.6), 1.3),        # two weak '0's: the higher one (-0.3 A) sets bot
])
def test_two_unequal_weak_bits_in_both_orders(order, value, weak, expect):
    """Two weak bits of one value, unequal, the weaker one first or last in the record: the weaker
    sets the height (top - bot), in either order. (Isolated bits, 010 or 101, whose edges come from
    the other level: a weak bit between strong ones of its own value would, on its edges, stand
    above its settled level and could open h(p) wider there than at the centre.)"""
    idx = isolated(value)
    k1, k2 = idx[1], idx[-2]
    levels = A * (2.0 * BITS - 1.0)
    w1, w2 = weak if order == "weaker first" else weak[::-1]
    levels[k1], levels[k2] = w1 * A, w2 * A
    t, v = nrz(levels=levels)
    e = eye(t, v, UI, BITS, T0)
    assert abs(e.height_v - expect * A) < 1e-6, \
        f"weak {value}s {w1} A at bit {k1}, {w2} A at bit {k2}: height {e.height_v:.5f} V, expected {expect * A:.5f} V"


@pytest.mark.parametrize("order", ["one first", "zero first"])
def test_weak_one_and_weak_zero_together(order):
    """A weak '1' (0.4 A) and a weak '0' (-0.3 A) in one record, either first: both close the eye,
    height 0.4 A + 0.3 A = 0.7 A (either alone would give 1.4 A or 1.3 A)."""
    ones, zeros = isolated(1), isolated(0)
    k1, k0 = (ones[2], zeros[-2]) if order == "one first" else (ones[-2], zeros[2])
    levels = A * (2.0 * BITS - 1.0)
    levels[k1], levels[k0] = 0.4 * A, -0.3 * A
    t, v = nrz(levels=levels)
    e = eye(t, v, UI, BITS, T0)
    assert abs(e.height_v - 0.7 * A) < 1e-6, f"{order}: height {e.height_v:.5f} V, expected {0.7 * A:.5f} V"


def test_skip_bits_drops_the_first_bits():
    """skip_bits = 1 leaves out a weak bit 0, so the height is the clean 2A again."""
    levels = A * (2.0 * BITS - 1.0)
    levels[0] = 0.4 * A
    t, v = nrz(levels=levels)
    e = eye(t, v, UI, BITS, T0, skip_bits=1)
    assert abs(e.height_v - 2 * A) < 1e-6, f"height {e.height_v:.5f} V with bit 0 skipped, expected {2 * A}"
    assert e.n_bits == N_BITS - 1, f"{e.n_bits} bits counted, expected {N_BITS - 1}"


def test_eye_across_the_ui_boundary():
    """t0 given 0.4 UI early: the eye straddles the UI boundary and is still measured whole."""
    d = 50e-12
    t, v = nrz(tr_s=100e-12, d_rise_s=d)
    e = eye(t, v, UI, BITS, T0 - 0.4 * UI)
    assert abs(e.width_ui - (1 - d / UI)) < 0.002, f"width {e.width_ui:.4f} UI across the boundary, expected 0.9"
    assert abs(e.height_v - 2 * A) < 0.01 * 2 * A, f"height {e.height_v:.4f} V, expected {2 * A}"
    assert abs(e.best_phase_ui - 0.95) < 1 / 64, f"best phase {e.best_phase_ui:.3f} UI, expected 0.95"


@pytest.mark.parametrize("offset_v", [0.0, 0.05])
def test_find_t0_recovers_t0(offset_v):
    """find_t0 finds the known t0 within one 1 ps step, with or without a DC offset."""
    t, v = nrz()
    t0 = find_t0(t, v + offset_v, UI, BITS, 1.0e-9, 1.5e-9, 1e-12)
    assert abs(t0 - T0) <= 1e-12, f"find_t0 gave {t0 * 1e12:.1f} ps, expected {T0 * 1e12:.1f} ps"


LANE_SPAN_S = 12e-9    # the lane's and the model's search (gapcap.lane, gapcap.model): 0 .. 12 ns, 5 ps steps
LANE_STEP_S = 5e-12


@pytest.mark.parametrize("t0_s", [0.315e-9, 7.3e-9, 11.7e-9])
def test_find_t0_over_the_lanes_12ns_span(t0_s):
    """Over the lane's and the model's 12-ns span (24 UI of a PRBS7 of 400 bits), find_t0 finds the
    true t0 within one 5-ps step near either end of the span and inside it, and not a t0 a whole
    number of UIs off (a bit shift of the pattern). Each t0 sits more than the flat top's half
    width (200 ps) inside the span: a flat run cut by the span's end gives the centre of its part
    inside."""
    bits = prbs7(400)
    lv = A * (2.0 * bits - 1.0)
    ct, cv = pwl(lv, 100e-12, t0_s=t0_s)
    t = grid(ct)
    v = np.interp(t, ct, cv)
    found = find_t0(t, v, UI, bits, 0.0, LANE_SPAN_S, LANE_STEP_S)
    assert abs(found - t0_s) <= LANE_STEP_S, f"find_t0 gave {found * 1e9:.4f} ns, expected {t0_s * 1e9:.4f} ns"


def test_find_t0_over_12ns_with_isi_and_offset():
    """The same span on a waveform with post-cursor ISI (each level pulled 20 % towards the one
    before) and a 30 mV offset: the true t0 still wins over every shifted alignment."""
    bits = prbs7(400)
    d = 2.0 * bits - 1.0
    lv = A * (d - 0.2 * np.concatenate([[d[0]], d[:-1]])) + 0.03
    t0_s = 5.55e-9
    ct, cv = pwl(lv, 120e-12, t0_s=t0_s)
    t = grid(ct)
    v = np.interp(t, ct, cv)
    found = find_t0(t, v, UI, bits, t0_s - 5.55e-9, t0_s - 5.55e-9 + LANE_SPAN_S, LANE_STEP_S)
    assert abs(found - t0_s) <= LANE_STEP_S, f"find_t0 gave {found * 1e9:.4f} ns, expected {t0_s * 1e9:.4f} ns"


def test_find_t0_then_eye():
    """The eye at the t0 found matches the eye at the true t0."""
    t, v = nrz(d_rise_s=30e-12)
    t0 = find_t0(t, v, UI, BITS, 1.0e-9, 1.5e-9, 2e-12)
    a, b = eye(t, v, UI, BITS, t0), eye(t, v, UI, BITS, T0)
    assert abs(a.height_v - b.height_v) < 1e-6, f"height {a.height_v} at found t0, {b.height_v} at true t0"
    assert abs(a.width_ui - b.width_ui) < 0.005, f"width {a.width_ui} at found t0, {b.width_ui} at true t0"


def test_bad_inputs_raise():
    """Mismatched lengths, NaN, non-monotonic time, non-binary or too few bits raise ValueError."""
    t, v = nrz()
    with pytest.raises(ValueError, match="samples but v has"):
        eye(t, v[:-1], UI, BITS, T0)
    vn = v.copy()
    vn[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        eye(t, vn, UI, BITS, T0)
    tn = t.copy()
    tn[50], tn[51] = tn[51], tn[50]
    with pytest.raises(ValueError, match="not monotonic"):
        eye(tn, v, UI, BITS, T0)
    with pytest.raises(ValueError, match="too few bits"):
        eye(t, v, UI, BITS[:5], T0)
    with pytest.raises(ValueError, match="too few bits"):
        eye(t, v, UI, np.ones(N_BITS, dtype=np.uint8), T0)
    with pytest.raises(ValueError, match="too few bits"):
        eye(t, v, UI, BITS, T0 + 200 * UI)
    with pytest.raises(ValueError, match="0 and 1"):
        eye(t, v, UI, 2 * BITS, T0)
    with pytest.raises(ValueError, match="positive time"):
        eye(t, v, 0.0, BITS, T0)
    with pytest.raises(ValueError, match="too few bits to find t0"):
        find_t0(t, v, UI, BITS[:4], 1.0e-9, 1.5e-9, 1e-12)
    with pytest.raises(ValueError, match="step"):
        find_t0(t, v, UI, BITS, 1.5e-9, 1.0e-9, 1e-12)


@pytest.mark.parametrize("shift_ui", [+0.2, -0.15])
def test_open_interval_ends_and_centre(shift_ui):
    """The width's run ends: NRZ whose rising edges come 100 ps (0.2 UI) late opens from the rising
    edge's 0-V crossing to the falling one's, 0.2 .. 1.0 UI after t0 (width 0.8, centre 0.6);
    with t0 given shift_ui late (either sign) the same interval reads shift_ui earlier, so the
    centre names the same instant; a closed eye gives no ends (nan)."""
    t, v = nrz(tr_s=60e-12, d_rise_s=100e-12)
    e = eye(t, v, UI, BITS, T0 + shift_ui * UI)
    assert abs(e.left_ui - (0.2 - shift_ui)) < 0.02 and abs(e.right_ui - (1.0 - shift_ui)) < 0.02, \
        f"t0 {shift_ui:+} UI late: open {e.left_ui:.3f} .. {e.right_ui:.3f} UI, want {0.2 - shift_ui:.2f} .. {1.0 - shift_ui:.2f}"
    assert abs((e.right_ui - e.left_ui) - e.width_ui) < 1e-12, "the ends span the width"
    assert abs(e.centre_ui - (0.6 - shift_ui)) < 0.02, f"centre {e.centre_ui:.3f} UI, want {0.6 - shift_ui:.2f}"
    shut = eye(t, np.zeros_like(v) + 0.01 * np.sin(t / UI), UI, BITS, T0)
    assert np.isnan(shut.left_ui) and np.isnan(shut.centre_ui), "a closed eye has no open interval"
