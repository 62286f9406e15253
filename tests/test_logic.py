"""Tests of the lane's logic (rtl/): PRBS7 generator against gapcap.prbs, serialiser byte order,
the crossing FIFO (every word in order; full, dropped writes and overflow), checker known answers (Icarus), the reset test, and training on the stand-in link model
(cocotb on Verilator): both routes, calibration known answers, a slicer offset beyond the trim
range, a dead route, a reset in the middle, the code search's selection, the clock-phase step on
the shared 6-bit phase code (an error-free run between two closed zones, one zone at four
places, N_half written, runs between zones in both orders and a tie, a crossing seen only at the
stressed threshold, no eye edge, the check rejecting one candidate and all three), the clock
codes' one-step rule (a MANUAL write 15 -> 0 on the shared code, and every step of a training),
the STATUS and RES_PHASE layouts, and bad inputs; the transmit die's code register clkpi_code
(Icarus: every single step up and down, the wrap 63 -> 0 among them, changes exactly two lines
at one edge, also when the bits arrive skewed; its reset value); the logic bench's own pieces: the reset
test's value check (a copy of rtl/ with wrong reset values), the judgement of its time-out,
restart and centre cases, the centre case's model expectation and parameters, and the planted
codestep bug (tests/faults/codestep_two_codes_at_once.patch on a copy of the project) that its
one-step check must report."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gapcap import codes, logic_bench, training
from gapcap.codes import NEUTRAL, REG_PRESETS
from gapcap.prbs import prbs7

import clock_tables

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
STANDIN = f"{LOGIC / 'standin_link.py'}:StandinLink"
TABLE = f"{LOGIC / 'standin_link.py'}:TableLink"


def _icarus(tmp: Path, top: str, files: list[Path], plusargs: list[str]) -> str:
    vvp = tmp / f"{top}.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, *map(str, files)],
                       capture_output=True, text=True)
    assert c.returncode == 0, f"iverilog failed on {top}: {c.stderr[-800:]}"
    r = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    assert r.returncode == 0, f"vvp failed on {top}: {r.stderr[-800:]}"
    return r.stdout


def _bits(lines: list[str], tag: str) -> list[np.ndarray]:
    return [np.array([int(ch) for ch in ln.split()[1]], dtype=np.uint8)
            for ln in lines if ln.startswith(tag + " ")]


# ---- PRBS7 generator and serialiser ----------------------------------------------------------

@pytest.mark.parametrize("seed", [0x7F, 0x55, 0x01, 0x40])
def test_prbs7_gen_matches_gapcap_prbs(tmp_path, seed):
    """prbs7_gen's words, bit 0 first, are gapcap.prbs.prbs7(n, seed) from the loaded seed on."""
    out = _icarus(tmp_path, "tb_prbs", [ROOT / "rtl/prbs7_gen.sv", ROOT / "rtl/ser16to8.sv",
                                        LOGIC / "tb_prbs.sv"], [f"+seed={seed:x}"])
    words = _bits(out.splitlines(), "word")
    assert len(words) == 40, f"tb_prbs printed {len(words)} words, expected 40"
    got = np.concatenate(words)
    ref = prbs7(got.size, seed)
    bad = np.flatnonzero(got != ref)
    assert bad.size == 0, f"seed {seed:#x}: generator differs from prbs7 at bits {bad[:8]}"


def test_ser16to8_sends_lower_byte_first(tmp_path):
    """ser16to8's bytes (d0 first) continue the generator's stream word by word, lower byte
    first: after the seed load the byte stream is prbs7 from a word boundary on."""
    out = _icarus(tmp_path, "tb_prbs", [ROOT / "rtl/prbs7_gen.sv", ROOT / "rtl/ser16to8.sv",
                                        LOGIC / "tb_prbs.sv"], ["+seed=55"])
    lines = out.splitlines()
    first_word = next(i for i, ln in enumerate(lines) if ln.startswith("word "))
    # bytes printed after the first word is shown, skipping the one that is in flight
    byts = _bits(lines[first_word + 1:], "byte")
    stream = np.concatenate(byts[1:60])
    ref = prbs7(16 * 45, 0x55)
    hits = [k for k in range(0, 16 * 4) if np.array_equal(ref[k:k + stream.size], stream)]
    assert hits, "the serialiser's byte stream is not a contiguous piece of the PRBS7 stream"
    assert hits[0] % 16 == 0, f"byte stream starts {hits[0]} bits into the sequence, not at a word"
    swapped = np.concatenate([np.concatenate([b2, b1]) for b1, b2 in zip(byts[1:59:2], byts[2:60:2])])
    assert not any(np.array_equal(ref[k:k + swapped.size], swapped) for k in range(64)), \
        "the stream with the bytes of each word swapped also matches: the order test is blind"


# ---- the crossing FIFO -------------------------------------------------------------------------

def _run_fifo(tmp: Path, mode: str) -> tuple[list[int], int]:
    out = _icarus(tmp, "tb_fifo", [ROOT / "rtl/sync2.sv", ROOT / "rtl/cdc_fifo.sv",
                                   LOGIC / "tb_fifo.sv"], [f"+mode={mode}"])
    lines = out.splitlines()
    words = [int(ln.split()[1], 16) for ln in lines if ln.startswith("read ")]
    ovf = [int(ln.split()[1]) for ln in lines if ln.startswith("overflow ")]
    assert len(ovf) == 1, f"tb_fifo printed {len(ovf)} overflow lines, expected 1"
    return words, ovf[0]


def test_fifo_passes_every_word_in_order(tmp_path):
    """64 words written at the lane's rate (one every second write cycle, the read side running)
    come out once each, in order, and the overflow flag stays clear."""
    words, ovf = _run_fifo(tmp_path, "run")
    assert words == [0x1000 + n for n in range(64)], f"read {[hex(w) for w in words[:12]]}..."
    assert ovf == 0, "overflow set at the lane's rate"


def test_fifo_full_drops_writes_and_flags_overflow(tmp_path):
    """With the read clock stopped, the first 8 of 12 writes fill the FIFO and the rest are
    dropped with overflow set; once reads run again exactly those 8 come out, in order."""
    words, ovf = _run_fifo(tmp_path, "stop")
    assert words == [0x1000 + n for n in range(8)], f"read {[hex(w) for w in words]}"
    assert ovf == 1, "writes into a full FIFO did not set overflow"


# ---- checker -----------------------------------------------------------------------------------

def _run_chk(tmp: Path, words: list[int], clr_at: int = -1) -> list[tuple[int, int, int]]:
    f = tmp / "words.hex"
    f.write_text("".join(f"{w:04x}\n" for w in words))
    out = _icarus(tmp, "tb_chk", [ROOT / "rtl/prbs7_chk.sv", LOGIC / "tb_chk.sv"],
                  [f"+words={f}", f"+n={len(words)}", f"+clr={clr_at}"])
    rows = [ln.split() for ln in out.splitlines() if ln.startswith("chk ")]
    assert len(rows) == len(words), f"tb_chk printed {len(rows)} rows for {len(words)} words"
    return [(int(r[2]), int(r[3]), int(r[4])) for r in rows]   # word_err, err_cnt, lock


def _prbs_words(n: int, seed: int = 0x7F) -> list[int]:
    b = prbs7(16 * n, seed).reshape(n, 16)
    return [int(sum(int(x) << i for i, x in enumerate(w))) for w in b]


def test_checker_clean_stream_locks(tmp_path):
    """A clean PRBS7 stream: no errors after the first word (reset history), lock after 4 good
    words (lock_words = 4), not before."""
    rows = _run_chk(tmp_path, _prbs_words(20, 0x2B))
    e0 = rows[0][1]
    assert all(r[1] == e0 for r in rows), f"errors grow on a clean stream: {[r[1] for r in rows]}"
    assert [r[2] for r in rows[1:4]] == [0, 0, 0], f"locked before 4 good words: {rows[:5]}"
    assert rows[4][2] == 1 and all(r[2] for r in rows[4:]), f"no lock after 4 good words: {rows[:6]}"


@pytest.mark.parametrize("bit", [3, 15])
def test_checker_single_flip_counts_three(tmp_path, bit):
    """One flipped bit counts 3 errors (the bit and the two later predictions that use it),
    also across a word boundary; lock drops at that word."""
    w = _prbs_words(20)
    w[10] ^= 1 << bit
    rows = _run_chk(tmp_path, w)
    base = rows[9][1]
    assert rows[19][1] - base == 3, f"flip at bit {bit}: {rows[19][1] - base} errors, expected 3"
    assert rows[10][0] == 1 and rows[10][2] == 0, f"flip at bit {bit}: word 10 not flagged {rows[10]}"


@pytest.mark.parametrize("fill, name", [(0x0000, "zeros"), (0xFFFF, "ones")])
def test_checker_stuck_line_counts_every_bit(tmp_path, fill, name):
    """A line stuck at 0 (the recurrence alone would pass it) or at 1 counts 16 errors a word."""
    rows = _run_chk(tmp_path, _prbs_words(8) + [fill] * 6)
    steps = np.diff([r[1] for r in rows[9:]])
    assert np.all(steps == 16), f"all {name}: errors per word {steps}, expected 16 each"
    assert not any(r[2] for r in rows[9:]), f"all {name}: the checker locks"


def test_checker_clear_and_saturation(tmp_path):
    """clr_i zeroes the count; 4200 all-zero words saturate it at 65535 (not wrap)."""
    rows = _run_chk(tmp_path, [0] * 10 + _prbs_words(4) + [0] * 20, clr_at=10)
    assert rows[10][1] == 0, f"count not cleared by clr: {rows[10]}"
    rows = _run_chk(tmp_path, [0] * 4200)
    assert rows[-1][1] == 65535, f"count after 4200 zero words = {rows[-1][1]}, expected 65535"
    assert rows[4094][1] == 16 * 4095, f"count before saturation {rows[4094][1]} != {16 * 4095}"


# ---- the transmit die's code register (clkpi_code) -----------------------------------------------

def _lines_int(code: int) -> int:
    return sum(b << i for i, b in enumerate(codes.cpi_lines(code)))


@pytest.fixture(scope="module")
def clkpi_run(tmp_path_factory):
    """tb_clkpi's printout (Icarus) on rtl/clkpi_code.sv, split by kind."""
    out = _icarus(tmp_path_factory.mktemp("clkpi"), "tb_clkpi",
                  [ROOT / "rtl/clkpi_code.sv", LOGIC / "tb_clkpi.sv"], [])
    rows = [ln.split() for ln in out.splitlines() if ln.strip() and "$finish" not in ln]
    assert rows and rows[-1] == ["end"], f"tb_clkpi did not finish: {out[-400:]}"
    return {k: [r[1:] for r in rows if r[0] == k] for k in ("reset", "step", "skew")}


def _check_step(row: list[str], kind: str) -> tuple[int, int]:
    frm, to, edges, n_lines = (int(x) for x in row[:4])
    before, after = int(row[4], 16), int(row[5], 16)
    assert before == _lines_int(frm), f"{kind} {frm} -> {to}: lines before {row[4]}, expected code {frm}'s"
    assert after == _lines_int(to), f"{kind} {frm} -> {to}: lines after {row[5]}, expected code {to}'s"
    assert edges == 1, f"{kind} {frm} -> {to}: the lines changed at {edges} clock edges, expected one"
    assert n_lines == 2, f"{kind} {frm} -> {to}: {n_lines} lines changed, expected two"
    diff = before ^ after
    units = {i // 4 for i in range(64) if diff >> i & 1}
    # up: the unit j with (to + j) mod 16 = 0 moves; down: the one with (from + j) mod 16 = 0
    up = to == (frm + 1) % 64
    want = (-(to if up else frm)) % 16
    assert units == {want}, f"{kind} {frm} -> {to}: units {sorted(units)} moved, expected unit {want}"
    return frm, to


def test_clkpi_code_every_single_step_changes_two_lines(clkpi_run):
    """Every code c and both steps c -> c + 1 and c -> c - 1 (mod 64, so 63 -> 0 and 0 -> 63 are
    among them): the 64 lines go from code c's decode (gapcap.codes.cpi_lines) to the new code's at
    exactly one clock edge, exactly two lines change, and they are the one unit the step moves."""
    rows = clkpi_run["step"]
    assert len(rows) == 128, f"tb_clkpi printed {len(rows)} steps, expected 128"
    seen = {_check_step(r, "step") for r in rows}
    want = {(c, (c + 1) % 64) for c in range(64)} | {(c, (c - 1) % 64) for c in range(64)}
    assert seen == want, f"steps missing: {sorted(want - seen)[:8]}"
    assert (63, 0) in seen and (0, 63) in seen, "the wrap was not stepped"


def test_clkpi_code_skewed_bits_change_once(clkpi_run):
    """A step whose six sideband bits arrive one at a time, 1.2 ns apart across a clock edge (31 ->
    32 and back, all six bits changing; 15 -> 16; 63 -> 0): the register takes no mixed sample, and
    the lines still change once, two of them, from the old code's to the new code's."""
    rows = clkpi_run["skew"]
    got = [_check_step(r, "skew") for r in rows]
    assert got == [(31, 32), (32, 31), (15, 16), (63, 0)], f"skewed steps {got}"


def test_clkpi_code_reset_value():
    """clkpi_code's lines in reset, and after its release with the sideband at the same code, are
    the decode of its reset code, which is the CDLY register's reset code (codes.CDLY_RESET, 16):
    every unit at phase 1 (q); the parameter in the RTL says 16."""
    src = (ROOT / "rtl" / "clkpi_code.sv").read_text()
    m = re.search(r"parameter logic \[5:0\] ResetCode = 6'd(\d+)", src)
    assert m and int(m.group(1)) == codes.CDLY_RESET == 16, f"clkpi_code's ResetCode {m and m.group(1)}"
    assert codes.cpi_lines(16) == [0, 1, 0, 0] * 16, "code 16: every unit at phase 1"


def test_clkpi_code_reset_lines(clkpi_run):
    """tb_clkpi's lines while reset is held and after its release are code 16's decode."""
    rows = clkpi_run["reset"]
    assert len(rows) == 2, f"tb_clkpi printed {len(rows)} reset lines, expected 2"
    for r in rows:
        assert int(r[0], 16) == _lines_int(16), f"lines {r[0]} in and after reset, expected code 16's"


# ---- reset test --------------------------------------------------------------------------------

def test_reset_no_unknown_outputs(tmp_path):
    """The Icarus reset test of rtl/ counts no X or Z output bit after reset, and every port and
    register holds its documented reset value, at both strap values."""
    rt = logic_bench.reset_test(tmp_path)
    assert rt["unknowns"] == 0, f"gapcap_ctrl has {rt['unknowns']} unknown output bits after reset"
    assert rt["mismatches"] == 0, f"reset values differ from the register map: {rt['lines']}"


def test_reset_test_sees_unreset_register(tmp_path):
    """A copy of rtl/ whose register block forgets dly's reset value leaves the register reads of
    it (DLY, RES_CODES: 5 bits) unknown: the reset test counts at least those 5 bits."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    src = (rtl / "regs.sv").read_text()
    patched = src.replace("      dly_q          <= 5'd10;\n", "", 1)
    assert patched != src, "the patch did not apply"
    (rtl / "regs.sv").write_text(patched)
    n = logic_bench.reset_test(tmp_path / "run", rtl)["unknowns"]
    assert n >= 5, f"a register without its reset value gave reset_unknowns = {n}, expected >= 5"


def _edit(path: Path, old: str, new: str) -> None:
    src = path.read_text()
    assert src.count(old) == 1, f"{path.name}: {old!r} found {src.count(old)} times, expected once"
    path.write_text(src.replace(old, new))


def test_reset_test_sees_wrong_reset_values(tmp_path):
    """A copy of rtl/ with three wrong reset values: TO_CAL 1000 (both straps), the short route's
    cs preset 8 (strap 0 only: CODES) and cs_o's output register 7 (both straps: the port and
    OUT_CODES, which shows it): the reset test names exactly those, at the right straps, and
    counts 7 mismatches and no unknown bit."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    _edit(rtl / "regs.sv", "to_cal_q       <= 16'd1024;", "to_cal_q       <= 16'd1000;")
    _edit(rtl / "regs.sv", "CodesShort = {1'b1, 3'd3, 3'd4, 4'd9}", "CodesShort = {1'b1, 3'd3, 3'd4, 4'd8}")
    _edit(rtl / "seq.sv", "cs_q        <= 4'd8;", "cs_q        <= 4'd7;")
    rt = logic_bench.reset_test(tmp_path / "run", rtl)
    assert rt["unknowns"] == 0, f"unknown bits {rt['unknowns']}"
    got = sorted(ln.split(" = ")[0] for ln in rt["lines"])
    want = sorted([f"route_long {s_}: {w}" for s_ in (0, 1) for w in ("register 0d", "register 16", "cs_o")]
                  + ["route_long 0: register 02"])
    assert got == want, f"mismatches named {got}, expected {want} (all: {rt['lines']})"
    assert rt["mismatches"] == 7, f"{rt['mismatches']} mismatches counted, expected 7"


def test_reset_test_fails_without_sources(tmp_path):
    """An empty source folder is an error, not a count of 0."""
    with pytest.raises(RuntimeError, match="no SystemVerilog"):
        logic_bench.reset_test(tmp_path / "run", tmp_path)


# ---- training on the stand-in ------------------------------------------------------------------

@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """The Verilator build of gapcap_ctrl and a stand-in parameter file."""
    import sys
    sys.path.insert(0, str(LOGIC))
    from standin_link import standin_params
    d = tmp_path_factory.mktemp("logic_sim")
    b = training.build(d)
    p = d / "standin_params.json"
    standin_params().to_json(p)
    return {"build": Path(b["build_dir"]), "params": p, "dir": d}


def _case(sim, name, route="long", seed=1, **kw):
    kw.setdefault("model", STANDIN)
    return training.run_case(sim["build"], sim["params"], route, name, seed,
                             sim["dir"] / f"{name}.json", **kw)


@pytest.mark.parametrize("route", ["long", "short"])
def test_training_routes_done(sim, route):
    """Both routes train to DONE well within 250 us with codes inside the search windows."""
    r = _case(sim, f"route_{route}", route)
    assert r["status"] == "done", f"{route}: {r['status']} {r['fail_step']} {r['reason']}"
    assert 0 < r["training_us"] < 250, f"{route}: training took {r['training_us']} us"
    assert 2 <= r["codes"]["cs"] <= 15 and 1 <= r["codes"]["gm"] <= 7, f"{route}: codes {r['codes']}"
    rl = REG_PRESETS[route].rl_code
    assert r["codes"]["rl"] == rl, f"{route}: rl {r['codes']['rl']} is not the route's preset {rl}"
    assert r["outputs"]["idle"] == 0, f"{route}: the far driver is left idle"
    assert logic_bench.judge("long", r) is None, f"{route}: judged a miss: {logic_bench.judge('long', r)}"


def _sm(code: int) -> int:
    return -(code & 31) if code & 32 else code & 31


@pytest.mark.parametrize("off", [(20.0, -10.0), (-10.0, 20.0)])
def test_calibration_known_answer(sim, off):
    """Offsets (+20, -10) mV and the reverse, 2 mV a trim step: the calibrated trims are -10 and
    +5 steps (each within one step), each on its own slicer."""
    r = _case(sim, f"cal_{int(off[0])}", offset_mv=off, max_cycles=700)
    assert r["status"] == "timeout", f"the case was stopped at 700 cycles: {r['status']}"
    got = (_sm(r["codes"]["trim_e"]), _sm(r["codes"]["trim_o"]))
    want = (-off[0] / 2.0, -off[1] / 2.0)
    assert abs(got[0] - want[0]) <= 1 and abs(got[1] - want[1]) <= 1, \
        f"offsets {off} mV: calibrated trims {got} steps, expected {want}"


@pytest.mark.parametrize("off, even", [((90.0, 0.0), True), ((0.0, -90.0), False)])
def test_offset_beyond_range_fails_in_calibration(sim, off, even):
    """A 90 mV offset (the trim reaches 62 mV) on one slicer fails in IDLE_CAL with "offset
    beyond trim range", flagged on that slicer only."""
    r = _case(sim, f"off_{int(off[0])}_{int(off[1])}", offset_mv=off)
    assert r["status"] == "fail" and r["fail_step"] == "IDLE_CAL", f"{off}: {r['status']} {r['fail_step']}"
    assert r["reason"] == "offset beyond trim range", f"{off}: reason {r['reason']}"
    assert (r["cal_fail_even"], r["cal_fail_odd"]) == (even, not even), \
        f"{off}: flags even {r['cal_fail_even']} odd {r['cal_fail_odd']}"


def test_dead_route_fails_no_lock(sim):
    """A dead route fails in ALIGN with "no lock" (its time-out), not later."""
    r = _case(sim, "dead", dead=True)
    assert (r["status"], r["fail_step"], r["reason"]) == ("fail", "ALIGN", "no lock"), \
        f"dead route: {r['status']} {r['fail_step']} {r['reason']}"


def test_reset_in_training_trains_again(sim):
    """rst_ni low for 10 cycles at cycle 3000 (in SEARCH): training restarts and ends DONE."""
    r = _case(sim, "mid_reset", restart_at=3000)
    assert r["resets"] == 2, f"the reset was not applied: resets = {r['resets']}"
    assert r["writes"] == 0, f"{r['writes']} register writes made, expected none (the strap sets the presets)"
    assert r["status"] == "done", f"after the reset: {r['status']} {r['reason']}"
    assert logic_bench.judge("reset", r) is None, "judged a miss"


def test_search_selects_centre_of_longest_best_run(sim):
    """TableLink's spans: the longest run of the best span is cs 6..10 (cs 12 ties alone), then
    gm 3..4 (gm 6 alone): the search picks cs = 8 and gm = 3 (centre, rounded down)."""
    # the neutral code (gm 4) and both windows' radii at their largest: the whole window swept
    r = _case(sim, "table", model=TABLE, writes=training.neutral_writes("long", full_window=True))
    assert r["status"] == "done", f"table: {r['status']} {r['reason']}"
    assert (r["codes"]["cs"], r["codes"]["gm"]) == (8, 3), f"table: chose {r['codes']}"
    spans = {(t["cs"], t["gm"]): t["score"] for t in r["trace"] if t["scored"] > 0}
    assert spans[(12, 4)] == spans[(8, 4)] > spans[(11, 4)], f"table spans not as designed: {spans}"


@pytest.mark.parametrize("phase_ns", [0.0, 3.9])
def test_alignment_finds_swapped_interleave(sim, phase_ns):
    """With the odd slicer taking the earlier bit of each pair the alignment locks only in the
    second interleave order (slip 16..31) and training ends DONE, at two receive-clock phases."""
    r = _case(sim, f"swapped_{phase_ns}", model=f"{LOGIC / 'standin_link.py'}:SwappedLink",
              rx_phase_ns=phase_ns)
    assert r["status"] == "done", f"swapped order, phase {phase_ns}: {r['status']} {r['reason']}"
    assert 16 <= r["slip"] <= 31, f"swapped order locked at slip {r['slip']}, expected 16..31"


def test_codes_write_replaces_strap_presets(sim):
    """On the long strap (presets cs 10, gm 4, rl 4), CODES written with cs 6, gm 5, rl 3, then
    CTRL.restart: the sequencer restarts from the written codes (ALIGN at cs 6, gm 5; rl_o = 3
    held through training) and ends DONE."""
    r = _case(sim, "codes_write", route="long",
              writes=[(0x02, 6 | 5 << 4 | 3 << 7 | 1 << 10), (0x00, 1)])
    assert r["writes"] == 2, f"{r['writes']} register writes made, expected 2"
    assert r["status"] == "done", f"written codes: {r['status']} {r['reason']}"
    assert r["codes"]["rl"] == 3 and r["outputs"]["rl"] == 3, f"rl after the write: {r['codes']}"
    first_al = next(t for t in r["trace"] if t["step"] == "ALIGN")
    assert (first_al["cs"], first_al["gm"]) == (6, 5), f"ALIGN started at {first_al}, not the written codes"


@pytest.mark.parametrize("strap", [0, 1])
def test_strap_selects_presets(sim, strap):
    """With no register write the start codes are the strapped route's presets (long cs 10,
    gm 4, rl 4; short cs 9, gm 4, rl 3), whatever route the model runs: at cycle 500 (ALIGN)
    the outputs hold them."""
    want = REG_PRESETS["long" if strap else "short"]
    r = _case(sim, f"strap_{strap}", route="short", route_long=bool(strap), writes=(), max_cycles=500)
    assert r["writes"] == 0 and r["route_long"] == strap, f"writes {r['writes']}, strap {r['route_long']}"
    got = (r["outputs"]["cs"], r["outputs"]["gm"], r["outputs"]["rl"])
    assert got == (want.cs_code, want.gm_code, want.rl_code), \
        f"strap {strap}: start codes {got}, expected the {want.route} presets {want}"


def test_strap_presets_agree_with_codes(tmp_path):
    """The reset test's outputs after reset at each strap value hold the rl of gapcap.codes'
    presets (long 4, short 3), and the CODES reset values in rtl/regs.sv are codes.REG_PRESETS:
    the presets are stated once in the RTL and once in Python, and these must agree."""
    rt = logic_bench.reset_test(tmp_path)
    assert rt["unknowns"] == 0 and rt["mismatches"] == 0, f"reset test: {rt}"
    for strap, route in ((0, "short"), (1, "long")):
        log = (tmp_path / f"vvp_route_long_{strap}.log").read_text()
        m = re.search(r"route_long (\d): cs=(\w+) gm=(\w+) idle=(\d) rl=(\w+)", log)
        assert m and int(m.group(1)) == strap, f"strap {strap}: no output line in the reset test's log"
        assert int(m.group(5), 16) == REG_PRESETS[route].rl_code, f"strap {strap}: rl {m.group(5)} after reset"
    src = (ROOT / "rtl" / "regs.sv").read_text()
    for name, route in (("CodesLong", "long"), ("CodesShort", "short")):
        m = re.search(name + r"\s*=\s*\{1'b1, 3'd(\d), 3'd(\d), 4'd(\d+)\}", src)
        assert m, f"rtl/regs.sv: no {name} localparam"
        p = REG_PRESETS[route]
        assert tuple(int(g) for g in m.groups()) == (p.rl_code, p.gm_code, p.cs_code), \
            f"rtl/regs.sv {name} = {m.groups()} (rl, gm, cs), codes.REG_PRESETS[{route!r}] = {p}"


def _scored(r: dict) -> list[tuple[int, int]]:
    """(cs, gm) of each scored candidate, in the order scored."""
    out, last = [], 0
    for t in r["trace"]:
        if t["scored"] != last:
            out.append((t["cs"], t["gm"]))
            last = t["scored"]
    return out


def test_walk_from_preset_finds_the_run(sim):
    """TableLink from the long strap's presets (cs 10, gm 4; radius 1): the cs walk scores 9, 10,
    11 (lower: the window ends), then down 8, 7, 6 and 5 (lower: stop), never 2..4 or 12..15;
    the run 6..10 gives cs 8 as the whole window's sweep does; the gm walk at cs 8 scores 3, 4,
    5, then 2, and picks 3."""
    r = _case(sim, "walk_table", model=TABLE)
    assert r["status"] == "done", f"walk: {r['status']} {r['reason']}"
    assert (r["codes"]["cs"], r["codes"]["gm"]) == (8, 3), f"walk chose {r['codes']}"
    want = [(9, 4), (10, 4), (11, 4), (8, 4), (7, 4), (6, 4), (5, 4), (8, 3), (8, 4), (8, 5), (8, 2)]
    assert _scored(r) == want, f"candidates scored {_scored(r)}, expected {want}"


def test_walk_climbs_past_the_window(sim):
    """TableLink seeded at cs 4, gm 4 (CODES written, radius 1): the window 3..5 rises, so the
    walk goes on up while each code reaches the best span (6..10 at the full span) and stops at
    11 (lower); no walk down (the best run does not start at the window's start): cs 8."""
    r = _case(sim, "walk_up", model=TABLE, writes=[(0x02, 4 | 4 << 4 | 4 << 7 | 1 << 10), (0x00, 1)])
    assert r["status"] == "done", f"walk up: {r['status']} {r['reason']}"
    cs_scored = [c for c, g in _scored(r)[:9]]
    assert cs_scored == [3, 4, 5, 6, 7, 8, 9, 10, 11], f"cs scored {cs_scored}"
    assert r["codes"]["cs"] == 8, f"walk up chose cs {r['codes']['cs']}, expected 8"


def test_walk_is_local(sim):
    """The walk is a local search: seeded at the isolated full-span code cs 12 with radius 0
    (CODES and CS_WIN written), it scores 12, 13 (lower) and 11 (lower) and keeps cs 12, where
    the whole window's sweep (test_search_selects_centre_of_longest_best_run) picks cs 8."""
    writes = [(0x02, 12 | 4 << 4 | 4 << 7 | 1 << 10), (0x0B, 2 | 15 << 4 | 0 << 8), (0x00, 1)]
    r = _case(sim, "walk_local", model=TABLE, writes=writes)
    assert r["status"] == "done", f"walk local: {r['status']} {r['reason']}"
    cs_scored = [c for c, g in _scored(r)[:3]]
    assert cs_scored == [12, 13, 11], f"cs scored {cs_scored}, expected [12, 13, 11]"
    assert r["codes"]["cs"] == 12, f"walk from 12 chose cs {r['codes']['cs']}, expected 12"


def test_neutral_writes_layout():
    """neutral_writes: CODES = cs 8, gm 4, the route's rl, idle 1 (unequal fields: a shifted field
    is caught); with full_window the radii 15 and 7 in CS_WIN and GM_WIN with the reset windows
    2..15 and 2..7; CTRL.restart last."""
    w = training.neutral_writes("short", full_window=True)
    assert w[0] == (0x02, NEUTRAL.cs_code | NEUTRAL.gm_code << 4 | 3 << 7 | 1 << 10) == (0x02, 8 | 4 << 4 | 3 << 7 | 1024), w
    assert w[1:] == [(0x0B, 0xF2 | 15 << 8), (0x0C, 0x72 | 7 << 8), (0x00, 1)], w
    assert training.neutral_writes("long", full_window=False) == [(0x02, 8 | 4 << 4 | 4 << 7 | 1024), (0x00, 1)]


def test_manual_mode_passes_register_codes(sim):
    """CTRL.manual = 1 holds the sequencer in MANUAL and puts CODES (cs 5, gm 2, rl 6, idle 0),
    TRIM (even 0x25 = -5, odd 0x07 = +7), DLY (3) and CDLY (43: the sixth bit set) on the outputs
    (the clock codes by single steps: 250 cycles are enough for 7 + 27 steps at 4 cycles each)."""
    writes = [(0x02, 5 | 2 << 4 | 6 << 7), (0x03, 0x25 | 0x07 << 6), (0x04, 3), (0x1D, 43), (0x00, 2)]
    r = _case(sim, "manual", writes=writes, max_cycles=250)
    assert r["step"] == "MANUAL", f"step after CTRL.manual = 1: {r['step']}"
    want = {"cs": 5, "gm": 2, "idle": 0, "rl": 6, "trim_e": 0x25, "trim_o": 0x07, "dly": 3, "cdly": 43}
    assert r["outputs"] == want, f"MANUAL outputs {r['outputs']}, expected {want}"
    assert r["out_cdly"] == {"cdly": 43, "target": 43, "stepping": False}, r["out_cdly"]


def _check_single_steps(r: dict, gap: int = 4) -> None:
    """Every change of the delay codes' outputs is one code step of one of them, at least gap
    cycles after the one before."""
    st = r["delay_steps"]
    prev = None
    for cyc, cdly, dly in st:
        if prev is not None:
            moved = abs(cdly - prev[1]) + abs(dly - prev[2])
            assert moved == 1, f"a change by {moved} code steps at cycle {cyc}: {prev} -> {[cyc, cdly, dly]}"
            assert cyc - prev[0] >= gap, f"two steps {cyc - prev[0]} cycles apart at cycle {cyc}"
        prev = (cyc, cdly, dly)


def test_manual_write_steps_one_code_at_a_time(sim):
    """MANUAL with CDLY written 15, then (after it has reached 15) 0: the shared code's output
    goes 15, 14, ..., 0, one step every 4 cycles (32 ns; codestep's StepGap), fifteen steps; the
    fine code stays at DLY's 10."""
    writes = [(0x1D, 15), (0x00, 2)] + [(0x01, 0)] * 60 + [(0x1D, 0)]
    r = _case(sim, "manual_steps", writes=writes, max_cycles=200)
    assert r["step"] == "MANUAL" and r["outputs"]["cdly"] == 0 and r["outputs"]["dly"] == 10, r["outputs"]
    st = r["delay_steps"]
    # the way down from 15: the changes after the output first reached 15
    i15 = next(i for i, s_ in enumerate(st) if s_[1] == 15)
    down = st[i15:]
    assert [s_[1] for s_ in down] == list(range(15, -1, -1)), f"the shared code went {[s_[1] for s_ in down]}"
    gaps = [b[0] - a[0] for a, b in zip(down[1:], down[2:])]
    assert min(gaps) >= 4, f"steps {gaps} cycles apart"
    assert gaps.count(4) >= 10, f"steps {gaps} cycles apart: expected every 4 cycles once started"
    _check_single_steps(r)


def test_dly_write_above_20_sets_20(sim):
    """DLY written 31 in MANUAL: the register holds 20, the fine code's highest (21 codes), and the
    output steps 10 -> 20, all twenty lines dt1..dt20 on, one line a step."""
    r = _case(sim, "dly_clamp", writes=[(0x04, 31), (0x00, 2)], max_cycles=120)
    assert r["step"] == "MANUAL" and r["outputs"]["dly"] == 20, f"fine code after DLY = 31: {r['outputs']}"
    assert [s_[2] for s_ in r["delay_steps"]] == list(range(11, 21)), f"the fine code went {r['delay_steps']}"
    _check_single_steps(r)


def test_phase_scan_needs_the_sideband_settle(sim):
    """The shared code reaches the link model 36 cycles after it leaves the logic (the sideband's 32
    and the transmit die's register's 4): with CPI_SETTLE written 0 the scan's trials count words
    taken at the code before, so the default window 4..28 reads 5..28 (code 4's trial counts words
    at code 3, in error; code 29's its own, in error too); at the reset value (48) it reads 4..28
    (test_phase_picks_the_eye_centre)."""
    r = _case(sim, "phase_no_settle", writes=[(0x22, 0), (0x00, 1)])
    assert r["phase"]["error_free"] == _span(5, 28), \
        f"without the sideband's settle the scan read {r['phase']['error_free']}, expected 5..28"


def test_max_cycles_is_a_timeout(sim):
    """A case stopped by its cycle limit reports status "timeout" and is judged a miss."""
    r = _case(sim, "short_limit", max_cycles=1000)
    assert r["status"] == "timeout", f"stopped at 1000 cycles: {r['status']}"
    assert logic_bench.judge("long", r) is not None, "a time-out is judged as trained"


# ---- clock phase ---------------------------------------------------------------------------------

def _window(name: str) -> str:
    return f"{LOGIC / 'standin_link.py'}:{name}"


def _align_cdly(r: dict) -> int:
    """The shared delay code ALIGN locked at: the last trace entry of ALIGN."""
    al = [t for t in r["trace"] if t["step"] == "ALIGN"]
    assert al, "the trace holds no ALIGN entry"
    return al[-1]["cdly"]


def _phase_done(r: dict, name: str, centre: int, rule: str, free: list[int]) -> None:
    """Training DONE with the shared code centre from rule in both phase steps, the scan's map
    free, the search at that code, and every delay-code change a single step."""
    assert r["status"] == "done", f"{name}: {r['status']} {r['fail_step']} {r['reason']}"
    assert r["phase"]["error_free"] == free, f"{name}: error-free codes {r['phase']['error_free']}, expected {free}"
    assert r["phase"]["rule"] == rule, f"{name}: rule {r['phase']}, expected {rule}"
    assert r["codes"]["cdly"] == centre and r["outputs"]["cdly"] == centre, \
        f"{name}: trained cdly {r['codes']['cdly']} (output {r['outputs']['cdly']}), expected {centre}"
    assert r["codes"]["dly"] == 10 and r["outputs"]["dly"] == 10, f"{name}: the fine code moved: {r['codes']}"
    steps = [t["step"] for t in r["trace"]]
    assert "PHASE" in steps and "REPHASE" in steps, f"{name}: phase steps missing from the trace"
    assert steps.index("PHASE") < steps.index("SEARCH") < steps.index("REPHASE") < steps.index("CHECK"), \
        f"{name}: steps out of order: {steps}"
    search = {t["cdly"] for t in r["trace"] if t["step"] == "SEARCH"}
    assert search == {centre}, f"{name}: the search ran at shared codes {search}, expected {centre}"
    _check_single_steps(r)


def _span(lo: int, hi: int) -> list[int]:
    return list(range(lo, hi + 1))


def _but(*zones: tuple[int, int]) -> list[int]:
    return [k for k in range(64) if not any(lo <= k <= hi for lo, hi in zones)]


@pytest.mark.parametrize("model, centre, rule, free, align_at", [
    # between two zones: the run's centre, rounded down
    ("StandinLink", 16, "between two zones", _span(4, 28), 16),      # zones 0..3, 29..63: the reset code
    ("Window5to26", 15, "between two zones", _span(5, 26), 16),      # even length 22: 5 + 21 // 2
    # one zone at x (rounded half up): x + 16 or x - 16, inside 0..63 with more room
    ("Window0to40", 36, "one zone - N_half", _span(0, 40), 16),      # zone 41..63, x 52: 36
    ("Window10to63", 21, "one zone + N_half", _span(10, 63), 16),    # zone 0..9, x 4.5 -> 5: 21
    ("ZoneMid", 24, "one zone - N_half", _but((38, 41)), 16),        # x 39.5 -> 40: 24 (room 24) over 56 (room 7)
    ("ZoneAtAlign", 32, "one zone + N_half", _but((14, 17)), 0),     # x 15.5 -> 16: 32 (room 31) over 0 (room 0)
    ("ZoneLow", 21, "one zone + N_half", _but((3, 6)), 16),          # x 4.5 -> 5: 21
    ("ZoneHigh", 40, "one zone - N_half", _but((54, 57)), 16),       # x 55.5 -> 56: 40
])
def test_phase_picks_the_eye_centre(sim, model, centre, rule, free, align_at):
    """The phase scan over the 64 shared codes at the stressed threshold finds the closed zones of
    a known window and sets the eye's centre by the rule in both phase steps; training ends DONE
    with that code on cpi_o; ALIGN locks at the first of its codes (CDLY 16, then 0, 24, 8) that
    is error-free."""
    r = _case(sim, f"phase_{model}", model=_window(model))
    _phase_done(r, model, centre, rule, free)
    assert _align_cdly(r) == align_at, f"{model}: ALIGN locked at code {_align_cdly(r)}, expected {align_at}"


def test_phase_half_ui_register(sim):
    """PHASE_SET's N_half written 7 (bits 12:8, phase words 32 kept): one zone 54..57 (x 55.5,
    rounded half up 56) gives x - 7 = 49 (room 14) over x + 7 = 63 (room 0)."""
    r = _case(sim, "phase_half7", model=_window("ZoneHigh"), writes=[(0x19, 32 | 7 << 8), (0x00, 1)])
    _phase_done(r, "ZoneHigh, N_half 7", 49, "one zone - N_half", _but((54, 57)))


@pytest.mark.parametrize("model, free, centre", [
    ("RunsShortFirst", _span(3, 8) + _span(12, 27), 19),    # 6 then 16: the second wins
    ("RunsLongFirst", _span(2, 17) + _span(21, 26), 9),     # 16 then 6: the first wins
    ("RunsTie", _span(2, 7) + _span(12, 17), 4),            # 6 and 6: the first wins
])
def test_phase_longest_run_between_zones(sim, model, free, centre):
    """Two error-free runs between closed zones, of unequal length in both orders, and a tie: the
    longest run's centre is set (the first run on a tie)."""
    r = _case(sim, f"phase_{model}", model=_window(model))
    _phase_done(r, model, centre, "between two zones", free)
    assert r["phase"]["zones"] == 3, f"{model}: {r['phase']['zones']} zones, expected 3"


@pytest.mark.parametrize("seed", [1, 2])
def test_phase_stressed_scan_sees_a_crossing_between_codes(sim, seed):
    """Every code error-free at the calibrated threshold, codes 9 and 10 in error at the stressed
    one (CrossingBetweenCodes): the scan, at the stressed threshold, sees the zone 9..10 and the
    choice is x + 16 = 26 (x = 9.5, rounded half up), at two noise seeds. The calibration's rule
    (the last trim code with ones >= half) puts each trim within one step of the threshold the
    stand-in's offset needs (0 mV: 0 steps; noise 1.4 mV against 2 mV a step), so the stressed
    threshold, 24 steps above it, lies above the stand-in's STRESS_MV (10 mV)."""
    import sys
    sys.path.insert(0, str(LOGIC))
    from standin_link import CrossingBetweenCodes
    r = _case(sim, f"phase_crossing_{seed}", model=_window("CrossingBetweenCodes"), seed=seed)
    _phase_done(r, f"crossing, seed {seed}", 26, "one zone + N_half", _but((9, 10)))
    for s_ in ("trim_e", "trim_o"):
        t = _sm(r["codes"][s_])
        assert abs(t) <= 1, f"seed {seed}: calibrated {s_} {t} steps, expected 0 +- 1 (no offset)"
        assert 2.0 * (t + 24) > CrossingBetweenCodes.STRESS_MV, f"seed {seed}: stressed {s_} at {t + 24} steps"


@pytest.mark.parametrize("model, step", [("Window0to63", "PHASE"), ("StressClosesEye", "REPHASE")])
def test_phase_without_an_eye_edge_fails(sim, model, step):
    """Every code error-free at the stressed threshold (no closed zone, Window0to63): no eye edge,
    FAIL in PHASE with reason 6. None error-free there (StressClosesEye: every code error-free at
    the calibrated threshold): PHASE keeps ALIGN's code 16 (rule none) and SEARCH runs, then
    REPHASE fails with reason 6. Either way the shared code goes back to 16."""
    r = _case(sim, f"phase_noedge_{model}", model=_window(model))
    assert (r["status"], r["fail_step"], r["reason"]) == ("fail", step, "no eye edge"), \
        f"{model}: {r['status']} {r['fail_step']} {r['reason']}"
    # at fail_o the output is still on its way back from code 63, one step every 4 cycles
    assert r["out_cdly"]["target"] == 16, f"{model}: cdly going to {r['out_cdly']}, expected 16"
    assert r["phase"]["rule"] == "none", r["phase"]
    _check_single_steps(r)


@pytest.mark.parametrize("model, centre, cand, flag", [
    ("CheckRejects", 17, 1, False),       # c0 = 16 fails at calibrated - PhStress; c0 + 1 passes
    ("CheckRejectsAll", 16, 3, True),     # 16, 17 and 15 all fail: c0 kept, the check flag set
])
def test_phase_check_rejects_a_candidate(sim, model, centre, cand, flag):
    """The check's two trials at the calibrated trims +- PhStress: a candidate that errs at the
    lower one is rejected for the next (c0, c0 + 1, c0 - 1); where all three are, c0 is kept and
    RES_PHASE's check flag set; training ends DONE (CHECK at the calibrated threshold)."""
    r = _case(sim, f"phase_{model}", model=_window(model))
    _phase_done(r, model, centre, "between two zones", _span(4, 28))
    assert (r["phase"]["cand"], r["phase"]["check_failed"]) == (cand, flag), r["phase"]


def test_phase_no_error_free_code_keeps_align_code(sim):
    """A link that locks but flips one decision in 64 at every delay code: PHASE's scan finds no
    error-free code and keeps the code ALIGN locked at (16, rule none) for SEARCH, which then
    finds no error-free code and fails (reason 3); the shared code stays at 16."""
    r = _case(sim, "phase_none", model=_window("NoisyLink"))
    assert (r["status"], r["fail_step"], r["reason"]) == ("fail", "SEARCH", "no code error-free"), \
        f"noisy link: {r['status']} {r['fail_step']} {r['reason']}"
    assert r["phase"]["error_free"] == [] and r["phase"]["rule"] == "none", f"noisy link: {r['phase']}"
    assert r["outputs"]["cdly"] == 16 and r["codes"]["cdly"] == 16, f"cdly {r['outputs']['cdly']}, expected 16"
    assert logic_bench.judge("long", r), "a failed training is judged as trained"


def test_align_without_any_eye_fails_no_lock(sim):
    """No delay code samples inside the eye: ALIGN tries its codes and fails "no lock" at its
    time-out, having tried at least codes 16, 0, 24 and 8."""
    r = _case(sim, "phase_noeye", model=_window("WindowNone"))
    assert (r["status"], r["fail_step"], r["reason"]) == ("fail", "ALIGN", "no lock"), \
        f"no eye: {r['status']} {r['fail_step']} {r['reason']}"
    tried = {t["cdly"] for t in r["trace"] if t["step"] == "ALIGN"}
    assert {16, 0, 24, 8} <= tried, f"ALIGN tried shared codes {sorted(tried)}, expected 16, 0, 24, 8"
    _check_single_steps(r)


def test_res_phase_layout_decoded():
    """RES_PHASE (0x1B): cdly 5:0, rule 7:6, candidate 9:8, check flag 10, zones 14:11; the map's
    64 bits from PHASE_MAP (codes 0..15), PHASE_MAP_HI (16..31), PHASE_MAP_2 (32..47) and
    PHASE_MAP_3 (48..63); unequal fields."""
    from gapcap.cocotb_link import decode_res_phase
    d = decode_res_phase(45 | 2 << 6 | 1 << 8 | 0 << 10 | 5 << 11, 1 << 3 | 1 << 17 | 1 << 31 | 1 << 40 | 1 << 63)
    assert d == {"cdly": 45, "rule": "one zone + N_half", "cand": 1, "check_failed": False,
                 "zones": 5, "error_free": [3, 17, 31, 40, 63]}, d
    d = decode_res_phase(3 | 3 << 6 | 3 << 8 | 1 << 10 | 15 << 11, 0)
    assert (d["cdly"], d["rule"], d["cand"], d["check_failed"], d["zones"]) == (3, "one zone - N_half", 3, True, 15), d


def test_status_layout_decoded():
    """STATUS (0x01): step 3:0, fail_step 7:4, reason 10:8, done 11, fail 12, lock 13, cal_fail
    even 14, odd 15; unequal values in every field so a shifted field is caught."""
    from gapcap.cocotb_link import decode_status
    st = 8 | 3 << 4 | 6 << 8 | 1 << 12 | 1 << 15
    d = decode_status(st)
    assert (d["step"], d["fail_step"], d["reason"]) == ("FAIL", "PHASE", "no eye edge"), d
    assert (d["done"], d["fail"], d["lock"], d["cal_fail_even"], d["cal_fail_odd"]) == \
        (False, True, False, False, True), d
    d = decode_status(7 | 2 << 4 | 5 << 8 | 1 << 11 | 1 << 13 | 1 << 14)
    assert (d["step"], d["fail_step"], d["reason"]) == ("DONE", "ALIGN", "time-out"), d
    assert (d["done"], d["fail"], d["lock"], d["cal_fail_even"], d["cal_fail_odd"]) == \
        (True, False, True, True, False), d


def test_run_after_training_counts_errors(sim):
    """post_cycles: a clean link gives DONE and 0 errors in 2000 cycles after training (judged a
    pass for a mixed case); a link that turns noisy after training gives DONE, then errors in the
    run after it (judged a miss)."""
    r = _case(sim, "post_clean", post_cycles=2000)
    assert r["status"] == "done" and r["checker_errors"] == 0, f"clean: {r['status']} {r['checker_errors']}"
    assert r["post_cycles"] == 2000 and r["post_errors"] == 0 and r["post_lock"], \
        f"clean link after training: {r['post_cycles']} cycles, {r['post_errors']} errors, lock {r['post_lock']}"
    assert r["training_us"] == pytest.approx(r["cycles_since_release"] * 8e-3), "training time includes the run after it"
    ok = dict(r, post_cycles=logic_bench.POST_CYCLES)
    assert logic_bench.judge("long_tx_slow_rx_fast", ok) is None, "a clean run after training is a miss"
    r = _case(sim, "post_late", model=_window("LateErrorsLink"), post_cycles=2000)
    assert r["status"] == "done" and r["checker_errors"] == 0, f"late errors: {r['status']} {r['checker_errors']}"
    assert r["post_errors"] > 30, f"a link flipping 1 in 64 after training: {r['post_errors']} errors counted"
    bad = dict(r, post_cycles=logic_bench.POST_CYCLES)
    assert logic_bench.judge("long_tx_fast_rx_slow", bad), "errors after training pass a mixed case"
    assert logic_bench.judge("long_tx_fast_rx_slow", dict(ok, post_cycles=100)), "a short run after training passes"


@pytest.mark.parametrize("args", ["rl, trim_e, trim_o", "rl, trim_e, trim_o, dly=8"])
def test_model_without_delay_codes_is_refused(sim, tmp_path, args):
    """A model whose set_rx_codes takes no dly or no cdly keyword is refused before the simulation
    runs (a delay code would not reach it)."""
    f = tmp_path / "old_model.py"
    f.write_text("import sys\nsys.path.insert(0, %r)\nfrom standin_link import StandinLink\n"
                 "class OldLink(StandinLink):\n"
                 "    def set_rx_codes(self, %s):\n"
                 "        super().set_rx_codes(rl, trim_e, trim_o)\n" % (str(LOGIC), args))
    with pytest.raises(ValueError, match="cdly"):
        training.run_case(sim["build"], sim["params"], "long", "x", 1, tmp_path / "x.json",
                          model=f"{f}:OldLink")


# ---- bad inputs and the bench's judgement ------------------------------------------------------

def test_garbled_params_fail_clearly(tmp_path):
    """A garbled, incomplete or missing parameter file raises ValueError naming the problem."""
    g = tmp_path / "garbled.json"
    g.write_text('{"corner": "typical", "vdd_v": 1.8,')
    with pytest.raises(ValueError, match="not JSON"):
        training.run_case(tmp_path, g, "long", "x", 1, tmp_path / "x.json", model=STANDIN)
    i = tmp_path / "incomplete.json"
    i.write_text(json.dumps({"corner": "typical", "vdd_v": 1.8}))
    with pytest.raises(ValueError, match="missing"):
        training.run_case(tmp_path, i, "long", "x", 1, tmp_path / "x.json", model=STANDIN)
    with pytest.raises(ValueError, match="missing"):
        training.run_case(tmp_path, tmp_path / "none.json", "long", "x", 1, tmp_path / "x.json",
                          model=STANDIN)


def test_bad_model_and_route_fail_clearly(sim, tmp_path):
    """An unknown model class or file, or a route other than long/short, raises ValueError."""
    with pytest.raises(ValueError, match="no class"):
        training.run_case(sim["build"], sim["params"], "long", "x", 1, tmp_path / "x.json",
                          model=f"{LOGIC / 'standin_link.py'}:Nothing")
    with pytest.raises(ValueError, match="missing"):
        training.run_case(sim["build"], sim["params"], "long", "x", 1, tmp_path / "x.json",
                          model=f"{tmp_path / 'none.py'}:X")
    with pytest.raises(ValueError, match="route"):
        training.run_case(sim["build"], sim["params"], "medium", "x", 1, tmp_path / "x.json",
                          model=STANDIN)


def test_judge_expectations():
    """The bench's judgement: DONE with errors, a calibration failure on the wrong slicer or in
    the wrong step, and a dead route that 'trains' are misses; the right outcomes are not."""
    done = {"status": "done", "checker_errors": 0, "resets": 1}
    assert logic_bench.judge("long", done) is None, "a clean DONE is judged a miss"
    assert logic_bench.judge("long", dict(done, checker_errors=3)), "DONE with errors passes"
    assert logic_bench.judge("reset", done), "a reset case without its reset passes"
    cal = {"status": "fail", "reason": "offset beyond trim range", "fail_step": "IDLE_CAL",
           "cal_fail_even": True, "cal_fail_odd": False}
    assert logic_bench.judge("offset", cal) is None, "the expected calibration failure is a miss"
    assert logic_bench.judge("offset", dict(cal, cal_fail_even=False, cal_fail_odd=True)), \
        "a failure flagged on the odd slicer passes the even-slicer case"
    assert logic_bench.judge("offset", dict(cal, reason="no lock", fail_step="ALIGN")), \
        "a failure for another reason passes the calibration case"
    dead = {"status": "fail", "fail_step": "ALIGN", "reason": "no lock"}
    assert logic_bench.judge("dead", dead) is None, "the failure in ALIGN with no lock is a miss"
    assert logic_bench.judge("dead", {"status": "fail"}), "a failure with no step or reason passes"
    assert logic_bench.judge("dead", dict(dead, fail_step="IDLE_CAL", reason="offset beyond trim range")), \
        "a calibration failure passes the dead route"
    assert logic_bench.judge("dead", dict(dead, reason="time-out")), "a time-out in ALIGN passes"
    assert logic_bench.judge("dead", dict(dead, fail_step="PHASE")), "a failure in PHASE passes"
    assert logic_bench.judge("dead", done), "a dead route that trains passes"
    assert logic_bench.judge("dead", {"status": "timeout"}), "a dead route that times out passes"


def test_judge_one_step_rule():
    """The bench's one-step check: single steps 4 cycles apart pass; a change by two code steps,
    two steps 3 cycles apart, or a jump to the reset codes without a reset are misses; the jump
    to cdly 16, dly 10 right after rst_ni's assertion is not a step."""
    done = {"status": "done", "checker_errors": 0, "resets": 1}
    ok = [[10, 16, 10], [14, 15, 10], [18, 14, 10], [22, 14, 9]]
    assert logic_bench.judge("long", dict(done, delay_steps=ok)) is None
    assert "2 steps" in logic_bench.judge("long", dict(done, delay_steps=ok + [[30, 12, 9]]))
    assert "3 cycles" in logic_bench.judge("long", dict(done, delay_steps=ok + [[25, 13, 9]]))
    jump = ok + [[40, 16, 10]]
    assert logic_bench.judge("long", dict(done, delay_steps=jump)), "a jump without a reset passes"
    assert logic_bench.single_steps(dict(done, delay_steps=jump, reset_at=[39])) is None
    assert logic_bench.single_steps(dict(done, delay_steps=jump + [[42, 17, 10]], reset_at=[39])), \
        "a step 2 cycles after the reset's jump passes"


def test_step_cycles_of_the_last_training():
    """step_cycles: each step's cycles from the trace, counting only the training after the last
    reset or restart."""
    tr = [{"step": s_, "cycle": c} for s_, c in (
        ("IDLE_CAL", 10), ("ALIGN", 400), ("PHASE", 600), ("SEARCH", 2000),      # reset here
        ("IDLE_CAL", 3020), ("ALIGN", 3450), ("PHASE", 3610), ("SEARCH", 5540), ("REPHASE", 11000),
        ("CHECK", 13100), ("DONE", 14300))]
    assert logic_bench.step_cycles({"trace": tr}) == {
        "IDLE_CAL": 430, "ALIGN": 160, "PHASE": 1930, "SEARCH": 5460, "REPHASE": 2100, "CHECK": 1200}


def test_trained_instants_follow_the_delay_tables():
    """trained_instants on the typical parameter file (with the made-up clock tables of
    tests/cases/clock_tables_standin.json) and unequal shared-code tables, 20 ps a code on the even
    slicer's and 26 ps on the odd one's: one shared code later moves the even instant 0.04 UI and
    the odd one 0.052 UI later (mod 1), so swapped tables are caught; one fine code later moves each
    by its own fine table's step (unequal between 10 and 11); the eye's width lies in (0, 1] UI."""
    p = clock_tables.load(ROOT / "tests" / "cases" / "model_params_typical.json")
    p.t_cdly_e_s = [20e-12 * k for k in range(64)]
    p.t_cdly_o_s = [26e-12 * k for k in range(64)]
    c = {"cs": 10, "gm": 4, "rl": 4, "dly": 10, "cdly": 10}
    a = logic_bench.trained_instants(p, "long", c)
    b = logic_bench.trained_instants(p, "long", dict(c, cdly=11))
    f = logic_bench.trained_instants(p, "long", dict(c, dly=11))
    assert p.t_dly_e_s[11] - p.t_dly_e_s[10] != pytest.approx(p.t_dly_o_s[11] - p.t_dly_o_s[10], abs=0.2e-12), \
        "the fine tables' steps at 10 -> 11 are equal: a swap of them would pass"
    for s_, cstep, tab in (("e", 0.04, p.t_dly_e_s), ("o", 0.052, p.t_dly_o_s)):
        assert (b[s_] - a[s_]) % 1.0 == pytest.approx(cstep, abs=1e-9), (s_, a, b)
        assert (f[s_] - a[s_]) % 1.0 == pytest.approx((tab[11] - tab[10]) / 500e-12, abs=1e-9), (s_, a, f)
    assert 0.0 < a["eye_width_ui"] <= 1.0, a


def test_therm_code_reads_clkbufs_fine_lines():
    """dt_o carries the fine code as thermometer lines: bits 0..k-1 set is code k (0, 1, 10 and 20
    known, as codes.dt_therm writes them); a gap, a set line above a clear one, a bit past the 20th
    or a negative value is refused, never read as a code."""
    from gapcap.cocotb_link import therm_code
    assert [therm_code(v) for v in (0, 1, 0x3FF, (1 << 20) - 1)] == [0, 1, 10, 20]
    for k in (0, 7, 20):
        v = sum(b << i for i, b in enumerate(codes.dt_therm(k)))
        assert therm_code(v) == k, f"dt_therm({k}) read back as {therm_code(v)}"
    for bad in (0b101, 0b10, 1 << 19, 1 << 20, -1):
        with pytest.raises(ValueError, match="dt_o"):
            therm_code(bad)


# ---- the bench's added cases: time-outs, restart and MANUAL in a trial, the centring -------------

def _trace(*steps: tuple[str, int]) -> list[dict]:
    return [{"step": s_, "cycle": c} for s_, c in steps]


def test_judge_timeouts():
    """A time-out case passes only as a FAIL in its own step with reason "time-out", STATUS.step
    FAIL, step_o's last step FAIL, and the step lasting its written time-out +- 4 cycles (PHASE,
    TO_PHASE 1000 in to_phase); another step, another reason, a wrong length or a DONE miss."""
    c = logic_bench.CASES["to_phase"]
    assert (c["step"], c["to"]) == ("PHASE", 1000) and (0x1A, 1000) in c["writes"], c
    ok = {"status": "fail", "fail_step": "PHASE", "reason": "time-out", "step": "FAIL",
          "trace": _trace(("START", 1), ("IDLE_CAL", 16), ("ALIGN", 449), ("PHASE", 609), ("FAIL", 1611))}
    assert logic_bench.judge("to_phase", ok) is None, logic_bench.judge("to_phase", ok)
    assert logic_bench.judge("to_phase", dict(ok, fail_step="SEARCH")), "a time-out of SEARCH passes"
    assert logic_bench.judge("to_phase", dict(ok, reason="no eye edge")), "another reason passes"
    assert logic_bench.judge("to_phase", dict(ok, step="DONE")), "STATUS.step DONE passes"
    short = dict(ok, trace=ok["trace"][:-1] + [{"step": "FAIL", "cycle": 1590}])
    assert "lasted 981" in logic_bench.judge("to_phase", short), logic_bench.judge("to_phase", short)
    assert logic_bench.judge("to_phase", {"status": "done", "checker_errors": 0}), "a DONE passes"
    for name, step in (("to_idle_cal", "IDLE_CAL"), ("to_search", "SEARCH"), ("to_rephase", "REPHASE"),
                       ("to_check", "CHECK")):
        assert logic_bench.CASES[name]["step"] == step, name


def test_judge_restart_cases():
    """The restart case passes only as DONE with START entered seven times (the release, the
    case's first CTRL.restart and the five in a trial), no FAIL, and every step after the last;
    the MANUAL case with MANUAL entered five times. A missing restart, a FAIL in between, a
    skipped step or a FAIL at the end is a miss."""
    steps = [("IDLE_CAL", 20), ("ALIGN", 453), ("PHASE", 613), ("SEARCH", 2591), ("REPHASE", 3200),
             ("CHECK", 5287), ("DONE", 6462)]
    starts = [569, 881, 1195, 1510, 1823]
    tr = _trace(("START", 1), ("IDLE_CAL", 14), ("START", 19), ("IDLE_CAL", 20),
                *[x for c in starts for x in (("START", c), ("IDLE_CAL", c + 1))][:-1],
                *[(s_, c + 1803) for s_, c in steps])
    ok = {"status": "done", "checker_errors": 0, "resets": 1, "trace": tr}
    assert logic_bench.CASES["restart"]["seen"] == ("START", 7), logic_bench.CASES["restart"]["seen"]
    assert logic_bench.judge("restart", ok) is None, logic_bench.judge("restart", ok)
    assert "entered 6 times" in logic_bench.judge("restart", dict(ok, trace=tr[:4] + tr[6:])), "a lost restart passes"
    mid = tr[:8] + [{"step": "FAIL", "cycle": 1050}] + tr[8:]
    assert "FAIL entered at cycle 1050" in logic_bench.judge("restart", dict(ok, trace=mid)), "a FAIL between passes"
    assert "skipped" in logic_bench.judge("restart", dict(ok, trace=[t for t in tr if t["step"] != "REPHASE"]))
    assert logic_bench.judge("restart", dict(ok, status="fail", fail_step="IDLE_CAL",
                                             reason="offset beyond trim range")), "a FAIL passes"
    man = [{"step": "MANUAL", "cycle": t["cycle"] - 8} if t["step"] == "START" and t["cycle"] in starts else t
           for t in tr]
    assert logic_bench.judge("manual", dict(ok, trace=man)) is None, logic_bench.judge("manual", dict(ok, trace=man))
    assert logic_bench.judge("manual", ok), "the MANUAL case without MANUAL passes"


def test_restart_writes_timing():
    """timed_writes puts each write at its index, the gaps filled with writes to the read-only
    STATUS; indices that do not rise are refused. The restart case's writes: the narrowed search,
    CAL_SET 255 words, CTRL.restart; five restarts, FIRST_AFTER - 2, then LINK_AFTER - 1, + 0,
    + 1, + 2 cycles after the one before, each with CAL_SET 16 words at once and (but the last)
    255 again LINK_CAL_AT later; the MANUAL case the same with MANUAL entered MANUAL_CYCLES before
    each restart and left then."""
    assert logic_bench.timed_writes((0, 0x0B, 5), (3, 0x00, 1)) == [(0x0B, 5), (0x01, 0), (0x01, 0), (0x00, 1)]
    with pytest.raises(ValueError, match="not after"):
        logic_bench.timed_writes((3, 0x00, 1), (2, 0x00, 1))
    assert (logic_bench.FIRST_AFTER, logic_bench.LINK_AFTER, logic_bench.LINK_CAL_AT) == (552, 313, 150)
    assert logic_bench.RESTART_OFFSETS == (-2, -1, 0, 1, 2)
    for name, manual in (("restart", False), ("manual", True)):
        w = logic_bench.CASES[name]["writes"]
        real = [(k, x) for k, x in enumerate(w) if x != (0x01, 0)]
        want = [(0, (0x0B, 10 | 10 << 4)), (1, (0x0C, 4 | 4 << 4)), (2, (0x06, 255 | 16 << 8)), (3, (0x00, 1))]
        for i, last in ((553, False), (865, False), (1178, False), (1492, False), (1807, True)):
            want += [(i - 8, (0x00, 2)), (i, (0x00, 0))] if manual else [(i, (0x00, 1))]
            want += [(i + 1, (0x06, 16 | 16 << 8))] + ([] if last else [(i + 150, (0x06, 255 | 16 << 8))])
        assert real == want, f"{name}: writes {real}, expected {want}"


def test_judge_centre():
    """The centre case passes only as DONE by the rule between two zones at the model's centre
    +- 1 code, with the one-zone rule's codes at least 1.5 codes away (else the case cannot tell
    the rules apart) and both instants 0.5 +- 0.1 UI; the one-zone rule's code, the wrong rule,
    fewer than two zones or missing figures are misses."""
    pe = {"zones": [4.6, 24.2], "centre": 14.4, "one_zone": [17, 12]}
    ok = {"status": "done", "checker_errors": 0, "resets": 1, "codes": {"cdly": 14},
          "phase": {"rule": "between two zones", "zones": 2}, "phase_expect": pe,
          "instants": {"e": 0.47, "o": 0.49, "eye_width_ui": 0.97}}
    assert logic_bench.judge("centre", ok) is None, logic_bench.judge("centre", ok)
    assert logic_bench.judge("centre", dict(ok, codes={"cdly": 15})) is None, "a code 0.6 from the centre is a miss"
    assert "trained shared code 17" in logic_bench.judge("centre", dict(ok, codes={"cdly": 17}))
    assert "trained shared code 12" in logic_bench.judge("centre", dict(ok, codes={"cdly": 12}))
    assert "phase rule" in logic_bench.judge("centre", dict(ok, phase={"rule": "one zone + N_half", "zones": 1}))
    assert "cannot tell" in logic_bench.judge("centre", dict(ok, phase_expect=dict(pe, one_zone=[15, 12])))
    assert "cannot test" in logic_bench.judge("centre", dict(ok, phase_expect=dict(pe, zones=[4.6], centre=None)))
    assert logic_bench.judge("centre", {k: v for k, v in ok.items() if k != "phase_expect"}), "no expectation passes"
    assert "0.650" in logic_bench.judge("centre", dict(ok, instants={"e": 0.47, "o": 0.65, "eye_width_ui": 0.97}))


def test_phase_expectation_known_answers():
    """phase_expectation from the model alone, on the typical parameter file with the made-up
    clock tables of tests/cases/clock_tables_standin.json (15.625 ps a code and a small
    nonlinearity; the file's other fields from the interpolator's blocks). At typical (the long
    route's presets, dly 10) two zones, 22.78 and 54.78, 32 codes (one UI) apart, the centre 38.78
    between them and the one-zone rule's 39, 7 and 39; at the centre case's parameters (12.5 ps a
    code, the receive clock 150 ps earlier) two zones, 0.4 and 40.5, 40.1 codes apart, the centre
    20.46 and the one-zone rule's 16, 57 and 25. (The figures follow the parameter file: its receive
    path with the four-stage spine driver is about 9 ps slower than the one before, 23.58 / 55.58.)
    Cross-checked by trained_instants, which reads no zone: at the code nearest each zone the even
    instant lies within a code's step of the crossings' middle, (1 + W) / 2 after the eye's left
    edge, and at the code nearest the centre within one of W / 2."""
    typ = clock_tables.load(ROOT / "tests" / "cases" / "model_params_typical.json")
    codes_ = {"cs": 10, "gm": 4, "rl": 4, "dly": 10}
    pe = logic_bench.phase_expectation(typ, "long", codes_)
    assert [round(x, 2) for x in pe["zones"]] == [22.78, 54.78], pe
    assert pe["centre"] == pytest.approx(38.78, abs=0.01) and pe["one_zone"] == [39, 7, 39], pe
    p = logic_bench.centre_params(typ, **logic_bench.CASES["centre"]["centre"])
    pe2 = logic_bench.phase_expectation(p, "long", codes_)
    assert [round(x, 1) for x in pe2["zones"]] == [0.4, 40.5], pe2
    assert pe2["centre"] == pytest.approx(20.46, abs=0.05) and pe2["one_zone"] == [16, 57, 25], pe2
    for prm, e, step in ((typ, pe, 15.625e-12 / 500e-12), (p, pe2, 12.5e-12 / 500e-12)):
        for x, at in [(x, None) for x in e["zones"]] + [(e["centre"], "centre")]:
            ins = logic_bench.trained_instants(prm, "long", dict(codes_, cdly=int(round(x))))
            w = ins["eye_width_ui"]
            want = w / 2 if at else (1 + w) / 2
            off = (ins["e"] - want + 0.5) % 1.0 - 0.5
            assert abs(off) <= step * 1.3, f"code {round(x)}: instant {ins['e']:.3f} UI, expected {want:.3f} +- a step"


def test_centre_params():
    """centre_params scales both shared tables to 14 ps a code on average (code 63 at 882 ps, the
    table's shape kept: each code's share of code 63 unchanged), moves both receive-clock delays
    by -150 ps, names the change in source, and leaves every other field alone."""
    typ = clock_tables.load(ROOT / "tests" / "cases" / "model_params_typical.json")
    p = logic_bench.centre_params(typ, 14e-12, -150e-12)
    for name in ("t_cdly_e_s", "t_cdly_o_s"):
        a, b = getattr(typ, name), getattr(p, name)
        assert b[63] == pytest.approx(882e-12, rel=1e-12), (name, b[63])
        assert [x / b[63] for x in b] == pytest.approx([x / a[63] for x in a], rel=1e-12), name
        assert "centre case" in p.source[name], p.source[name]
    assert p.t_rxclk_rise_s == pytest.approx(typ.t_rxclk_rise_s - 150e-12, abs=1e-18)
    assert p.t_rxclk_fall_s == pytest.approx(typ.t_rxclk_fall_s - 150e-12, abs=1e-18)
    assert p.t_dly_e_s == typ.t_dly_e_s and p.trim_data_mv == typ.trim_data_mv, "other fields changed"


def test_codestep_fault_caught_by_one_step_check(tmp_path):
    """The deliberate test bug tests/faults/codestep_two_codes_at_once.patch (the shared code
    moves two codes at once when two or more away), applied with patch -p1 to a copy of the
    project (its parameter files with the made-up clock tables of tests/cases): the logic bench's
    to_phase case (its time-out still met: PHASE's first move, 16 to 0, is made in steps of two)
    is reported missed by the one-step check, the only failure."""
    import sys
    copy = tmp_path / "gapcap_copy"
    for d in ("rtl", "gapcap", "tests/logic", "tests/faults"):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests" / "cases").mkdir(parents=True)
    for corner in ("typical", "slow", "fast"):
        clock_tables.write(ROOT / "tests" / "cases" / f"model_params_{corner}.json",
                           copy / "tests" / "cases" / f"model_params_{corner}.json")
    patch = copy / "tests" / "faults" / "codestep_two_codes_at_once.patch"
    assert patch.read_text().startswith("This is a deliberate test bug"), "the patch does not say what it is"
    p = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, f"the patch did not apply: {p.stdout}{p.stderr}"
    assert "cdly_q + 6'd2" in (copy / "rtl" / "codestep.sv").read_text(), "the patch changed nothing"
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "gapcap.logic_bench", "--cases", "to_phase", "--jobs", "1",
                        "--out", str(copy / "build" / "run")], cwd=copy, capture_output=True, text=True, env=env)
    assert r.returncode == 0, f"the bench did not run on the patched copy: {r.stderr[-1500:]}"
    assert re.search(r"^failures = 1$", r.stdout, re.M), f"expected 1 failure: {r.stdout[-800:]}"
    missed = [ln for ln in r.stderr.splitlines() if " missed: " in ln]
    assert len(missed) == 1 and "case to_phase missed: the delay codes moved by 2 steps" in missed[0], \
        f"the one-step check did not report the patched codestep: {missed or r.stderr[-1500:]}"
