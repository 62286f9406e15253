"""Tests of gapcap.spice.read_wrdata and gapcap.spice.figures on small files in tests/cases.

The wrdata files are cut from an ngspice 45 `wrdata` of v(a) and v(b) (pairs of columns:
time, value), then damaged by hand: cut mid-row, one row only, a non-numeric entry, an extra
column, time going back, a NaN.
"""
from pathlib import Path

import numpy as np
import pytest

from gapcap import spice
from gapcap.spice import figures, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(a)", "v(b)"]


def test_good_file():
    """A good file gives time and both vectors, 7 rows, values as written."""
    d = read_wrdata(CASES / "wrdata_good.txt", NAMES)
    assert sorted(d) == sorted(["time"] + NAMES), f"keys {sorted(d)}"
    assert all(d[n].size == 7 for n in d), f"row counts {[d[n].size for n in d]}, expected 7"
    assert d["time"][3] == 8e-13, f"time[3] = {d['time'][3]}, expected 8e-13"
    assert d["v(a)"][6] == 6.4e-3, f"v(a)[6] = {d['v(a)'][6]}, expected 6.4e-3"
    assert d["v(b)"][6] == 2.04730186e-05, f"v(b)[6] = {d['v(b)'][6]}, expected 2.04730186e-05"


def test_good_file_with_header():
    """A file written with `set wr_vecnames` (a header line) reads like the plain one."""
    d = read_wrdata(CASES / "wrdata_named.txt", NAMES)
    g = read_wrdata(CASES / "wrdata_good.txt", NAMES)
    assert np.array_equal(d["v(b)"], g["v(b)"][:6]), "the header file's v(b) differs from the plain file's"


@pytest.mark.parametrize("case, says", [
    ("wrdata_truncated.txt", "ragged"),
    ("wrdata_one_row.txt", "too short"),
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_ragged.txt", "ragged"),
    ("wrdata_backwards.txt", "not monotonic"),
    ("no_such_file.txt", "missing"),
])
def test_bad_files_raise_with_name(case, says):
    """Truncated, one-row, garbled, ragged, backwards and missing files raise ValueError naming the file."""
    with pytest.raises(ValueError) as err:
        read_wrdata(CASES / case, NAMES)
    assert case in str(err.value), f"the error does not name the file: {err.value}"
    assert says in str(err.value), f"the error for {case} does not say '{says}': {err.value}"


def test_wrong_vector_count_raises():
    """Asking for three vectors from a two-vector file raises ValueError."""
    with pytest.raises(ValueError, match="expected 6 columns"):
        read_wrdata(CASES / "wrdata_good.txt", NAMES + ["v(c)"])


def test_nan_entry_raises():
    """A NaN in the table (a diverged run) should raise ValueError naming the file."""
    with pytest.raises(ValueError, match="wrdata_nan.txt"):
        read_wrdata(CASES / "wrdata_nan.txt", NAMES)


def test_garbled_first_row_raises():
    """A garbled first data row (not a header of names) should raise, not be dropped silently."""
    with pytest.raises(ValueError, match="wrdata_garbled_first.txt"):
        read_wrdata(CASES / "wrdata_garbled_first.txt", NAMES)


def test_figures_from_a_log():
    """figures reads `name = number` lines (echo, print, meas), keeps the last of a name, skips the rest."""
    f = figures((CASES / "bench_log.txt").read_text())
    expect = {"vb_end": 0.7674663, "eye_mv": 767.4663, "neg_ps": -56.25, "tiny_a": 1.5e-9, "small_ua": 0.25}
    assert f == expect, f"figures gave {f}, expected {expect}"


def _rc_deck(last_echo: str) -> str:
    return ("* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 2n\n.control\nset num_threads=1\nrun\n"
            f"meas tran vb find v(b) at=2n\n{last_echo}\n.endc\n.end\n")


def test_run_deck_needs_its_done_line(tmp_path):
    """A deck that never prints its completion figure is a failed run, not an empty pass."""
    text = spice.run_deck(_rc_deck('echo "rc_done = 1"'), tmp_path / "ok", done="rc_done")
    assert spice.figures(text)["rc_done"] == 1, "the completion figure was not read"
    with pytest.raises(spice.SimulationError, match="did not finish"):
        spice.run_deck(_rc_deck('echo "something = 1"'), tmp_path / "cut", done="rc_done")


def test_run_deck_error_line_fails(tmp_path):
    """An ngspice error (an unknown subcircuit) fails the run with the error named."""
    deck = "* bad\nx1 a 0 nosuchcell\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path / "bad")
