"""Which netlist a laid-out cell is simulated from: gapcap.simenv (design-time netlists) and
gapcap.runbench (plain decks), on a configuration and extraction of their own in tests/cases/.
Also: no deck or bench code probes a net below the slicer's top level, so each runs on both the
schematic and the flat extraction."""
from __future__ import annotations

import re
import tomllib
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


# --- the command benches' cell lists against what their decks instantiate ------------------

KIT_PREFIX = "sky130_fd_pr__"          # the kit's devices: the header holds them, no cell list does


def _spice_lines(text: str) -> list[str]:
    """A SPICE text's lines with continuations ('+') joined and comments (lines of '*', a ';' or
    '$ ' to the end of a line) dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r";|\$ ", raw, maxsplit=1)[0].rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _x_subckt(line: str) -> str:
    """The subcircuit an X line instantiates: its last word that is no parameter (k=v), before any
    'params:'."""
    words = line.split()[1:]
    if "params:" in (w.lower() for w in words):
        words = words[:[w.lower() for w in words].index("params:")]
    words = [w for w in words if "=" not in w]
    if not words:
        raise ValueError(f"an X line without a subcircuit: {line!r}")
    return words[-1]


def deck_subckts(texts: list[tuple[str, Path]]) -> tuple[set[str], set[str]]:
    """(subcircuits instantiated, subcircuits defined) in deck texts and every file they
    `.include` (relative to the including file's folder, else to the project's root; a name that
    is no file, such as the header's and netlist's place-holders, is passed over)."""
    used, defined, seen = set(), set(), set()
    todo = list(texts)
    while todo:
        text, base = todo.pop()
        control = False
        for line in _spice_lines(text):
            low = line.lower()
            if low.startswith((".control", ".endc")):
                control = low.startswith(".control")
            elif control:
                continue                  # ngspice's commands, no circuit lines
            elif low.startswith("x"):
                used.add(_x_subckt(line))
            elif low.startswith(".subckt "):
                defined.add(line.split()[1])
            elif low.startswith((".include ", ".inc ")):
                name = line.split(None, 1)[1].strip().strip('"')
                for cand in (Path(name), base / name, ROOT / name):
                    if cand.is_file():
                        cand = cand.resolve()
                        if cand not in seen:
                            seen.add(cand)
                            todo.append((cand.read_text(), cand.parent))
                        break
    return used, defined


def bench_decks(bench: str) -> list[tuple[str, Path]]:
    """The deck texts a command bench runs, from the code that writes them (no simulation): the block
    benches (benches/model_*.sp) with the levels their modules include, which every one of the
    lane, model and pad benches runs first; then the lane's deck (gapcap.lane.deck, which includes
    spice/pad, channel, lane_tx, clk_tx, lane_rx, clk_rx and lane) or the pad bench's body with its
    levels (gapcap.pad_bench)."""
    from gapcap import lane, pad_bench
    from gapcap.blocks import clock, driver, rx

    inc = lambda levels: "".join(f".include spice/{lv}.spice\n" for lv in levels)
    decks = [(p.read_text(), p.parent) for p in sorted((ROOT / "benches").glob("model_*.sp"))]
    decks.append((inc(dict.fromkeys(driver.LEVELS + rx.LEVELS + clock.LEVELS)), ROOT))
    if bench == "lane":
        decks.append((lane.deck(lane.LaneSetup(), "HEADER", "NETLIST")[0], ROOT))
    elif bench == "pad":
        decks.append((inc(pad_bench.LEVELS) + pad_bench.deck_body(pad_bench.PadSetup(9, 4, 3)), ROOT))
    elif bench != "model":
        raise ValueError(f"no decks known for bench {bench!r}")
    return decks


def cells_needed(cfg: dict, bench: str) -> set[str]:
    """The subcircuits a bench's decks instantiate that only signoff's netlist can give: every
    library cell they use (signoff drops a deck's own copy of a cell), and every name that no
    deck, level or bench model defines."""
    used, defined = deck_subckts(bench_decks(bench))
    library = set(cfg["library"]["cells"])
    return {n for n in used if not n.startswith(KIT_PREFIX) and (n in library or n not in defined)}


def cells_missing(config: Path, bench: str) -> list[str]:
    """The cells a bench needs (cells_needed) that its `cell` list in the configuration lacks."""
    cfg = tomllib.loads(Path(config).read_text())
    listed = {b["name"]: set(b.get("cell", [])) for b in cfg["bench"]}
    if bench not in listed:
        raise ValueError(f"{config} has no bench {bench!r}")
    return sorted(cells_needed(cfg, bench) - listed[bench])


GAPCAP_TOML = ROOT / "signoff" / "gapcap.toml"


def test_the_lane_model_and_pad_benches_list_every_cell_their_decks_instantiate():
    """signoff netlists a command bench's `cell` list only, while design-time runs take every listed
    cell (simenv.listed_cells): the cells that the lane, model and pad benches' decks and levels
    instantiate, read from their X lines, are each in that bench's list in signoff/gapcap.toml. The
    scan finds the whole slice's leaves through the lane's levels (clkpi among them, inside clk_tx, and
    clkspine inside clk_rx)."""
    cfg = tomllib.loads(GAPCAP_TOML.read_text())
    lane_needs = cells_needed(cfg, "lane")
    assert lane_needs == set(cfg["library"]["cells"]), \
        f"the lane's levels instantiate {sorted(lane_needs)}, the library is {cfg['library']['cells']}"
    assert {"clkpi", "clkspine", "clkrx", "rxterm", "slicer", "capdrv"} <= cells_needed(cfg, "model"), \
        f"the block benches' cells: {sorted(cells_needed(cfg, 'model'))}"
    for bench in ("lane", "model", "pad"):
        assert cells_missing(GAPCAP_TOML, bench) == [], \
            f"bench {bench} does not list {cells_missing(GAPCAP_TOML, bench)}, which its decks instantiate"


def test_a_configuration_without_clkpi_in_the_bench_lists_fails(tmp_path):
    """A configuration with clkpi among the library's cells but not in the lane, model and pad
    benches' lists (as the configuration before 1ac282c had clkdly, and every one of their rows
    failed on an unknown subckt under signoff): a copy of signoff/gapcap.toml with clkpi taken out
    of the [[bench]] lists is caught for each of the three benches, naming clkpi alone; taken out of
    the pad bench's list only, only the pad bench is caught."""
    text = GAPCAP_TOML.read_text()
    head, *benches = text.split("[[bench]]")
    assert benches and all('"clkpi", ' in b for b in benches if re.search(r'name = "(lane|model|pad)"', b)), \
        "the three benches' lists hold clkpi in the form this test removes"
    old = tmp_path / "gapcap_without_clkpi.toml"
    old.write_text("[[bench]]".join([head] + [b.replace('"clkpi", ', "") for b in benches]))
    cfg = tomllib.loads(old.read_text())
    assert "clkpi" in cfg["library"]["cells"], "the library still lists clkpi"
    for bench in ("lane", "model", "pad"):
        assert cells_missing(old, bench) == ["clkpi"], f"{bench}: {cells_missing(old, bench)}"
    pad_only = tmp_path / "gapcap_pad_without_clkpi.toml"
    pad_only.write_text("[[bench]]".join([head] + [b.replace('"clkpi", ', "") if 'name = "pad"' in b else b
                                                   for b in benches]))
    got = {b: cells_missing(pad_only, b) for b in ("lane", "model", "pad")}
    assert got == {"lane": [], "model": [], "pad": ["clkpi"]}, f"one bench's list changed: {got}"


def test_the_scan_reads_continuations_parameters_and_includes(tmp_path):
    """A known deck: an X line continued on '+' lines with parameters after its subcircuit, one
    with 'params:', a comment and a .control line that name a cell, a subcircuit defined in an
    included level, and a kit device: each instantiated name read, and only those."""
    (tmp_path / "lvl.spice").write_text(".subckt lvl a b\nxin a\n+ b clkdly\n.ends\n")
    deck = ("* xfake a b slicer\n.include lvl.spice\nxl a b lvl\nxd a b\n+ c clkbuf w=1 l=2\n"
            "xp a b div4 params: n=2\nxm a b c d sky130_fd_pr__nfet_01v8 w=1\n"
            ".control\nxnot_a_line a b predrv\n.endc\n")
    used, defined = deck_subckts([(deck, tmp_path)])
    assert used == {"lvl", "clkdly", "clkbuf", "div4", "sky130_fd_pr__nfet_01v8"}, f"instantiated {used}"
    assert defined == {"lvl"}, f"defined {defined}"
