"""Known answers for the bathtub and timing-margin code (gapcap/margin.py)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfcinv

from gapcap import margin as mg
from gapcap import model as mdl
from gapcap import prbs
from gapcap.params import ModelParams

import clock_tables

CASE = Path(__file__).parent / "cases" / "model_params_example.json"
T = mdl.T_UI_S


def q_inv(p: float) -> float:
    """Q^-1(p) = sqrt 2 erfcinv(2 p)."""
    return math.sqrt(2.0) * float(erfcinv(2.0 * p))


def test_centre_ber_is_q_of_a_over_sigma():
    """A clean NRZ (+-A at the centre, no crosstalk): BER_0 = Q(A/sigma) exactly; doubling sigma
    gives Q(A/(2 sigma)), orders of magnitude higher (a factor 2 in sigma is caught)."""
    bits = prbs.prbs7(127)
    a, sigma = 10e-3, 1.5e-3
    v = (a * (2.0 * bits - 1.0))[None, :]
    ber = mg.ber_no_jitter(v, bits, np.zeros((1, 1)), 0.0, sigma)[0]
    want = 0.5 * math.erfc(a / sigma / math.sqrt(2))
    assert math.isclose(ber, want, rel_tol=1e-9), f"BER at the centre {ber:.4g}, want Q(A/sigma) = {want:.4g}"
    ber2 = mg.ber_no_jitter(v, bits, np.zeros((1, 1)), 0.0, 2 * sigma)[0]
    assert ber2 > 1e3 * ber, f"sigma doubled: BER {ber2:.3g} should be far above {ber:.3g}"
    # a threshold offset moves the ones' and zeros' errors in opposite directions
    ber_th = mg.ber_no_jitter(v, bits, np.zeros((1, 1)), 3e-3, sigma)[0]
    n1 = bits.sum() / bits.size
    want_th = n1 * 0.5 * math.erfc(7e-3 / sigma / math.sqrt(2)) + (1 - n1) * 0.5 * math.erfc(13e-3 / sigma / math.sqrt(2))
    assert math.isclose(ber_th, want_th, rel_tol=1e-9), f"threshold +3 mV: BER {ber_th:.4g}, want {want_th:.4g}"


def trapezoid_pulse(t_mid_s: float, amp_v: float, tr_s: float) -> np.ndarray:
    """An ideal NRZ pulse on the model's grid: 50 % width T, linear edges tr, centre t_mid."""
    t = mdl.GRID.t_s
    return amp_v * np.clip((T / 2 + tr_s / 2 - np.abs(t - t_mid_s)) / tr_s, 0.0, 1.0)


@pytest.mark.parametrize("sigma_t_s", [2e-12, 4e-12])
def test_opening_with_random_jitter_known_answer(sigma_t_s):
    """Ideal NRZ with linear edges (A = 100 mV, tr = 50 ps, sigma_v = 6 mV: 1.5 ps of timing noise
    at the crossing) and Gaussian RJ: at each edge BER = D Q(d / sigma_eff), sigma_eff^2 = sigma_t^2
    + (sigma_v tr / 2A)^2, D = the pattern's transition density, so the 1e-12 opening is
    1 - 2 sigma_eff Q^-1(1e-12 / D) / T wide, centred; checked at two jitters (a factor 2 shows)."""
    a, tr, sigma_v = 0.1, 50e-12, 6e-3
    t_mid = 10 * T
    y = trapezoid_pulse(t_mid, a, tr)
    bits = prbs.prbs7(127)
    ph = np.arange(-256, 257) / 256
    v = mg.pattern_levels(mdl.GRID, y, t_mid, ph, 2.0 * bits - 1.0)
    ber = mg.rj_convolve(ph, mg.ber_no_jitter(v, bits, np.zeros((ph.size, 1)), 0.0, sigma_v), sigma_t_s)
    dens = np.mean(bits != np.roll(bits, -1))
    s_eff = math.hypot(sigma_t_s, sigma_v * tr / (2 * a))
    want = 1 - 2 * s_eff * q_inv(1e-12 / dens) / T
    o = mg.opening(ph, ber, 0.0)
    assert abs(o.width_ui - want) < 0.002, f"RJ {sigma_t_s * 1e12:g} ps: opening {o.width_ui:.4f} UI, want {want:.4f} UI"
    assert abs(o.left_ui + o.right_ui) < 1e-3, f"the opening should be centred: {o.left_ui:.4f} .. {o.right_ui:.4f}"
    assert math.isclose(o.margin_ui, o.width_ui / 2, abs_tol=1e-3), "margin from the centre is half the width"


def two_walls(ph: np.ndarray, a: float, sa: float, b: float, sb: float) -> np.ndarray:
    """BER = Q((phi - a)/sa) ... a left wall at a (width sa) and a right wall at b (width sb):
    BER = Q((phi - a) / sa) + Q((b - phi) / sb)."""
    return mg.q_of((ph - a) / sa) + mg.q_of((b - ph) / sb)


def test_opening_edges_in_both_orders():
    """Unequal walls (steep left, soft right) and their mirror image: the edges are where each
    wall alone reaches 1e-12 (a + sa Q^-1, b - sb Q^-1), the mirror swaps and negates them, and the
    margin is the distance to the nearer edge in both orders (negative outside the opening)."""
    ph = np.arange(-512, 513) / 512
    a, sa, b, sb = -0.45, 0.01, 0.40, 0.03
    qi = q_inv(1e-12)
    ber = two_walls(ph, a, sa, b, sb)
    o = mg.opening(ph, ber, 0.25)
    assert abs(o.left_ui - (a + sa * qi)) < 2e-3, f"left edge {o.left_ui:.4f}, want {a + sa * qi:.4f}"
    assert abs(o.right_ui - (b - sb * qi)) < 2e-3, f"right edge {o.right_ui:.4f}, want {b - sb * qi:.4f}"
    assert math.isclose(o.margin_ui, o.right_ui - 0.25, abs_tol=1e-9), "the instant is nearer the right edge"
    m = mg.opening(ph, ber[::-1], -0.25)          # mirror: phi -> -phi (the grid is symmetric)
    assert math.isclose(m.left_ui, -o.right_ui, abs_tol=1e-6) and math.isclose(m.right_ui, -o.left_ui, abs_tol=1e-6), \
        f"mirror: {m.left_ui:.4f}..{m.right_ui:.4f} against {o.left_ui:.4f}..{o.right_ui:.4f}"
    assert math.isclose(m.margin_ui, o.margin_ui, abs_tol=1e-6), "the mirrored instant has the same margin"
    out = mg.opening(ph, ber, 0.35)
    assert out.margin_ui < 0, f"an instant past the right edge has a negative margin, got {out.margin_ui:.4f}"
    closed = mg.opening(ph, two_walls(ph, 0.0, 0.05, 0.1, 0.05), 0.05)
    assert closed.closed and closed.width_ui == 0.0 and math.isnan(closed.margin_ui), "a closed eye has no opening"


def test_clock_jitter_adds_its_four_terms_in_quadrature():
    """sigma_t = sqrt(t_rj^2 + t_sj^2 + t_pn_tx^2 + t_pn_rx^2): 3, 4, 12 and 0 ps give 13 ps, and the
    same terms in another order (12, 0, 3, 4) the same (a sum would give 19, a term left out 12 or 5);
    a missing (NaN) or negative term is a ValueError naming it."""
    p = ModelParams(corner="test", vdd_v=1.8, temp_c=27.0)
    for rj, sj, tx, rx in ((3.0, 4.0, 12.0, 0.0), (12.0, 0.0, 3.0, 4.0), (0.0, 12.0, 4.0, 3.0)):
        p.t_rj_rms_s, p.t_sj_rms_s, p.t_pn_tx_rms_s, p.t_pn_rx_rms_s = (x * 1e-12 for x in (rj, sj, tx, rx))
        assert mg.clock_jitter_rms_s(p) == pytest.approx(13e-12), f"terms {rj, sj, tx, rx} ps"
    p.t_pn_rx_rms_s = float("nan")
    with pytest.raises(ValueError, match=r"t_pn_rx_rms_s = nan"):
        mg.clock_jitter_rms_s(p)
    p.t_pn_rx_rms_s, p.t_pn_tx_rms_s = 0.0, -1e-12
    with pytest.raises(ValueError, match=r"t_pn_tx_rms_s = -1e-12"):
        mg.clock_jitter_rms_s(p)


def test_inputs_are_checked():
    """Garbled inputs fail: NaN levels, sigma 0, a non-uniform phase grid, NaN in a BER curve, a
    sampling instant that is not a number."""
    bits = np.array([0, 1, 1, 0])
    v = np.array([[-1.0, 1.0, np.nan, -1.0]])
    with pytest.raises(ValueError, match="NaN"):
        mg.ber_no_jitter(v, bits, np.zeros((1, 1)), 0.0, 1e-3)
    with pytest.raises(ValueError, match="sigma_v"):
        mg.ber_no_jitter(np.ones((1, 4)), bits, np.zeros((1, 1)), 0.0, 0.0)
    with pytest.raises(ValueError, match="uniform"):
        mg.rj_convolve(np.array([0.0, 0.1, 0.3]), np.ones(3) * 1e-3, 1e-12)
    with pytest.raises(ValueError, match="NaN"):
        mg.opening(np.arange(5.0), np.array([1, 1e-20, np.nan, 1e-20, 1]), 2.0)
    with pytest.raises(ValueError, match="instant"):
        mg.opening(np.arange(5.0), np.array([1, 1e-20, 1e-20, 1e-20, 1]), float("nan"))


def test_garbled_parameter_file_fails(tmp_path, capsys):
    """The margin command fails (exit 2, the reason printed) on a garbled or incomplete parameter file."""
    text = CASE.read_text()
    bad = tmp_path / "garbled.json"
    bad.write_text(text.replace("{", "[", 1))
    assert mg.main(["--params", str(bad)]) == 2, "a garbled parameter file must fail"
    assert "model parameter file" in capsys.readouterr().err, "the failure must name the file's problem"
    missing = tmp_path / "nofile.json"
    assert mg.main(["--params", str(missing)]) == 2, "a missing parameter file must fail"
    assert "missing" in capsys.readouterr().err, "the failure must say the file is missing"


def test_model_bathtub_long_route():
    """The model's bathtub on the stand-in parameters (long presets): open at 1e-12, narrower than
    the noise-free eye, with the slicers' instants inside; an odd-slicer offset of 200 mV (above
    the eye's half height) closes the odd slicer's opening and leaves the even one as it was."""
    p = ModelParams.from_json(CASE)
    bt = mg.bathtub(p, "long", (12, 6, 4), offset_mv=(0.0, 200.0), n_per_ui=128)
    e_mv, e_ui = mdl.model_eye(p, "long", (12, 6, 4))
    o = bt.open_e
    assert not o.closed and 0.5 < o.width_ui < e_ui, f"even opening {o.width_ui:.3f} UI (noise-free eye {e_ui:.3f} UI)"
    assert o.margin_ui > 0, f"the even slicer's instant lies outside its opening ({o.margin_ui:.3f} UI)"
    assert bt.open_o.closed, "a 200-mV offset must close the odd slicer's opening"
    assert bt.n_bits == 127 * 511, "one joint period of PRBS7 and PRBS9"
    f = mg.margin_ui(bt)
    assert math.isnan(f["margin_ui"]) and f["width_ui"] == 0.0, "the worse slicer (closed) sets the figures"
    est = mg.MarginEstimate(f["width_ui"], f["margin_ui"], bt)
    text = est.describe()
    assert "(closed)" in text and "estimate" in text and "ps rms" in text, f"describe() must state the figures and assumptions:\n{text}"


def test_margin_uses_the_delay_codes_instants():
    """margin_estimate(dly=k): the even instant is code 0's + t_dly_e[k], the odd one's + t_dly_o[k]
    (unequal known tables, so a swap shows), the opening itself is the same at every code, and the
    margin follows the moved instant (min of the distances to the edges); describe() names the code."""
    import dataclasses
    p = ModelParams.from_json(CASE)
    p = dataclasses.replace(p, t_dly_e_s=[k * 6e-12 for k in range(21)], t_dly_o_s=[k * 11e-12 for k in range(21)])
    m0 = mg.margin_estimate(p, "long", (12, 6, 4), dly=0)
    m3 = mg.margin_estimate(p, "long", (12, 6, 4), dly=3)
    for name, step in (("open_e", 6e-12), ("open_o", 11e-12)):
        a, b = getattr(m0.bathtub, name), getattr(m3.bathtub, name)
        assert abs((b.instant_ui - a.instant_ui) - 3 * step / T) < 1e-9, \
            f"{name}: instant moved {(b.instant_ui - a.instant_ui) * T * 1e12:.2f} ps, want {3 * step * 1e12:.0f} ps"
        assert (a.left_ui, a.right_ui) == (b.left_ui, b.right_ui), f"{name}: the opening moved with the code"
        assert math.isclose(b.margin_ui, min(b.instant_ui - b.left_ui, b.right_ui - b.instant_ui), abs_tol=1e-12), \
            f"{name}: margin {b.margin_ui} is not the distance to the nearer edge"
    assert "delay code 3" in m3.describe(), "describe() names the delay code"
    with pytest.raises(ValueError, match="dly"):
        mg.margin_estimate(p, "long", (12, 6, 4), dly=21)


def bathtub_with(open_e: mg.Opening, open_o: mg.Opening) -> mg.Bathtub:
    """A Bathtub holding only the two openings (what margin_ui reads); the curves are placeholders."""
    ph = np.linspace(-1, 1, 5)
    return mg.Bathtub(ph, np.ones(5), np.ones(5), open_e, open_o, (12, 6, 4), "long", 1e-3, 1e-12,
                      (0.0, 0.0), 127)


@pytest.mark.parametrize("worse", ["even", "odd"])
def test_margin_ui_picks_the_worse_open_slicer(worse):
    """Both slicers open, unequal: the margin is the smaller one's (0.21 against 0.29 UI) and the
    width the narrower one's (0.62 against 0.80 UI), taken apart (here the slicer with the smaller
    margin has the wider opening), whichever slicer holds each; the per-slicer figures keep their
    own values."""
    a = mg.Opening(-0.30, 0.50, 0.80, 0.29, 0.21, False)   # wide, instant near its right edge
    b = mg.Opening(-0.33, 0.29, 0.62, -0.04, 0.29, False)  # narrow, instant near its centre
    e, o = (a, b) if worse == "even" else (b, a)
    f = mg.margin_ui(bathtub_with(e, o))
    assert f["margin_ui"] == 0.21, f"worse slicer {worse}: margin {f['margin_ui']} UI, expected 0.21"
    assert f["width_ui"] == 0.62, f"worse slicer {worse}: width {f['width_ui']} UI, expected 0.62"
    assert (f["margin_ui_e"], f["margin_ui_o"]) == ((0.21, 0.29) if worse == "even" else (0.29, 0.21)), f
    assert (f["width_ui_e"], f["width_ui_o"]) == ((0.80, 0.62) if worse == "even" else (0.62, 0.80)), f


@pytest.mark.parametrize("closed", ["even", "odd"])
def test_margin_ui_either_slicer_closed(closed):
    """Either slicer closed: no margin (NaN) and no width (0), whichever it is."""
    shut = mg.Opening(math.nan, math.nan, 0.0, 0.1, math.nan, True)
    ok = mg.Opening(-0.3, 0.4, 0.7, 0.05, 0.35, False)
    e, o = (shut, ok) if closed == "even" else (ok, shut)
    f = mg.margin_ui(bathtub_with(e, o))
    assert math.isnan(f["margin_ui"]) and f["width_ui"] == 0.0, f"{closed} closed: {f}"


@pytest.mark.parametrize("side", ["left", "right"])
def test_opening_that_reaches_the_end_of_the_range_fails(side):
    """An opening that runs to either end of the phase grid has no edge there: ValueError, not a
    width cut at the grid's end."""
    ph = np.arange(-256, 257) / 256
    ber = (mg.q_of((0.9 - ph) / 0.02) if side == "left" else mg.q_of((ph + 0.9) / 0.02))
    with pytest.raises(ValueError, match="end of the phase range"):
        mg.opening(ph, ber, 0.0)
    both = mg.q_of((ph + 0.9) / 0.02) + mg.q_of((0.9 - ph) / 0.02)
    o = mg.opening(ph, both, 0.0)
    assert not o.closed and 1.3 < o.width_ui < 1.8, f"walls inside the grid give an opening: {o}"


def periodic_bathtub(centre_ui: float, ph: np.ndarray) -> np.ndarray:
    """A bathtub that repeats every UI, its walls Q((0.49 -+ x) / 0.01) about centre_ui (x the
    phase from the centre within half a UI): the 1e-12 opening is centre -+ (0.49 - 0.01
    Q^-1(1e-12 / 2)), and the replica a UI earlier has exactly the same BER."""
    x = ((ph - centre_ui + 0.5) % 1.0) - 0.5
    return mg.q_of((0.49 - x) / 0.01) + mg.q_of((x + 0.49) / 0.01)


@pytest.mark.parametrize("centre", [0.33, -0.33])
def test_periodic_opening_reads_each_instant_in_the_opening_it_lies_in(centre):
    """An opening centred a third of a UI off the phase origin (either side), on a bathtub that
    repeats every UI: the opening found is the central one (its replica a UI away has the same
    BER), and an instant in the outer third on either side of its centre (0.38 UI after, 0.30
    before), given a UI off, reads inside with its distance to the nearer edge (0.0397 / 0.1197
    UI); one 0.47 UI after the centre lies past the right edge and reads -0.050 UI. Taken as given
    (not reduced) the instant 0.38 UI after the centre, given a UI early, would read -0.20 UI; a
    phase grid that does
    not hold the central UI is refused."""
    ph = np.arange(-256, 257) / 256
    ber = periodic_bathtub(centre, ph)
    half = 0.49 - 0.01 * q_inv(1e-12 / 2)
    for off, given_shift, want in ((+0.38, -1.0, half - 0.38), (-0.30, +1.0, half - 0.30), (+0.47, -1.0, half - 0.47)):
        inst = centre + off + given_shift
        o = mg.opening(ph, ber, inst, periodic=True)
        assert abs(o.left_ui - (centre - half)) < 2e-3 and abs(o.right_ui - (centre + half)) < 2e-3, \
            f"centre {centre}: opening {o.left_ui:.4f} .. {o.right_ui:.4f}, want the central one about {centre}"
        assert abs(o.instant_ui - (centre + off)) < 1e-12, f"instant reduced to {o.instant_ui:.4f}, want {centre + off:.4f}"
        assert abs(o.margin_ui - want) < 2e-3, f"centre {centre}, instant {off:+.2f} UI from it: margin {o.margin_ui:.4f}, want {want:.4f}"
        assert (o.margin_ui > 0) == (want > 0), f"centre {centre}, instant {off:+.2f}: the margin's sign"
    o = mg.opening(ph, ber, centre + 0.38 - 1.0, periodic=True)
    as_given = min((centre + 0.38 - 1.0) - o.left_ui, o.right_ui - (centre + 0.38 - 1.0))
    assert abs(as_given - (-0.62 + half)) < 2e-3, f"taken as given, the instant a UI off would read {as_given:.3f} UI"
    with pytest.raises(ValueError, match="-1/2"):
        mg.opening(ph[ph > -0.25], ber[ph > -0.25], 0.0, periodic=True)


def fast_case() -> ModelParams:
    """The fast corner's parameter file: its long-route 1e-12 opening at cs 11, gm 4, rl 4 is
    centred about a third of a UI after the pulse centre t_mid."""
    return clock_tables.load(Path(__file__).parent / "cases" / "model_params_fast.json")


def test_model_margin_in_the_outer_third_on_each_side():
    """Fast corner, long route, trained codes (cs 11, gm 4, rl 4, trims 33): the even instant put
    0.38 UI after the centre of its 1e-12 opening and the odd one 0.30 UI before it (unequal, so a
    swap shows) by fine code 1's table entries: both margins positive, the opening's half width
    less 0.38 and less 0.30 UI; the even instant, 0.71 UI after t_mid, read about t_mid (the
    reduction before) would have read below zero."""
    import dataclasses
    p0 = fast_case()
    codes = (11, 4, 4)
    m0 = mg.margin_estimate(p0, "long", codes, (33, 33), dly=0, cdly=0)
    o0e, o0o = m0.bathtub.open_e, m0.bathtub.open_o
    ce, co = 0.5 * (o0e.left_ui + o0e.right_ui), 0.5 * (o0o.left_ui + o0o.right_ui)
    assert 0.25 < ce < 0.4, f"the case's opening centre sits {ce:.3f} UI after t_mid"
    e = list(p0.t_dly_e_s)
    o = list(p0.t_dly_o_s)
    e[1] = ((ce + 0.38 - o0e.instant_ui) % 1.0) * T
    o[1] = ((co - 0.30 - o0o.instant_ui) % 1.0) * T
    p = dataclasses.replace(p0, t_dly_e_s=e, t_dly_o_s=o)
    m = mg.margin_estimate(p, "long", codes, (33, 33), dly=1, cdly=0)
    f = mg.margin_ui(m.bathtub)
    be, bo = m.bathtub.open_e, m.bathtub.open_o
    assert abs(f["margin_ui_e"] - (be.width_ui / 2 - 0.38)) < 1e-6 and f["margin_ui_e"] > 0, \
        f"even, 0.38 UI after the centre: margin {f['margin_ui_e']:.4f}, want {be.width_ui / 2 - 0.38:.4f} UI"
    assert abs(f["margin_ui_o"] - (bo.width_ui / 2 - 0.30)) < 1e-6 and f["margin_ui_o"] > 0, \
        f"odd, 0.30 UI before the centre: margin {f['margin_ui_o']:.4f}, want {bo.width_ui / 2 - 0.30:.4f} UI"
    assert be.instant_ui > 0.5, f"the even instant sits {be.instant_ui:.3f} UI after t_mid, past half a UI"
    old = ((be.instant_ui + 0.5) % 1.0) - 0.5
    assert min(old - be.left_ui, be.right_ui - old) < 0, "about t_mid the even instant would read outside"


def test_margin_uses_the_shared_delay_codes_instants():
    """margin_estimate(cdly=c, dly=k): the even instant is both codes 0's + t_cdly_e[c] + t_dly_e[k],
    the odd one's + t_cdly_o[c] + t_dly_o[k] (unequal known tables for both codes and both slicers,
    so a swap shows), the opening is the same at every code; describe() names both codes."""
    import dataclasses
    p = ModelParams.from_json(CASE)
    p = dataclasses.replace(p, t_dly_e_s=[k * 6e-12 for k in range(21)], t_dly_o_s=[k * 11e-12 for k in range(21)],
                            t_cdly_e_s=[k * 4e-12 for k in range(64)], t_cdly_o_s=[k * 7e-12 for k in range(64)])
    m0 = mg.margin_estimate(p, "long", (12, 6, 4), dly=0, cdly=0)
    m = mg.margin_estimate(p, "long", (12, 6, 4), dly=2, cdly=5)
    for name, fine, shared in (("open_e", 6e-12, 4e-12), ("open_o", 11e-12, 7e-12)):
        a, b = getattr(m0.bathtub, name), getattr(m.bathtub, name)
        want = (2 * fine + 5 * shared) / T
        assert abs((b.instant_ui - a.instant_ui) - want) < 1e-9, \
            f"{name}: instant moved {(b.instant_ui - a.instant_ui) * T * 1e12:.2f} ps, want {want * T * 1e12:.0f} ps"
        assert (a.left_ui, a.right_ui) == (b.left_ui, b.right_ui), f"{name}: the opening moved with the codes"
    text = m.describe()
    assert "delay code 2" in text and "shared code 5" in text, f"describe() names both codes:\n{text}"
    with pytest.raises(ValueError, match="cdly"):
        mg.margin_estimate(p, "long", (12, 6, 4), cdly=64)
