"""Where a command bench's decks get their models and cells: signoff's files, or design-time ones.

Under signoff (`signoff run`, `signoff sim`) a command bench is given $SIGNOFF_HEADER (the kit's
models at the corner, temperature, seed, .param vdd), $SIGNOFF_NETLIST (every listed cell, with
the files each cell includes inlined), $SIGNOFF_DIR (its run folder) and $SIGNOFF_CORNER,
$SIGNOFF_VDD, $SIGNOFF_TEMP. While designing, SimEnv.design_time writes the same two files for a
locked corner from gapcap.corners and spice/<cell>.spice, into a run folder under build/.

Every deck a command bench runs is composed by deck_text: a title, the header, the netlist, the
levels and bench models it names (spice/<level>.spice; never a listed cell, which the netlist
already holds), then the deck's body.
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners, spice

ROOT = spice.ROOT


def listed_cells() -> list[str]:
    """The leaf cells that signoff/gapcap.toml lists (signoff's netlist holds exactly these)."""
    cfg = tomllib.loads((ROOT / "signoff" / "gapcap.toml").read_text())
    return list(cfg["library"]["cells"])


def inlined(path: Path) -> str:
    """A cell file with its own `.include NAME` lines replaced by the named file (beside it), as
    signoff inlines a cell's includes into $SIGNOFF_NETLIST."""
    out = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include" and not parts[1].startswith("/"):
            out.append(inlined(Path(path).parent / parts[1].strip('"')).rstrip("\n"))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


@dataclass
class SimEnv:
    """The files and the corner that one command-bench run simulates with."""

    header: Path
    netlist: Path
    run_dir: Path
    corner: str
    vdd_v: float
    temp_c: float
    under_signoff: bool

    @classmethod
    def from_signoff(cls) -> "SimEnv":
        """Read signoff's variables; a missing one raises KeyError naming it."""
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        for p in (header, netlist):
            if not p.is_file():
                raise FileNotFoundError(f"{p} (from signoff) is missing")
        return cls(header, netlist, run_dir, corner, vdd, temp, True)

    @classmethod
    def design_time(cls, corner: str, run_dir: Path) -> "SimEnv":
        """Write a header for a locked corner and a netlist of the listed cells into run_dir."""
        run_dir = Path(run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(corners.header(corner))
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join(inlined(ROOT / "spice" / f"{c}.spice") for c in listed_cells()))
        c = corners.corners()[corner]
        return cls(header, netlist, run_dir, corner, c["vdd"], c["temp"], False)

    def sub(self, name: str) -> Path:
        """A folder of its own for one deck of this run."""
        d = self.run_dir / name
        d.mkdir(parents=True, exist_ok=True)
        return d

    def deck_text(self, title: str, body: str, levels: tuple[str, ...] = ()) -> str:
        """title, header, netlist, the named levels/bench models, then body (relative includes in
        body are made absolute against the project's root)."""
        cells = set(listed_cells())
        for lv in levels:
            if lv in cells:
                raise ValueError(f"{lv} is a listed cell: signoff's netlist holds it already")
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'spice' / (lv + '.spice')}" for lv in levels]
        return "\n".join(lines) + "\n" + spice.absolute_includes(body)
