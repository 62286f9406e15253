"""gapcap.hot_cold: the hot-trained codes carried to the cold parameters (known answers on the
parameter file tests/cases/model_params_typical.json, with the clock path moved by hand)."""
import dataclasses
from pathlib import Path

import pytest

from gapcap import hot_cold as hc
from gapcap.params import ModelParams

CASES = Path(__file__).resolve().parent / "cases"
CODES = {"cs": 10, "gm": 4, "rl": 4, "trim_e": 32, "trim_o": 32, "dly": 8, "cdly": 0}


@pytest.fixture(scope="module")
def hot():
    return ModelParams.from_json(CASES / "model_params_typical.json")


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
    for c in range(32):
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
