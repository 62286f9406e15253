"""Tests of gapcap.kitmodels: the kit's MOSFET file cut to the binned cards a deck can select."""
import re
import subprocess
from pathlib import Path

import pytest

from gapcap import corners, kitmodels, spice

CASE = Path(__file__).parent / "cases" / "kitmodels_fet.spice"
CARDS = ("tmod.1", "tmod.2", "tmod.3", "tmod.4")


def kept(text):
    return {c for c in CARDS if re.search(rf"^\.model {re.escape(c)}\b", text, re.M)}


def test_keeps_the_bin_an_instance_selects():
    """l 0.15 w 0.42 (um, under scale 1u) lies in tmod.1 alone: the three others go; the unused
    subcircuit goes; inner_fet stays because outer_fet (instanced) instances it; the global
    .param outside every subcircuit stays."""
    deck = "x1 d g 0 0 tfet w=0.42 l=0.15\nx2 d g 0 0 outer_fet\n"
    out, s = kitmodels.prune(CASE.read_text(), [deck])
    assert kept(out) == {"tmod.1"}
    assert ".subckt unused_fet" not in out and "umod" not in out
    assert ".subckt inner_fet" in out and ".model imod.1" in out
    assert ".param tfile_global=1" in out
    assert s["cards_dropped"] == 3 and s["subckts_dropped"] == 1  # cards counted in kept subcircuits
    # a card's continuation lines go with it
    assert "vto=0.42" not in out and "vto=0.41" in out


def test_each_size_keeps_its_own_bin():
    """A wide and a long instance keep tmod.2 and tmod.3, not tmod.1 or tmod.4 (l and w not swapped)."""
    deck = "x1 d g 0 0 tfet w=2 l=0.15\nx2 d g 0 0 tfet w=0.5 l=1\n"
    out, _ = kitmodels.prune(CASE.read_text(), [deck])
    assert kept(out) == {"tmod.2", "tmod.3"}


def test_sizes_through_parameters():
    """w={wn} with wn given twice (a .param default and an instance override) keeps both width bins."""
    cell = (".subckt inv a y vdd vss params: wn=0.42\n.param ln=0.15\n"
            "xm y a vss vss tfet w={wn} l={ln}\n.ends inv\n")
    top = "xi1 a y vdd 0 inv\nxi2 a y vdd 0 inv wn=3\n"
    out, _ = kitmodels.prune(CASE.read_text(), [cell, top])
    assert kept(out) == {"tmod.1", "tmod.2"}
    # an expression over a parameter
    out, _ = kitmodels.prune(CASE.read_text(), [".param wu=0.3\nx1 d g 0 0 tfet w={4*wu} l=0.15\n"])
    assert kept(out) == {"tmod.2"}


def test_a_size_on_a_bin_edge_keeps_both_neighbours():
    """l = 0.5 um is tmod.1's lmax and tmod.3's lmin: both stay (ngspice's own rounding decides)."""
    out, _ = kitmodels.prune(CASE.read_text(), ["x1 d g 0 0 tfet w=0.5 l=0.5\n"])
    assert kept(out) == {"tmod.1", "tmod.3"}


def test_fingers_keep_the_per_finger_width():
    """w 2 nf 4: the bins of both w and w / nf stay."""
    out, _ = kitmodels.prune(CASE.read_text(), ["x1 d g 0 0 tfet w=2 l=0.15 nf=4\n"])
    assert kept(out) == {"tmod.1", "tmod.2"}


def test_an_unread_size_keeps_every_card():
    """A size that can't be read (a parameter given nowhere, a function) keeps the device whole."""
    for deck in ("x1 d g 0 0 tfet w={wx} l=0.15\n", "x1 d g 0 0 tfet w={foo(2)} l=0.15\n",
                 "x1 d g 0 0 tfet l=0.15\n"):
        out, s = kitmodels.prune(CASE.read_text(), [deck])
        assert kept(out) == set(CARDS), deck
        assert s["kept_whole"] == ["tfet"]


def test_broken_model_files_fail():
    with pytest.raises(kitmodels.ModelFileError, match="no .ends"):
        kitmodels.prune(".subckt tfet d g s b\nM1 d g s b m\n", ["x1 d g 0 0 tfet w=1 l=1\n"])
    with pytest.raises(kitmodels.ModelFileError, match="nested"):
        kitmodels.prune(".subckt a\n.subckt b\n.ends\n.ends\n", [""])
    with pytest.raises(kitmodels.ModelFileError, match="no subcircuit"):
        kitmodels.prune("* nothing\n", [""])


def test_header_without_the_fet_file_fails(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text(".include /nowhere/models_bjt.spice\n")
    with pytest.raises(kitmodels.ModelFileError, match="includes no models_fet.spice"):
        kitmodels.pruned_header(h, [""], tmp_path)
    h.write_text(f".include {tmp_path / 'gone' / 'models_fet.spice'}\n")
    with pytest.raises(kitmodels.ModelFileError, match="missing"):
        kitmodels.pruned_header(h, [""], tmp_path)


def test_prune_deck_replaces_the_header_once(tmp_path):
    """The deck's header include names the pruned copy, whose fet file holds only tmod.1; the
    sizes come from a file the deck includes; a deck without the header fails."""
    fet = tmp_path / "kit" / "models_fet.spice"
    fet.parent.mkdir()
    fet.write_text(CASE.read_text())
    h = tmp_path / "header.spice"
    h.write_text(f".param vdd=1.8\n.include {fet}\n.temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv a y\nxm y a 0 0 tfet w=0.42 l=0.15\n.ends inv\n")
    run = tmp_path / "run"
    run.mkdir()
    deck = f"* t\n.include {h}\n.include {cells}\nx1 a y inv\n.end\n"
    out, s = kitmodels.prune_deck(deck, h, run)
    inc = re.findall(r"^\.include (\S+)", out, re.M)
    assert inc[0] != str(h) and Path(inc[0]).parent == run and inc[1] == str(cells)
    hdr = Path(inc[0]).read_text()
    assert ".param vdd=1.8" in hdr and ".temp 27" in hdr and str(fet) not in hdr
    fet_copy = re.search(r"^\.include (\S+)", hdr, re.M).group(1)
    assert kept(Path(fet_copy).read_text()) == {"tmod.1"}
    assert "1 binned cards kept" in (run / "models_pruned.txt").read_text()
    with pytest.raises(kitmodels.ModelFileError, match="0 times"):
        kitmodels.prune_deck("* t\n.include cells.spice\n", h, run)


def test_prune_where_kit_leaves_a_stand_in_deck(tmp_path):
    """prune_deck_where_kit: a header without the kit's fet file (a stand-in) leaves the deck as it
    is; one with it is pruned as prune_deck does; one that names a missing fet file still fails."""
    h = tmp_path / "h.spice"
    h.write_text("* stand-in header: no kit\n.param vdd=1.8\n")
    deck = f"* t\n.include {h}\nr1 a 0 1k\n.end\n"
    assert kitmodels.prune_deck_where_kit(deck, h, tmp_path) == (deck, None)
    fet = tmp_path / "kit" / "models_fet.spice"
    fet.parent.mkdir()
    fet.write_text(CASE.read_text())
    h.write_text(f".include {fet}\n")
    deck = f"* t\n.include {h}\nxm y a 0 0 tfet w=0.42 l=0.15\n.end\n"
    out, s = kitmodels.prune_deck_where_kit(deck, h, tmp_path)
    assert s is not None and s["cards_kept"] == 1 and str(h) not in out, s
    h.write_text(f".include {tmp_path / 'gone' / 'models_fet.spice'}\n")
    with pytest.raises(kitmodels.ModelFileError, match="missing"):
        kitmodels.prune_deck_where_kit(deck, h, tmp_path)


KIT_DECK = """* two kit transistors at their operating point
.include {header}
vd d 0 1.2
vg g 0 0.9
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
x2 d g 0 0 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=2
.op
.control
run
print i(vd)
.endc
.end
"""


def _op(tmp_path, name, wn_run, wn_pruned):
    """i(vd) of the kit deck with nfet width wn_run, its header pruned for width wn_pruned."""
    h = tmp_path / f"h_{name}.spice"
    h.write_text(corners.header("typical"))
    d = tmp_path / name
    d.mkdir()
    size_deck = KIT_DECK.format(header=h, wn=wn_pruned)
    _, s = kitmodels.prune_deck(size_deck, h, d)
    new = d / "header_pruned.spice"
    text = KIT_DECK.format(header=new if name != "full" else h, wn=wn_run)
    return s, spice.run_deck(text, d, name="op")


def test_kit_pruned_header_gives_the_same_operating_point(tmp_path):
    """On the kit's own file: the pruned header keeps a few of the 144 cards of the three devices
    the header's fet file would give these two (the pfet of two fingers among them), and ngspice gives the same current to the last
    digit; a deck whose size was cut away stops ngspice (no silent change)."""
    _, full = _op(tmp_path, "full", 0.42, 0.42)
    s, pruned = _op(tmp_path, "pruned", 0.42, 0.42)
    assert s["cards_kept"] < 10 and s["subckts_kept"] == 2
    cur = [re.search(r"i\(vd\) = (\S+)", t).group(1) for t in (full, pruned)]
    assert cur[0] == cur[1]
    assert float(cur[0]) < -1e-5, "the nfet conducts"
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        _op(tmp_path, "cut", 5.0, 0.42)
    assert "could not find a valid modelname" in (tmp_path / "cut" / "op.log").read_text()


def test_a_card_with_comments_inside_goes_whole():
    """A card whose `+` lines follow a comment line (as some of the kit's do) is cut with all its
    lines: no orphaned `+` line is left to join the line before it."""
    text = (".subckt cfet d g s b\n.param l=1 w=1\nMc d g s b cmod l={l} w={w}\n"
            ".model cmod.1 nmos level=1 lmin=1e-7 lmax=1e-6\n* a note inside the card\n"
            "+ wmin=1e-7 wmax=1e-6 vto=0.51\n"
            ".model cmod.2 nmos level=1 lmin=1e-6 lmax=1e-5\n*\n+ wmin=1e-7 wmax=1e-6 vto=0.52\n"
            "* after the cards\n.ends cfet\n")
    out, s = kitmodels.prune(text, ["x1 d g 0 0 cfet w=0.5 l=2\n"])
    assert "cmod.1" not in out and "vto=0.51" not in out and "a note inside" not in out
    assert "cmod.2" in out and "vto=0.52" in out and "* after the cards" in out
    assert s["cards_dropped"] == 1 and s["cards_kept"] == 1


LVT_DECK = """* two low-Vt kit transistors at their operating point (clkrx's devices and lengths)
.include {header}
vd d 0 1.0
vg g 0 0.9
.param wn=1.9 wp=4.6
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={{wn}} l=0.15
x2 d g vd2 vd2 sky130_fd_pr__pfet_01v8_lvt w={{wp}} l=0.35
vd2 vd2 0 1.8
.op
.control
run
print i(vd)
.endc
.end
"""


def test_kit_pruned_header_keeps_the_low_vt_cards(tmp_path):
    """The kit's low-Vt devices (nfet_01v8_lvt, pfet_01v8_lvt, as spice/clkrx.spice instances
    them, sizes through .param): the pruned file keeps both subcircuits and the binned cards of
    their size (the nlowvt / plowvt cards; the lvt pfet's shortest bin starts at l = 0.35 um),
    drops the standard-Vt devices the deck does not instance, and ngspice gives the same current
    as with the whole file."""
    h = tmp_path / "h.spice"
    h.write_text(corners.header("typical"))
    runs = {}
    for name in ("full", "pruned"):
        d = tmp_path / name
        d.mkdir()
        if name == "pruned":
            _, s = kitmodels.prune_deck(LVT_DECK.format(header=h), h, d)
            hdr = d / "header_pruned.spice"
        else:
            hdr = h
        runs[name] = spice.run_deck(LVT_DECK.format(header=hdr), d, name="op")
    assert s["subckts_kept"] == 2 and 2 <= s["cards_kept"] <= 6, s
    fet = tmp_path / "pruned" / f"pruned_{kitmodels.FET_FILE}"
    assert str(fet) in (tmp_path / "pruned" / "header_pruned.spice").read_text()
    text = fet.read_text()
    cards = re.findall(r"^\.model (\S+)", text, re.M)
    assert any(c.startswith("nlowvt_model.") for c in cards), cards
    assert any(c.startswith("plowvt_model.") for c in cards), cards
    assert ".subckt  sky130_fd_pr__nfet_01v8 " not in text and "nshort_model" not in text
    cur = [re.search(r"i\(vd\) = (\S+)", t).group(1) for t in (runs["full"], runs["pruned"])]
    assert cur[0] == cur[1]
    assert abs(float(cur[0])) > 1e-6, "the devices conduct"
