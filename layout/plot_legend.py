"""Add a title and a layer legend to the KLayout rendering of the slicer (docs/slicer_layout.png).

    .venv/bin/python layout/plot_legend.py build/gds/slicer_raw.png docs/slicer_layout.png "title"

The legend's colours are read from the kit's KLayout layer properties (sky130A.lyp under
$PDK_ROOT), the same file layout/plot.py renders with, for the layers it shows.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import SHOWN, lyp_path  # noqa: E402


def layer_colours(lyp: Path) -> dict[str, tuple[str, str]]:
    """{'66/20': ('poly', '#ff0000'), ...} for the shown layers, from the .lyp's properties."""
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", lyp.read_text(), re.S):
        src = re.search(r"<source>(\d+/\d+)", block)
        name = re.search(r"<name>([\w]+)\.drawing", block)
        fill = re.search(r"<fill-color>(#[0-9a-fA-F]{6})</fill-color>", block)
        if src and name and fill and src.group(1) in SHOWN and src.group(1) not in out:
            out[src.group(1)] = (name.group(1), fill.group(1))
    missing = [s for s in SHOWN if s not in out]
    if missing:
        raise SystemExit(f"{lyp}: no drawing colour for layers {missing}")
    return out


def main(raw: str, png: str, title: str) -> None:
    lyp = lyp_path()
    if not Path(raw).is_file():
        raise SystemExit(f"{raw} is missing: run layout/plot.py first (make plot-layout)")
    img = mpimg.imread(raw)
    h, w = img.shape[:2]
    top_in, bottom_in = 0.5, 1.1                 # room for the title and the legend
    total = h / 100 + top_in + bottom_in
    fig = plt.figure(figsize=(w / 100, total), dpi=100)
    ax = fig.add_axes([0, bottom_in / total, 1, (h / 100) / total])
    ax.imshow(img)
    ax.axis("off")
    cols = layer_colours(lyp)
    handles = [Patch(facecolor=c, edgecolor="black", label=f"{n} ({s})") for s, (n, c) in cols.items()]
    fig.legend(handles=handles, loc="lower center", ncol=6, fontsize=11, frameon=False)
    fig.suptitle(title, fontsize=13, y=1.0 - 0.1 / total)
    fig.savefig(png, dpi=100)
    print(f"{png}: {title}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
