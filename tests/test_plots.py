"""Smoke tests of gapcap.plots: each kind of plot, drawn from a synthetic run (a lane run folder, a
pad-bench run folder, a training result, the typical parameter file), writes a PNG whose title
matplotlib was given names the run (what is drawn, bench, corner, netlist, the run given by
--run); the training plot carries the shared delay code cdly beside the fine code dly; a missing
run name and garbled inputs fail."""
import dataclasses
import json
from pathlib import Path

import matplotlib
import numpy as np
import pytest

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402

from gapcap import lane, pad_bench, plots, prbs  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = "CI run of c0ffee1"


def _typical(tmp_path: Path) -> Path:
    """The typical parameter file with the made-up clock tables (tests/clock_tables.py)."""
    import clock_tables
    return clock_tables.write(CASES / "model_params_typical.json", tmp_path / "params_typical.json")


@pytest.fixture
def drawn(monkeypatch):
    """Every figure saved: its axes' titles and its lines (label -> y data), then the PNG is written."""
    seen = []
    save = Figure.savefig

    def spy(self, *a, **kw):
        seen.append({"titles": [ax.get_title() for ax in self.axes] + [self._suptitle.get_text() if self._suptitle else ""],
                     "lines": {ln.get_label(): np.asarray(ln.get_ydata()) for ax in self.axes for ln in ax.lines},
                     "texts": [tx.get_text() for ax in self.axes for tx in ax.texts]})
        return save(self, *a, **kw)

    monkeypatch.setattr(Figure, "savefig", spy)
    return seen


def _nrz(bits, t, t_first, amp, edge, ui):
    lv = np.where(np.concatenate([[0], bits]), amp, -amp)
    tt, vv = [0.0], [lv[0]]
    for k in range(len(bits)):
        tc = t_first + k * ui
        tt += [tc - edge / 2, tc + edge / 2]
        vv += [lv[k], lv[k + 1]]
    return np.interp(t, tt, vv)


def _title(seen) -> str:
    assert len(seen) == 1, f"{len(seen)} figures saved, expected one"
    return "\n".join(seen[0]["titles"])


def _check_png(path: Path):
    assert path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is no PNG"
    assert path.stat().st_size > 5000, f"{path} is nearly empty ({path.stat().st_size} bytes)"


def test_eye_plot_names_its_run(tmp_path, drawn):
    """A lane run folder (lane_figures.txt, lane_rx.txt of a +-150 mV NRZ eye): the title says the
    slicer-input eye, the lane bench, the corner, the extracted slicer and the run; the inner height
    drawn is the eye's 300 mV."""
    setup = lane.LaneSetup()
    sent = prbs.prbs7(8 * setup.n_words, seed=setup.seed)
    t0, ui = 3e-9, lane.T_UI_S
    t = np.arange(0.0, t0 + (sent.size + 2) * ui, 2e-12)
    vd = _nrz(sent, t, t0, 0.150, 40e-12, ui)
    cols = [t, 0.9 + vd / 2, t, 0.9 - vd / 2, t, np.zeros_like(t), t, np.zeros_like(t)]
    np.savetxt(tmp_path / "lane_rx.txt", np.column_stack(cols), fmt="%.9e")
    (tmp_path / "lane_figures.txt").write_text(f"eye_t0_ns = {t0 * 1e9}\n")
    out = tmp_path / "eye.png"
    assert plots.main(["eye", str(tmp_path), str(out), "--corner", "slow_cold", "--run", RUN]) == 0, "eye plot"
    _check_png(out)
    title = _title(drawn)
    for part in ("slicer-input eye", "lane bench", "slow_cold", "extracted slicer, other blocks schematic", RUN):
        assert part in title, f"{part!r} not in the title {title!r}"
    assert any("inner height 300 mV" in tx for tx in drawn[0]["texts"]), f"the eye's note: {drawn[0]['texts']}"


def test_pad_eye_plot_names_its_run(tmp_path, drawn):
    """A pad-bench run folder: the title names the receiver-pad eye, the pad bench, the corner, the
    schematic netlist asked for and a design-time run."""
    setup = pad_bench.PadSetup(9, 4, 3, n_words=8, skip_words=2)
    t = np.arange(0.0, setup.t_stop_s(), 2e-12)
    vd = _nrz(setup.sent(), t, pad_bench.T_LEAD_S + 300e-12, 0.150, 40e-12, pad_bench.T_UI_S)
    np.savetxt(tmp_path / "pad_rx.txt", np.column_stack([t, 1.1 + vd / 2, t, 1.1 - vd / 2]), fmt="%.9e")
    (tmp_path / "pad_setup.json").write_text(json.dumps(dataclasses.asdict(setup)))
    out = tmp_path / "pad.png"
    rc = plots.main(["pad-eye", str(tmp_path), str(out), "--corner", "typical", "--netlist", "schematic",
                     "--run", "design-time run on c0ffee1"])
    assert rc == 0, "pad-eye plot"
    _check_png(out)
    title = _title(drawn)
    for part in ("receiver-pad eye", "pad bench", "typical", "schematic netlists", "design-time run on c0ffee1"):
        assert part in title, f"{part!r} not in the title {title!r}"


def _result(path: Path, **kw) -> Path:
    """A training result: five trace points, cdly stepping 0 -> 6 -> 11 while dly holds 8."""
    cd = [0, 6, 11, 11, 11]
    steps = ["START", "PHASE", "SEARCH", "CHECK", "DONE"]
    r = {"route": "long", "status": "done", "training_us": 93.2, "train_us": 93.2,
         "codes": {"cs": 10, "gm": 4, "rl": 4, "trim_e": 33, "trim_o": 32, "dly": 8, "cdly": 11},
         "trace": [{"t_us": t, "step": s, "cs": 10, "gm": 4, "cdly": c, "dly": 8, "score": 60, "scored": k}
                   for k, (t, s, c) in enumerate(zip([0.0, 5.0, 20.0, 60.0, 93.2], steps, cd))]}
    r.update(kw)
    path.write_text(json.dumps(r))
    return path


def test_training_plot_names_its_run_and_draws_both_delay_codes(tmp_path, drawn):
    """The title names the training, the model bench, the corner, the link model on the extracted
    slicer's block benches, the run and the trained codes with cdly; a trace of cdly (0, 6, 11) and
    one of dly (8 throughout) are drawn."""
    res = _result(tmp_path / "result.json")
    out = tmp_path / "training.png"
    assert plots.main(["training", str(res), str(out), "--corner", "typical", "--run", RUN]) == 0, "training plot"
    _check_png(out)
    title = _title(drawn)
    for part in ("training of the long route", "model bench", "typical", "link model", "extracted slicer",
                 RUN, "cdly 11", "dly 8"):
        assert part in title, f"{part!r} not in the title {title!r}"
    lines = drawn[0]["lines"]
    cd = next(v for k, v in lines.items() if k.startswith("cdly"))
    dl = next(v for k, v in lines.items() if k.startswith("dly"))
    assert list(cd) == [0, 6, 11, 11, 11], f"the cdly trace {cd}"
    assert list(dl) == [8] * 5, f"the dly trace {dl}"


def test_bathtub_plot_names_its_run_and_the_trained_codes(tmp_path, drawn, capsys):
    """The typical parameter file at a training result's codes: the title names the bathtub, the model
    bench, the corner, the run and the trained trims, cdly and dly; the margin figures printed are
    those of the same codes (a margin inside the UI's half)."""
    res = _result(tmp_path / "result.json")
    out = tmp_path / "bathtub.png"
    rc = plots.main(["bathtub", str(_typical(tmp_path)), str(res), str(out),
                     "--corner", "typical", "--run", RUN])
    assert rc == 0, "bathtub plot"
    _check_png(out)
    title = _title(drawn)
    for part in ("the model's bathtub", "model bench", "typical", RUN, "trims 33 / 32", "cdly 11", "dly 8",
                 "cs 10 gm 4 rl 4"):
        assert part in title, f"{part!r} not in the title {title!r}"
    figs = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert 0.0 < float(figs["margin_ui"]) < 0.5, f"margin {figs['margin_ui']}"


def test_a_plot_without_its_run_is_refused(tmp_path, capsys):
    """--run and --corner are required; an empty run name fails with a message and draws nothing."""
    res = _result(tmp_path / "result.json")
    with pytest.raises(SystemExit):
        plots.main(["training", str(res), str(tmp_path / "a.png"), "--corner", "typical"])
    with pytest.raises(SystemExit):
        plots.main(["training", str(res), str(tmp_path / "a.png"), "--run", RUN])
    assert plots.main(["training", str(res), str(tmp_path / "a.png"), "--corner", "typical", "--run", " "]) == 1
    assert "its run" in capsys.readouterr().err and not (tmp_path / "a.png").exists(), "an empty run name"


def test_garbled_training_inputs_fail(tmp_path, capsys):
    """A result that is not JSON, a trace point without cdly, a result without its codes (for the
    bathtub) or a failed training: exit 1 naming the file and what is wrong."""
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    assert plots.main(["training", str(bad), str(tmp_path / "a.png"), "--corner", "typical", "--run", RUN]) == 1
    assert "not JSON" in capsys.readouterr().err
    r = json.loads(_result(tmp_path / "r.json").read_text())
    del r["trace"][2]["cdly"]
    (tmp_path / "r.json").write_text(json.dumps(r))
    assert plots.main(["training", str(tmp_path / "r.json"), str(tmp_path / "a.png"), "--corner", "typical",
                       "--run", RUN]) == 1
    assert "trace entry 2 has no cdly" in capsys.readouterr().err
    r = _result(tmp_path / "f.json", status="fail")
    assert plots.main(["bathtub", str(_typical(tmp_path)), str(r), str(tmp_path / "b.png"),
                       "--corner", "typical", "--run", RUN]) == 1
    assert "did not end in DONE" in capsys.readouterr().err
    r = json.loads(_result(tmp_path / "c.json").read_text())
    del r["codes"]["cdly"]
    (tmp_path / "c.json").write_text(json.dumps(r))
    assert plots.main(["bathtub", str(_typical(tmp_path)), str(tmp_path / "c.json"),
                       str(tmp_path / "b.png"), "--corner", "typical", "--run", RUN]) == 1
    assert "lacks the codes cdly" in capsys.readouterr().err
