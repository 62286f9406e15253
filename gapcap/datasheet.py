"""The datasheet, docs/datasheet.md, built from one `signoff run` (`make datasheet RUN=build/signoff`).

What it reads (it writes only its output file):
  RUN/NAME/spec/table.md, RUN/NAME/spec/values.csv
                 signoff's tables of each configuration NAME (gapcap: signoff/gapcap.toml; slicer:
                 signoff/slicer.toml, the drawn slicer alone): one line a row in table.md (its
                 about text, limit, worst, where, least, greatest, status), one line a value in
                 values.csv (row, where = corner [conditions] [sample N] [, statistic of N samples],
                 value, unit, netlist)
  RUN/NAME/report.json
                 signoff's verdict, its figures (the drawn slicer's area, slicer.area_um2) and the
                 hashes of the inputs it read (compared with the files here: the header says
                 whether the run was made from these files)
  RUN/gapcap/spec/BENCH/POINT/
                 the benches' run folders: model_figures.txt (trained codes of both routes, and
                 the noise and jitter that the 1e-12 timing margin assumes at that corner),
                 lane_figures.txt (the long route's codes as the lane ran them, the energy split),
                 pad_figures.txt (the short route's codes as the pad bench ran them), and the flow
                 bench's command.log (its figures cells and area_um2, printed as `name = number`)
  the configuration files and the locked files they include (rows: name, figure, about, unit,
                 corners, conditions; corners), rtl/regs.sv (the register addresses) and
                 docs/logic.md (the register map), spice/*.spice (each block's pins and levels from
                 its header), gapcap/codes.py (the route presets), docs/*.png (the plots)

Every figure is labelled with its source, from the bench that printed it:
  lane, pad, cid, slicer_mm (gapcap)   "extracted slicer, other blocks schematic" (signoff's netlist
                                       column says "schematic" for a configuration of kind models; every
                                       bench there simulates the drawn slicer's C-only extraction)
  lane.model_error_pct, pad.model_error_pct
                                       the model against those transistor runs
  model                                "model" (the link model with its parameters from the block benches
                                       of the same run and corner, the logic on Verilator)
  logic, flow                          the logic's bench and the logic's OpenROAD flow
  slicer_mm (slicer)                   "extracted slicer" (netlist column "layout")

A missing or garbled input (a file, a table line, a figure, a row that the configuration holds but
the table lacks, a value without its row) raises DatasheetError with the file and line: no partial
datasheet is written: the flow's rows and its cells and area too (a run without the flow bench
fails here).
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# --- the sources a figure can come from, by bench (and by figure where one bench gives two kinds)
EXTRACTED = "extracted slicer, other blocks schematic"
SOURCES = {
    "lane": EXTRACTED,
    "pad": EXTRACTED,
    "cid": EXTRACTED,
    "slicer_mm": EXTRACTED,
    "model": "model",
    "logic": "logic bench: the RTL on Verilator around the model (typical parameters), reset test on Icarus",
    "flow": "the logic's OpenROAD flow (sky130hd)",
}
SOURCE_BY_FIGURE = {
    "lane.model_error_pct": f"model against the lane ({EXTRACTED})",
    "pad.model_error_pct": f"model against the pad bench ({EXTRACTED})",
}
SOURCE_LAYOUT = "extracted slicer (the drawn cell alone)"
NETLISTS = ("schematic", "configured", "layout")

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS_RE = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
# signoff's point: corner, then NAME=VALUE changes, then "sample N"; a statistic adds ", STAT of N samples"
WHERE_RE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<changes>(?: [A-Za-z_]\w*=\S+)*)(?: sample (?P<sample>\d+))?"
                      r"(?:, (?P<stat>[\w/]+) of (?P<n>\d+) samples)?")
FIGURE_LINE_RE = re.compile(r"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*")

CONFIGS = (("gapcap", "signoff/gapcap.toml"), ("slicer", "signoff/slicer.toml"))
CODE_NAMES_LONG = ("cs", "gm", "rl", "trim_e", "trim_o", "dly", "cdly")
CODE_NAMES_SHORT = ("cs", "gm", "rl", "trim_e", "trim_o", "dly", "cdly")
CODE_NAMES_PAD = ("cs", "gm", "rl")
FLOW_FIGURES = ("cells", "area_um2")   # printed by the flow bench (its command.log)
# rows whose figure is an estimate under assumed noise and jitter: each corner's cell states them,
# from the bench's figures file at that corner (bench, file, (figure, label, unit) ...)
ASSUMED = {
    "model.margin_ui": ("model", "model_figures.txt",
                        (("margin_noise_mv", "noise", "mV"), ("margin_rj_ps", "RJ", "ps"))),
}
ASSUMED_CONDITIONS = ("assumed at each corner: Gaussian noise at the slicer and random jitter of the "
                      "sampling instant, both rms (the model bench's block benches at that corner)")
# the energy split (pJ/bit) from lane_figures.txt; the clock lane's share as the lane bench counts it
CLOCK_LANE_SHARE = 1.0 / 16.0
ENERGY_PARTS = (
    ("transmit: 4:1 stage, predriver, driver (vdd_tx)", ("energy_vdd_tx_pj",), 1.0),
    ("receive: load, slicers, deserialisers (vdd_rx)", ("energy_vdd_rx_pj",), 1.0),
    ("the slicers' clock buffers with the fine delay trim (vdd_cb)", ("energy_vdd_cb_pj",), 1.0),
    ("the 4:1 stage's clock pins (as CMOS buffers on vdd)", ("energy_clk_pins_pj",), 1.0),
    ("1/16 of the clock lane (vdd_cl: clkpi and the clock driver, vdd_ck, vdd_cd: the spine and div4, its quadrature pins)",
     ("energy_vdd_cl_pj", "energy_vdd_ck_pj", "energy_vdd_cd_pj", "energy_clk_q_pins_pj"), CLOCK_LANE_SHARE),
)
ENERGY_SUM_TOL = 0.005                 # the parts must add up to energy_pj within 0.5 %
PLOTS = (
    ("channel_loss.png", "the channel's loss and crosstalk (bench models of both routes)", True),
    ("eye_long_typical.png", "slicer-input eye, long route, lane bench at typical", True),
    ("eye_short_pad.png", "receiver-pad eye, short route, pad bench at typical", True),
    ("training_long.png", "training of the long route by the logic on the model, step by step", True),
    ("bathtub_long.png", "the model's bathtub at the long route's trained codes", True),
    ("slicer_layout.png", "the drawn slicer with its trim DAC", True),
    ("logic_layout.png", "the logic's layout from the OpenROAD flow", False),
)


class DatasheetError(ValueError):
    """An input that is missing or garbled: no datasheet is written."""


# ---------------------------------------------------------------------------------------------
# the configuration: rows and corners

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    min: float | None
    max: float | None
    stretch: bool
    samples: int
    statistic: str

    @property
    def bench(self) -> str:
        return self.figure.rpartition(".")[0]

    def margin(self, value: float) -> float:
        """signoff's margin: the distance inside the nearer bound (0 with no bound)."""
        m = [s * (value - b) for s, b in ((1, self.min), (-1, self.max)) if b is not None]
        return min(m, default=0.0)

    @property
    def limit_text(self) -> str:
        parts = []
        if self.min is not None:
            parts.append(f">= {self.min:g}")
        if self.max is not None:
            parts.append(f"<= {self.max:g}")
        text = " and ".join(parts) + f" {self.unit}" if parts else "-"
        return text + " (stretch)" * self.stretch


@dataclass
class Config:
    name: str
    path: Path
    rows: list[Row]
    corners: list[str]
    files: list[Path]


def _load_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: not TOML: {err}") from err


def load_config(name: str, path: Path, root: Path) -> Config:
    """The rows and corners of a configuration and of the files it includes, in their order."""
    rows, corners, files = [], [], []

    def visit(p: Path) -> None:
        data = _load_toml(p)
        files.append(p)
        inc = data.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            visit(root / q)
        for c in data.get("corner", []):
            corners.append(c["name"])
        for s in data.get("spec", []):
            try:
                rows.append(Row(s["name"], s["figure"], s.get("unit", ""), s.get("about", s["name"]),
                                s.get("min"), s.get("max"), bool(s.get("stretch", False)),
                                int(s.get("samples", 0)), s.get("statistic", "worst")))
            except KeyError as err:
                raise DatasheetError(f"{p}: a [[spec]] row lacks {err}") from err

    visit(path)
    if not rows:
        raise DatasheetError(f"{path}: the configuration holds no [[spec]] row")
    return Config(name, path, rows, corners, files)


# ---------------------------------------------------------------------------------------------
# signoff's tables

@dataclass(frozen=True)
class Where:
    corner: str
    changes: tuple[tuple[str, str], ...]
    sample: int | None
    statistic: str | None
    n_samples: int | None

    @property
    def conditions(self) -> str:
        return " ".join(f"{k} {v}" for k, v in self.changes)


def parse_where(text: str, corners: list[str], where_from: str) -> Where:
    m = WHERE_RE.fullmatch(text)
    if not m:
        raise DatasheetError(f"{where_from}: where {text!r} is not a corner with its conditions")
    if m["corner"] not in corners:
        raise DatasheetError(f"{where_from}: corner {m['corner']!r} is none of the configuration's "
                             f"({', '.join(corners)})")
    changes = tuple(tuple(c.split("=", 1)) for c in m["changes"].split())
    return Where(m["corner"], changes, int(m["sample"]) if m["sample"] else None,
                 m["stat"], int(m["n"]) if m["n"] else None)


@dataclass
class Value:
    value: float
    where: Where
    netlist: str


@dataclass
class TableLine:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def _cells(line: str) -> list[str]:
    """The cells of a markdown table line, '\\|' kept inside a cell."""
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError("not a table line")
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [p.strip().replace(r"\|", "|") for p in parts]


def read_table(path: Path, cfg: Config) -> dict[str, TableLine]:
    """table.md: row name -> its line. Every row of the configuration must be there once."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (signoff writes it in each run's spec folder)")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{path}:1: not signoff's table (header {TABLE_HEADER!r} and its rule)")
    by_about = {}
    for r in cfg.rows:
        by_about.setdefault(r.about, r)
    out = {}
    for n, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        try:
            cells = _cells(line.strip())
        except ValueError:
            raise DatasheetError(f"{path}:{n}: not a table line: {line!r}") from None
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{n}: {len(cells)} cells, expected 8: {line!r}")
        t = TableLine(*cells)
        row = by_about.get(t.about)
        if row is None:
            raise DatasheetError(f"{path}:{n}: row {t.about!r} is no row of {cfg.path}")
        if row.name in out:
            raise DatasheetError(f"{path}:{n}: row {row.name} appears twice")
        if not STATUS_RE.fullmatch(t.status):
            raise DatasheetError(f"{path}:{n}: status {t.status!r} is not signoff's")
        if t.unit != row.unit:
            raise DatasheetError(f"{path}:{n}: unit {t.unit!r}, the row's is {row.unit!r}")
        out[row.name] = t
    missing = [r.name for r in cfg.rows if r.name not in out]
    if missing:
        raise DatasheetError(f"{path}: rows of {cfg.path} not in the table: {', '.join(missing)} "
                             f"(a run of some benches only, not a whole signoff run)")
    return out


def read_values(path: Path, cfg: Config) -> dict[str, list[Value]]:
    """values.csv: row name -> its values in the file's order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (signoff writes it in each run's spec folder)")
    rows = {r.name: r for r in cfg.rows}
    out: dict[str, list[Value]] = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: header {header}, expected {VALUES_HEADER}")
        for n, rec in enumerate(reader, start=2):
            if not rec:
                continue
            if len(rec) != 5:
                raise DatasheetError(f"{path}:{n}: {len(rec)} fields, expected 5: {rec}")
            name, where, value, unit, netlist = rec
            row = rows.get(name)
            if row is None:
                raise DatasheetError(f"{path}:{n}: row {name!r} is no row of {cfg.path}")
            try:
                v = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{n}: value {value!r} is not a number") from None
            if not math.isfinite(v):
                raise DatasheetError(f"{path}:{n}: value {value!r} is not finite")
            if unit != row.unit:
                raise DatasheetError(f"{path}:{n}: unit {unit!r}, the row's is {row.unit!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{n}: netlist {netlist!r} is none of {NETLISTS}")
            out.setdefault(name, []).append(Value(v, parse_where(where, cfg.corners, f"{path}:{n}"), netlist))
    return out


def fmt(v: float) -> str:
    """A figure to 4 significant digits ('264', '0.9891', '-1.2e-05')."""
    return f"{v:.4g}"


@dataclass
class RowResult:
    row: Row
    line: TableLine
    values: list[Value]
    source: str

    def worst(self) -> Value:
        """signoff's worst: the value with the least margin, the first of equals."""
        return min(self.values, key=lambda x: self.row.margin(x.value))

    def at(self, corner: str) -> list[Value]:
        return [x for x in self.values if x.where.corner == corner]


def source_of(row: Row, values: list[Value], cfg: Config, where_from: str) -> str:
    if values and all(v.netlist == "layout" for v in values):
        return SOURCE_LAYOUT
    if row.figure in SOURCE_BY_FIGURE:
        return SOURCE_BY_FIGURE[row.figure]
    if row.bench not in SOURCES:
        raise DatasheetError(f"{where_from}: row {row.name}'s bench {row.bench!r} has no source label "
                             f"in gapcap.datasheet.SOURCES")
    return SOURCES[row.bench]


def row_results(cfg: Config, spec_dir: Path) -> list[RowResult]:
    """Each row with its table line and values; the table's worst checked against the values."""
    table = read_table(spec_dir / "table.md", cfg)
    values = read_values(spec_dir / "values.csv", cfg)
    out = []
    for row in cfg.rows:
        line, vals = table[row.name], values.get(row.name, [])
        if not vals:
            raise DatasheetError(f"{spec_dir / 'values.csv'}: row {row.name} has no value "
                                 f"(table.md: {line.status}); this run cannot make the datasheet")
        if vals and line.status == "not measured":
            raise DatasheetError(f"{spec_dir / 'table.md'}: row {row.name} is 'not measured' but "
                                 f"values.csv holds {len(vals)} values for it")
        rr = RowResult(row, line, vals, source_of(row, vals, cfg, str(spec_dir)))
        if vals:
            try:
                worst_t = float(line.worst)
            except ValueError:
                raise DatasheetError(f"{spec_dir / 'table.md'}: row {row.name}'s worst {line.worst!r} "
                                     f"is not a number") from None
            w = rr.worst().value
            if not math.isclose(worst_t, w, rel_tol=1e-4, abs_tol=1e-12):
                raise DatasheetError(f"{spec_dir}: row {row.name}: table.md's worst {line.worst} is not "
                                     f"values.csv's worst {w:g} (tables of different runs?)")
        out.append(rr)
    return out


def corner_cell(rr: RowResult, corner: str, assumed: str = "") -> str:
    """The figure(s) at one corner: one value; the values at each condition, ' / ' between them;
    the worst of samples; '-' where the row does not run. Outside the limit: bold. assumed: what
    the figure assumes at that corner, in brackets after it."""
    vals = rr.at(corner)
    if not vals:
        return "-"
    if assumed:
        return f"{corner_cell(rr, corner)} ({assumed})"

    def show(x: Value) -> str:
        s = fmt(x.value)
        return f"**{s}**" if rr.row.margin(x.value) < 0 else s

    if any(x.where.sample is not None for x in vals):
        w = min(vals, key=lambda x: rr.row.margin(x.value))
        return f"{show(w)} (worst of {len(vals)})"
    return " / ".join(show(x) for x in vals)


def conditions_text(rr: RowResult) -> str:
    parts = [ASSUMED_CONDITIONS] if rr.row.figure in ASSUMED else []
    conds = list(dict.fromkeys(x.where.conditions for x in rr.values if x.where.conditions))
    if conds:
        parts.append(" / ".join(conds))
    stats = {(x.where.statistic, x.where.n_samples) for x in rr.values if x.where.statistic}
    for stat, n in sorted(stats):
        parts.append(f"{stat} of {n} mismatch samples")
    if any(x.where.sample is not None for x in rr.values):
        parts.append("mismatch samples, the worst shown")
    return "; ".join(parts) or "-"


def assumed_texts(spec_dir: Path, results: list[RowResult]) -> dict[tuple[str, str], str]:
    """(row name, corner) -> what the row's figure assumes there ('noise 0.54 mV, RJ 0.16 ps rms'),
    for the rows in ASSUMED, read from the bench's figures file at each corner where the row has
    a value; a missing file or figure raises DatasheetError."""
    out = {}
    for rr in results:
        if rr.row.figure not in ASSUMED:
            continue
        bench, name, figures = ASSUMED[rr.row.figure]
        for c in dict.fromkeys(x.where.corner for x in rr.values):
            p = point_dir(spec_dir, bench, c) / name
            f = read_figures(p, tuple(k for k, _, _ in figures))
            out[(rr.row.name, c)] = ", ".join(f"{label} {fmt(f[k])} {unit}" for k, label, unit in figures) + " rms"
    return out


def spec_table(cfg: Config, results: list[RowResult], assumed: dict | None = None) -> list[str]:
    """The rows' table; assumed: (row, corner) -> what a row's figure assumes there (assumed_texts)."""
    assumed = assumed or {}
    cols = cfg.corners
    head = ["parameter", "conditions", "limit", *cols, "worst", "status", "source", "bench"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for rr in results:
        if rr.row.min is None and rr.row.max is None:
            worst = "-"
        else:
            w = rr.worst()
            worst = f"{fmt(w.value)} at {w.where.corner}" + (f" {w.where.conditions}" if w.where.conditions else "")
        cells = [rr.row.about, conditions_text(rr), rr.row.limit_text,
                 *[corner_cell(rr, c, assumed.get((rr.row.name, c), "")) for c in cols], worst,
                 rr.line.status, rr.source, rr.row.bench]
        lines.append("| " + " | ".join(c.replace("|", r"\|") for c in cells) + " |")
    return lines


# ---------------------------------------------------------------------------------------------
# the benches' run folders

def point_dir(spec_dir: Path, bench: str, corner: str) -> Path:
    """signoff's run folder of a bench at a corner with no conditions."""
    return spec_dir / bench / re.sub(r"[^\w.+-]", "_", corner)


def read_figures(path: Path, required: tuple[str, ...] = ()) -> dict[str, float]:
    """A figures file of `name = number` lines (other lines are refused), and the names it must hold."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        m = FIGURE_LINE_RE.fullmatch(line)
        try:
            out[m["name"]] = float(m["value"])        # nan is a value (a figure that was not made)
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{n}: not a line 'name = number': {line!r}") from None
    missing = [k for k in required if not math.isfinite(out.get(k, math.nan))]
    if missing:
        raise DatasheetError(f"{path}: lacks {', '.join(missing)} (or not finite)")
    return out


def read_log_figures(path: Path) -> dict[str, float]:
    """The `name = number` lines of a command's log (its other lines are its progress)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = FIGURE_LINE_RE.fullmatch(line)
        if m:
            try:
                out[m["name"]] = float(m["value"])
            except ValueError:
                continue
    return out


def bench_corners(results: list[RowResult], bench: str) -> list[str]:
    """The corners at which a bench's rows have values, in the order of the values."""
    return list(dict.fromkeys(x.where.corner for rr in results if rr.row.bench == bench for x in rr.values))


def code_text(figs: dict[str, float], names: tuple[str, ...], prefix: str, suffix: str, path: Path) -> str:
    keys = [f"{prefix}{k}{suffix}" for k in names]
    have = [k in figs for k in keys]
    if not any(have):
        return "not trained"
    if not all(have):
        raise DatasheetError(f"{path}: holds some of {', '.join(keys)} but not all")
    vals = [figs[k] for k in keys]
    if any(v != int(v) or v < 0 for v in vals):
        raise DatasheetError(f"{path}: a code among {keys} is not a whole number: {vals}")
    return ", ".join(str(int(v)) for v in vals)


def codes_section(spec_dir: Path, results: list[RowResult], presets: dict) -> list[str]:
    lines = ["## Codes", "",
             "Trained codes, as the logic found them on the model at each corner (model bench, "
             "model_figures.txt) and as the transistor benches ran them (lane: long route; pad: short "
             "route). Trim codes are the 6-bit register values (bit 5 the sign, 0 and 32 the mid code); "
             "dly is clkbuf's fine deskew code (0..20), cdly the shared phase code of the transmit die's phase "
             "interpolator clkpi (0..63).", "",
             "| corner | long route, model: cs, gm, rl, trim_e, trim_o, dly, cdly | long route, lane ran | "
             "short route, model: cs, gm, rl, trim_e, trim_o, dly, cdly | short route, pad ran: cs, gm, rl |",
             "|---|---|---|---|---|"]
    corners = list(dict.fromkeys(bench_corners(results, "model") + bench_corners(results, "lane")
                                 + bench_corners(results, "pad")))
    for c in corners:
        cells = [c]
        if c in bench_corners(results, "model"):
            p = point_dir(spec_dir, "model", c) / "model_figures.txt"
            f = read_figures(p, ("train_long_us", "train_short_us"))
            long_m = code_text(f, CODE_NAMES_LONG, "code_", "_long", p)
            short_m = code_text(f, CODE_NAMES_SHORT, "code_", "_short", p)
        else:
            long_m = short_m = "-"
        if c in bench_corners(results, "lane"):
            p = point_dir(spec_dir, "lane", c) / "lane_figures.txt"
            lane = code_text(read_figures(p), CODE_NAMES_LONG, "code_", "", p)
        else:
            lane = "-"
        if c in bench_corners(results, "pad"):
            p = point_dir(spec_dir, "pad", c) / "pad_figures.txt"
            pad = code_text(read_figures(p), CODE_NAMES_PAD, "code_", "", p)
        else:
            pad = "-"
        lines.append(f"| {c} | {long_m} | {lane} | {short_m} | {pad} |")
    lines += ["", "Route presets (gapcap/codes.py: the start codes the benches write into the logic's "
              "register, and the forwarded clock lane's fixed codes):", "",
              "| route | length | cs | gm | rl |", "|---|---|---|---|---|"]
    for name, p in presets.items():
        lines.append(f"| {name} | {p.len_mm:g} mm | {p.cs_code} | {p.gm_code} | {p.rl_code} |")
    return lines


def energy_section(spec_dir: Path, results: list[RowResult]) -> list[str]:
    corners = bench_corners(results, "lane")
    if not corners:
        raise DatasheetError(f"{spec_dir}: no lane run: the energy split needs the lane bench's figures")
    head = ["part", *corners]
    lines = ["## Energy per bit", "",
             "The lane bench's split (pJ/bit, random data: PRBS7 on the long route at its trained codes, "
             "whole words after start-up; lane_figures.txt of each run). The specification's energy "
             "is the total at typical.", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    table = {}
    for c in corners:
        p = point_dir(spec_dir, "lane", c) / "lane_figures.txt"
        need = ("energy_pj",) + tuple(k for _, keys, _ in ENERGY_PARTS for k in keys)
        f = read_figures(p, need)
        parts = [sum(f[k] for k in keys) * share for _, keys, share in ENERGY_PARTS]
        if not math.isclose(sum(parts), f["energy_pj"], rel_tol=ENERGY_SUM_TOL):
            raise DatasheetError(f"{p}: the parts add up to {sum(parts):.4g} pJ/bit, energy_pj is "
                                 f"{f['energy_pj']:.4g}: the split is not the lane's definition")
        table[c] = parts + [f["energy_pj"]]
    names = [n for n, _, _ in ENERGY_PARTS] + ["total (energy_pj)"]
    for i, n in enumerate(names):
        lines.append("| " + " | ".join([n, *[f"{table[c][i]:.3f}" for c in corners]]) + " |")
    return lines


def area_section(run: Path, spec_dir: Path, results: list[RowResult]) -> list[str]:
    rep = read_report(run / "slicer" / "report.json")
    a = rep["figures"].get("slicer.area_um2")
    if a is None or not (isinstance(a, (int, float)) and math.isfinite(a) and a > 0):
        raise DatasheetError(f"{run / 'slicer' / 'report.json'}: no figure slicer.area_um2 (the drawn "
                             f"slicer's area, from signoff/slicer.toml's run)")
    lines = ["## Area", "", "| block | figure | source |", "|---|---|---|",
             f"| slicer with its trim DAC (one of two a bit) | {a:.1f} um^2 | the drawn cell's box, "
             f"signoff/slicer.toml's run |"]
    flow_corners = bench_corners(results, "flow")
    log = point_dir(spec_dir, "flow", flow_corners[0]) / "command.log" if flow_corners else None
    if log is None:
        hits = sorted((spec_dir / "flow").glob("*/command.log"))
        if not hits:
            raise DatasheetError(f"{spec_dir / 'flow'}: no flow run folder with its command.log (the logic's "
                                 f"cells and area come from the flow bench's run)")
        log = hits[0]
    f = read_log_figures(log)
    missing = [k for k in FLOW_FIGURES if k not in f]
    if missing:
        raise DatasheetError(f"{log}: the flow bench printed no {', '.join(missing)}")
    lines.append(f"| logic (gapcap_ctrl): cells, area | {int(f['cells'])} cells, {f['area_um2']:.0f} um^2 "
                 f"| the logic's OpenROAD flow (sky130hd) |")
    return lines


def read_report(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (signoff writes it at the end of each run)")
    try:
        rep = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: not JSON: {err}") from err
    if not isinstance(rep, dict) or not {"verdict", "figures", "inputs"} <= rep.keys():
        raise DatasheetError(f"{path}: not signoff's report (verdict, figures, inputs)")
    return rep


# ---------------------------------------------------------------------------------------------
# the sources in the project: registers, pins, presets, plots

def register_map(sv: Path, md: Path) -> list[str]:
    """docs/logic.md's register map table (md), its addresses and names checked against the address
    list of rtl/regs.sv (sv): each address in both, under one name (CAL_SET and AddrCalSet)."""
    for p in (sv, md):
        if not p.is_file():
            raise DatasheetError(f"{p}: no such file")
    m = re.search(r"localparam\s+logic\s*\[[^\]]*\]\s*(Addr\w+\s*=.*?);", sv.read_text(), re.S)
    if not m:
        raise DatasheetError(f"{sv}: no localparam list of Addr... addresses")
    addrs = {}
    for name, width, value in re.findall(r"Addr(\w+)\s*=\s*(\d+)'h([0-9a-fA-F]+)", m.group(0)):
        addrs[int(value, 16)] = name
    if not addrs:
        raise DatasheetError(f"{sv}: the address list holds no NAME = N'hX entry")
    text = md.read_text().splitlines()
    try:
        start = next(i for i, l in enumerate(text) if l.strip() == "## Register map")
    except StopIteration:
        raise DatasheetError(f"{md}: no section '## Register map'") from None
    table, prose, i = [], [], start + 1
    while i < len(text) and not text[i].startswith("|"):
        if text[i].startswith("## "):
            break
        prose.append(text[i])
        i += 1
    while i < len(text) and text[i].startswith("|"):
        table.append((i + 1, text[i]))
        i += 1
    if len(table) < 3:
        raise DatasheetError(f"{md}: the register map section holds no table")
    seen = {}
    for n, line in table[2:]:
        cells = _cells(line)
        if not cells[0]:
            continue
        try:
            a = int(cells[0], 16)
        except ValueError:
            raise DatasheetError(f"{md}:{n}: address {cells[0]!r} is not hexadecimal") from None
        doc_name = re.sub(r"\s*\(.*\)$", "", cells[1]).strip()
        camel = "".join(w.capitalize() for w in doc_name.lower().split("_"))
        if addrs.get(a) != camel:
            raise DatasheetError(f"{md}:{n}: {cells[0]} {doc_name} against {sv.name}'s "
                                 f"{'Addr' + addrs[a] if a in addrs else 'no address there'}")
        seen[a] = doc_name
    missing = [f"0x{a:02X} Addr{n}" for a, n in sorted(addrs.items()) if a not in seen]
    if missing:
        raise DatasheetError(f"{md}: the register map lacks {sv.name}'s {', '.join(missing)}")
    return (["## Register map", "",
             f"From docs/logic.md (section 'Register map'), its {len(seen)} addresses and names checked "
             f"against rtl/regs.sv's address list; its opening paragraph (the read latency among it):", ""]
            + [l for l in prose if l.strip()] + [""]
            + [l for _, l in table])


def block_ports(path: Path) -> tuple[str, str]:
    """(the .subckt line's pins, the header's 'Ports:' paragraph) of a SPICE block file."""
    lines = path.read_text().splitlines()
    sub = next((l for l in lines if l.lower().startswith(".subckt ")), None)
    if sub is None:
        raise DatasheetError(f"{path}: no .subckt line")
    pins = " ".join(w for w in sub.split()[2:] if "=" not in w and w.lower() != "params:")
    try:
        i = next(k for k, l in enumerate(lines) if re.match(r"\*\s*Ports:", l))
    except StopIteration:
        raise DatasheetError(f"{path}: its header has no 'Ports:' paragraph") from None
    text = [re.sub(r"^\*\s*Ports:\s*", "", lines[i])]
    for l in lines[i + 1:]:
        if re.match(r"\*\s{2,}\S", l):          # a continuation, indented under its key
            text.append(l[1:].strip())
        else:
            break
    return pins, " ".join(text)


def pins_section(spice_dir: Path, cells: list[str]) -> list[str]:
    files = sorted(spice_dir.glob("*.spice"))
    if not files:
        raise DatasheetError(f"{spice_dir}: no block files")
    names = [p.stem for p in files]
    missing = [c for c in cells if c not in names]
    if missing:
        raise DatasheetError(f"{spice_dir}: no file for the cells {', '.join(missing)}")
    order = cells + [n for n in names if n not in cells]
    lines = ["## Pins and levels", "",
             "Each block's pins in its .subckt order and the levels its header states (spice/NAME.spice, "
             "'Ports:'); the leaf blocks first (signoff/gapcap.toml's cells), then the cells inside them, "
             "the levels that join them and the bench models.", "",
             "| block | pins | ports and levels |", "|---|---|---|"]
    for n in order:
        pins, text = block_ports(spice_dir / f"{n}.spice")
        lines.append(f"| {n} | {pins} | {text.replace('|', '/')} |")
    return lines


def plots_section(docs_dir: Path) -> list[str]:
    """Links to the plots beside the datasheet; a missing plot fails, except the optional ones,
    which are linked and said to be missing."""
    lines = ["## Plots", "", "Each plot names its run in its title.", ""]
    for name, what, required in PLOTS:
        p = docs_dir / name
        if p.is_file():
            lines.append(f"- [{what}]({name})")
        elif required:
            raise DatasheetError(f"{p}: no such plot")
        else:
            lines.append(f"- {what}: [{name}]({name}) is not drawn yet (missing)")
    return lines


# ---------------------------------------------------------------------------------------------
# the header: which run, which commit, which date

def git_commit(root: Path) -> str:
    try:
        out = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"], check=True,
                             capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise DatasheetError(f"{root}: no git commit to name ({err})") from err
    return out


def inputs_differ(root: Path, report: dict) -> list[str]:
    """The inputs that signoff read (report.json's hashes) that differ here or are missing."""
    out = []
    for rel, digest in sorted(report["inputs"].items()):
        p = root / rel
        if not p.is_file() or hashlib.sha256(p.read_bytes()).hexdigest() != digest:
            out.append(rel)
    return out


def files_date(paths: list[Path]) -> str:
    t = max(p.stat().st_mtime for p in paths)
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(t))


@dataclass
class Project:
    """Where build() reads the project's own files; Project.at(root) is the project's layout."""
    root: Path
    configs: tuple = CONFIGS            # (name, configuration file relative to root)
    regs_sv: Path | None = None
    logic_md: Path | None = None
    spice_dir: Path | None = None
    docs_dir: Path | None = None

    def __post_init__(self):
        self.root = Path(self.root)
        self.regs_sv = self.regs_sv or self.root / "rtl" / "regs.sv"
        self.logic_md = self.logic_md or self.root / "docs" / "logic.md"
        self.spice_dir = self.spice_dir or self.root / "spice"
        self.docs_dir = self.docs_dir or self.root / "docs"


def build(project: Project, run: Path, commit: str | None = None, run_label: str | None = None,
          presets: dict | None = None) -> str:
    """The datasheet's text from the run folder run (holding NAME/spec/... and NAME/report.json
    for each configuration; the first configuration is the lane's, the others are shown after it)."""
    if presets is None:
        from . import codes
        presets = codes.PRESETS
    root = project.root
    loaded, results, reports, spec_files = [], {}, {}, []
    for name, rel in project.configs:
        cfg = load_config(name, root / rel, root)
        spec_dir = run / name / "spec"
        results[name] = row_results(cfg, spec_dir)
        reports[name] = read_report(run / name / "report.json")
        spec_files += [spec_dir / "table.md", spec_dir / "values.csv"]
        loaded.append(cfg)
    main_cfg = loaded[0]
    main_spec = run / main_cfg.name / "spec"
    commit = commit or git_commit(root)
    differ = sorted({p for rep in reports.values() for p in inputs_differ(root, rep)})
    label = run_label or str(run)
    n_inputs = len({p for rep in reports.values() for p in rep["inputs"]})
    match = (f"all {n_inputs} inputs that signoff read match the files of commit {commit}" if not differ else
             f"{len(differ)} of the {n_inputs} inputs that signoff read differ from the files here "
             f"({', '.join(differ[:8])}{' and more' if len(differ) > 8 else ''}): this datasheet is "
             f"not that commit's")
    out = [
        "<!-- Generated by gapcap/datasheet.py (`make datasheet`); do not edit: rebuild it from a signoff run. -->",
        "# gapcap datasheet",
        "",
        f"Generated by gapcap/datasheet.py (`make datasheet RUN={label}`) from the `signoff run` in "
        f"{label} (configurations {', '.join(c.name for c in loaded)}), its tables dated "
        f"{files_date(spec_files)}, at commit {commit}: {match}.",
        "",
        "Verdicts of that run: " + "; ".join(f"{c.name}: SIGNOFF {reports[c.name]['verdict']}" for c in loaded)
        + " (only SIGNOFF PASS is signed off; what is open stands in signoff/pending).",
        "",
        "## Where each number comes from",
        "",
        f"- **{EXTRACTED}**: a transistor bench (lane, pad, cid, slicer_mm) with the drawn slicer and its "
        "trim DAC simulated as its C-only extraction from layout/slicer.py; every other block is its "
        "hand-written schematic with its estimated wire loads (signoff's netlist column says "
        "'schematic' for these rows).",
        "- **model**: the bit-by-bit link model with its parameters from the block benches of the same "
        "run at the same corner (themselves transistor runs with the extracted slicer), the logic on "
        "Verilator training it. A rate from the model is an estimate.",
        f"- **{SOURCE_LAYOUT}**: the run of the drawn cell's own configuration.",
        "- the logic bench and the logic's flow: as their rows say.",
        "",
        "A cell holds the figure at that corner: ' / ' between the values at each condition in the "
        "conditions column, the worst of the mismatch samples where there are samples; '-' where the "
        "row does not run at that corner. A figure "
        "outside the specification's limit is in bold. 'status' is signoff's.",
        "",
    ]
    for cfg in loaded:
        rel = cfg.path.relative_to(root) if cfg.path.is_relative_to(root) else cfg.path
        title = (f"## The specification's rows ({rel})" if cfg is main_cfg
                 else f"## The drawn slicer alone ({rel})")
        spec_dir = run / cfg.name / "spec"
        out += [title, ""] + spec_table(cfg, results[cfg.name], assumed_texts(spec_dir, results[cfg.name])) + [""]
    out += codes_section(main_spec, results[main_cfg.name], presets) + [""]
    out += energy_section(main_spec, results[main_cfg.name]) + [""]
    out += area_section(run, main_spec, results[main_cfg.name]) + [""]
    cells = _load_toml(main_cfg.path).get("library", {}).get("cells", [])
    out += register_map(project.regs_sv, project.logic_md) + [""]
    out += pins_section(project.spice_dir, list(cells)) + [""]
    out += plots_section(project.docs_dir)
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="build docs/datasheet.md from a signoff run")
    ap.add_argument("--run", default="build/signoff", help="the run folder (holding gapcap/ and slicer/)")
    ap.add_argument("--out", default="docs/datasheet.md")
    ap.add_argument("--commit", default=None, help="the commit to name (default: git HEAD)")
    a = ap.parse_args(argv)
    try:
        run = Path(a.run) if Path(a.run).is_absolute() else ROOT / a.run
        text = build(Project(ROOT), run, a.commit, run_label=a.run)
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"datasheet: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
