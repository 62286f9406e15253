"""gapcap.hot_cold: the hot-trained codes carried to the cold parameters (known answers on the
parameter file tests/cases/model_params_typical.json, with the clock path moved by hand). The
parameter files take the made-up clock-code tables of tests/cases/clock_tables_standin.json
(tests/clock_tables.py)."""
import dataclasses
from pathlib import Path

import pytest

from gapcap import hot_cold as hc
from gapcap.params import ModelParams

import clock_tables

CASES = Path(__file__).resolve().parent / "cases"
CODES = {"cs": 10, "gm": 4, "rl": 4, "trim_e": 32, "trim_o": 32, "dly": 8, "cdly": 0}


@pytest.fixture(scope="module")
def hot():
    return clock_tables.load(CASES / "model_params_typical.json")


def test_a_later_cold_clock_moves_each_instant_by_its_own_shift(hot):
    """Cold = hot with ck rising 50 ps and ck_b rising 20 ps later: the instants move by +50 / +20 ps
    (unequal, so a swapped slicer or a sign shows); equal parameters move nothing and lose no margin;
    a shift of 0.9 UI (450 ps) reads as -0.1 UI (-50 ps): the instant then decides the next bit."""
    cold = dataclasses.replace(hot, t_rxclk_rise_s=hot.t_rxclk_rise_s + 50e-12,
                               t_rxclk_fall_s=hot.t_rxclk_fall_s + 20e-12)
    f = hc.compare(hot, cold, "long", CODES)
    assert f["instant_shift_ps_e"] == pytest.approx(50.0, abs=0.01), f
    assert f["instant_shift_ps_o"] == pytest.approx(20.0, abs=0.01), f
    same = hc.compare(hot, hot, "long", CODES)
    assert same["margin_lost_ui"] == 0.0 and same["instant_shift_ps_e"] == 0.0, same
    assert same["margin_ui_hot"] == same["margin_ui_cold"]
    far = dataclasses.replace(hot, t_rxclk_rise_s=hot.t_rxclk_rise_s + 450e-12)
    assert hc.compare(hot, far, "long", CODES)["instant_shift_ps_e"] == pytest.approx(-50.0, abs=0.01)


def test_a_shift_towards_the_edge_loses_margin_and_away_gains(hot):
    """The same clock shift (0.1 UI = 50 ps) both ways: towards the nearer 1e-12 edge it loses the whole
    shift, away from it it gains margin (a negative loss); a factor of 2 or a swapped sign shows."""
    # a shared code whose instant sits between 0.15 and 0.35 UI from the nearer 1e-12 edge, so that a
    # shift of 0.1 UI either way keeps the same edge the nearer one
    off = None
    for c in range(64):
        codes = {**CODES, "cdly": c}
        if 0.15 < hc.at_codes(hot, "long", codes)["margin_ui"] < 0.35:
            off = codes
            break
    assert off is not None, "no shared code puts the instant 0.15..0.35 UI from an edge"
    lost = {}
    for sign in (+1, -1):
        d = sign * 50e-12
        cold = dataclasses.replace(hot, t_rxclk_rise_s=hot.t_rxclk_rise_s + d, t_rxclk_fall_s=hot.t_rxclk_fall_s + d)
        lost[sign] = hc.compare(hot, cold, "long", off)["margin_lost_ui"]
    assert max(lost.values()) == pytest.approx(0.1, abs=0.005), lost
    assert min(lost.values()) < 0.0, lost


def test_missing_or_broken_codes_fail(hot):
    """A code set without cdly, or with a non-integer code, is refused with a clear error."""
    with pytest.raises(hc.HotColdError, match="cdly"):
        hc.compare(hot, hot, "long", {k: v for k, v in CODES.items() if k != "cdly"})
    with pytest.raises(hc.HotColdError, match="trim_e"):
        hc.compare(hot, hot, "long", {**CODES, "trim_e": 2.5})


def test_a_missing_parameter_file_fails(tmp_path):
    """The command refuses a parameter file that is not there before anything runs."""
    assert hc.main(["--out", str(tmp_path), "--hot", str(tmp_path / "none.json"),
                    "--cold", str(tmp_path / "none.json")]) == 1


SLOW_TRAINED = {"cs": 9, "gm": 4, "rl": 4, "trim_e": 33, "trim_o": 33, "dly": 8, "cdly": 20}


def test_hot_trained_codes_run_cold_against_hot():
    """The ss die trained hot (tests/cases/model_params_slow.json, 105 C) and run cold with the same
    codes (tests/cases/model_params_slow_cold.json, -40 C; the codes the logic trained at slow in
    the CI run of 1ac282c), both files with the made-up clock tables and, in the cold one, the
    shared-code tables made 3 % (even) and 4 % (odd) shorter and the fine tables 2 % longer (made
    up, unequal): each part of the instants' shift is the two files' own difference (the line's
    crossing from the clock's transfer at each corner, the path at codes 0, the shared table at
    code 20, clkbuf's at code 8, the sampling offset, minus the pulse centre's move), unequal for
    the two slicers where the files differ; the parts sum to the shift read from the two model
    eyes within whole UIs; the margin lost is the hot margin less the cold one, each
    margin_estimate's own figure; and the shorter shared step in the cold moves the instants
    earlier."""
    from gapcap import margin as mg
    from gapcap import model as mdl
    hot = clock_tables.load(CASES / "model_params_slow.json")
    cold = clock_tables.load(CASES / "model_params_slow_cold.json")
    cold = dataclasses.replace(cold, t_cdly_e_s=[x * 0.97 for x in cold.t_cdly_e_s],
                               t_cdly_o_s=[x * 0.96 for x in cold.t_cdly_o_s],
                               t_dly_e_s=[x * 1.02 for x in cold.t_dly_e_s],
                               t_dly_o_s=[x * 1.02 for x in cold.t_dly_o_s])
    c = SLOW_TRAINED
    f = hc.compare(hot, cold, "long", c)
    route = mdl.route_of("long")
    pre = mdl.codes_mod.PRESETS["long"]
    cr_h = mdl.clock_crossings_s(hot, route, pre.cs_code, pre.gm_code, pre.rl_code)
    cr_c = mdl.clock_crossings_s(cold, route, pre.cs_code, pre.gm_code, pre.rl_code)
    mid_h = mdl.pulse_set(hot, route, 9, 4, 4).t_mid_s
    mid_c = mdl.pulse_set(cold, route, 9, 4, 4).t_mid_s

    def per(d_ps):          # within half a clock period either way
        return (d_ps + 500.0) % 1000.0 - 500.0
    for s, i, rx, cd, fd in (("e", 0, "t_rxclk_rise_s", "t_cdly_e_s", "t_dly_e_s"),
                             ("o", 1, "t_rxclk_fall_s", "t_cdly_o_s", "t_dly_o_s")):
        want = {"line": per((cr_c[i] - cr_h[i]) * 1e12), "path": per((getattr(cold, rx) - getattr(hot, rx)) * 1e12),
                "cdly": (getattr(cold, cd)[20] - getattr(hot, cd)[20]) * 1e12,
                "dly": (getattr(cold, fd)[8] - getattr(hot, fd)[8]) * 1e12,
                "offset": (cold.t_sample_offset_s - hot.t_sample_offset_s) * 1e12,
                "centre": -(mid_c - mid_h) * 1e12}
        for part, w in want.items():
            assert f[f"shift_{part}_ps_{s}"] == pytest.approx(w, abs=1e-6), f"slicer {s}, part {part}: {f[f'shift_{part}_ps_{s}']} ps, want {w} ps"
        total = sum(want.values())
        assert f[f"shift_sum_ps_{s}"] == pytest.approx(total, abs=1e-6), f"slicer {s}: the parts' sum"
        wrapped = (total + 250.0) % 500.0 - 250.0
        assert f[f"instant_shift_ps_{s}"] == pytest.approx(wrapped, abs=0.01), \
            f"slicer {s}: the eyes' instants moved {f[f'instant_shift_ps_{s}']:.3f} ps, the parts sum to {total:.3f} ps"
        assert want["cdly"] < -8.0, f"slicer {s}: the shared table at code 20 is shorter in the cold by {-want['cdly']:.1f} ps"
    assert f["shift_cdly_ps_e"] != f["shift_cdly_ps_o"], "the two slicers' tables differ: a swapped slicer shows"
    m_h = mg.margin_estimate(hot, "long", (9, 4, 4), (33, 33), dly=8, cdly=20).margin_ui
    m_c = mg.margin_estimate(cold, "long", (9, 4, 4), (33, 33), dly=8, cdly=20).margin_ui
    assert f["margin_ui_hot"] == m_h and f["margin_ui_cold"] == m_c, "the margins are margin_estimate's own"
    assert f["margin_lost_ui"] == pytest.approx(m_h - m_c, abs=1e-12), "the margin lost is hot less cold"
