"""Tests of gapcap.blocks.slicer: its decks and measurement code against an ideal comparator with
known figures (tests/cases/slicer_ideal.spice, a stand-in for these tests only), and its parsing
and numerics against known signals."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from gapcap import corners, spice
from gapcap.blocks import slicer as sl
from gapcap.simenv import SimEnv

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "slicer_ideal.spice"
K_B = 1.380649e-23
NEEDS_NGSPICE = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
R_SRC_OHM, C_SRC_F = 50.0, 1e-12
T_STEP_RAMP_S = 100e-12      # the timing deck's step ramp at the sources


# The stand-in's ideal delay line (a lossless T line) with ngspice's breakpoint controls loosened
# (rel, abs = 10; default 1): the timing deck's clock now comes from a CMOS driver, whose output
# wiggles at the uV level before an edge, and at the default controls the line set a breakpoint at
# nearly every wiggle (the first test's transient crawled at 1e-16 s steps near 0.15 ns and ran for
# 10 minutes without finishing); with them it ran its first 0.2 ns in 208 time points.
TLINE_DEFAULT = "td={td_ps*1e-12}"
TLINE_LOOSE = "td={td_ps*1e-12} rel=10 abs=10"


def standin_text(**params) -> str:
    """The stand-in with some of its .subckt parameters replaced, its delay line's breakpoint
    controls loosened (TLINE_LOOSE)."""
    text = STANDIN.read_text()
    assert text.count(TLINE_DEFAULT) == 1, "the stand-in's delay line is not where these tests expect it"
    text = text.replace(TLINE_DEFAULT, TLINE_LOOSE)
    for k, v in params.items():
        text, n = re.subn(rf"(\s){k}=[^\s]+", rf"\g<1>{k}={v}", text, count=1)
        assert n == 1, f"the stand-in has no parameter {k}"
    return text


def standin_env(tmp_path: Path, **params) -> SimEnv:
    """A SimEnv whose netlist holds the stand-in (typical models for the bench's load inverter)."""
    header = tmp_path / "header.spice"
    header.write_text(corners.header("typical"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(standin_text(**params))
    return SimEnv(header, netlist, tmp_path, "typical", 1.8, 27.0, False)


def expected_thresholds_mv(code: int, vcm: float, off_mv=0.3, k_mv=1.5, nl=-0.01, cmk=0.5, h_mv=0.4):
    """The stand-in's thresholds after a 1 and after a 0 (its header's formula)."""
    m = code & 31
    s = -1.0 if code & 32 else 1.0
    base = off_mv + s * k_mv * (m + nl * m * m) * (1 + cmk * (vcm - 1.1))
    return base - h_mv / 2, base + h_mv / 2


# ----------------------------------------------------------------------------- trim search
@NEEDS_NGSPICE
@pytest.mark.parametrize("vcm, h_mv, off_mv", [(1.1, 0.4, 0.3), (1.2, -0.6, -1.7)])
def test_trim_search_known_answer(tmp_path, vcm, h_mv, off_mv):
    """The trim deck reads the stand-in's 64 thresholds after a 1 and after a 0 to 0.02 mV, with
    either sign of offset and of hysteresis, at two common modes (the CM term moves the table)."""
    env = standin_env(tmp_path, h_mv=h_mv, off_mv=off_mv)
    thr1, thr0 = sl.run_trim(env, vcm, "trim")
    for code in range(64):
        e1, e0 = expected_thresholds_mv(code, vcm, off_mv=off_mv, h_mv=h_mv)
        assert abs(thr1[code] - e1) < 0.02, f"code {code}: after a 1 read {thr1[code]:.4f}, expected {e1:.4f}"
        assert abs(thr0[code] - e0) < 0.02, f"code {code}: after a 0 read {thr0[code]:.4f}, expected {e0:.4f}"
    table = sl.trim_table_mv(thr1, thr0)
    e = expected_thresholds_mv(31, vcm, off_mv=off_mv, h_mv=h_mv)
    assert abs(table[31] - sum(e) / 2) < 0.02, f"code 31's mean {table[31]:.4f}, expected {sum(e) / 2:.4f}"
    assert abs((thr0[0] - thr1[0]) - h_mv) < 0.02, f"hysteresis {thr0[0] - thr1[0]:.4f}, expected {h_mv}"
    # the codes between every 8th carry its slope and run A and B alone: on the stand-in (whose
    # predictions hold after the first codes) most codes take 3 decisions, none more than a retry
    fig = spice.figures((tmp_path / "trim" / "trim.log").read_text())
    assert fig["codes_without_c"] >= 40, f"only {fig['codes_without_c']:.0f} codes carried their slope"
    assert fig["decisions"] < 3.5 * 64, f"{fig['decisions']:.0f} decisions for 64 codes"


@NEEDS_NGSPICE
def test_trim_search_gives_up_clearly(tmp_path):
    """A comparator that never flips (an offset far beyond any bracket) makes the search end with
    trim_fail and parse_trim raise, not return a table."""
    env = standin_env(tmp_path, off_mv=5000)
    with pytest.raises(ValueError, match="gave up at trim code 0"):
        sl.run_trim(env, 1.1, "trim")


def _trim_log(n_codes=64, fail=-1, done=True, drop=None) -> str:
    lines = []
    for k in range(n_codes):
        if drop != k:
            lines.append(f"thr1_c{k}_mv = {k * 1.0 - 0.1}")
        lines.append(f"thr0_c{k}_mv = {k * 1.0 + 0.1}")
    lines.append(f"trim_fail = {fail}")
    if done:
        lines.append("trim_done = 1")
    return "\n".join(lines) + "\n"


def test_parse_trim_reads_both_tables():
    """parse_trim returns the after-1 and after-0 thresholds in code order."""
    thr1, thr0 = sl.parse_trim(_trim_log())
    assert thr1[5] == pytest.approx(4.9) and thr0[5] == pytest.approx(5.1), "code 5's pair misread"
    assert len(thr1) == len(thr0) == 64, "a table is not 64 codes long"


@pytest.mark.parametrize("kwargs, message", [({"drop": 17}, "missing 1 thresholds"),
                                             ({"fail": 12}, "gave up at trim code 12"),
                                             ({"done": False}, "did not finish"),
                                             ({"n_codes": 40}, "missing 48 thresholds")])
def test_parse_trim_rejects_bad_logs(kwargs, message):
    """A missing code, a search that gave up, an unfinished log or a short table raises."""
    with pytest.raises(ValueError, match=message):
        sl.parse_trim(_trim_log(**kwargs))


def test_trim_steps_monotonic_and_sizes():
    """trim_steps finds the smallest and largest step along the signed code, and flags a table
    that is not monotonic, whichever half the reversal is in."""
    tab = [0.0] * 64
    for m in range(32):
        tab[m] = 2.0 * m - 0.02 * m * m
        tab[32 + m] = -(2.0 * m - 0.02 * m * m) + 0.05
    tab[32] = 0.05
    st = sl.trim_steps(tab)
    assert st["monotonic"], "a monotonic table was flagged"
    assert st["step_max_mv"] == pytest.approx(1.98, abs=1e-9), "largest step misread"
    assert st["step_min_mv"] == pytest.approx(2.0 - 0.02 * 61, abs=1e-9), "smallest step misread"
    assert st["mid_codes_mv"] == pytest.approx(0.05), "mid codes' difference misread"
    for bad in (20, 50):
        t2 = list(tab)
        t2[bad], t2[bad + 1] = t2[bad + 1], t2[bad]
        assert not sl.trim_steps(t2)["monotonic"], f"a swap at codes {bad}, {bad + 1} was not flagged"


# ----------------------------------------------------------------------------- timing
def _rc_ramp(t, t_c, amp, t_ramp, tau):
    """A ramp from -amp to +amp centred at t_c, through a single RC of tau."""
    t0 = t_c - t_ramp / 2
    x = t - t0
    s = 2 * amp / t_ramp
    y = np.full_like(t, -amp)
    m = (x >= 0) & (x <= t_ramp)
    y[m] = -amp + s * (x[m] - tau * (1 - np.exp(-x[m] / tau)))
    m2 = x > t_ramp
    y[m2] = amp - s * tau * (np.exp(t_ramp / tau) - 1) * np.exp(-x[m2] / tau)
    return y


def expected_sample_offset_s(t_open_s, w_s, cin_f):
    """Where the stand-in's window mean of the step is zero, as the pins' 50 % crossing read on
    the bench's reference network (50 ohm, 1 pF), relative to the clock edge."""
    tau_dut = R_SRC_OHM * (C_SRC_F + cin_f)
    tau_ref = R_SRC_OHM * C_SRC_F
    t = np.arange(-1e-9, 1e-9, 0.01e-12)
    r_v = (t - t_open_s) * 1e9                       # the stand-in's r, 1 V per ns
    weight = (t >= t_open_s) * 0.5 * (1 - np.tanh((r_v - w_s * 1e9) / 0.005))

    def mean(tc):
        return np.sum(_rc_ramp(t, tc, 0.1, T_STEP_RAMP_S, tau_dut) * weight)

    lo, hi = -0.4e-9, 0.4e-9                          # mean falls as the step comes later
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mean(mid) > 0 else (lo, mid)
    tc = (lo + hi) / 2
    y_ref = _rc_ramp(t, tc, 0.1, T_STEP_RAMP_S, tau_ref)
    i = np.nonzero((y_ref[:-1] < 0) & (y_ref[1:] >= 0))[0][0]
    return t[i]


def _clk_crossing_s(wave: Path, level_v: float, t_from: float, t_to: float, rising: bool) -> float:
    """A crossing of the clk pin in the timing deck's waveform file."""
    w = spice.read_wrdata(wave, sl.TIMING_VECTORS)
    return sl.crossing(w["time"], w["clk"], level_v, t_from, t_to, rising)


@NEEDS_NGSPICE
@pytest.mark.parametrize("inv, td_ps, vth_frac, slow_edge, wide, edge_ps",
                         [(0, 25, 0.5, "rise", 1, None), (1, 440, 0.5, "fall", 1, None),
                          (0, 10, 0.2, "rise", 0, 40)])
def test_timing_known_answer(tmp_path, inv, td_ps, vth_frac, slow_edge, wide, edge_ps):
    """The timing deck reads the stand-in's sampling instant to 1 ps, after or before the
    clock edge (inv=1 opens the window from the falling edge before), its slower q edge (one
    edge's time constant 20 ps, the other's 1 ps, either way round) and its input capacitance;
    whether the flip lay in the narrow first bracket (+-31.25 ps at the sources, wide = 0) or
    the bisection fell back to +-250 ps (wide = 1), the same answer. Its clock is the corner's
    edge (CLK_EDGE_20_80_S at typical) or one given (40 ps), reached at the pin within
    CLK_EDGE_TOL_S; where the stand-in opens its window is read on that clock's waveform."""
    w_ps, tq_ps, cin_ff = 100, 60, 5
    # (its o nodes fall tint after the window opens: after the clock edge in every case)
    tqr, tqf = (20, 1) if slow_edge == "rise" else (1, 20)
    env = standin_env(tmp_path, inv=inv, td_ps=td_ps, vth_frac=vth_frac, w_ps=w_ps, tq_ps=tq_ps,
                      tint_ps=120 if inv else 30, tqr_ps=tqr, tqf_ps=tqf)
    # the stand-in's B-source edges are a few ps wide: 1 ps steps (the decks' 20 ps left its
    # window's mean 4-9 ps off); the deck and the code reading it are the product's
    edge_s = None if edge_ps is None else edge_ps * 1e-12
    tim = sl.run_timing(env, 1.1, tmax_s=1e-12, edge_s=edge_s)
    want_edge = sl.clk_edge_for("typical") if edge_s is None else edge_s
    assert tim["t_clk_edge_asked_s"] == pytest.approx(want_edge, rel=1e-5), "the deck got another edge"
    assert abs(tim["t_clk_edge_rise_s"] - want_edge) <= sl.CLK_EDGE_TOL_S, \
        f"the pin's edge is {tim['t_clk_edge_rise_s'] * 1e12:.2f} ps, asked {want_edge * 1e12:.2f} ps"
    # the window opens td after the clock (inv=0: rising; inv=1: its complement, the falling edge
    # before) crosses vth_frac * vdd, relative to the pin's 50 % rising crossing (cycle 3)
    wave = tmp_path / "slicer_timing" / "slicer_timing.txt"
    t50 = _clk_crossing_s(wave, 0.9, 3.3e-9, 3.95e-9, True)
    if inv:
        t_open = _clk_crossing_s(wave, 1.8 * (1 - vth_frac), 2.8e-9, t50, False) - t50 + td_ps * 1e-12
    else:
        t_open = _clk_crossing_s(wave, 1.8 * vth_frac, 3.3e-9, t50 + 1e-12, True) - t50 + td_ps * 1e-12
    ts = expected_sample_offset_s(t_open, w_ps * 1e-12, cin_ff * 1e-15)
    assert abs(tim["t_sample_offset_s"] - ts) < 1e-12, \
        f"sampling instant {tim['t_sample_offset_s'] * 1e12:.2f} ps, expected {ts * 1e12:.2f} ps"
    t_q = t_open + (w_ps + tq_ps) * 1e-12
    fast, slow = ("t_clk_q_fall_s", "t_clk_q_rise_s") if slow_edge == "rise" else ("t_clk_q_rise_s", "t_clk_q_fall_s")
    assert abs(tim[fast] - t_q) < 3e-12, f"the fast edge's clk->q {tim[fast] * 1e12:.1f} ps, expected about {t_q * 1e12:.1f}"
    assert 10e-12 < tim[slow] - tim[fast] < 20e-12, \
        f"the {slow_edge} edge (20 ps time constant) should be about 14 ps slower than the other"
    assert tim["t_clk_q_s"] == tim[slow], "t_clk_q is not the slower edge"
    assert tim["c_in_slicer_f"] == pytest.approx(cin_ff * 1e-15, rel=0.01), "input capacitance misread"
    fig = spice.figures((tmp_path / "slicer_timing" / "slicer_timing.log").read_text())
    assert fig["timing_wide"] == wide, f"timing_wide = {fig['timing_wide']:.0f}, expected {wide}"
    assert fig["timing_cycles"] == sl.CQ_CYCLES + 2 * (8 + (11 if wide else 0)), f"timing_cycles = {fig['timing_cycles']:.0f}"


def _timing_log(**over) -> str:
    fig = {"clk_edge_rise_s": 60e-12, "clk_edge_asked_s": 60e-12, "clk_cload_f": 40e-15,
           "cin_pre_ff": 4.0, "cin_dec_win_ff": 9.0, "cin_dec_lose_ff": 9.0, "q_dec_win_v": 1.8,
           "q_dec_lose_v": 0.0, "flip_rise_s": 1e-12, "flip_rise_lo_s": 0.9e-12,
           "flip_rise_hi_s": 1.1e-12, "cq_cycles": sl.CQ_CYCLES, "timing_done": 1}
    fig.update(over)
    return "\n".join(f"{k} = {v}" for k, v in fig.items() if v is not None) + "\n"


@pytest.mark.parametrize("over, message", [({"q_dec_win_v": 0.0, "q_dec_lose_v": 1.8}, "held decisions"),
                                           ({"cin_dec_lose_ff": -3.0}, "not a capacitance"),
                                           ({"flip_rise_s": 5e-12}, "outside its bracket"),
                                           ({"timing_done": None}, "did not finish"),
                                           ({"cin_pre_ff": None}, "no 'cin_pre_ff"),
                                           ({"clk_edge_asked_s": None}, "no 'clk_edge_asked_s"),
                                           ({"clk_edge_fail": 1, "clk_edge_rise_s": 72e-12, "timing_done": None},
                                            "can't make the edge asked .60.0 ps 20..80 %.: with no load it gives 72.0 ps")])
def test_parse_timing_rejects_bad_logs(tmp_path, over, message):
    """Held decisions the wrong way round, a negative capacitance, a flip outside its bracket,
    an unfinished log, a missing figure (the edge asked among them) or a clock edge the deck's
    driver could not make raise before the waveform is read; the last says which edge, and what
    the driver gave with no load."""
    with pytest.raises(ValueError, match=message):
        sl.parse_timing(_timing_log(**over), tmp_path / "none.txt", 1.8)


def test_parse_timing_rejects_another_edge(tmp_path):
    """A log whose deck was asked for another clock edge than the one the caller gave raises,
    naming both."""
    with pytest.raises(ValueError, match="asked for a 60.00 ps clock edge, not 45.00 ps"):
        sl.parse_timing(_timing_log(), tmp_path / "none.txt", 1.8, edge_s=45e-12)


def test_parse_timing_missing_waveform(tmp_path):
    """A good log without its waveform file raises, naming the file."""
    with pytest.raises(ValueError, match="none.txt"):
        sl.parse_timing(_timing_log(), tmp_path / "none.txt", 1.8)


def test_crossing_known_ramp():
    """crossing finds a ramp's level in the stated direction only, and raises when there is none."""
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, t / 0.5e-9, 2 - t / 0.5e-9)   # up to 1 at 0.5 ns, back to 0
    assert sl.crossing(t, v, 0.25, 0, 1e-9, True) == pytest.approx(0.125e-9), "rising crossing misread"
    assert sl.crossing(t, v, 0.25, 0, 1e-9, False) == pytest.approx(0.875e-9), "falling crossing misread"
    with pytest.raises(ValueError, match="no rising crossing"):
        sl.crossing(t, v, 1.5, 0, 1e-9, True)
    with pytest.raises(ValueError, match="no falling crossing"):
        sl.crossing(t, v, 0.25, 0, 0.4e-9, False)


def _edge_wave(t_rise_ps=100.0, t_fall_ps=50.0, vdd=1.8):
    """A clock of one linear falling ramp (0-100 % in t_fall_ps, from 0.2 ns) then one linear rising
    ramp (t_rise_ps, from 0.6 ns), on a 0.1 ps grid."""
    t = np.arange(0, 1.2e-9, 0.1e-12)
    v = np.full_like(t, vdd)
    tf, tr = t_fall_ps * 1e-12, t_rise_ps * 1e-12
    m = (t >= 0.2e-9) & (t < 0.2e-9 + tf)
    v[m] = vdd * (1 - (t[m] - 0.2e-9) / tf)
    v[(t >= 0.2e-9 + tf) & (t < 0.6e-9)] = 0.0
    m = (t >= 0.6e-9) & (t < 0.6e-9 + tr)
    v[m] = vdd * (t[m] - 0.6e-9) / tr
    return t, v


def test_edge_20_80_known_ramps():
    """edge_20_80_s gives 0.6 of a linear ramp's length, the rising edge (100 ps ramp: 60 ps) and the
    falling one (50 ps: 30 ps) each in its own direction, whichever comes first in the window, and
    tau ln 4 of an RC edge (tau 40 ps: 55.45 ps)."""
    t, v = _edge_wave(100.0, 50.0)
    assert sl.edge_20_80_s(t, v, 1.8, 0, 1.2e-9, True) == pytest.approx(60e-12, abs=0.05e-12), "rising edge misread"
    assert sl.edge_20_80_s(t, v, 1.8, 0, 1.2e-9, False) == pytest.approx(30e-12, abs=0.05e-12), "falling edge misread"
    t2, v2 = _edge_wave(40.0, 120.0)
    assert sl.edge_20_80_s(t2, v2, 1.8, 0, 1.2e-9, True) == pytest.approx(24e-12, abs=0.05e-12), \
        "rising edge misread when it is the faster one"
    assert sl.edge_20_80_s(t2, v2, 1.8, 0, 1.2e-9, False) == pytest.approx(72e-12, abs=0.05e-12), \
        "falling edge misread when it is the slower one"
    tau = 40e-12
    t3 = np.arange(0, 1e-9, 0.05e-12)
    v3 = np.where(t3 < 0.1e-9, 0.0, 1.8 * (1 - np.exp(-(t3 - 0.1e-9) / tau)))
    assert sl.edge_20_80_s(t3, v3, 1.8, 0, 1e-9, True) == pytest.approx(tau * math.log(4), rel=1e-3), \
        "an RC edge is not tau ln 4"


def test_edge_20_80_swapped_edge_fails():
    """A window that holds only the falling edge gives no rising edge (and the reverse): an error,
    not the other edge's time; an edge cut by the window's end raises too."""
    t, v = _edge_wave(100.0, 50.0)
    with pytest.raises(ValueError, match="no rising crossing"):
        sl.edge_20_80_s(t, v, 1.8, 0, 0.5e-9, True)
    with pytest.raises(ValueError, match="no falling crossing"):
        sl.edge_20_80_s(t, v, 1.8, 0.5e-9, 1.2e-9, False)
    with pytest.raises(ValueError, match="no rising crossing"):
        sl.edge_20_80_s(t, v, 1.8, 0.5e-9, 0.65e-9, True)    # the 80 % point lies after 0.65 ns


@pytest.mark.parametrize("garble, message", [("nan", "non-finite"), ("order", "does not rise"),
                                             ("short", "one length"), ("vdd", "positive supply")])
def test_edge_20_80_garbled_input_fails(garble, message):
    """A non-finite sample, time out of order, vectors of unequal length or no supply raise, naming
    the fault."""
    t, v = _edge_wave(100.0, 50.0)
    vdd = 1.8
    if garble == "nan":
        v = v.copy()
        v[6100] = math.nan
    elif garble == "order":
        t = t.copy()
        t[[100, 101]] = t[[101, 100]]
    elif garble == "short":
        v = v[:-1]
    else:
        vdd = 0.0
    with pytest.raises(ValueError, match=message):
        sl.edge_20_80_s(t, v, vdd, 0, 1.2e-9, True)


def test_clk_edge_per_corner(monkeypatch):
    """Every locked corner and the design-time point have a clock edge: the locked corners clkbuf's
    measured edges (48.3 / 52.7 / 43.7 / 63.6 ps at typical / slow / fast / slow_cold, its bench named
    in the note), the design-time point the clock buffer's 60 ps target, said so; a corner not in
    the table, or an entry that is not an edge in seconds (60 s, a string), raises naming it."""
    want = {"typical": 48.3e-12, "slow": 52.7e-12, "fast": 43.7e-12, "slow_cold": 63.6e-12}
    for c in [*corners.corners(), *corners.DESIGN_POINTS]:
        if c in want:
            assert sl.clk_edge_for(c) == pytest.approx(want[c]), f"{c}: edge {sl.clk_edge_for(c)}"
            assert "clkbuf_dly_tb" in sl.CLK_EDGE_NOTE[c], f"{c}'s edge does not name its bench"
        else:
            assert sl.clk_edge_for(c) == pytest.approx(60e-12), f"{c}: edge {sl.clk_edge_for(c)}"
            assert "target" in sl.CLK_EDGE_NOTE[c], f"{c}'s edge is not marked as the target"
    with pytest.raises(ValueError, match="no clock edge for corner 'nowhere'"):
        sl.clk_edge_for("nowhere")
    for bad in (60.0, "60e-12"):
        monkeypatch.setitem(sl.CLK_EDGE_20_80_S, "slow", bad)
        with pytest.raises(ValueError, match=r"CLK_EDGE_20_80_S\['slow'\]"):
            sl.clk_edge_for("slow")


@NEEDS_NGSPICE
def test_timing_deck_edge_out_of_reach(tmp_path):
    """An edge faster than the deck's clock driver gives with no load (5 ps) stops the deck after
    its search, and run_timing raises saying so, not a sampling offset at another edge."""
    env = standin_env(tmp_path)
    with pytest.raises(ValueError, match="can't make the edge asked .5.0 ps"):
        sl.run_timing(env, 1.1, tmax_s=1e-12, edge_s=5e-12)


def _scan_figs(cq: dict[str, tuple[float, float]], **over) -> dict[str, dict[str, float]]:
    """Scan figures of corners at edges 30 and 50 ps: cq gives each corner's clk->q at both."""
    figs = {}
    for c, (a, b) in cq.items():
        figs[c] = {"tclkq_30_ps": a, "tclkq_50_ps": b, "bis_ok_30": 1, "bis_ok_50": 1,
                   "edge_30_rise_ps": 30.1, "edge_50_rise_ps": 49.9, "tsamp_shift_30_ps": 0.0,
                   "tsamp_shift_50_ps": 4.0}
    for key, val in over.items():
        c, name = key.split("__")
        if val is None:
            del figs[c][name]
        else:
            figs[c][name] = val
    return figs


def test_glitch_rule_known_answer_both_orders():
    """The rule at each edge is the slowest corner's clk->q + 100 ps, and names that corner, with
    the slowest corner first at one edge and last at the other."""
    rule = sl.glitch_rule(_scan_figs({"slow": (362.6, 368.0), "fast": (236.3, 239.5), "slow_cold": (357.4, 371.2)}),
                          [30, 50])
    assert rule[30] == (pytest.approx(462.6), "slow", pytest.approx(362.6)), f"edge 30: {rule[30]}"
    assert rule[50] == (pytest.approx(471.2), "slow_cold", pytest.approx(371.2)), f"edge 50: {rule[50]}"
    rule = sl.glitch_rule(_scan_figs({"slow_cold": (357.4, 371.2), "slow": (362.6, 368.0)}), [30, 50])
    assert rule[30][1] == "slow" and rule[50][1] == "slow_cold", f"the other order: {rule}"
    text = sl.glitch_rule_text(_scan_figs({"slow": (362.6, 368.0), "fast": (236.3, 239.5)}), [30, 50])
    fig = spice.figures(text)
    assert fig["glitch_min_phase_30_ps"] == pytest.approx(462.6) and fig["glitch_min_phase_50_ps"] == pytest.approx(468.0), text
    assert fig["clkq_50_fast_ps"] == pytest.approx(239.5) and "slowest clk->q is at slow" in text, text


@pytest.mark.parametrize("over, message", [({"fast__tclkq_50_ps": None}, "no finite, positive tclkq_50_ps at fast"),
                                           ({"slow__tclkq_30_ps": math.nan}, "tclkq_30_ps at slow"),
                                           ({"fast__tclkq_30_ps": -5.0}, "tclkq_30_ps at fast"),
                                           ({"slow__bis_ok_50": 0}, "at slow, edge 50 ps, the sampling bisection"),
                                           ({"fast__edge_fail_30": 1}, "at fast the deck did not reach the 30 ps edge")])
def test_glitch_rule_refuses_bad_figures(over, message):
    """A corner without a finite, positive clk->q at an edge, a bisection that did not bracket its
    flip, or an edge the deck did not reach raises, naming the corner and the edge."""
    with pytest.raises(ValueError, match=message):
        sl.glitch_rule(_scan_figs({"slow": (362.6, 368.0), "fast": (236.3, 239.5)}, **over), [30, 50])


def test_scan_figures_reads_corners_from_folders(tmp_path):
    """scan_figures takes each file's corner from its folder (slicer_clkq_edge_<corner>), and refuses
    a file in another folder or a corner given twice; glitch_rule_main prints the rule and returns
    0, or names the fault and returns 1."""
    paths = []
    for c, v in (("slow", 362.6), ("fast", 236.3)):
        d = tmp_path / f"slicer_clkq_edge_{c}"
        d.mkdir()
        (d / "figures.txt").write_text(f"tclkq_30_ps = {v}\nbis_ok_30 = 1\n")
        paths.append(d / "figures.txt")
    figs = sl.scan_figures(paths)
    assert figs["slow"]["tclkq_30_ps"] == 362.6 and figs["fast"]["tclkq_30_ps"] == 236.3, figs
    other = tmp_path / "elsewhere"
    other.mkdir()
    (other / "figures.txt").write_text("tclkq_30_ps = 1\n")
    with pytest.raises(ValueError, match="not in a folder named slicer_clkq_edge_"):
        sl.scan_figures([other / "figures.txt"])
    with pytest.raises(ValueError, match="corner slow given twice"):
        sl.scan_figures([paths[0], paths[0]])
    assert sl.glitch_rule_main(["--edges", "30", *map(str, paths)]) == 0, "a good scan was refused"
    assert sl.glitch_rule_main(["--edges", "30,50", *map(str, paths)]) == 1, "an edge no corner ran was taken"


# ----------------------------------------------------------------------------- noise
def test_integrate_noise_white_and_bandwidth():
    """A white density through an integration over T gives S / sqrt(2 T) (tail included);
    twice the window gives 1/sqrt(2) of it."""
    f = np.logspace(3, 12, 181)
    s = np.full_like(f, 3e-9)
    for t_int in (30e-12, 60e-12):
        v = sl.integrate_noise(f, s, t_int)
        assert v == pytest.approx(3e-9 / math.sqrt(2 * t_int), rel=0.01), f"white noise misread at T = {t_int}"
    ratio = sl.integrate_noise(f, s, 60e-12) / sl.integrate_noise(f, s, 30e-12)
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=0.01), "the window's bandwidth scales wrongly"


def test_integrate_noise_rejects_bad_input():
    """Falling frequencies, a negative density or a non-positive window raise."""
    f = np.array([1e3, 1e6, 1e9])
    with pytest.raises(ValueError, match="rising"):
        sl.integrate_noise(f[::-1], np.ones(3), 30e-12)
    with pytest.raises(ValueError, match="negative"):
        sl.integrate_noise(f, np.array([1.0, -1.0, 1.0]), 30e-12)
    with pytest.raises(ValueError, match="positive time"):
        sl.integrate_noise(f, np.ones(3), 0.0)


@NEEDS_NGSPICE
def test_noise_deck_known_density(tmp_path):
    """The noise deck refers the stand-in's two 1-kOhm resistors (held x nodes) through its
    transconductance to the input: sqrt(8 k T / R) / (2 gm)."""
    env = standin_env(tmp_path, gm_s=1e-3)
    f, s = sl.run_noise(env, 1.1, 1.7)
    expect = math.sqrt(8 * K_B * 300.15 / 1e3) / (2 * 1e-3)
    assert np.interp(9, np.log10(f), s) == pytest.approx(expect, rel=0.01), "input-referred density misread"


# ----------------------------------------------------------------------------- interface
def test_internal_nodes_checked(tmp_path):
    """A slicer netlist without the nets the decks read (o_p, o_n, x_p, x_n) is refused by name;
    the stand-in and the schematic pass."""
    sl.check_internal_nodes(STANDIN)
    sl.check_internal_nodes(sl.ROOT / "spice" / "slicer.spice")
    bad = tmp_path / "cells.spice"
    bad.write_text(STANDIN.read_text().replace("o_n", "on_net"))
    with pytest.raises(ValueError, match="no net o_n"):
        sl.check_internal_nodes(bad)
    bad.write_text("* nothing\n.subckt other a b\n.ends other\n")
    with pytest.raises(ValueError, match="no .subckt slicer"):
        sl.check_internal_nodes(bad)


def test_measure_slicer_rejects_bad_common_mode(tmp_path):
    """A common mode that is not a voltage inside the supply raises before any deck runs."""
    env = SimEnv(tmp_path / "h", tmp_path / "n", tmp_path, "typical", 1.8, 27.0, False)
    with pytest.raises(ValueError, match="v_cm_idle_v"):
        sl.measure_slicer(env, 1.1, 2.5)
    with pytest.raises(ValueError, match="v_cm_data_v"):
        sl.measure_slicer(env, "1.1", 1.12)


def test_missing_deck_body(tmp_path, monkeypatch):
    """A deck body that is not there raises FileNotFoundError naming it."""
    env = standin_env(tmp_path)
    monkeypatch.setattr(sl, "TRIM_DECK", tmp_path / "nothing.sp")
    with pytest.raises(FileNotFoundError, match="nothing.sp"):
        sl.run_trim(env, 1.1, "trim")


def test_measure_slicer_returns_the_contract(tmp_path, monkeypatch):
    """measure_slicer returns exactly the slicer's ModelParams fields and their sources, built
    from its decks' readings: the trim tables as means, hysteresis = after 0 - after 1 at code 0,
    the noise integrated over the timing deck's T_int (the decks replaced by known readings)."""
    import dataclasses
    from gapcap.params import ModelParams

    netlist = tmp_path / "n"
    netlist.write_text(STANDIN.read_text())
    env = SimEnv(tmp_path / "h", netlist, tmp_path, "typical", 1.8, 27.0, False)
    thr = {1.10: ([k - 0.2 for k in range(64)], [k + 0.3 for k in range(64)]),
           1.12: ([2 * k - 0.2 for k in range(64)], [2 * k + 0.3 for k in range(64)])}
    tim = {"t_sample_offset_s": 33e-12, "t_clk_q_s": 180e-12, "c_in_slicer_f": 6.6e-15,
           "t_int_s": 32e-12, "v_x_pre_v": 1.77}
    f = np.logspace(3, 12, 181)
    seen = {}
    calls = []

    def fake_trim(e, vcm, sub, tmax_s=sl.TMAX_S, code_list=None, pred=None):
        calls.append((round(vcm, 2), code_list))
        t1, t0 = thr[round(vcm, 2)]
        if code_list is None:
            return t1, t0
        assert pred == ([thr[1.10][0][c] for c in code_list], [thr[1.10][1][c] for c in code_list]), \
            "the idle deck's predictions are not the data deck's thresholds at its codes"
        return [t1[c] for c in code_list], [t0[c] for c in code_list]

    monkeypatch.setattr(sl, "run_trim", fake_trim)
    monkeypatch.setattr(sl, "run_timing", lambda e, vcm: tim)

    def fake_noise(e, vcm, vx):
        seen["vx"] = vx
        return f, np.full_like(f, 4e-9)

    monkeypatch.setattr(sl, "run_noise", fake_noise)
    d = sl.measure_slicer(env, 1.10, 1.12)
    fields = {fl.name for fl in dataclasses.fields(ModelParams)}
    assert set(d) - {"source"} == set(sl.FIELDS) and set(sl.FIELDS) <= fields, "not the ModelParams fields"
    assert set(d["source"]) == set(sl.FIELDS), "a field has no source"
    assert d["trim_data_mv"][10] == pytest.approx(10.05) and d["trim_idle_mv"][10] == pytest.approx(20.05), \
        "trim tables are not the means at their own common modes"
    assert d["hysteresis_mv"] == pytest.approx(0.5), "hysteresis is not after-0 minus after-1"
    assert d["v_noise_slicer_rms_v"] == pytest.approx(4e-9 / math.sqrt(2 * 32e-12), rel=0.01), \
        "noise not integrated over T_int"
    assert seen["vx"] == 1.77, "the noise deck did not get the precharge level"
    assert d["clk_q_overdrive_mv"] == 10.0, "the stated overdrive is missing"
    assert calls == [(1.10, None), (1.12, sl.IDLE_CODES)], f"the data table whole, the idle codes alone: {calls}"
    assert "b = 2," in d["source"]["trim_idle_mv"], d["source"]["trim_idle_mv"]
    assert "clock edge 48.3 ps 20..80 %" in d["source"]["t_sample_offset_s"] and \
        "clkbuf_dly_tb" in d["source"]["t_sample_offset_s"], d["source"]["t_sample_offset_s"]


def _fake_trim_run(tmp_path, monkeypatch, data, idle, calls, with_sub=False):
    """measure_slicer on fake decks: the trim tables data (common mode 1.10 V) and idle (else),
    whole or at the listed codes; each trim run's code list (with its folder, with_sub) in calls."""
    netlist = tmp_path / "n"
    netlist.write_text(STANDIN.read_text())
    env = SimEnv(tmp_path / "h", netlist, tmp_path, "typical", 1.8, 27.0, False)

    def fake_trim(e, vcm, sub, tmax_s=sl.TMAX_S, code_list=None, pred=None):
        calls.append((sub, code_list) if with_sub else code_list)
        t1, t0 = data if round(vcm, 2) == 1.10 else idle
        return (t1, t0) if code_list is None else ([t1[c] for c in code_list], [t0[c] for c in code_list])

    monkeypatch.setattr(sl, "run_trim", fake_trim)
    monkeypatch.setattr(sl, "run_timing", lambda e, vcm: {"t_sample_offset_s": 33e-12, "t_clk_q_s": 180e-12,
                                                          "c_in_slicer_f": 6.6e-15, "t_int_s": 32e-12,
                                                          "v_x_pre_v": 1.77})
    monkeypatch.setattr(sl, "run_noise", lambda e, vcm, vx: (np.logspace(3, 12, 181), np.full(181, 4e-9)))
    info = {}
    return sl.measure_slicer(env, 1.10, 1.12, info=info), info


def test_idle_table_measured_whole_where_the_line_misses(tmp_path, monkeypatch):
    """An idle table that is not a line against the data table (code 16 bent by 0.3 mV, three times
    the fit's tolerance) is measured whole: the second idle run has no code list, and its table is
    the one returned (code 16's bend kept, code 40 from the whole run)."""
    data = ([k - 0.2 for k in range(64)], [k + 0.3 for k in range(64)])
    idle = ([2 * k - 0.2 for k in range(64)], [2 * k + 0.3 for k in range(64)])
    idle[0][16] += 0.6
    idle[1][16] += 0.0                     # the mean at code 16 is 0.3 mV off the line
    calls = []
    d, info = _fake_trim_run(tmp_path, monkeypatch, data, idle, calls)
    assert calls == [None, sl.IDLE_CODES, None], f"runs: {calls}"
    assert info["idle_fit"]["whole_table"] and info["idle_fit"]["worst_miss_mv"] > sl.IDLE_FIT_TOL_MV
    assert d["trim_idle_mv"][16] == pytest.approx(32.35) and d["trim_idle_mv"][40] == pytest.approx(80.05)
    assert "slicer_trim_idle_whole" in d["source"]["trim_idle_mv"], d["source"]["trim_idle_mv"]


def test_idle_table_measured_whole_where_the_data_table_is_flat(tmp_path, monkeypatch):
    """A flat data table (a trim DAC that does not move the threshold: 0.65 to 0.80 mV over every
    code) gives the list mode no gain: no listed idle run is made, the idle table is measured whole
    and returned as measured (flat too, 0.9 mV up), and its source says why; list_mode_refusal
    names the side, and passes the tables of a working trim (1.8 mV a code) in either sign."""
    data = ([0.65 + 0.002 * k for k in range(64)], [0.70 + 0.0015 * k for k in range(64)])
    idle = ([x + 0.9 for x in data[0]], [x + 0.9 for x in data[1]])
    calls = []
    d, info = _fake_trim_run(tmp_path, monkeypatch, data, idle, calls, with_sub=True)
    assert calls == [("slicer_trim_data", None), ("slicer_trim_idle_whole", None)], f"runs: {calls}"
    assert info["idle_fit"]["whole_table"] and "less than 1 mV apart" in info["idle_fit"]["refused"]
    assert d["trim_idle_mv"][40] == pytest.approx(0.9 + (0.65 + 0.08 + 0.70 + 0.06) / 2), "not the measured table"
    assert max(d["trim_data_mv"]) - min(d["trim_data_mv"]) < 0.2, "the flat data table was not kept"
    assert "no list mode" in d["source"]["trim_idle_mv"], d["source"]["trim_idle_mv"]
    assert "after a 1" in sl.list_mode_refusal([0.4, 0.9], [1.1, 55.1])
    assert "after a 0" in sl.list_mode_refusal([0.4, 54.7], [1.1, 1.5])
    assert sl.list_mode_refusal([0.4, 54.7], [1.1, 55.1]) == ""
    assert sl.list_mode_refusal([0.4, -54.7], [1.1, -53.9]) == ""


def test_fit_idle_known_line():
    """fit_idle_mv: readings on a + b x (a = 0.25 mV, b = 1.04) give a and b back, no miss, and every
    code of the table on the line; one reading 0.2 mV off shows as a miss between 0.1 and 0.2 mV;
    too few readings, a non-finite one, or codes that do not span the table are refused."""
    data = [0.7 + 1.8 * k for k in range(32)] + [0.7 - 1.8 * k for k in range(32)]
    codes = (0, 31, 63, 32, 16, 48)
    table, a, b, miss = sl.fit_idle_mv(data, codes, [0.25 + 1.04 * data[c] for c in codes])
    assert a == pytest.approx(0.25) and b == pytest.approx(1.04) and miss < 1e-9, (a, b, miss)
    assert table[21] == pytest.approx(0.25 + 1.04 * data[21]), "an unlisted code is not on the line"
    readings = [0.25 + 1.04 * data[c] for c in codes]
    readings[4] += 0.2
    assert 0.1 < sl.fit_idle_mv(data, codes, readings)[3] < 0.2, "a bent reading is not a miss"
    with pytest.raises(ValueError, match="at least 3"):
        sl.fit_idle_mv(data, (0, 31), readings[:2])
    with pytest.raises(ValueError, match="non-finite"):
        sl.fit_idle_mv(data, codes, readings[:5] + [math.nan])
    with pytest.raises(ValueError, match="span"):
        sl.fit_idle_mv([1.0] * 64, codes, readings)


def test_list_mode_sets_the_codes_and_refuses_bad_lists():
    """list_mode writes the codes and their predictions (V) into the deck's code-list block, each
    entry on its own (a negative one too); a list that does not start at 0, repeats a code, has no
    prediction each, or a body without the block is refused."""
    body = "x\n" + sl.LIST_MARK + "y\n"
    out = sl.list_mode(body, (0, 31, 63), [0.4, 54.7, -53.7], [1.1, 55.1, -53.3])
    assert "let lm = 1\n" in out and "let clist[2] = 63\n" in out and "let nl = 3\n" in out, out
    assert "let pl1[2] = -0.0537\n" in out and "let pl0[1] = 0.0551\n" in out, out
    for bad in ((31, 0, 63), (0, 31, 31)):
        with pytest.raises(ValueError, match="starts at 0"):
            sl.list_mode(body, bad, [0.4, 54.7, -53.7], [1.1, 55.1, -53.3])
    with pytest.raises(ValueError, match="a prediction each"):
        sl.list_mode(body, (0, 31, 63), [0.4, 54.7], [1.1, 55.1, -53.3])
    with pytest.raises(ValueError, match="less than 1 mV apart"):
        sl.list_mode(body, (0, 32, 63), [0.4, 0.5, -53.7], [1.1, 1.2, -53.3])
    with pytest.raises(ValueError, match="finite"):
        sl.list_mode(body, (0, 31, 63), [0.4, math.nan, -53.7], [1.1, 55.1, -53.3])
    with pytest.raises(ValueError, match="no code-list block"):
        sl.list_mode("x\n", (0, 31, 63), [0.4, 54.7, -53.7], [1.1, 55.1, -53.3])


@NEEDS_NGSPICE
def test_trim_list_mode_known_answer(tmp_path):
    """The trim deck's list mode reads the stand-in's thresholds at the idle codes (common mode 1.2 V)
    to 0.02 mV, predicted from its 1.1-V table (its CM term scales the table by 1.05), and the line
    through them against the 1.1-V table gives every code's mean to 0.03 mV."""
    env = standin_env(tmp_path)
    e11 = [expected_thresholds_mv(c, 1.1) for c in range(64)]
    pred = ([e11[c][0] for c in sl.IDLE_CODES], [e11[c][1] for c in sl.IDLE_CODES])
    thr1, thr0 = sl.run_trim(env, 1.2, "trim_list", sl.TMAX_S, sl.IDLE_CODES, pred)
    for i, code in enumerate(sl.IDLE_CODES):
        e1, e0 = expected_thresholds_mv(code, 1.2)
        assert abs(thr1[i] - e1) < 0.02 and abs(thr0[i] - e0) < 0.02, \
            f"code {code}: read {thr1[i]:.4f} / {thr0[i]:.4f}, expected {e1:.4f} / {e0:.4f}"
    table, _, _, miss = sl.fit_idle_mv([sum(e) / 2 for e in e11], sl.IDLE_CODES,
                                       [(a + b) / 2 for a, b in zip(thr1, thr0)])
    for code in range(64):
        want = sum(expected_thresholds_mv(code, 1.2)) / 2
        assert abs(table[code] - want) < 0.03, f"code {code}: {table[code]:.4f}, expected {want:.4f}"
