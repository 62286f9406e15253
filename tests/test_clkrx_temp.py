"""Known-answer tests for gapcap.clkrx_temp: the change of clkrx's delay per process, missing figures."""
import pytest

from gapcap import clkrx_temp


def _figs(cold=100.0, hot=130.0):
    """Every point with every figure the table reads: d_rx cold at -40 C, hot at 105 C, both swings;
    the 150 mV delay 20 ps above the 250 mV one."""
    figs = {}
    for name, _, temp, _ in clkrx_temp.POINTS:
        d = cold if temp == -40 else hot
        f = {n: 1.0 for n in clkrx_temp.PER_POINT}
        f["d_rx_ps_250mv"] = d
        f["d_rx_ps_150mv"] = d + 20.0
        figs[name] = f
    return figs


def test_known_input_gives_known_change():
    """100 ps at -40 C and 130 ps at 105 C: +30 ps at each process and swing, within 50 ps; at
    100 / 160 ps the change is +60 ps and missed."""
    rows = clkrx_temp.changes(_figs())
    assert len(rows) == 6
    assert {r["process"] for r in rows} == {"tt", "ss", "ff"}
    for r in rows:
        assert r["change_ps"] == pytest.approx(30.0) and r["ok"], r
    assert [r["cold_ps"] for r in rows if r["swing"] == "150mv"] == [120.0] * 3
    rows = clkrx_temp.changes(_figs(100.0, 160.0))
    assert all(r["change_ps"] == pytest.approx(60.0) and not r["ok"] for r in rows)
    text = clkrx_temp.table(_figs(100.0, 160.0))
    assert "+60.0  MISSED" in text and "ss_m40" in text


def test_a_cold_point_faster_gives_a_negative_change():
    """140 ps at -40 C, 100 ps at 105 C: -40 ps, within the limit by its magnitude."""
    rows = clkrx_temp.changes(_figs(140.0, 100.0))
    assert all(r["change_ps"] == pytest.approx(-40.0) and r["ok"] for r in rows)


def test_a_missing_figure_fails_clearly():
    figs = _figs()
    del figs["ss_m40"]["d_rx_ps_150mv"]
    with pytest.raises(clkrx_temp.MissingFigure, match="'ss_m40' has no figure 'd_rx_ps_150mv'"):
        clkrx_temp.changes(figs)
    figs = _figs()
    del figs["ff_105"]
    with pytest.raises(clkrx_temp.MissingFigure, match="no figures for point 'ff_105'"):
        clkrx_temp.table(figs)


def test_table_from_run_files(tmp_path, capsys):
    """The table reads DIR/<point>.txt as gapcap.runbench prints figures; a missing file exits 1
    with the point's name on stderr."""
    for name, f in _figs().items():
        (tmp_path / f"{name}.txt").write_text("runbench: a line that is not a figure\n"
                                              + "".join(f"{k} = {v}\n" for k, v in f.items()))
    assert clkrx_temp.main(["table", str(tmp_path)]) == 0
    assert "+30.0  ok" in capsys.readouterr().out
    (tmp_path / "tt_105.txt").unlink()
    assert clkrx_temp.main(["table", str(tmp_path)]) == 1
    assert "tt_105" in capsys.readouterr().err


def test_points_are_the_six_of_the_brief():
    got = {(p, t) for _, p, t, _ in clkrx_temp.POINTS}
    assert got == {(p, t) for p in ("tt", "ss", "ff") for t in (-40, 105)}
