"""Known-answer tests for gapcap.datasheet on the small run in tests/cases/datasheet_run (its
configuration tests/cases/datasheet_gapcap.toml and datasheet_slicer.toml, its register block,
logic note and SPICE headers tests/cases/datasheet_*): each section, and missing or garbled inputs."""
import shutil
from pathlib import Path

import pytest

from gapcap import codes, datasheet as ds

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIGS = (("gapcap", "tests/cases/datasheet_gapcap.toml"), ("slicer", "tests/cases/datasheet_slicer.toml"))
PLOTS_REQUIRED = [name for name, _, required in ds.PLOTS if required]


@pytest.fixture
def setup(tmp_path):
    """A copy of the case run (so that a test may damage it) and a docs folder with the required plots."""
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    docs = tmp_path / "docs"
    docs.mkdir()
    for name in PLOTS_REQUIRED:
        (docs / name).write_bytes(b"")
    project = ds.Project(ROOT, configs=CONFIGS, regs_sv=CASES / "datasheet_regs.sv",
                         logic_md=CASES / "datasheet_logic.md", spice_dir=CASES / "datasheet_spice",
                         docs_dir=docs)
    return project, run


def build(setup, **kw):
    project, run = setup
    return ds.build(project, run, commit="c0ffee123456", run_label="RUN", presets=codes.PRESETS, **kw)


def table_row(text: str, parameter: str) -> list[str]:
    """The cells of the datasheet's table line whose first cell is parameter (exactly one)."""
    hits = [line for line in text.splitlines() if line.startswith(f"| {parameter} |")]
    assert len(hits) == 1, f"{len(hits)} lines for {parameter!r}"
    return ds._cells(hits[0])


def section(text: str, title: str) -> str:
    """The text of one '## ' section."""
    assert f"## {title}\n" in text, f"no section {title!r}"
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


# --- the specification's rows ---------------------------------------------------------------

def test_header_names_script_run_commit_and_date(setup):
    """The first lines name the script, the run folder, the commit, the tables' date, the verdicts."""
    text = build(setup)
    head = "\n".join(text.splitlines()[:6])
    assert "gapcap/datasheet.py" in text.splitlines()[0], "the first line does not name the script"
    assert "`make datasheet RUN=RUN`" in head and "from the `signoff run` in RUN" in head, head
    assert "at commit c0ffee123456" in head, head
    assert "all 1 inputs that signoff read match" in head, head
    assert "dated 20" in head and "UTC" in head, head
    assert "gapcap: SIGNOFF OPEN; slicer: SIGNOFF PASS" in head, head


def test_header_says_when_inputs_differ(setup):
    """An input whose hash differs from report.json's makes the header say the datasheet is not that commit's."""
    project, run = setup
    rep = run / "gapcap" / "report.json"
    rep.write_text(rep.read_text().replace('"tests/cases/datasheet_gapcap.toml": "',
                                           '"tests/cases/datasheet_gapcap.toml": "0'))
    text = build(setup)
    assert "1 of the 1 inputs that signoff read differ" in text and "datasheet_gapcap.toml" in text, \
        "a changed input is not reported"
    assert "is not that commit's" in text, "the header does not disown the commit"


def test_row_per_corner_worst_status_source(setup):
    """One value a corner, a missed one in bold, signoff's worst, status and the bench's source."""
    text = build(setup)
    c = table_row(text, "slicer-input eye height, differential, long route")
    assert c[2:7] == [">= 80 mV", "249.7", "244", "283.8", "**75**"], c
    assert c[7:] == ["75 at slow_cold", "missed on the schematic", ds.EXTRACTED, "lane"], c
    t = table_row(text, "training from reset to error-free operation, long route")
    assert t[3:7] == ["90.8", "82.5", "105.8", "**800**"] and t[9] == "model", t


def test_row_with_conditions_and_absent_corner(setup):
    """A row at two temperatures: both values at each corner in order, '-' where it does not run,
    and the worst with its condition."""
    c = table_row(build(setup), "slicer-input level after 32 equal bits, long route")
    assert c[1] == "temp -40 / temp 105", c
    assert c[3:7] == ["126.3 / 149.4", "95.6 / 161", "132.3 / 119.7", "-"], c
    assert c[7] == "95.6 at slow temp -40", c


def test_samples_worst_in_either_order(setup):
    """The worst of samples is picked wherever it stands: middle (typical), first (slow), last (fast)."""
    c = table_row(build(setup), "slicer offset after trim, magnitude, worst sample")
    assert c[3:6] == ["2.39 (worst of 3)", "1.88 (worst of 3)", "3.71 (worst of 3)"], c
    assert c[7] == "3.71 at fast", c


def test_statistic_and_no_limit_rows(setup):
    """A sigma row shows its statistic; a row with no limit has no worst; a stretch row says so."""
    text = build(setup)
    s = table_row(text, "raw slicer offset before trim, sigma")
    assert s[1] == "sigma of 3 mismatch samples" and s[3:6] == ["9.16", "9.03", "9.54"], s
    assert s[2] == "- (stretch)" and s[7] == "-", s
    m = table_row(text, "model estimate of timing margin at 1e-12")
    assert [c.split(" (")[0] for c in m[3:7]] == ["0.388", "0.269", "0.291", "0.25"], m
    assert m[7] == "-" and m[9] == "model", m


def test_timing_margin_row_states_its_noise_and_jitter_at_each_corner(setup):
    """The 1e-12 timing margin's cell at each corner carries the noise and random jitter the model
    bench's figures give at that corner (each corner its own: typical 0.54 mV / 0.16 ps, slow
    0.61 / 0.21, fast 0.47 / 0.12, slow_cold 0.58 / 0.19 in the case), and its conditions say what
    they are; no other row carries them."""
    text = build(setup)
    m = table_row(text, "model estimate of timing margin at 1e-12")
    assert m[3:7] == ["0.388 (noise 0.54 mV, RJ 0.16 ps rms)", "0.269 (noise 0.61 mV, RJ 0.21 ps rms)",
                      "0.291 (noise 0.47 mV, RJ 0.12 ps rms)", "0.25 (noise 0.58 mV, RJ 0.19 ps rms)"], m
    assert m[1].startswith("assumed at each corner: Gaussian noise at the slicer and random jitter"), m
    t = table_row(text, "training from reset to error-free operation, long route")
    assert "noise" not in " ".join(t) and t[3] == "90.8", f"another row of the model bench: {t}"


@pytest.mark.parametrize("corner, old, new, match", [
    ("slow", "margin_rj_ps = 0.21\n", "", r"slow/model_figures.txt: lacks margin_rj_ps"),
    ("slow_cold", "margin_noise_mv = 0.58\n", "", r"slow_cold/model_figures.txt: lacks margin_noise_mv"),
    ("fast", "margin_noise_mv = 0.47", "margin_noise_mv = 0.4.7", r"fast/model_figures.txt:5: not a line"),
    ("typical", "margin_rj_ps = 0.16", "margin_rj_ps = nan", r"typical/model_figures.txt: lacks margin_rj_ps"),
])
def test_timing_margin_without_its_noise_or_jitter_fails(setup, corner, old, new, match):
    """A model run folder whose figures lack the assumed noise or jitter, or hold them garbled or
    NaN, at any one corner: DatasheetError naming the file (and figure or line); no datasheet."""
    _, run = setup
    f = run / "gapcap" / "spec" / "model" / corner / "model_figures.txt"
    assert old in f.read_text(), f"the case holds {old!r}"
    f.write_text(f.read_text().replace(old, new))
    with pytest.raises(ds.DatasheetError, match=match):
        build(setup)


def test_model_against_transistors_sources(setup):
    """The model's agreement rows are labelled as the model against the lane / the pad bench."""
    text = build(setup)
    a = table_row(text, "model eye height against the transistor lane, long route")
    assert a[9].startswith("model against the lane") and a[10] == "lane", a
    b = table_row(text, "model eye height against the pad bench, short route")
    assert b[9].startswith("model against the pad bench") and b[6] == "-", b


def test_flow_rows_from_the_run(setup):
    """The flow's row shows the run's figure at typical ('configured': signoff's netlist column for a
    command bench without cells), and a run without the flow's value fails, naming the row."""
    c = table_row(build(setup), "detailed-route violations of the logic")
    assert c[3] == "0" and c[4:7] == ["-"] * 3 and c[7].startswith("0 at typical") and c[8] == "met", c
    _, run = setup
    v = run / "gapcap" / "spec" / "values.csv"
    v.write_text("".join(l for l in v.read_text().splitlines(True) if not l.startswith("flow_routed,")))
    with pytest.raises(ds.DatasheetError, match="flow_routed has no value"):
        build(setup)


def test_slicer_configuration_is_the_drawn_cell(setup):
    """The slicer configuration's rows (netlist 'layout') are labelled as the extracted slicer alone,
    with its own corners only."""
    text = build(setup)
    part = section(text, "The drawn slicer alone (tests/cases/datasheet_slicer.toml)")
    assert "| parameter | conditions | limit | typical | slow | fast | worst |" in part, part
    c = table_row(text, "slicer offset after trim, magnitude, worst sample, extracted layout")
    assert c[3:6] == ["2.39 (worst of 3)", "1.88 (worst of 3)", "3.71 (worst of 3)"], c
    assert c[8] == ds.SOURCE_LAYOUT, c


# --- codes, energy, area ------------------------------------------------------------------------

def test_codes_known_answer(setup):
    """Trained codes of both routes from the model and the lane and pad runs; a failed training
    says 'not trained'; the presets come from gapcap.codes."""
    part = section(build(setup), "Codes")
    assert "| typical | 10, 4, 4, 33, 33, 7, 17 | 10, 4, 4, 33, 33, 7, 17 | 9, 4, 3, 0, 32, 7, 17 | 9, 4, 3 |" in part, part
    assert "| slow | 9, 4, 4, 33, 1, 4, 14 | 9, 4, 4, 33, 33, 4, 14 |" in part, part
    assert "| slow_cold | not trained | 11, 4, 4, 33, 33, 3, 12 | 8, 5, 3, 1, 33, 2, 12 | - |" in part, part
    p = codes.PRESETS["long"]
    assert f"| long | 8 mm | {p.cs_code} | {p.gm_code} | {p.rl_code} |" in part, part


def test_codes_partial_set_fails(setup):
    """A figures file with some of a route's codes but not all fails."""
    _, run = setup
    f = run / "gapcap" / "spec" / "model" / "fast" / "model_figures.txt"
    f.write_text(f.read_text().replace("code_dly_long = 7\n", ""))
    with pytest.raises(ds.DatasheetError, match="but not all"):
        build(setup)


def test_energy_split_known_answer(setup):
    """The split at each corner (0.59 + 0.64 + 0.73 + 0.06 + (0.9 + 0.30 + 0.32 + 0.08)/16 = 2.12 at typical;
    without vdd_cd's 0.32 the clock lane's share would read 0.080)."""
    part = section(build(setup), "Energy per bit")
    assert "| transmit: 4:1 stage, predriver, driver (vdd_tx) | 0.590 | 0.520 | 0.660 | 0.500 |" in part, part
    assert ("| 1/16 of the clock lane (vdd_cl: clkpi and the clock driver, vdd_ck, vdd_cd: the spine and div4, its quadrature pins) "
            "| 0.100 | 0.100 | 0.100 | 0.100 |") in part, part
    assert "| total (energy_pj) | 2.120 | 1.880 | 2.390 | 1.800 |" in part, part


def test_energy_split_that_does_not_add_up_fails(setup):
    """A part twice its value (the parts then exceed energy_pj) fails."""
    _, run = setup
    f = run / "gapcap" / "spec" / "lane" / "slow" / "lane_figures.txt"
    f.write_text(f.read_text().replace("energy_vdd_tx_pj = 0.52", "energy_vdd_tx_pj = 1.04"))
    with pytest.raises(ds.DatasheetError, match="add up"):
        build(setup)


def test_energy_missing_part_fails(setup):
    """A lane figures file without one of the split's parts fails, naming it."""
    _, run = setup
    f = run / "gapcap" / "spec" / "lane" / "typical" / "lane_figures.txt"
    f.write_text(f.read_text().replace("energy_vdd_cb_pj = 0.73\n", ""))
    with pytest.raises(ds.DatasheetError, match="energy_vdd_cb_pj"):
        build(setup)


def test_area_slicer_and_flow(setup):
    """The drawn slicer's area from its report, the logic's cells and area from the flow bench's log;
    a run without the flow's run folder fails, naming it."""
    part = section(build(setup), "Area")
    assert "| 1060.1 um^2 |" in part, part
    assert "| logic (gapcap_ctrl): cells, area | 6437 cells, 72362 um^2 |" in part, part
    _, run = setup
    shutil.rmtree(run / "gapcap" / "spec" / "flow")
    with pytest.raises(ds.DatasheetError, match="flow.typical.command.log: no such file"):
        build(setup)


def test_area_flow_present(setup):
    """With a flow run folder, its cells and area are read from its log; without them it fails."""
    _, run = setup
    d = run / "gapcap" / "spec" / "flow" / "typical"
    d.mkdir(parents=True, exist_ok=True)
    (d / "command.log").write_text("flow: routing\ncells = 4321\narea_um2 = 56789.4\nroute_violations = 0\n")
    part = section(build(setup), "Area")
    assert "| 4321 cells, 56789 um^2 |" in part, part
    (d / "command.log").write_text("flow: routing\ncells = 4321\n")
    with pytest.raises(ds.DatasheetError, match="area_um2"):
        build(setup)


def test_area_missing_slicer_figure_fails(setup):
    """A slicer report without slicer.area_um2 fails."""
    _, run = setup
    rep = run / "slicer" / "report.json"
    rep.write_text(rep.read_text().replace("slicer.area_um2", "slicer.width_um"))
    with pytest.raises(ds.DatasheetError, match="slicer.area_um2"):
        build(setup)


# --- register map, pins, plots ----------------------------------------------------------------

def test_register_map_known_answer():
    """The logic note's table is copied whole, its addresses checked against the register block."""
    lines = ds.register_map(CASES / "datasheet_regs.sv", CASES / "datasheet_logic.md")
    text = "\n".join(lines)
    assert "its 4 addresses and names checked" in text, text
    assert "16-bit registers at word addresses. Reads have a latency of two cycles." in lines, \
        f"the map's opening paragraph (its read latency) is not carried: {text}"
    assert "| 0x11 | RES_CODES (ro) | 3:0, 6:4 | cs, gm | 8, 4 | trained codes |" in lines, text
    assert "| | | 1 | manual | 0 | 1: held in MANUAL |" in lines, text
    assert "Not part of the map." not in text, "the next section was copied"


def test_register_map_disagreement_fails(tmp_path):
    """A name that differs from the register block's, or an address the note lacks, fails."""
    md = tmp_path / "logic.md"
    md.write_text((CASES / "datasheet_logic.md").read_text().replace("| 0x06 | CAL_SET |", "| 0x06 | CAL_SETS |"))
    with pytest.raises(ds.DatasheetError, match="CAL_SETS"):
        ds.register_map(CASES / "datasheet_regs.sv", md)
    md.write_text("\n".join(l for l in (CASES / "datasheet_logic.md").read_text().splitlines()
                            if not l.startswith("| 0x11")))
    with pytest.raises(ds.DatasheetError, match="lacks .*0x11 AddrResCodes"):
        ds.register_map(CASES / "datasheet_regs.sv", md)
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.register_map(tmp_path / "none.sv", md)


def test_pins_known_answer():
    """Each block's .subckt pins (parameters left out) and its whole 'Ports:' paragraph, the cells first."""
    lines = ds.pins_section(CASES / "datasheet_spice", ["predrv", "capdrv"])
    rows = [l for l in lines if l.startswith("| ") and not l.startswith("| block")]
    assert [ds._cells(r)[0] for r in rows] == ["predrv", "capdrv", "lane_tx"], rows
    assert ds._cells(rows[0])[1:] == ["in in_b out_p out_n vdd vss",
                                      "in, in_b (CMOS 0..vdd, 2 Gb/s NRZ); out_p, out_n (CMOS 0..vdd, "
                                      "to capdrv in_p/in_n); vdd, vss."], rows[0]
    assert ds._cells(rows[2])[1] == "d0 d1 tx_p tx_n", rows[2]
    assert "low-swing line / DC level" in rows[1], "a '|' in a header was not kept out of the table"


def test_pins_missing_header_or_cell_fails(tmp_path):
    """A block file without 'Ports:', or a cell without a file, fails."""
    (tmp_path / "x.spice").write_text("* x -- no ports here\n.subckt x a b\n.ends x\n")
    with pytest.raises(ds.DatasheetError, match="Ports"):
        ds.pins_section(tmp_path, ["x"])
    with pytest.raises(ds.DatasheetError, match="no file for the cells y"):
        ds.pins_section(tmp_path, ["y"])


def test_plots_required_and_optional(tmp_path):
    """A missing required plot fails; the optional logic layout is linked and said to be missing."""
    for name in PLOTS_REQUIRED:
        (tmp_path / name).write_bytes(b"")
    text = "\n".join(ds.plots_section(tmp_path))
    assert "(slicer_layout.png)" in text and "logic_layout.png) is not drawn yet (missing)" in text, text
    (tmp_path / "logic_layout.png").write_bytes(b"")
    assert "missing" not in "\n".join(ds.plots_section(tmp_path)), "a present plot is called missing"
    (tmp_path / "eye_long_typical.png").unlink()
    with pytest.raises(ds.DatasheetError, match="eye_long_typical.png"):
        ds.plots_section(tmp_path)


# --- missing and garbled inputs -----------------------------------------------------------------

@pytest.mark.parametrize("rel", ["gapcap/spec/table.md", "gapcap/spec/values.csv", "gapcap/report.json",
                                 "slicer/spec/values.csv", "gapcap/spec/model/slow/model_figures.txt",
                                 "gapcap/spec/pad/fast/pad_figures.txt"])
def test_missing_file_fails(setup, rel):
    """Each file the datasheet reads, when missing, fails with its path."""
    _, run = setup
    (run / rel).unlink()
    with pytest.raises(ds.DatasheetError, match="no such file"):
        build(setup)


@pytest.mark.parametrize("old, new, match", [
    ("training_long,slow,82.5,us", "training_long,slow,82.5x,us", "not a number"),
    ("training_long,slow,82.5,us", "training_long,slow,nan,us", "not finite"),
    ("training_long,slow,82.5,us", "training_long,slow,82.5", "fields"),
    ("training_long,slow,82.5,us", "training_lung,slow,82.5,us", "no row"),
    ("training_long,slow,82.5,us", "training_long,nokit,82.5,us", "corner 'nokit'"),
    ("training_long,slow,82.5,us", "training_long,slow;temp,82.5,us", "not a corner"),
    ("training_long,slow,82.5,us", "training_long,slow,82.5,ms", "unit"),
    ("training_long,slow,82.5,us,schematic", "training_long,slow,82.5,us,guessed", "netlist"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "header"),
])
def test_garbled_values_fail(setup, old, new, match):
    """A garbled values.csv line fails with its line number and what is wrong."""
    _, run = setup
    f = run / "gapcap" / "spec" / "values.csv"
    text = f.read_text()
    assert old in text, f"the case lacks {old!r}"
    f.write_text(text.replace(old, new, 1))
    with pytest.raises(ds.DatasheetError, match=match):
        build(setup)


@pytest.mark.parametrize("old, new, match", [
    ("| met on the schematic |\n| slicer offset", "| passed |\n| slicer offset", "status"),
    ("| 95.6 | mV | slow temp=-40 |", "| 95.6 | mV |", "cells"),
    ("| slicer-input eye height, differential, long route |", "| slicer input eye height |", "no row"),
    ("| Row | Limit |", "| Row | Bound |", "not signoff's table"),
    ("| at least 80 | 75 | mV |", "| at least 80 | 80 | mV |", "worst"),
])
def test_garbled_table_fails(setup, old, new, match):
    """A garbled table.md line, or a worst that is not values.csv's, fails."""
    _, run = setup
    f = run / "gapcap" / "spec" / "table.md"
    text = f.read_text()
    assert old in text, f"the case lacks {old!r}"
    f.write_text(text.replace(old, new, 1))
    with pytest.raises(ds.DatasheetError, match=match):
        build(setup)


def test_partial_run_fails(setup):
    """A table without a row of the configuration (a run of some benches only) fails, naming the row;
    so does a row of a built bench with no value."""
    _, run = setup
    f = run / "gapcap" / "spec" / "table.md"
    lines = f.read_text().splitlines()
    f.write_text("\n".join(l for l in lines if "energy per bit" not in l) + "\n")
    with pytest.raises(ds.DatasheetError, match="not in the table: energy"):
        build(setup)
    f.write_text("\n".join(lines) + "\n")
    v = run / "gapcap" / "spec" / "values.csv"
    v.write_text("\n".join(l for l in v.read_text().splitlines() if not l.startswith("energy,")) + "\n")
    with pytest.raises(ds.DatasheetError, match="row energy has no value"):
        build(setup)


def test_garbled_figures_line_fails(setup):
    """A figures file line that is not 'name = number' fails with its line number."""
    _, run = setup
    f = run / "gapcap" / "spec" / "lane" / "fast" / "lane_figures.txt"
    f.write_text(f.read_text().replace("code_gm = 4", "code_gm: 4"))
    with pytest.raises(ds.DatasheetError, match=r"lane_figures.txt:\d+: not a line"):
        build(setup)


def test_main_writes_nothing_on_error(tmp_path, capsys):
    """The command exits 1 with the error on stderr and writes no file when the run is missing."""
    out = tmp_path / "datasheet.md"
    rc = ds.main(["--run", str(tmp_path / "none"), "--out", str(out), "--commit", "x"])
    assert rc == 1, f"exit code {rc}"
    err = capsys.readouterr().err
    assert "datasheet:" in err and "no such file" in err, f"no clear error printed: {err!r}"
    assert not out.exists(), "a datasheet was written from a missing run"
