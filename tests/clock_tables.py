"""Test helper: a parameter file with the made-up clock-code tables of
tests/cases/clock_tables_standin.json in place of its own four (t_cdly_e_s, t_cdly_o_s: 64 shared
phase codes; t_dly_e_s, t_dly_o_s: 21 fine codes). The committed corner files of tests/cases were
measured on the clock blocks before the phase interpolator (32 shared and 16 fine codes), so the
tests that read them take these tables instead; the files' other fields are kept as measured.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from gapcap.params import ModelParams

CASES = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "clock_tables_standin.json"
NAMES = ("t_cdly_e_s", "t_cdly_o_s", "t_dly_e_s", "t_dly_o_s")


def tables() -> dict:
    """The four made-up tables (lists of seconds); a file without one of them is an error."""
    d = json.loads(TABLES.read_text())
    missing = [n for n in NAMES if n not in d]
    if missing:
        raise ValueError(f"{TABLES} has no {missing}")
    return {n: [float(x) for x in d[n]] for n in NAMES}


def params_dict(path: Path) -> dict:
    """The parameter file's JSON with the four tables replaced (and their source saying so)."""
    d = json.loads(Path(path).read_text())
    d.update(tables())
    src = dict(d.get("source") or {})
    for n in NAMES:
        src[n] = "tests/cases/clock_tables_standin.json (made up for the tests, not measured)"
    d["source"] = src
    return d


def load(path: Path) -> ModelParams:
    """ModelParams of the file at path with the made-up clock tables (checked)."""
    d = params_dict(path)
    d["rl_ohm"] = [math.inf if x is None else float(x) for x in d["rl_ohm"]]
    p = ModelParams(**d)
    p.check()
    return p


def write(src: Path, dst: Path) -> Path:
    """Writes src with the made-up clock tables to dst (a file ModelParams.from_json reads)."""
    load(src).to_json(Path(dst))
    return Path(dst)
