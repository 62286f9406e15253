"""The forwarded-clock path's parameters from benches/model_clk.sp (one transient: the path at delay
codes 0 once settled, then clkbuf's 21 fine codes on the same running line) and benches/model_clkpi.sp (the
clock lane's phase interpolator alone: one quadrant of its 64 shared codes, and its output at code 0, which
model_clk repeats into the predriver: launch_replay). model_clkpi runs first.

What the deck prints and how it becomes ModelParams:
    t_tx_clk_ps       t_tx_clk: ck_q edge -> the clock lane's bottom plates (predrv, capdrv, line-loaded)
    clk_settled, clk_window_ns, clk_change_*_ps
                      the path is read over windows of 6 cycles until two in a row agree within 0.5 ps
                      (the deck's Settling): clk_settled must be 1 (check_settled); the last window's
                      start and its change from the one before are recorded (extras)
    t_ck_line_rise_ps, t_ckb_line_fall_ps, line_duty_err_ps
                      ck rising after the clock line's rising 0-V crossing at the rx pads, ck_b rising
                      after its falling one (rxterm, clkrx, clkbuf with their real loads; long route),
                      and the line's duty error err (its high time less half a period):
                          t_rxclk_rise = t_ck_line_rise - err / 2,  t_rxclk_fall = t_ckb_line_fall + err / 2
                      (rxclk_from_line): each pin's edge after the line's mean crossing, the 50 % square
                      wave that fits its two crossings. The model's line is linear and symmetric, its
                      crossings half a period apart about that mean, so the model puts each slicer's
                      clock edge where the bench sees it: t_rxclk_fall - t_rxclk_rise is ck_b rising
                      against ck rising less half a period at the pins, whatever the line's duty.
    vn_a_uv, sr_a_v_per_ns
                      t_rj = vn_a / sr_a: the rms noise voltage of clkrx's first-stage outputs
                      (difference, .noise about the self-biased operating point, where that stage's
                      edges cross; the line, rxterm and the static driver included) over the slew of
                      the same difference at its crossings in the transient. The stages after it
                      switch rail to rail and are not counted.
    v_cm_clk_mv       v_line_data: the clock line's common mode at the rx pads with the clock running
                      through the same driver, pads, route and rxterm at the route's codes (the Gm
                      pulls it; the data line is the same circuit)
    e_cl_fj, e_ck_fj, e_cd_fj, e_cb_fj
                      not ModelParams fields: the clock path's energy per cycle (transmit, receive,
                      the slicers' clock buffers), for docs
    vl_pp_mv, sr_l_v_per_ns
                      not ModelParams fields: the line's differential swing and crossing slope at the
                      rx pads, for docs

Then, on the same run once the path has settled (the deck's Delay code), clkbuf's fine code steps
0, 1, .., 20 and back to 0, one code a window (clkpi's shared code at 0):
    t_ck_ps_K, t_ckb_ps_K (K = 0..20)
                      the line's rising crossing -> ck rising, the falling one -> ck_b rising, at clkbuf's
                      fine code K:  t_dly_e_s[K] = t_ck_ps_K - t_ck_ps_0,  t_dly_o_s[K] = t_ckb_ps_K - t_ckb_ps_0
                      (entry 0 is 0 by definition)
And from benches/model_clkpi.sp (clkpi alone, the quadrature clocks from bench sources as the lane drives
them, loaded by the clock lane's predriver and driver; the shared code stepped 0, 1, .., 16 on the running
clock; the shared code changes only clkpi's phase, ahead of the linear line and the receive path, so the
model adds its table to model_clk's path):
    t_pi_ps_0         t_pi_s: the i phase's rising crossing -> clkpi's out rising at code 0 (the launch)
    t_pi_ps_C, t_pib_ps_C (C = 0..16)
                      i's rising crossing -> out rising, i's falling one -> out_b rising. Code C + 16 is
                      code C with every phase a quarter period later (the deck's header: clkpi's four
                      phase paths are equal), so over the 64 codes
                          t_cdly_e_s[C] = t_pi_ps_(C mod 16) - t_pi_ps_0 + T_QUAD_PS x floor(C / 16)
                      and t_cdly_o_s from t_pib_ps the same (cdly_table_s); code 16's reading must be code
                      0's plus T_QUAD_PS within ROTATION_TOL_PS, or the rotation does not hold for this
                      netlist: a BenchError
                      Code 0's edges are searched from T_SKIP_PS after their crossing (no path is that
                      fast), so code 0 reads within T_SKIP_PS .. T_SKIP_PS + one period; every other
                      window's from the window before's delay less T_BACK_PS, so each step reads
                      within one period from there: a step may go T_BACK_PS
                      against the code (a fraction of a step) and T_CLK_PS - T_BACK_PS with it, more than
                      any one step can. A reading outside those windows (a failed or wrong edge) is a
                      BenchError; a table that is not
                      monotonic in the code (a step against its overall direction, rising or falling) is a
                      measured fact: it is kept and recorded (dly_table_notes, and the fields' source).
    t_hold_ps_K, t_settle_ps_K, t_win_ns_K
                      how long before the next code change both measured edges had reached the pins, how
                      long after this code's change its rising crossing came, and the window's length in
                      periods: every window must hold its code while its edges run (t_hold_ps >=
                      T_GUARD_PS) and the code must have settled (t_settle_ps >= T_SETTLE_PS), or the
                      reading is a BenchError. The deck sizes each window from the longest delay read
                      before it and T_AHEAD_PS more, so a code that steps further than that fails the
                      hold check (or its edge is not in the run) rather than being read.
    t_ck_ps_0_end, t_ckb_ps_0_end
                      model_clk's code 0 read again at the end of the run: the difference from code 0 at
                      the start (what is left of the start-up, or a drift) is recorded with the tables;
                      model_clkpi's tables record code 16's residual from the rotation instead.
    pi_wave.txt, t_wave_end_ns
                      model_clkpi's predriver pins from the start of its run to the end of code 0's window:
                      launch_replay cuts its last whole period and writes model_clk's sources.
    e_pi_pj_per_ns_c0 clkpi's supply energy at code 0, added to model_clk's clock transmit energy (extras).
"""
from __future__ import annotations

import bisect
import math
from pathlib import Path

from .. import codes
from ..params import N_CDLY, N_DLY
from .deck import BenchError, BenchRun, run_bench
from .driver import deck_values, line_level, positive

DECK = "model_clk"
DECK_CDLY = "model_clkpi"
LEVELS = ("pad", "channel")
EXTRAS = ("e_cl_fj", "e_ck_fj", "e_cd_fj", "e_cb_fj", "t_ck_line_rise_ps", "t_ck_line_rise_unwrapped_ps",
          "t_ckb_line_fall_ps", "line_duty_err_ps",
          "clk_window_ns", "clk_change_rise_ps", "clk_change_fall_ps", "clk_change_duty_ps")
T_CLK_PS = 1000.0              # the forwarded clock's period
T_SKIP_PS = 150.0              # the delay code's read searches code 0's edges from this long after their crossing
T_SKIP_CDLY_PS = 50.0          # model_clkpi's (clkpi alone, from its i phase: a shorter path)
T_BACK_PS = 100.0              # and every other code's from code 0's delay less this
T_SETTLE_PS = 300.0            # a window's crossing comes at least this long after its code changed
T_GUARD_PS = 50.0              # and its edges reach the pins at least this long before the next change
T_LEAD_PS = 400.0              # the code switches this long before the rising crossing its window reads
T_AHEAD_PS = 100.0             # a window is sized for the longest delay read before it and this much more
QUADRANT = 16                  # model_clkpi reads codes 0 .. QUADRANT (one quadrant and the rotation's check)
T_QUAD_PS = T_CLK_PS / 4       # code C + QUADRANT is code C a quarter period later
ROTATION_TOL_PS = 5.0          # code 16 against code 0 + T_QUAD_PS: a third of a step (15.6 ps); the deck's
                               # repeatability was 0.6..1.8 ps (the 64 codes read whole in CI, 64350f3)
WAVE_FILE = "pi_wave.txt"      # model_clkpi's predriver pins up to the end of code 0's window
REPLAY_FILE = "pi_replay.inc"  # model_clk's launch sources (launch_replay), inlined at its .include line
REPLAY_TOL_V = 2e-3            # the replay keeps the simulator's points to within this (a 0.1 ps shift at
                               # clkpi's 20 to 40 mV/ps edges)
REPLAY_CLOSE_V = 20e-3         # one period's two ends must agree within this (a periodic, settled waveform)


def t_rj_s(run: BenchRun) -> float:
    """Random jitter: first-stage noise voltage over its slew at the crossing."""
    vn_v = positive(run, "vn_a_uv", 1e-6)
    sr_v_per_s = positive(run, "sr_a_v_per_ns", 1e9)
    return vn_v / sr_v_per_s


def rxclk_from_line(run: BenchRun) -> tuple[float, float]:
    """(t_rxclk_rise, t_rxclk_fall) in s: ck rising and ck_b rising after the line's mean crossing,
    t_ck_line_rise - err/2 and t_ckb_line_fall + err/2 (err = line_duty_err_ps). A duty error of a
    quarter period or more is not a clock line's: refused."""
    r = positive(run, "t_ck_line_rise_ps", 1.0)
    f = positive(run, "t_ckb_line_fall_ps", 1.0)
    err = run.get("line_duty_err_ps")
    if not (math.isfinite(err) and abs(err) < T_CLK_PS / 4):
        raise BenchError(f"{run.name}: line_duty_err_ps = {err}: not a clock line's duty error (under a "
                         f"quarter period, {T_CLK_PS / 4:g} ps)")
    rise, fall = r - err / 2, f + err / 2
    if not (rise > 0 and fall > 0):
        raise BenchError(f"{run.name}: the path from the line's mean crossing is not a delay: {rise:.4g} / "
                         f"{fall:.4g} ps")
    return rise * 1e-12, fall * 1e-12


def check_settled(run: BenchRun) -> None:
    """The deck read the path over windows of 6 cycles until two in a row agreed (clk_settled = 1);
    anything else (-1: no window settled within the run) is a BenchError."""
    if run.get("clk_settled") != 1:
        raise BenchError(f"{run.name}: the clock path did not settle: its last two windows (the last from "
                         f"{run.get('clk_window_ns'):g} ns) still moved by {run.get('clk_change_rise_ps'):.3g} / "
                         f"{run.get('clk_change_fall_ps'):.3g} / {run.get('clk_change_duty_ps'):.3g} ps "
                         f"(rise, fall, duty)")


def fields_from_run(run: BenchRun, vdd_v: float) -> dict:
    """The ModelParams fields this deck gives (the deck's path read once settled, check_settled)."""
    check_settled(run)
    rise, fall = rxclk_from_line(run)
    return {
        "v_line_data_v": line_level(run, "v_cm_clk_mv", vdd_v),
        "t_tx_clk_s": positive(run, "t_tx_clk_ps", 1e-12),
        "t_rxclk_rise_s": rise,
        "t_rxclk_fall_s": fall,
        "t_rj_rms_s": t_rj_s(run),
    }


def rxclk_rise_unwrapped_ps(run: BenchRun) -> float:
    """ck rising after the line's mean crossing, unwrapped, in ps: t_rxclk_rise reads the path modulo
    one period (the first ck edge after the crossing), and the deck also reads the same edge stage by
    stage (clkrx's out, the spine, ck: t_ck_line_rise_unwrapped_ps); the unwrapped figure is
    t_rxclk_rise plus the whole periods between the two. The two readings must differ by a whole
    number of periods within 5 ps, else the stages were not read on one edge: refused."""
    rise_ps = rxclk_from_line(run)[0] * 1e12
    wrapped = positive(run, "t_ck_line_rise_ps", 1.0)
    staged = positive(run, "t_ck_line_rise_unwrapped_ps", 1.0)
    k = round((staged - wrapped) / T_CLK_PS)
    if k < 0 or abs(staged - wrapped - k * T_CLK_PS) > 5.0:
        raise BenchError(f"{run.name}: the path read stage by stage ({staged:.4g} ps) is not the path "
                         f"read whole ({wrapped:.4g} ps) plus whole periods")
    return rise_ps + k * T_CLK_PS


def extras(run: BenchRun, run_cd: BenchRun | None = None) -> dict:
    """The figures for docs that are not model parameters, with t_rxclk_rise unwrapped beside the
    parameter (which the model reads modulo a period). With model_clkpi's run, e_pi_fj is clkpi's energy
    a cycle at code 0 (its pJ/ns over the 1 ns period) and e_cl_fj, the clock transmit energy, takes it
    beside model_clk's predriver and capdrv (model_clk's own e_cl_fj, kept as e_cl_drv_fj)."""
    out = {k: run.get(k) for k in EXTRAS}
    if run_cd is not None:
        e_pi = run_cd.get("e_pi_pj_per_ns_c0") * T_CLK_PS
        if not (math.isfinite(e_pi) and e_pi >= 0):
            raise BenchError(f"{run_cd.name}: e_pi_pj_per_ns_c0 = {e_pi / T_CLK_PS}: not an energy")
        out["e_cl_drv_fj"] = out["e_cl_fj"]
        out["e_pi_fj"] = e_pi
        out["e_cl_fj"] = out["e_cl_drv_fj"] + e_pi
    out["t_rxclk_rise_ps"] = rxclk_from_line(run)[0] * 1e12
    out["t_rxclk_rise_unwrapped_ps"] = rxclk_rise_unwrapped_ps(run)
    return out


def code_values(skip_ps: float = T_SKIP_PS) -> dict:
    """The decks' delay-code timing, from this module's constants (the checks below use the same)."""
    return {"t_settle": f"{T_SETTLE_PS:g}p", "t_skip": f"{skip_ps:g}p", "t_back": f"{T_BACK_PS:g}p",
            "t_guard": f"{T_GUARD_PS:g}p", "t_ahead": f"{T_AHEAD_PS:g}p", "t_lead": f"{T_LEAD_PS:g}p"}


def check_search_windows(run: BenchRun, name: str, t: list[float], labels: list,
                         skip_ps: float = T_SKIP_PS) -> None:
    """The deck's searches: t[0] within skip_ps .. skip_ps + one period; every other reading
    within one period from the reading before's less T_BACK_PS; a reading outside (a wrong edge or
    a failed reading) is a BenchError."""
    if not (math.isfinite(t[0]) and skip_ps < t[0] < skip_ps + T_CLK_PS):
        raise BenchError(f"{run.name}: {name}{labels[0]} = {t[0]} ps: not a delay within the deck's search window for "
                         f"code 0, {skip_ps:g} .. {skip_ps + T_CLK_PS:g} ps (a wrong edge or a failed reading)")
    bad = []
    for k in range(1, len(t)):
        ref = t[k - 1]
        if not (math.isfinite(t[k]) and math.isfinite(ref) and ref - T_BACK_PS <= t[k] < ref - T_BACK_PS + T_CLK_PS):
            bad.append(k)
    if bad:
        raise BenchError(f"{run.name}: {name}K at codes {[labels[k] for k in bad]} = {[t[k] for k in bad]} ps: not "
                         f"a delay within the deck's search window, the window before's delay - {T_BACK_PS:g} .. + "
                         f"{T_CLK_PS - T_BACK_PS:g} ps (a wrong edge or a failed reading)")


def dly_table_s(run: BenchRun, prefix: str) -> list[float]:
    """[21] delay at fine code K minus the delay at code 0 (s), from figures prefix0..prefix20 (ps)
    (check_search_windows: the deck's searches)."""
    t = run.table(prefix, N_DLY)
    check_search_windows(run, prefix, t, list(range(N_DLY)))
    return [(x - t[0]) * 1e-12 for x in t]


def rotation_residual_ps(run: BenchRun, prefix: str) -> float:
    """Code QUADRANT's reading less code 0's and T_QUAD_PS (ps): zero where clkpi is symmetric under a
    quarter-period rotation of its phases."""
    return run.get(f"{prefix}{QUADRANT}") - run.get(f"{prefix}0") - T_QUAD_PS


def cdly_table_s(run: BenchRun, prefix: str) -> list[float]:
    """[64] delay at shared code C minus the delay at code 0 (s), from model_clkpi's figures
    prefix0..prefix16 (ps): codes 0..15 read, every other one by the rotation, t[C mod 16] - t[0] +
    T_QUAD_PS x floor(C / 16) (check_search_windows: the deck's searches, each window from the one
    before's delay; code 0's from its crossing, T_SKIP_CDLY_PS .. one period more). Code 16 more than
    ROTATION_TOL_PS from code 0 + T_QUAD_PS is a BenchError: the rotation does not hold."""
    t = run.table(prefix, QUADRANT + 1)
    check_search_windows(run, prefix, t, list(range(QUADRANT + 1)), skip_ps=T_SKIP_CDLY_PS)
    res = rotation_residual_ps(run, prefix)
    if not abs(res) <= ROTATION_TOL_PS:
        raise BenchError(f"{run.name}: {prefix}{QUADRANT} = {t[QUADRANT]} ps is {res:+.2f} ps from code 0's "
                         f"{t[0]} ps + {T_QUAD_PS:g} ps (allowed {ROTATION_TOL_PS:g}): clkpi is not symmetric under a "
                         f"quarter-period rotation, so one quadrant cannot stand for the 64 codes")
    return [(t[c % QUADRANT] - t[0] + T_QUAD_PS * (c // QUADRANT)) * 1e-12 for c in range(N_CDLY)]


# The sampling clock's jitter from supply noise, ps rms: benches/clkpath_noise_tb.sp (every supply of the
# clock path and the code lines' high levels each carrying an independent 10 mV rms stream, 10 MHz to
# 1 GHz; the even slicer's clock instant, clkpi's and the receive path's errors added edge by edge), the
# design-time runs named in SUPPLY_JITTER_RUN. Not re-run with the block benches: its transients take
# 20 to 40 CPU-min a corner, past CI's budget (the pending row ci_cost).
SUPPLY_JITTER_RMS_PS = {"typical": 4.975, "slow": 6.503, "fast": 3.371, "slow_cold": 9.084}
SUPPLY_JITTER_RUN = "design-time runs of a6fd0fe (schematic, extracted slicer), ck rising (jit_rms_ps)"


def corner_entry(table: dict, corner: str, what: str, bench: str) -> tuple[str, object]:
    """(the locked corner, its entry) for a corner of a design-time table: the corner itself, or the
    locked corner a design-time temperature's name starts with ('typical_t105' -> 'typical'); a corner
    the table does not hold is a BenchError naming what was looked up and where it was run."""
    base = corner.split("_t")[0] if corner not in table else corner
    if base not in table:
        raise BenchError(f"no {what} figure for corner {corner!r}: {bench} was run at {sorted(table)}")
    return base, table[base]


def t_sj_s(corner: str, table: dict | None = None, run: str | None = None) -> tuple[float, str]:
    """(t_sj_rms_s, its source) at a locked corner, from SUPPLY_JITTER_RMS_PS (or table); a corner
    the table does not hold is a BenchError (no supply-noise run at that corner)."""
    table = SUPPLY_JITTER_RMS_PS if table is None else table
    run = SUPPLY_JITTER_RUN if run is None else run
    base, entry = corner_entry(table, corner, "supply-noise", "benches/clkpath_noise_tb.sp")
    v = float(entry)
    if not (math.isfinite(v) and v >= 0):
        raise BenchError(f"supply-noise figure for {base}: {v!r} ps is not a jitter")
    return v * 1e-12, f"benches/clkpath_noise_tb.sp, {base}, {run}"


# The clock's jitter from the path's own device noise beyond clkrx's first stage, ps rms, (clkpi on the
# transmit die, the receive path after clkrx's first stage): benches/clkpath_stage_noise.sp (each
# switching stage biased at its own switching point, .noise at its output with its real load over the
# band, divided by the slope at its crossing; the stages in quadrature), the design-time runs named in
# STAGE_NOISE_RUN. Not re-run with the block benches (the pending row ci_cost).
STAGE_NOISE_RMS_PS = {"typical": (0.393, 0.342), "slow": (0.675, 0.575), "fast": (0.241, 0.220),
                      "slow_cold": (0.477, 0.373)}
STAGE_NOISE_RUN = ("design-time runs of 25028f5 (schematic, the slicer's too; 10 kHz to 10 GHz), clkpi's out "
                   "rising (jit_pi_out_rise_ps) and ck rising (jit_rx_ck_rise_ps)")


def t_pn_s(corner: str, table: dict | None = None, run: str | None = None) -> tuple[float, float, str]:
    """(t_pn_tx_rms_s, t_pn_rx_rms_s, their source) at a locked corner, from STAGE_NOISE_RMS_PS (or
    table: corner -> (clkpi's ps, the receive path's ps)); a corner the table does not hold, or a figure
    that is not a jitter, is a BenchError."""
    table = STAGE_NOISE_RMS_PS if table is None else table
    run = STAGE_NOISE_RUN if run is None else run
    base, entry = corner_entry(table, corner, "stage-noise", "benches/clkpath_stage_noise.sp")
    try:
        tx, rx = (float(x) for x in entry)
    except (TypeError, ValueError):
        raise BenchError(f"stage-noise figures for {base}: {table[base]!r} is not a pair of jitters") from None
    for name, v in (("clkpi", tx), ("the receive path", rx)):
        if not (math.isfinite(v) and v >= 0):
            raise BenchError(f"stage-noise figure for {base}, {name}: {v!r} ps is not a jitter")
    return tx * 1e-12, rx * 1e-12, f"benches/clkpath_stage_noise.sp, {base}, {run}"


def t_pi_s(run: BenchRun) -> float:
    """clkpi's launch delay at code 0: the i phase's rising crossing -> out rising (s), model_clkpi's
    t_pi_ps_0, read within its search window (T_SKIP_CDLY_PS .. one period more)."""
    t = run.get("t_pi_ps_0")
    if not (math.isfinite(t) and T_SKIP_CDLY_PS < t < T_SKIP_CDLY_PS + T_CLK_PS):
        raise BenchError(f"{run.name}: t_pi_ps_0 = {t} ps: not a delay within the deck's search window "
                         f"{T_SKIP_CDLY_PS:g} .. {T_SKIP_CDLY_PS + T_CLK_PS:g} ps")
    return t * 1e-12


def check_windows(run: BenchRun, n_codes: int = N_DLY, end: bool = True) -> None:
    """Every window held its code while its edges ran (t_hold_ps_K >= T_GUARD_PS) and read a crossing
    that came after its code had settled (t_settle_ps_K >= T_SETTLE_PS), K = 0..n_codes - 1 and, with
    end, 0_end (model_clk's 21 fine codes and code 0 again; model_clkpi's codes 0..16)."""
    keys = [str(k) for k in range(n_codes)] + (["0_end"] if end else [])
    short = [k for k in keys if not run.get(f"t_hold_ps_{k}") >= T_GUARD_PS]
    if short:
        raise BenchError(f"{run.name}: at codes {short} an edge reached the pins less than {T_GUARD_PS:g} ps "
                         f"before the next code change ({[run.get(f't_hold_ps_{k}') for k in short]} ps): "
                         f"the window, sized for the longest delay read before it and {T_AHEAD_PS:g} ps more, "
                         f"is too short for that delay")
    early = [k for k in keys if not run.get(f"t_settle_ps_{k}") >= T_SETTLE_PS]
    if early:
        raise BenchError(f"{run.name}: at codes {early} the crossing read came less than {T_SETTLE_PS:g} ps "
                         f"after the code changed ({[run.get(f't_settle_ps_{k}') for k in early]} ps)")


def not_monotonic(table: list[float]) -> list[int]:
    """The codes k at which the table steps against its overall direction (the sign of the last
    entry minus the first): table[k] < table[k - 1] in a rising table, > in a falling one (empty
    for a monotonic table)."""
    sign = 1.0 if table[-1] >= table[0] else -1.0
    return [k for k in range(1, len(table)) if sign * (table[k] - table[k - 1]) < 0]


def dly_fields(run: BenchRun) -> tuple[dict, dict]:
    """(fields, notes): t_dly_e_s and t_dly_o_s, and for each the codes where it is not monotonic
    (not_monotonic: against its overall direction). The windows are checked first (check_windows)."""
    check_windows(run)
    fields, notes = {}, {}
    for name, prefix in (("t_dly_e_s", "t_ck_ps_"), ("t_dly_o_s", "t_ckb_ps_")):
        fields[name] = dly_table_s(run, prefix)
        notes[name] = not_monotonic(fields[name])
    return fields, notes


def cdly_fields(run: BenchRun) -> tuple[dict, dict]:
    """(fields, notes): from model_clkpi, t_cdly_e_s and t_cdly_o_s and the codes where each is not
    monotonic; the windows are checked first (check_windows over codes 0..16)."""
    check_windows(run, QUADRANT + 1, end=False)
    fields, notes = {}, {}
    for name, prefix in (("t_cdly_e_s", "t_pi_ps_"), ("t_cdly_o_s", "t_pib_ps_")):
        fields[name] = cdly_table_s(run, prefix)
        notes[name] = not_monotonic(fields[name])
    return fields, notes


def dly_drift_ps(run: BenchRun) -> dict:
    """model_clk: code 0 read again at the end of the deck's run minus at its start (ps), per edge:
    what is left of the start-up, or a drift, in the tables. model_clkpi: code 16's residual from the
    rotation (rotation_residual_ps), per edge."""
    if run.name == DECK_CDLY:
        return {"t_cdly_e_s": rotation_residual_ps(run, "t_pi_ps_"),
                "t_cdly_o_s": rotation_residual_ps(run, "t_pib_ps_")}
    return {"t_dly_e_s": run.get("t_ck_ps_0_end") - run.get("t_ck_ps_0"),
            "t_dly_o_s": run.get("t_ckb_ps_0_end") - run.get("t_ckb_ps_0")}


def dly_table_notes(run: BenchRun, run_cdly: BenchRun | None = None) -> dict:
    """For blocks_figures.json: each table in ps, the codes where it falls, code 0's drift (the fine
    tables from model_clk's run, the shared ones from model_clkpi's where given)."""
    out = {}
    for r, reader in ((run, dly_fields), (run_cdly, cdly_fields)):
        if r is None:
            continue
        fields, notes = reader(r)
        drift = dly_drift_ps(r)
        key = "rotation_residual_ps" if r.name == DECK_CDLY else "code0_drift_ps"
        out.update({k: {"ps": [x * 1e12 for x in v], "falls_at_codes": notes[k], key: drift[k]}
                    for k, v in fields.items()})
    return out


def running_line_cm(p, route: codes.RouteCodes) -> float:
    """The clock line's common mode, running, estimated from fields already measured in this run
    (p: a ModelParams with the driver's and the receiver's fields set), for the deck's `.ic` start
    (the line's nodes there and each enabled plate at vdd/2: the running state's mean):
        v_cm = (v_line_idle / RL + G vdd / 2) / (1 / RL + G)
    (the Gm pulls the line towards the plates' mean, vdd/2, against rxterm's Thevenin). The
    estimate need not be exact: its error is common mode, which the line's differential crossings
    hardly see, and what is left of it decays before the measured cycles."""
    g = p.g_s[route.gm_code]
    g_rl = 1.0 / p.rl_ohm[route.rl_code]
    return (p.v_line_idle_v * g_rl + g * p.vdd_v / 2) / (g_rl + g)


def read_wave(path: Path) -> tuple[list[float], list[float], list[float]]:
    """(t, v_p, v_n) from model_clkpi's pi_wave.txt (ngspice wrdata, one time column, a header row naming
    time, v(pi_p), v(pi_n)); a missing file, a wrong header, a short or garbled row, a time that does not
    rise or a value that is not finite is a BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"model_clkpi wrote no launch waveform: {path} is missing")
    rows = path.read_text().split("\n")
    head = rows[0].split() if rows else []
    if [h.lower() for h in head] != ["time", "v(pi_p)", "v(pi_n)"]:
        raise BenchError(f"{path}: header {head!r}, expected time v(pi_p) v(pi_n)")
    t, vp, vn = [], [], []
    for k, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        cols = row.split()
        try:
            x = [float(c) for c in cols]
        except ValueError:
            x = []
        if len(x) != 3 or not all(math.isfinite(c) for c in x):
            raise BenchError(f"{path}: line {k} is not three numbers: {row!r}")
        if t and not x[0] > t[-1]:
            if x[0] == t[-1]:          # ngspice repeats a time point at a stop: keep the last value
                vp[-1], vn[-1] = x[1], x[2]
                continue
            raise BenchError(f"{path}: line {k}: time {x[0]} after {t[-1]}")
        t.append(x[0])
        vp.append(x[1])
        vn.append(x[2])
    if len(t) < 10:
        raise BenchError(f"{path}: {len(t)} points, not a waveform")
    return t, vp, vn


def interp(t: list[float], v: list[float], x: float) -> float:
    """v at x, linear between the points of t; x outside t's span is a ValueError."""
    if not t[0] <= x <= t[-1]:
        raise ValueError(f"{x} outside {t[0]} .. {t[-1]}")
    k = min(max(bisect.bisect_right(t, x), 1), len(t) - 1)
    a, b = k - 1, k
    return v[a] + (v[b] - v[a]) * (x - t[a]) / (t[b] - t[a])


def crossings(t: list[float], v: list[float], level: float, rising: bool) -> list[float]:
    """The times where v crosses level upward (rising) or downward, linear between points."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def simplify(t: list[float], v: list[float], tol: float) -> list[int]:
    """The indices of the points to keep so that the straight lines between them stay within tol of every
    point dropped (Ramer-Douglas-Peucker, in v at the dropped point's time); the ends are kept."""
    keep = {0, len(t) - 1}
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        worst, at = 0.0, -1
        for k in range(a + 1, b):
            line = v[a] + (v[b] - v[a]) * (t[k] - t[a]) / (t[b] - t[a])
            if abs(v[k] - line) > worst:
                worst, at = abs(v[k] - line), k
        if at >= 0 and worst > tol:
            keep.add(at)
            stack += [(a, at), (at, b)]
    return sorted(keep)


def launch_replay(path: Path, vdd_v: float, t_end_s: float, period_s: float = T_CLK_PS * 1e-12,
                  tol_v: float = REPLAY_TOL_V) -> str:
    """model_clk's launch sources (bpi_p, bpi_n on pi_p, pi_n) from model_clkpi's waveform: the last whole
    period before t_end_s, cut in the middle of v(pi_p)'s last low phase (between its last falling
    vdd/2 crossing with a whole period after it and the rising one after that, where both pins are
    still), kept to within tol_v (simplify) and repeated: a behavioural source, pwl() of the time since
    the cut's phase modulo the period, so the edges fall where model_clkpi's did. (A pwl voltage source
    puts a breakpoint at every corner, which doubled model_clk's time points; a behavioural source
    leaves the steps to the circuit.) Before the cut's phase both hold the cut's values (an edge of the
    first period before it is not there; the deck reads its path from 9 ns), so the operating point
    sees pi_p low, as clkpi at code 0 with i low gives it. The period's two ends must agree within
    REPLAY_CLOSE_V on both pins (else the waveform was not periodic: a BenchError); the end point takes
    the start's value so the repeat joins. A waveform with no such period is a BenchError."""
    t, vp, vn = read_wave(path)
    if not t[-1] >= t_end_s - 1e-12:
        raise BenchError(f"{path}: ends at {t[-1]:.4g} s, before code 0's window ends ({t_end_s:.4g} s)")
    half = vdd_v / 2
    falls = crossings(t, vp, half, rising=False)
    rises = crossings(t, vp, half, rising=True)
    cut = None
    for tf in reversed(falls):
        tr = [x for x in rises if x > tf]
        if not tr:
            continue
        tc = (tf + tr[0]) / 2
        if tc + period_s <= t_end_s and tc >= period_s:
            cut = tc
            break
    if cut is None:
        raise BenchError(f"{path}: no whole period of v(pi_p) between its low phases before {t_end_s:.4g} s "
                         f"({len(falls)} falling, {len(rises)} rising crossings)")
    lines = []
    for name, node, v in (("bpi_p", "pi_p", vp), ("bpi_n", "pi_n", vn)):
        v0, v1 = interp(t, v, cut), interp(t, v, cut + period_s)
        if abs(v1 - v0) > REPLAY_CLOSE_V:
            raise BenchError(f"{path}: v({node}) is {v0:.4f} V at the cut and {v1:.4f} V a period later: "
                             f"not periodic within {REPLAY_CLOSE_V * 1e3:g} mV (not settled)")
        ts = [0.0] + [x - cut for x in t if cut < x < cut + period_s] + [period_s]
        vs = [v0] + [y for x, y in zip(t, v) if cut < x < cut + period_s] + [v0]
        keep = simplify(ts, vs, tol_v)
        phase = math.fmod(cut, period_s)
        pts = [f"{ts[k] * 1e12:.3f}p, {vs[k]:.5f}" for k in keep]
        lines.append(f"* {node}: {len(keep)} of {len(ts)} points within {tol_v * 1e3:g} mV; cut phase "
                     f"{phase * 1e12:.3f} ps")
        arg = f"time - {phase * 1e12:.3f}p - {period_s * 1e12:g}p*floor(max(time - {phase * 1e12:.3f}p, 0)/{period_s * 1e12:g}p)"
        lines.append(f"{name} {node} 0 v = pwl({arg},")
        lines.append(f"+ -1u, {vs[0]:.5f},")
        lines += ["+ " + ", ".join(pts[k:k + 8]) + ("," if k + 8 < len(pts) else ")") for k in range(0, len(pts), 8)]
    head = (f"* model_clk's launch, written by gapcap.blocks.clock.launch_replay from {Path(path).name}: clkpi's "
            f"out and out_b at code 0 at the predriver's pins, the period from {cut * 1e9:.4f} ns, repeated")
    return "\n".join([head] + lines) + "\n"


def measure_clock(env, route: codes.RouteCodes = codes.PRESETS["long"], levels=LEVELS,
                  body_dir=None, pre=None) -> tuple[dict, list[BenchRun], dict]:
    """Run model_clkpi, then model_clk on its launch (launch_replay), at env's corner (model_clk: the
    path at code 0 once settled, then the delay code on the
    same running line); return (fields, runs, field -> source). pre: the ModelParams whose driver
    and receiver fields give the line's common mode for the start (running_line_cm); None starts
    the line's nodes at 1.1 V."""
    kw = {} if body_dir is None else {"body_dir": body_dir}
    values = deck_values(route)
    values.update(code_values())
    if pre is not None:
        values["v_pre_cm"] = f"{running_line_cm(pre, route):.4f}"
    run_cd = run_bench(env, DECK_CDLY, code_values(T_SKIP_CDLY_PS), (), **kw)
    replay = launch_replay(run_cd.run_dir / WAVE_FILE, env.vdd_v, run_cd.get("t_wave_end_ns") * 1e-9)
    run = run_bench(env, DECK, values, levels, includes={REPLAY_FILE: replay}, **kw)
    fields = fields_from_run(run, env.vdd_v)
    sources = {k: run.source for k in fields}
    fields["t_pi_s"] = t_pi_s(run_cd)
    sources["t_pi_s"] = run_cd.source
    fields["t_sj_rms_s"], sources["t_sj_rms_s"] = t_sj_s(env.corner)
    fields["t_pn_tx_rms_s"], fields["t_pn_rx_rms_s"], src = t_pn_s(env.corner)
    sources["t_pn_tx_rms_s"] = src + ", clkpi at code 0"
    sources["t_pn_rx_rms_s"] = src + ", the receive path after clkrx's first stage"
    for r, reader in ((run, dly_fields), (run_cd, cdly_fields)):
        dfields, notes = reader(r)
        drift = dly_drift_ps(r)
        for k, v in dfields.items():
            fields[k] = v
            falls = notes[k]
            how = (f"codes 0..15 read, the rest by the quarter-period rotation; code 16 against code 0 + "
                   f"{T_QUAD_PS:g} ps: {drift[k]:+.2f} ps" if r.name == DECK_CDLY
                   else f"code 0 read again at the end: {drift[k]:+.2f} ps")
            sources[k] = (r.source + (f"; not monotonic: falls at codes {falls}" if falls else "; monotonic")
                          + f"; {how}")
    return fields, [run, run_cd], sources
