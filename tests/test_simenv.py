"""Which netlist a laid-out cell is simulated from: gapcap.simenv (design-time netlists) and
gapcap.runbench (plain decks), on a configuration and extraction of their own in tests/cases/.
Also: no deck or bench code probes a net below the slicer's top level, so each runs on both the
schematic and the flat extraction."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from gapcap import runbench, simenv, spice

ROOT = spice.ROOT
CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "gapcap_slicer_layout.toml"
EXTRACTED = CASES / "extracted"


def test_cell_entries_are_listed_once_and_the_layout_is_read():
    """[library] cells first, a [[cell]] entry's own cell after them, the slicer (in both) once."""
    assert simenv.listed_cells(CONFIG) == ["rxterm", "slicer", "div4"]
    assert simenv.laid_out_cells(CONFIG) == ["slicer"]


def test_project_configuration_lists_every_leaf_cell():
    cells = simenv.listed_cells()
    assert len(cells) == len(set(cells)) and "slicer" in cells and "trimdac" not in cells
    assert set(simenv.laid_out_cells()) <= set(cells)


def test_design_time_takes_the_extraction_first(tmp_path):
    env = simenv.SimEnv.design_time("typical", tmp_path, config=CONFIG, extracted_dir=EXTRACTED)
    text = env.netlist.read_text()
    assert env.extracted == ("slicer",)
    subckts = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    assert subckts[0] == "slicer", f"the extracted cell comes first, as in signoff's netlist: {subckts}"
    assert "xtrim_sd_p0" in text and "trimdac" not in subckts, "the schematic's slicer is in the netlist"
    assert subckts.count("slicer") == 1 and "rxterm" in subckts and "div4" in subckts


def test_design_time_schematic_on_request(tmp_path):
    env = simenv.SimEnv.design_time("typical", tmp_path, netlist="schematic", config=CONFIG,
                                    extracted_dir=tmp_path / "none")
    subckts = re.findall(r"(?im)^\.subckt\s+(\S+)", env.netlist.read_text())
    assert env.extracted == ()
    assert "trimdac" in subckts and "slicer" in subckts, "the schematic slicer carries its trim DAC"


def test_missing_extraction_says_make_extract(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        simenv.SimEnv.design_time("typical", tmp_path, config=CONFIG, extracted_dir=tmp_path / "none")


def test_extraction_without_the_cell_fails(tmp_path):
    with pytest.raises(ValueError, match=r"no \.subckt slicer"):
        simenv.SimEnv.design_time("typical", tmp_path, config=CONFIG, extracted_dir=CASES / "notslicer")


def test_unknown_netlist_kind_fails(tmp_path):
    with pytest.raises(ValueError, match="netlist is one of"):
        simenv.SimEnv.design_time("typical", tmp_path, netlist="layout", config=CONFIG)


BODY = """.include spice/slicer.spice
.include spice/rxterm.spice
xdut in_p in_n clk t0 t1 t2 t3 t4 t5 q q_b vdd 0 slicer
xrl a b c rxterm
.control
meas tran a find v(xdut.xtrim.sd_p0) at=1n
meas tran b find v(xdut.x_p) at=1n
meas tran c find v(xrl.xseg.n1) at=1n
.endc
"""


def test_runbench_swaps_in_the_extraction_and_flattens_probes():
    text, done = runbench.with_netlist(BODY, "extracted", CONFIG, EXTRACTED)
    assert done == ["slicer"]
    assert f".include {EXTRACTED / 'slicer.spice'}" in text and "spice/slicer.spice" not in text
    assert ".include spice/rxterm.spice" in text, "a cell with no layout keeps its schematic"
    assert "v(xdut.xtrim_sd_p0)" in text and "v(xdut.x_p)" in text
    assert "v(xrl.xseg.n1)" in text, "probes into a cell that is not extracted are left alone"


def test_runbench_schematic_leaves_the_deck_alone():
    text, done = runbench.with_netlist(BODY, "schematic", CONFIG, EXTRACTED)
    assert done == [] and text == BODY


def test_runbench_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        runbench.with_netlist(BODY, "extracted", CONFIG, tmp_path)


def test_flat_nodes_renames_only_below_the_top_level():
    got = simenv.flat_nodes("v(xdut.xtrim.sd_p0) v(xdut.o_p) v(xa.xdut.xtrim.n) v(xdut.xa.xb.n)", ["xdut"])
    assert got == "v(xdut.xtrim_sd_p0) v(xdut.o_p) v(xa.xdut.xtrim.n) v(xdut.xa_xb_n)"


def _slicer_instances(text: str) -> set[str]:
    """Instance names of the slicer in a deck or in Python that writes deck lines."""
    return {m.lower() for m in re.findall(r"(?im)^[\s\"'f]*(x\w+)[ \t][^\n]*[ \t]slicer(?![\w.])", text)}


def test_no_probe_below_the_slicer_top_level():
    """The flat extraction renames x1.n to x1_n: a probe such as xdut.xtrim.sd_p0 would find no
    node there. Every bench probes slicer-level nets (x_p, x_n, o_p, o_n, q ...) only."""
    files = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("spice/*.spice"), *ROOT.glob("gapcap/**/*.py")])
    shared = set()
    for p in ROOT.glob("spice/*.spice"):
        shared |= _slicer_instances(p.read_text())
    for p in ROOT.glob("gapcap/**/*.py"):
        shared |= _slicer_instances(p.read_text())
    shared.discard("xdut")          # xdut is a slicer only in the decks that say so
    found = []
    for p in files:
        text = p.read_text()
        names = shared | _slicer_instances(text)
        for name in names:
            for m in re.finditer(rf"(?i)(?<![\w])({re.escape(name)})\.x\w*\.", text):
                found.append(f"{p.relative_to(ROOT)}: {text[m.start():m.end() + 12]}")
    assert not found, f"probes below the slicer's top level: {found}"
    assert {"xslicer_e", "xslicer_o"} <= shared, "the lane's slicers were not found: the scan is broken"


def test_design_time_point_is_not_a_locked_corner(tmp_path, monkeypatch):
    """fast_hot (ff, 1.89 V, 105 C, low R and C) is a design-time point: design_time writes its header
    and takes its supply and temperature, the lock's corners() does not hold it, and a point that took a
    locked corner's name would be refused."""
    from gapcap import corners
    assert "fast_hot" not in corners.corners() and "fast_hot" in corners.design_corners()
    env = simenv.SimEnv.design_time("fast_hot", tmp_path, config=CONFIG, extracted_dir=EXTRACTED)
    head = env.header.read_text()
    assert (env.vdd_v, env.temp_c) == (1.89, 105.0), (env.vdd_v, env.temp_c)
    assert ".temp 105" in head and "parameters_fet_ff.spice" in head and "res_low__cap_low" in head, head
    monkeypatch.setitem(corners.DESIGN_POINTS, "slow", {"process": "ss", "vdd": 1.71, "temp": 105.0,
                                                        "res": "high", "cap": "high"})
    with pytest.raises(ValueError, match="locked corner's name"):
        corners.design_corners()


def test_the_whole_lane_benches_list_every_cell_their_levels_instantiate():
    """signoff netlists a command bench's `cell` list only, while design-time runs take every listed cell
    (simenv.listed_cells): the lane, model and pad benches must list each cell that the levels they
    simulate instantiate (spice/lane_tx, clk_tx, lane_rx, clk_rx: clkdly was once left out, and every
    lane, model and pad row failed on an unknown subckt under signoff alone)."""
    import re
    import tomllib
    root = Path(__file__).resolve().parent.parent
    cfg = tomllib.loads((root / "signoff" / "gapcap.toml").read_text())
    cells = set(cfg["library"]["cells"])
    used = set()
    for level in ("lane_tx", "clk_tx", "lane_rx", "clk_rx"):
        text = (root / "spice" / f"{level}.spice").read_text()
        joined = re.sub(r"\n\+", " ", text)                 # continuation lines
        for line in joined.splitlines():
            if line[:1].lower() == "x":
                name = line.split()[-1]
                if name in cells:
                    used.add(name)
    assert "clkdly" in used and "clkbuf" in used, f"the levels' cells read: {sorted(used)}"
    benches = {b["name"]: set(b.get("cell", [])) for b in cfg["bench"]}
    for name in ("lane", "model", "pad"):
        missing = used - benches[name]
        assert not missing, f"bench {name} does not list {sorted(missing)}, which its levels instantiate"
