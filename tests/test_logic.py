"""Tests of the lane's logic (rtl/): PRBS7 generator against gapcap.prbs, serialiser byte order,
the crossing FIFO (every word in order; full, dropped writes and overflow), checker known answers (Icarus), the reset test, and training on the stand-in link model
(cocotb on Verilator): both routes, calibration known answers, a slicer offset beyond the trim
range, a dead route, a reset in the middle, the code search's selection, the clock-phase step
(known windows, windows at either end, no error-free code, two runs in both orders, a tie), the
STATUS layout, and bad inputs."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gapcap import logic_bench, training
from gapcap.codes import NEUTRAL, REG_PRESETS
from gapcap.prbs import prbs7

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


# ---- reset test --------------------------------------------------------------------------------

def test_reset_no_unknown_outputs(tmp_path):
    """The Icarus reset test of rtl/ counts no X or Z output bit after reset."""
    assert logic_bench.reset_test(tmp_path) == 0, "gapcap_ctrl has unknown outputs after reset"


def test_reset_test_sees_unreset_register(tmp_path):
    """A copy of rtl/ whose register block forgets dly's reset value leaves dly_o (4 bits) and
    the register read of it unknown: the reset test counts at least those 4 bits."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    src = (rtl / "regs.sv").read_text()
    patched = src.replace("      dly_q          <= 4'd8;\n", "", 1)
    assert patched != src, "the patch did not apply"
    (rtl / "regs.sv").write_text(patched)
    n = logic_bench.reset_test(tmp_path / "run", rtl)
    assert n >= 4, f"a register without its reset value gave reset_unknowns = {n}, expected >= 4"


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


def _case(sim, name, route="long", **kw):
    kw.setdefault("model", STANDIN)
    return training.run_case(sim["build"], sim["params"], route, name, 1,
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
    assert logic_bench.reset_test(tmp_path) == 0, "unknown outputs after reset"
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
    TRIM (even 0x25 = -5, odd 0x07 = +7) and DLY (3) on the outputs unchanged."""
    writes = [(0x02, 5 | 2 << 4 | 6 << 7), (0x03, 0x25 | 0x07 << 6), (0x04, 3), (0x00, 2)]
    r = _case(sim, "manual", writes=writes, max_cycles=200)
    assert r["step"] == "MANUAL", f"step after CTRL.manual = 1: {r['step']}"
    want = {"cs": 5, "gm": 2, "idle": 0, "rl": 6, "trim_e": 0x25, "trim_o": 0x07, "dly": 3}
    assert r["outputs"] == want, f"MANUAL outputs {r['outputs']}, expected {want}"


def test_max_cycles_is_a_timeout(sim):
    """A case stopped by its cycle limit reports status "timeout" and is judged a miss."""
    r = _case(sim, "short_limit", max_cycles=1000)
    assert r["status"] == "timeout", f"stopped at 1000 cycles: {r['status']}"
    assert logic_bench.judge("long", r) is not None, "a time-out is judged as trained"


# ---- clock phase ---------------------------------------------------------------------------------

def _window(name: str) -> str:
    return f"{LOGIC / 'standin_link.py'}:{name}"


def _align_dly(r: dict) -> int:
    """The delay code ALIGN locked at: the last trace entry of ALIGN."""
    al = [t for t in r["trace"] if t["step"] == "ALIGN"]
    assert al, "the trace holds no ALIGN entry"
    return al[-1]["dly"]


@pytest.mark.parametrize("model, window, centre, align_at", [
    ("StandinLink", (3, 14), 8, 8),       # the default: the reset code is the centre
    ("Window2to9", (2, 9), 5, 8),         # even length 8: 2 + 7 // 2, rounded down (not 6)
    ("Window0to4", (0, 4), 2, 0),         # low end; ALIGN's code 8 does not lock, 0 does
    ("Window11to15", (11, 15), 13, 12),   # high end; ALIGN locks at its third code, 12
    ("Window0to15", (0, 15), 7, 8),       # every code error-free (the model at typical): 7
])
def test_phase_picks_centre_of_window(sim, model, window, centre, align_at):
    """The phase scan finds the error-free delay codes of a known window, sets the centre of it
    (rounded down) in both phase steps, and training ends DONE with that code on dly_o; ALIGN
    locks at the first of its codes (register 8, then 0, 12, 4) that is inside the window."""
    r = _case(sim, f"phase_{model}", model=_window(model))
    assert r["status"] == "done", f"{model}: {r['status']} {r['fail_step']} {r['reason']}"
    free = list(range(window[0], window[1] + 1))
    assert r["phase"]["error_free"] == free, f"{model}: error-free codes {r['phase']['error_free']}, expected {free}"
    assert (r["phase"]["run_start"], r["phase"]["run_len"]) == (window[0], len(free)), \
        f"{model}: longest run {r['phase']}, expected {window[0]} + {len(free)}"
    assert r["codes"]["dly"] == centre and r["outputs"]["dly"] == centre, \
        f"{model}: trained dly {r['codes']['dly']} (output {r['outputs']['dly']}), expected {centre}"
    steps = [t["step"] for t in r["trace"]]
    assert "PHASE" in steps and "REPHASE" in steps, f"{model}: phase steps missing from the trace"
    assert steps.index("PHASE") < steps.index("SEARCH") < steps.index("REPHASE") < steps.index("CHECK"), \
        f"{model}: steps out of order: {steps}"
    search = {t["dly"] for t in r["trace"] if t["step"] == "SEARCH"}
    assert search == {centre}, f"{model}: the search ran at delay codes {search}, expected {centre}"
    assert _align_dly(r) == align_at, f"{model}: ALIGN locked at code {_align_dly(r)}, expected {align_at}"


def test_phase_stressed_pass_sees_a_crossing_between_codes(sim):
    """Every code error-free at the calibrated threshold: the scan runs its second pass at the
    stressed threshold, where codes 9 and 10 err (CrossingBetweenCodes), and that pass decides:
    runs 0..8 and 11..15, centre 4 (not the range's centre, 7), the phase map the second pass's."""
    r = _case(sim, "phase_crossing", model=_window("CrossingBetweenCodes"))
    assert r["status"] == "done", f"{r['status']} {r['fail_step']} {r['reason']}"
    assert r["codes"]["dly"] == 4 and r["outputs"]["dly"] == 4, f"trained dly {r['codes']['dly']}, expected 4"
    free = [c for c in range(16) if c not in (9, 10)]
    assert r["phase"]["error_free"] == free, f"error-free codes {r['phase']['error_free']}, expected {free}"
    assert (r["phase"]["run_start"], r["phase"]["run_len"]) == (0, 9), r["phase"]


def test_phase_stressed_pass_without_an_eye_keeps_the_first(sim):
    """Where the stressed pass finds no error-free code (StressClosesEye), the first pass's all-free
    run decides: dly 7, every code in the phase map, training DONE (the trims back at their
    calibrated codes for the search and the check)."""
    r = _case(sim, "phase_stress_closes", model=_window("StressClosesEye"))
    assert r["status"] == "done", f"{r['status']} {r['fail_step']} {r['reason']}"
    assert r["codes"]["dly"] == 7, f"trained dly {r['codes']['dly']}, expected 7"
    assert r["phase"]["error_free"] == list(range(16)), r["phase"]
    assert r["codes"]["trim_e"] in (0, 32) and r["codes"]["trim_o"] in (0, 32), r["codes"]


@pytest.mark.parametrize("model, free, centre", [
    ("RunsShortFirst", [1, 2, 3, 7, 8, 9, 10, 11, 12], 9),    # 3 then 6: the second wins
    ("RunsLongFirst", [2, 3, 4, 5, 6, 7, 8, 11, 12, 13], 5),  # 7 then 3: the first wins
    ("RunsTie", [1, 2, 3, 4, 9, 10, 11, 12], 2),               # 4 and 4: the first wins
])
def test_phase_longest_of_two_runs(sim, model, free, centre):
    """Two error-free runs of unequal length, in both orders, and a tie: the longest run's centre
    is set (the first run on a tie), not the first error-free code or the overall middle."""
    r = _case(sim, f"phase_{model}", model=_window(model))
    assert r["status"] == "done", f"{model}: {r['status']} {r['fail_step']} {r['reason']}"
    assert r["phase"]["error_free"] == free, f"{model}: error-free codes {r['phase']['error_free']}, expected {free}"
    assert r["codes"]["dly"] == centre, f"{model}: trained dly {r['codes']['dly']}, expected {centre}"


def test_phase_no_error_free_code_fails(sim):
    """A link that locks but flips one decision in 64 at every delay code: the scan finds no
    error-free code and training fails in PHASE with "no error-free clock phase", the delay code
    back at the register's value."""
    r = _case(sim, "phase_none", model=_window("NoisyLink"))
    assert (r["status"], r["fail_step"], r["reason"]) == ("fail", "PHASE", "no error-free clock phase"), \
        f"noisy link: {r['status']} {r['fail_step']} {r['reason']}"
    assert r["phase"]["error_free"] == [] and r["phase"]["run_len"] == 0, f"noisy link: {r['phase']}"
    assert r["outputs"]["dly"] == 8, f"dly left at {r['outputs']['dly']} after the failed scan, expected 8"
    assert logic_bench.judge("long", r), "a failed phase step is judged as trained"


def test_align_without_any_eye_fails_no_lock(sim):
    """No delay code samples inside the eye: ALIGN tries its codes and fails "no lock" at its
    time-out, having tried at least codes 8, 0, 12 and 4."""
    r = _case(sim, "phase_noeye", model=_window("WindowNone"))
    assert (r["status"], r["fail_step"], r["reason"]) == ("fail", "ALIGN", "no lock"), \
        f"no eye: {r['status']} {r['fail_step']} {r['reason']}"
    tried = {t["dly"] for t in r["trace"] if t["step"] == "ALIGN"}
    assert {8, 0, 12, 4} <= tried, f"ALIGN tried delay codes {sorted(tried)}, expected 8, 0, 12, 4"


def test_status_layout_decoded():
    """STATUS (0x01): step 3:0, fail_step 7:4, reason 10:8, done 11, fail 12, lock 13, cal_fail
    even 14, odd 15; unequal values in every field so a shifted field is caught."""
    from gapcap.cocotb_link import decode_status
    st = 8 | 3 << 4 | 6 << 8 | 1 << 12 | 1 << 15
    d = decode_status(st)
    assert (d["step"], d["fail_step"], d["reason"]) == ("FAIL", "PHASE", "no error-free clock phase"), d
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


def test_model_without_dly_is_refused(sim, tmp_path):
    """A model whose set_rx_codes takes no dly keyword is refused before the simulation runs
    (the delay code would not reach it)."""
    f = tmp_path / "old_model.py"
    f.write_text("import sys\nsys.path.insert(0, %r)\nfrom standin_link import StandinLink\n"
                 "class OldLink(StandinLink):\n"
                 "    def set_rx_codes(self, rl, trim_e, trim_o):\n"
                 "        super().set_rx_codes(rl, trim_e, trim_o)\n" % str(LOGIC))
    with pytest.raises(ValueError, match="dly"):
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
