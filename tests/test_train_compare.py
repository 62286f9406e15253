"""Tests of gapcap.train_compare with known trainings (the logic's simulation replaced by a stub
that returns given results): the figures (each start's time, the time saved as the neutral full
sweep's less the preset's, by route), the register writes of each start, the run's files and
printout, and trainings or inputs that must fail."""
import json
import shutil
from pathlib import Path

import pytest

from gapcap import train_compare as tc
from gapcap import training

import clock_tables

CASES = Path(__file__).parent / "cases"

# known training times (us): unequal everywhere, the preset the fastest on the long route and
# slower than the neutral walk on the short one
TIMES = {"long": {"preset": 90.8, "neutral_walk": 101.5, "neutral_full": 131.25},
         "short": {"preset": 80.0, "neutral_walk": 70.5, "neutral_full": 77.0}}
CODES = {"cs": 10, "gm": 4, "rl": 4, "trim_e": 33, "trim_o": 32, "cdly": 43, "dly": 10}


def _result(t_us, status="done"):
    return {"status": status, "training_us": t_us, "train_us": t_us, "codes": dict(CODES),
            "cycles_since_release": int(t_us * 125), "fail_step": None, "reason": None, "trace": [{"t_us": 0}]}


def _res(times=TIMES):
    return {rt: {st: _result(t) for st, t in bs.items()} for rt, bs in times.items()}


def test_figures_of_known_trainings():
    """Each start's time as given; saved = neutral_full - preset: +40.45 us on the long route, -3.0 us
    on the short one (a preset slower than the full sweep saves a negative time: a swapped
    difference would show +3.0)."""
    f = tc.figures(_res())
    for rt, bs in TIMES.items():
        for st, t in bs.items():
            assert f[f"train_{rt}_{st}_us"] == t, f"{rt} from {st}: {f[f'train_{rt}_{st}_us']}, given {t}"
    assert f["saved_long_us"] == pytest.approx(40.45, abs=1e-9), f"saved on the long route {f['saved_long_us']}"
    assert f["saved_short_us"] == pytest.approx(-3.0, abs=1e-9), f"saved on the short route {f['saved_short_us']}"
    assert len(f) == 8, f"six times and two savings, not {sorted(f)}"


@pytest.mark.parametrize("damage, match", [
    (lambda r: r["short"]["neutral_walk"].update(status="fail", fail_step="SEARCH", reason="no span"),
     "short from neutral_walk: fail"),
    (lambda r: r["long"]["preset"].update(status="timeout"), "long from preset: timeout"),
    (lambda r: r["long"].pop("neutral_full"), "long: no training from neutral_full"),
    (lambda r: r["long"]["preset"].pop("training_us"), "training_us is None"),
    (lambda r: r["short"]["preset"].update(training_us="ninety"), "'ninety', not a time"),
    (lambda r: r["short"]["preset"].update(training_us=float("nan")), "nan, not a time"),
    (lambda r: r["short"]["preset"].update(training_us=-1.0), "-1.0, not a time"),
])
def test_figures_refuse_a_failed_or_garbled_training(damage, match):
    """A training that did not end in DONE, a missing start, or a time that is missing, not a
    number, NaN or negative: ValueError naming the route and start."""
    res = _res()
    damage(res)
    with pytest.raises(ValueError, match=match):
        tc.figures(res)


def test_start_writes():
    """The preset start writes nothing; the neutral walk writes CODES (cs 8, gm 4, the route's rl,
    idle) and CTRL.restart; the full sweep also both windows at their largest radii; an unknown
    start fails."""
    assert tc.start_writes("long", "preset") == [], "the preset start writes no register"
    walk, full = tc.start_writes("short", "neutral_walk"), tc.start_writes("short", "neutral_full")
    codes_word = 8 | 4 << 4 | 3 << 7 | 1 << 10          # short route: rl 3
    assert walk == [(training.ADDR_CODES, codes_word), (training.ADDR_CTRL, 1)], f"neutral walk {walk}"
    assert full[0] == walk[0] and full[-1] == walk[-1] and len(full) == 4, f"neutral full {full}"
    assert {a for a, _ in full[1:3]} == {training.ADDR_CS_WIN, training.ADDR_GM_WIN}, f"windows {full}"
    assert tc.start_writes("long", "neutral_walk")[0][1] >> 7 & 7 == 4, "the long route's rl 4"
    with pytest.raises(ValueError, match="not one of"):
        tc.start_writes("long", "neutral")


def _stub(monkeypatch, tmp_path, times=TIMES, status=None):
    """training.build and run_case replaced: run_case returns the known result of its case name
    (route_start) and records its arguments."""
    calls = []
    monkeypatch.setattr(training, "build", lambda folder: {"build_dir": str(tmp_path / "sim_build"), "build_s": 0})

    def run_case(build_dir, params, route, case, seed, out, writes=()):
        calls.append((route, case, Path(params), Path(out), list(writes)))
        start = case[len(route) + 1:]
        return _result(times[route][start], (status or {}).get(case, "done"))

    monkeypatch.setattr(training, "run_case", run_case)
    return calls


def test_main_runs_six_trainings_and_prints_their_figures(tmp_path, monkeypatch, capsys):
    """With a parameter file: six trainings, each route and start once with its own writes and
    result file; the figures on stdout as `name = number`, the codes on stderr only, compare.json
    with the figures and the runs without their traces."""
    calls = _stub(monkeypatch, tmp_path)
    params = tmp_path / "p.json"
    clock_tables.write(CASES / "model_params_typical.json", params)
    out = tmp_path / "out"
    assert tc.main(["--params", str(params), "--out", str(out)]) == 0, "a whole comparison exits 0"
    assert [(c[0], c[1]) for c in calls] == [(rt, f"{rt}_{st}") for rt in tc.ROUTES for st in tc.STARTS], calls
    for route, case, p, o, writes in calls:
        assert p == params.resolve() and o == out.resolve() / f"{case}.json", f"{case}: {p}, {o}"
        assert writes == tc.start_writes(route, case[len(route) + 1:]), f"{case}: writes {writes}"
    io = capsys.readouterr()
    lines = dict(ln.split(" = ") for ln in io.out.splitlines())
    assert lines["saved_long_us"] == "40.45" and lines["saved_short_us"] == "-3", lines
    assert lines["train_short_neutral_walk_us"] == "70.5", lines
    assert "codes cs 10 gm 4" in io.err and "cs 10" not in io.out, "the codes go to stderr only"
    saved = json.loads((out / "compare.json").read_text())
    assert saved["figures"]["saved_long_us"] == pytest.approx(40.45), saved["figures"]
    assert "trace" not in saved["runs"]["long"]["preset"], "compare.json keeps no trace"


def test_main_fails_on_a_failed_training_and_on_a_bad_parameter_file(tmp_path, monkeypatch, capsys):
    """A training that ends in FAIL exits 1 naming it and prints no figure; a missing or garbled
    parameter file exits 1 before anything is built."""
    _stub(monkeypatch, tmp_path, status={"short_neutral_full": "fail"})
    params = tmp_path / "p.json"
    clock_tables.write(CASES / "model_params_typical.json", params)
    assert tc.main(["--params", str(params), "--out", str(tmp_path / "o1")]) == 1, "a failed training"
    io = capsys.readouterr()
    assert "short from neutral_full: fail" in io.err and " = " not in io.out, (io.err, io.out)
    built = []
    monkeypatch.setattr(training, "build", lambda folder: built.append(folder))
    assert tc.main(["--params", str(tmp_path / "absent.json"), "--out", str(tmp_path / "o2")]) == 1, "missing"
    assert "missing" in capsys.readouterr().err
    (tmp_path / "bad.json").write_text("{ not json")
    assert tc.main(["--params", str(tmp_path / "bad.json"), "--out", str(tmp_path / "o3")]) == 1, "garbled"
    assert "not JSON" in capsys.readouterr().err and not built, "nothing is built for a bad parameter file"
