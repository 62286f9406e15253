"""Composing and running ngspice decks, and reading what they print.

A deck is run in a folder of its own, with one thread (`set num_threads=1`), and fails loudly:
a non-zero exit, an ngspice error line or a missing output file raises SimulationError.
Figures are lines `name = number`.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice's own words for a run that failed; figure lines (`errors = 0`) are not among them
_ERRORS = ("error:", "error on line", "mif-error", "could not find", "unknown subckt",
           "singular matrix", "timestep too small", "simulation(s) aborted", "no simulations run")


class SimulationError(RuntimeError):
    """ngspice did not finish a deck, or finished it without the outputs that were asked for."""


def absolute_includes(text: str, base: Path = ROOT) -> str:
    """Make relative .include/.lib paths absolute against the project's root."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)(\"?)(.*)$", line, re.I)
        if m and not m.group(3).startswith("/"):
            line = f"{m.group(1)}{base / m.group(3)}{m.group(5)}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(deck_text: str, run_dir: Path, name: str = "deck", timeout_s: float | None = None,
             done: str | None = None) -> str:
    """Write deck_text to run_dir/name.sp, run ngspice in batch there, return its log text.

    done: a figure name the deck echoes as its last line; a log without it is a failed run.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=fh,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    text = log.read_text(errors="replace")
    # ngspice's warnings on the way to an operating point (a singular matrix met during gmin or
    # source stepping) are not failures when the run then goes on; its errors are
    bad = [ln for ln in text.splitlines()
           if not _FIGURE.match(ln) and not ln.lstrip().lower().startswith("warning:")
           and any(e in ln.lower() for e in _ERRORS)]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}); "
                              f"first problem: {bad[0] if bad else 'see ' + str(log)}")
    if done is not None and done not in figures(text):
        raise SimulationError(f"ngspice did not finish {deck}: no '{done} = ...' line in {log}")
    return text


def figures(text: str) -> dict[str, float]:
    """Every `name = number` line of a log, the last value of each name."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file (pairs of columns: time, value for each vector).

    Returns {"time": t, name: v, ...}. A missing file, a short or ragged table, or a
    non-numeric entry raises ValueError with the file's name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"waveform file {path} is missing")
    rows = []
    seen_data = False
    with open(path) as fh:
        for k, line in enumerate(fh):
            parts = line.split()
            if not parts:
                continue
            try:
                row = [float(p) for p in parts]
            except ValueError:
                # a header written by `set wr_vecnames` names the time column first; anything else
                # that is not numeric is a damaged file
                if not seen_data and not rows and parts[0].lower() == "time":
                    continue
                raise ValueError(f"waveform file {path}: line {k + 1} is not numeric") from None
            if not all(np.isfinite(row)):
                raise ValueError(f"waveform file {path}: line {k + 1} holds a non-finite value")
            seen_data = True
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"waveform file {path} holds {len(rows)} rows: too short to be a waveform")
    width = len(rows[0])
    if width != 2 * len(names) or any(len(r) != width for r in rows):
        raise ValueError(f"waveform file {path}: expected {2 * len(names)} columns for {names}, "
                         f"found a ragged or different table")
    a = np.array(rows)
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"waveform file {path}: time is not monotonic")
    out = {"time": t}
    for i, n in enumerate(names):
        out[n] = a[:, 2 * i + 1]
    return out
