"""Tests of gapcap.clkrx_temp: the points it gives `make clkrx-temp` (each one's corner, supply and
temperature as gapcap.runbench would run it) and the table it computes from the points' outputs
(a known-answer case in tests/cases/clkrx_temp/, written by hand in runbench's form), with missing,
garbled and incomplete outputs."""
import shutil
from pathlib import Path

import pytest

from gapcap import clkrx_temp, runbench, spice

CASE = Path(__file__).parent / "cases" / "clkrx_temp"
DECK = spice.ROOT / "benches" / "clkrx_temp_tb.sp"

# the case's d_rx (ps) at 250 / 150 mV per side, -40 C then 105 C, and the change expected
CASE_CHANGES = {
    ("tt", "250mv"): (600.0, 640.0, +40.0, True),
    ("tt", "150mv"): (700.0, 780.0, +80.0, False),
    ("ss", "250mv"): (777.0, 609.0, -168.0, False),
    ("ss", "150mv"): (923.0, 670.0, -253.0, False),
    ("ff", "250mv"): (500.0, 530.0, +30.0, True),
    ("ff", "150mv"): (560.0, 600.0, +40.0, True),
}


def _point_lines(capsys) -> list[tuple[str, list[str]]]:
    """`python -m gapcap.clkrx_temp points` as the Makefile's `while read -r name args` splits it."""
    assert clkrx_temp.main(["points"]) == 0, "points exits 0"
    out = capsys.readouterr().out.splitlines()
    return [(ln.split()[0], ln.split()[1:]) for ln in out if ln.strip()]


def test_points_cover_the_six_points_of_the_clock_receivers_temperature_target(capsys, monkeypatch, tmp_path):
    """Each line that `points` prints, given to gapcap.runbench as `make clkrx-temp` gives it (ngspice
    replaced by a stub that keeps the deck), runs benches/clkrx_temp_tb.sp at tt, ss and ff, each at
    its corner's supply (1.8, 1.71, 1.89 V) and kit files, at -40 and at 105 C: the six points of the
    clock receiver's temperature target, each once, named by process and temperature."""
    decks = {}

    def fake_run(text, out, name, **kw):
        decks[current] = text
        return ""

    monkeypatch.setattr(runbench.spice, "run_deck", fake_run)
    seen = set()
    lines = _point_lines(capsys)
    assert len(lines) == 6, f"six points, not {len(lines)}: {lines}"
    want_vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
    for name, args in lines:
        current = name
        rc = runbench.main([str(DECK), *args, "--netlist", "schematic", "--out", str(tmp_path / name)])
        assert rc == 0, f"{name}: runbench refused its arguments {args}"
        text = decks[name]
        temps = [ln.split()[1] for ln in text.splitlines() if ln.lower().startswith(".temp ")]
        vdds = [ln.split("=")[1] for ln in text.splitlines() if ln.startswith(".param vdd=")]
        procs = {p for p in want_vdd if f"parameters_fet_{p}.spice" in text}
        assert len(temps) == 1 and len(vdds) == 1 and len(procs) == 1, \
            f"{name}: {temps} temperatures, {vdds} supplies, {procs} processes in the deck"
        proc, temp, vdd = procs.pop(), float(temps[0]), float(vdds[0])
        assert vdd == pytest.approx(want_vdd[proc]), f"{name}: {proc} at {vdd} V, not its corner's supply"
        assert name == f"{proc}_{'m40' if temp == -40 else f'{temp:g}'}", f"{name} runs {proc} at {temp} C"
        seen.add((proc, temp))
        # the table reads the same point under the same process and temperature
        assert (name, proc, temp) in {(n, p, t) for n, p, t, _ in clkrx_temp.POINTS}, f"{name}: POINTS disagree"
    assert seen == {(p, t) for p in ("tt", "ss", "ff") for t in (-40.0, 105.0)}, f"points run: {sorted(seen)}"


def test_table_of_the_known_case(capsys):
    """The case's outputs give each process and swing its change, 105 C less -40 C (a swapped pair
    would flip the sign, a swapped swing give another value), against the 50 ps target by its
    magnitude: tt +40 ok at 250 mV and +80 missed at 150 mV, ss -168 and -253 missed (slower cold),
    ff +30 and +40 ok; the per-point figures each in their own point's line."""
    rows = clkrx_temp.changes(clkrx_temp.read_dir(CASE))
    got = {(r["process"], r["swing"]): (r["cold_ps"], r["hot_ps"], r["change_ps"], r["ok"]) for r in rows}
    assert set(got) == set(CASE_CHANGES), f"rows {sorted(got)}"
    for k, (cold, hot, change, ok) in CASE_CHANGES.items():
        c, h, d, o = got[k]
        assert (c, h) == (cold, hot), f"{k}: read {c} / {h} ps, the case holds {cold} / {hot}"
        assert d == pytest.approx(change, abs=1e-9) and o is ok, f"{k}: change {d:+} ({o}), expected {change:+} ({ok})"
    assert clkrx_temp.main(["table", str(CASE)]) == 0, "the table of a whole case exits 0"
    out = capsys.readouterr().out
    assert "tt       150mv      700.0     780.0      +80.0  MISSED" in out, out
    assert "ss       250mv      777.0     609.0     -168.0  MISSED" in out, out
    assert "ff       250mv      500.0     530.0      +30.0  ok" in out, out
    ss_cold = next(ln for ln in out.splitlines() if ln.startswith("ss_m40 "))
    assert ss_cold.split()[-1] == "24.6", f"ss_m40's idle current is its own: {ss_cold}"


def test_a_missing_output_fails_by_its_file(tmp_path, capsys):
    """A point whose output file is not there: GarbledFile names the file; the table exits 1 with it
    on stderr and prints no table."""
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "tt_105.txt").unlink()
    with pytest.raises(clkrx_temp.GarbledFile, match=r"tt_105\.txt is missing"):
        clkrx_temp.read_dir(run)
    assert clkrx_temp.main(["table", str(run)]) == 1, "a missing point exits 1"
    err = capsys.readouterr()
    assert "tt_105.txt" in err.err and "change" not in err.out, f"stderr {err.err!r}, stdout {err.out!r}"


@pytest.mark.parametrize("damage, match", [
    (lambda t: t.replace("d_rx_ps_250mv = 777", "d_rx_ps_250mv = 7.7.7"), r"ss_m40\.txt:5: 'd_rx_ps_250mv' is not followed"),
    (lambda t: t.replace("skew_ps_150mv = 3", "skew_ps_150mv = nan"), r"'skew_ps_150mv' is not followed by a number"),
    (lambda t: "\x00\x01 not a run\n", r"ss_m40\.txt holds no `name = number` figure"),
    (lambda t: "", r"ss_m40\.txt holds no"),
])
def test_a_garbled_output_fails_by_its_file_and_line(tmp_path, capsys, damage, match):
    """A value that is not a number (a typo, nan from a failed measurement) or a file that holds no
    figure: GarbledFile with the file (and line); the table exits 1."""
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    f = run / "ss_m40.txt"
    f.write_text(damage(f.read_text()))
    with pytest.raises(clkrx_temp.GarbledFile, match=match):
        clkrx_temp.read_dir(run)
    assert clkrx_temp.main(["table", str(run)]) == 1, "a garbled point exits 1"
    assert "ss_m40.txt" in capsys.readouterr().err, "stderr names the file"


def test_a_missing_figure_fails_by_point_and_name(tmp_path, capsys):
    """An output without one figure the table reads (a failed measurement that printed nothing):
    MissingFigure names the point and the figure, for d_rx and for a per-point figure alike."""
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    f = run / "ff_m40.txt"
    f.write_text("".join(ln + "\n" for ln in f.read_text().splitlines() if not ln.startswith("d_rx_ps_150mv")))
    with pytest.raises(clkrx_temp.MissingFigure, match="'ff_m40' has no figure 'd_rx_ps_150mv'"):
        clkrx_temp.changes(clkrx_temp.read_dir(run))
    figs = clkrx_temp.read_dir(CASE)
    del figs["tt_105"]["idle_ua"]
    with pytest.raises(clkrx_temp.MissingFigure, match="'tt_105' has no figure 'idle_ua'"):
        clkrx_temp.table(figs)
    assert clkrx_temp.main(["table", str(run)]) == 1, "a missing figure exits 1"
    assert "d_rx_ps_150mv" in capsys.readouterr().err, "stderr names the figure"
