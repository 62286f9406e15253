"""The slicer's layout script: it builds, its ports are labelled in the top cell, and its device
layers are mirror images about x = 0 (the matching the script's opening comment states) over the
trim capacitors, the StrongARM and the latch (y above the decode band) and over the decode slices;
the six shared decode inverters on the axis are one of a kind and are left out.
DRC, LVS and extraction are signoff's (signoff/slicer.toml); these tests only guard the script's
own claims."""
from __future__ import annotations

import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("slicer_layout", ROOT / "layout" / "slicer.py")
LAYOUT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(LAYOUT)

# layers that the mirror must reproduce exactly: wells, implants, diffusion, taps, poly, contacts,
# li1 (the crossings on the axis are in met1..met3 and are the stated asymmetry)
MIRRORED = [LAYOUT.NWELL, LAYOUT.DIFF, LAYOUT.TAP, LAYOUT.POLY, LAYOUT.LICON, LAYOUT.NPC,
            LAYOUT.NSDM, LAYOUT.PSDM, LAYOUT.LI, LAYOUT.MCON]


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "slicer.gds"
    LAYOUT.build(gds)
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    assert list(cells) == ["slicer"], "one flat top cell named slicer"
    return cells["slicer"]


def ports_of_schematic() -> list[str]:
    text = (ROOT / "spice" / "slicer.spice").read_text()
    m = re.search(r"(?im)^\.subckt\s+slicer\s+(.*)$", text)
    assert m, "spice/slicer.spice has no .subckt slicer line"
    return m.group(1).split()


def test_every_port_is_labelled_on_metal(top):
    labels = {lb.text for lb in top.labels if (lb.layer, lb.texttype) in
              {(67, 5), (68, 5), (69, 5), (70, 5)}}
    missing = [p for p in ports_of_schematic() if p not in labels]
    assert not missing, f"ports without a label on metal: {missing}"


def _area(polys) -> float:
    return sum(p.area() for p in polys)


def _clipped(polys, box):
    (x0, y0), (x1, y1) = box
    return gdstk.boolean(polys, [gdstk.rectangle((x0, y0), (x1, y1))], "and", precision=1e-4)


def _regions(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    w = max(abs(x0), abs(x1)) + 1
    y_cap = LAYOUT.NW_DAC[1]                     # the capacitor rows and everything above
    u = LAYOUT.U_SLICE0 - 0.05                   # the decode slices, clear of the centre
    return [((-w, y_cap), (w, y1 + 1)), ((-w, y0 - 1), (-u, y_cap)), ((u, y0 - 1), (w, y_cap))]


@pytest.mark.parametrize("layer", MIRRORED, ids=lambda l: f"{l[0]}/{l[1]}")
def test_device_layers_are_mirror_images(top, layer):
    polys = [p for p in top.polygons if (p.layer, p.datatype) == layer]
    assert polys, f"nothing drawn on {layer}"
    mirrored = [p.copy().mirror((0, 1), (0, 0)) for p in polys]
    bad = 0.0
    for box in _regions(top):      # each region is its own mirror image or the other slice region's
        bad += _area(gdstk.boolean(_clipped(polys, box), _clipped(mirrored, box), "xor", precision=1e-4))
    assert bad < 1e-4, f"layer {layer} differs from its mirror image by {bad:.4f} um^2"


def test_the_check_sees_an_asymmetry(top):
    """The same check on met2, which carries the crossings on one side of the axis only, must
    report a difference (the check is not blind)."""
    polys = [p for p in top.polygons if (p.layer, p.datatype) == LAYOUT.M2]
    mirrored = [p.copy().mirror((0, 1), (0, 0)) for p in polys]
    diff = gdstk.boolean(polys, mirrored, "xor", precision=1e-4)
    assert _area(diff) > 0.05
