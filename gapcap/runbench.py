"""Run one of the project's plain decks at a named corner, while designing.

    python -m gapcap.runbench benches/slicer_tb.sp --corner typical

The deck's relative .include lines are made absolute against the project's root; the kit's
models for the corner come first (gapcap.corners). The run folder is
build/bench/<deck>/<corner>/; the figures it prints are echoed as `name = number`.
signoff runs the decks that the rows name with its own header; this is for block benches.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import corners, spice


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--out", default=None, help="run folder (default build/bench/<deck>/<corner>)")
    a = ap.parse_args(argv)
    deck = Path(a.deck)
    body = deck.read_text()
    lines = body.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    text = title + "\n" + corners.header(a.corner) + spice.absolute_includes(rest)
    out = Path(a.out) if a.out else spice.ROOT / "build" / "bench" / deck.stem / a.corner
    log = spice.run_deck(text, out, name=deck.stem)
    for k, v in spice.figures(log).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
