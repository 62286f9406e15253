"""clkrx over temperature: the six points of benches/clkrx_temp_tb.sp and the table of its delay.

    python -m gapcap.clkrx_temp points        # one line a point: name, then gapcap.runbench's arguments
    python -m gapcap.clkrx_temp table DIR     # the table from DIR/<name>.txt (runbench's output a point)

`make clkrx-temp` runs benches/clkrx_temp_tb.sp at each point with gapcap.runbench, one after the
other, into build/clkrx_temp/<name>.txt, then prints the table: d_rx (line crossing to clkrx's
out, rising and falling averaged) at -40 and 105 C for each process at its corner's supply, and
its change between the two, at 250 and 150 mV per side; then duty, skew, input capacitance,
energy and idle current at each point. clkrx's block target (the specification's block list) is a
change of at most 50 ps (0.1 UI) at each process and swing.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import spice

# (name, process, temperature in C, gapcap.runbench arguments): each process at its corner's
# supply and R and C extremes (tt 1.8 V, ss 1.71 V, ff 1.89 V); the locked corners where they
# exist (slow, slow_cold, fast), design-time points (--temp) for the others
POINTS = [
    ("tt_m40", "tt", -40, ["--corner", "typical", "--temp", "-40"]),
    ("tt_105", "tt", 105, ["--corner", "typical", "--temp", "105"]),
    ("ss_m40", "ss", -40, ["--corner", "slow_cold"]),
    ("ss_105", "ss", 105, ["--corner", "slow"]),
    ("ff_m40", "ff", -40, ["--corner", "fast"]),
    ("ff_105", "ff", 105, ["--corner", "fast", "--temp", "105"]),
]
SWINGS = ("250mv", "150mv")
LIMIT_PS = 50.0          # clkrx's block target: at most 0.1 UI of change at 1 GHz
PER_POINT = ("duty_pct_250mv", "duty_pct_150mv", "duty_b_pct_250mv", "duty_b_pct_150mv",
             "skew_ps_250mv", "skew_ps_150mv", "cin_p_ff", "e_pj_per_ns_250mv", "idle_ua")


class MissingFigure(KeyError):
    """A point's output lacks a figure the table needs."""

    def __str__(self):
        return self.args[0]


class GarbledFile(ValueError):
    """A point's output file is missing, or is not runbench's `name = number` lines."""


def need(figs: dict[str, dict[str, float]], point: str, name: str) -> float:
    """One figure of one point, or MissingFigure naming both."""
    if point not in figs:
        raise MissingFigure(f"clkrx_temp: no figures for point {point!r} (was it run?)")
    if name not in figs[point]:
        raise MissingFigure(f"clkrx_temp: point {point!r} has no figure {name!r} "
                            f"(a failed measurement in benches/clkrx_temp_tb.sp?)")
    return figs[point][name]


def changes(figs: dict[str, dict[str, float]]) -> list[dict]:
    """A row a process and swing: d_rx at -40 and 105 C, the change (105 C less -40 C) and its
    magnitude against LIMIT_PS."""
    rows = []
    for proc in ("tt", "ss", "ff"):
        cold = next(n for n, p, t, _ in POINTS if p == proc and t == -40)
        hot = next(n for n, p, t, _ in POINTS if p == proc and t == 105)
        for sw in SWINGS:
            a = need(figs, cold, f"d_rx_ps_{sw}")
            b = need(figs, hot, f"d_rx_ps_{sw}")
            rows.append({"process": proc, "swing": sw, "cold_ps": a, "hot_ps": b,
                         "change_ps": b - a, "ok": abs(b - a) <= LIMIT_PS})
    return rows


def table(figs: dict[str, dict[str, float]]) -> str:
    """The printed table: the change per process and swing, then the other figures a point."""
    out = ["clkrx d_rx (line crossing to out), benches/clkrx_temp_tb.sp, schematic",
           f"{'process':8} {'swing':6} {'-40 C ps':>9} {'105 C ps':>9} {'change ps':>10}  "
           f"(target |change| <= {LIMIT_PS:g})"]
    for r in changes(figs):
        out.append(f"{r['process']:8} {r['swing']:6} {r['cold_ps']:9.1f} {r['hot_ps']:9.1f} "
                   f"{r['change_ps']:+10.1f}  {'ok' if r['ok'] else 'MISSED'}")
    out.append("")
    out.append(f"{'point':8} " + " ".join(f"{n:>17}" for n in PER_POINT))
    for name, *_ in POINTS:
        out.append(f"{name:8} " + " ".join(f"{need(figs, name, n):17.4g}" for n in PER_POINT))
    return "\n".join(out)


_ASSIGN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def read_file(path: Path) -> dict[str, float]:
    """The figures of one point's output (runbench's `name = number` lines; its other lines, such
    as `runbench: ...`, are passed over). A missing file, a `name = ...` line whose value is not a
    number, or a file with no figure at all raises GarbledFile naming the file (and line)."""
    path = Path(path)
    if not path.is_file():
        raise GarbledFile(f"clkrx_temp: {path} is missing (was the point run?)")
    text = path.read_text(errors="replace")
    for n, line in enumerate(text.splitlines(), start=1):
        m = _ASSIGN.match(line)
        if m and not spice.figures(line):
            raise GarbledFile(f"clkrx_temp: {path}:{n}: {m.group(1)!r} is not followed by a number: "
                              f"{line.strip()!r}")
    figs = spice.figures(text)
    if not figs:
        raise GarbledFile(f"clkrx_temp: {path} holds no `name = number` figure (not runbench's output)")
    return figs


def read_dir(run_dir: Path) -> dict[str, dict[str, float]]:
    """The figures of every point from DIR/<name>.txt; each file must be there (read_file)."""
    return {name: read_file(Path(run_dir) / f"{name}.txt") for name, *_ in POINTS}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("points", help="print the points: name and gapcap.runbench's arguments")
    t = sub.add_parser("table", help="print the table from DIR/<point>.txt")
    t.add_argument("dir")
    a = ap.parse_args(argv)
    if a.cmd == "points":
        for name, _, _, args in POINTS:
            print(name, *args)
        return 0
    try:
        print(table(read_dir(Path(a.dir))))
    except (MissingFigure, GarbledFile) as err:
        print(err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
