"""The forwarded-clock path's parameters from benches/model_clk.sp and benches/model_clkdly.sp.

What the deck prints and how it becomes ModelParams:
    t_tx_clk_ps       t_tx_clk: ck_q edge -> the clock lane's bottom plates (predrv, capdrv, line-loaded)
    t_rxclk_rise_ps   t_rxclk_rise: the clock line's rising 0-V crossing at the rx pads -> ck rising at
                      the slicers (rxterm, clkrx, clkbuf with their real loads; long route)
    t_rxclk_fall_ps   t_rxclk_fall: the falling crossing -> ck_b rising
    vn_a_uv, sr_a_v_per_ns
                      t_rj = vn_a / sr_a: the rms noise voltage of clkrx's first-stage outputs
                      (difference, .noise about the self-biased operating point, where that stage's
                      edges cross; the line, rxterm and the static driver included) over the slew of
                      the same difference at its crossings in the transient. The stages after it
                      switch rail to rail and are not counted.
    v_cm_clk_mv       v_line_data: the clock line's common mode at the rx pads with the clock running
                      through the same driver, pads, route and rxterm at the route's codes (the Gm
                      pulls it; the data line is the same circuit)
    e_cl_fj, e_ck_fj, e_cb_fj
                      not ModelParams fields: the clock path's energy per cycle (transmit, receive,
                      the slicers' clock buffers), for docs
    vl_pp_mv, sr_l_v_per_ns
                      not ModelParams fields: the line's differential swing and crossing slope at the
                      rx pads, which set model_clkdly's source (dly_values)

What model_clkdly prints (run after model_clk, its source set from model_clk's figures):
    t_ck_ps_K, t_ckb_ps_K (K = 0..15)
                      the line's rising crossing -> ck rising, the falling one -> ck_b rising, at clkbuf's
                      delay code K:  t_dly_e_s[K] = t_ck_ps_K - t_ck_ps_0,  t_dly_o_s[K] = t_ckb_ps_K - t_ckb_ps_0
                      (entry 0 is 0 by definition). The deck searches each edge from T_SKIP_PS after its
                      crossing, so a reading lies in T_SKIP_PS .. T_SKIP_PS + one period; a delay past that
                      is read a period short (the edge found is the previous crossing's): the readings are
                      unwrapped, each code within half a period of the one before (unwrap_ps). A missing
                      code, or a reading outside the search window, is a BenchError; a table that is not monotonic
                      in the code (a step against its overall direction, rising or falling) is a measured
                      fact: it is kept and recorded (dly_table_notes, and the fields' source), not refused.
    t_ck_ps_0_end, t_ckb_ps_0_end
                      code 0 read again at the end of the run: the difference from code 0 at the start
                      (what is left of the start-up, or a drift) is recorded with the tables.
"""
from __future__ import annotations

import math

from .. import channel_gen, codes
from ..params import N_DLY
from .deck import BenchError, BenchRun, run_bench
from .driver import deck_values, line_level, positive

DECK = "model_clk"
LEVELS = ("pad", "channel")
DLY_DECK = "model_clkdly"
DLY_LEVELS = ("pad",)
EXTRAS = ("e_cl_fj", "e_ck_fj", "e_cb_fj")
T_CLK_PS = 1000.0              # the forwarded clock's period
T_SKIP_PS = 150.0              # model_clkdly searches each edge from this long after its crossing


def t_rj_s(run: BenchRun) -> float:
    """Random jitter: first-stage noise voltage over its slew at the crossing."""
    vn_v = positive(run, "vn_a_uv", 1e-6)
    sr_v_per_s = positive(run, "sr_a_v_per_ns", 1e9)
    return vn_v / sr_v_per_s


def fields_from_run(run: BenchRun, vdd_v: float) -> dict:
    """The ModelParams fields this deck gives."""
    return {
        "v_line_data_v": line_level(run, "v_cm_clk_mv", vdd_v),
        "t_tx_clk_s": positive(run, "t_tx_clk_ps", 1e-12),
        "t_rxclk_rise_s": positive(run, "t_rxclk_rise_ps", 1e-12),
        "t_rxclk_fall_s": positive(run, "t_rxclk_fall_ps", 1e-12),
        "t_rj_rms_s": t_rj_s(run),
    }


def extras(run: BenchRun) -> dict:
    """The figures for docs that are not model parameters."""
    return {k: run.get(k) for k in EXTRAS}


def dly_values(clk_run: BenchRun, route: codes.RouteCodes) -> dict:
    """model_clkdly's source from model_clk's line at the rx pads: v_cm (V), v_sw = vl_pp / 4 (V,
    per side), t_edge = vl_pp / sr_l (the ramp that crosses with the line's slope), rl code."""
    vl_pp_v = positive(clk_run, "vl_pp_mv", 1e-3)
    sr_v_per_s = positive(clk_run, "sr_l_v_per_ns", 1e9)
    t_edge_s = vl_pp_v / sr_v_per_s
    if not 10e-12 < t_edge_s < 450e-12:
        raise BenchError(f"{clk_run.name}: the line's edge vl_pp / sr_l = {t_edge_s * 1e12:.4g} ps is not "
                         f"within 10..450 ps (a 1 GHz clock's half period)")
    v_cm_v = positive(clk_run, "v_cm_clk_mv", 1e-3)
    return {"rl_code": str(route.rl_code), "v_cm": f"{v_cm_v:.5f}", "v_sw": f"{vl_pp_v / 4:.5f}",
            "t_edge": f"{t_edge_s * 1e12:.3f}p"}


def unwrap_ps(t: list[float]) -> tuple[list[float], list[int]]:
    """A delay table read as "the first edge after the crossing" holds each delay modulo the clock
    period: once a code's delay passes a period, the edge found is the one the previous crossing
    launched. Taking the step between two codes to be under half a period, each entry is moved by
    whole periods to within half a period of the one before. Returns (table, codes moved)."""
    out, moved = [t[0]], []
    for k in range(1, len(t)):
        x = t[k]
        while x - out[-1] < -T_CLK_PS / 2:
            x += T_CLK_PS
        while x - out[-1] > T_CLK_PS / 2:
            x -= T_CLK_PS
        if x != t[k]:
            moved.append(k)
        out.append(x)
    return out, moved


def dly_table_s(run: BenchRun, prefix: str) -> tuple[list[float], list[int]]:
    """([16] delay at code K minus the delay at code 0 (s), the codes unwrapped) from figures
    prefix0..prefix15 (ps). Every code must be there, each reading within the deck's search
    window, T_SKIP_PS .. T_SKIP_PS + one clock period; the readings are unwrapped (unwrap_ps)
    before code 0's is taken off."""
    t = run.table(prefix, N_DLY)
    bad = [k for k, x in enumerate(t) if not (math.isfinite(x) and T_SKIP_PS < x < T_SKIP_PS + T_CLK_PS)]
    if bad:
        raise BenchError(f"{run.name}: {prefix}K at codes {bad} = {[t[k] for k in bad]} ps: not a delay "
                         f"within the deck's search window, {T_SKIP_PS:g} .. {T_SKIP_PS + T_CLK_PS:g} ps "
                         f"(a wrong edge or a failed reading)")
    u, moved = unwrap_ps(t)
    return [(x - u[0]) * 1e-12 for x in u], moved


def not_monotonic(table: list[float]) -> list[int]:
    """The codes k at which the table steps against its overall direction (the sign of the last
    entry minus the first): table[k] < table[k - 1] in a rising table, > in a falling one (empty
    for a monotonic table)."""
    sign = 1.0 if table[-1] >= table[0] else -1.0
    return [k for k in range(1, len(table)) if sign * (table[k] - table[k - 1]) < 0]


def dly_fields(run: BenchRun) -> tuple[dict, dict]:
    """(fields, notes): t_dly_e_s and t_dly_o_s, and for each the codes where it is not monotonic
    (not_monotonic: against its overall direction)."""
    fields, notes = {}, {}
    for name, prefix in (("t_dly_e_s", "t_ck_ps_"), ("t_dly_o_s", "t_ckb_ps_")):
        fields[name], _ = dly_table_s(run, prefix)
        notes[name] = not_monotonic(fields[name])
    return fields, notes


def dly_unwrapped(run: BenchRun) -> dict:
    """For each table, the codes whose reading was moved by a clock period (unwrap_ps)."""
    return {name: dly_table_s(run, prefix)[1] for name, prefix in (("t_dly_e_s", "t_ck_ps_"),
                                                                    ("t_dly_o_s", "t_ckb_ps_"))}


def dly_drift_ps(run: BenchRun) -> dict:
    """Code 0 read again at the end of the deck's run minus at its start (ps), per edge: what is
    left of the start-up, or a drift, in the tables."""
    return {"t_dly_e_s": run.get("t_ck_ps_0_end") - run.get("t_ck_ps_0"),
            "t_dly_o_s": run.get("t_ckb_ps_0_end") - run.get("t_ckb_ps_0")}


def dly_table_notes(run: BenchRun) -> dict:
    """For blocks_figures.json: each table in ps, the codes where it falls, code 0's drift."""
    fields, notes = dly_fields(run)
    drift = dly_drift_ps(run)
    moved = dly_unwrapped(run)
    return {k: {"ps": [x * 1e12 for x in v], "falls_at_codes": notes[k], "code0_drift_ps": drift[k],
                "unwrapped_at_codes": moved[k]} for k, v in fields.items()}


def running_line_v(p, route: codes.RouteCodes) -> tuple[float, float]:
    """(v_lo, v_hi): the clock line's level on its low and its high phase, running, estimated
    from fields already measured in this run (p: a ModelParams with the driver's and the
    receiver's fields set), for the deck's `.ic` start:
        common mode  v_cm = (v_line_idle / RL + G vdd / 2) / (1 / RL + G)   (the Gm pulls the
                     line towards the plates' mean, vdd/2, against rxterm's Thevenin)
        swing        s = (vdd / 2) Cs_on / (C_tx + C' len + 2 C_pad + C_rx + C_clkrx_in)
                     (the Cs divider at the clock's fundamental, the route's loss left out)
    The estimate need not be exact: what is left of the start-up offset decays in the ~6 ns before
    the measured cycles and is a small part of a swing."""
    g = p.g_s[route.gm_code]
    g_rl = 1.0 / p.rl_ohm[route.rl_code]
    v_cm = (p.v_line_idle_v * g_rl + g * p.vdd_v / 2) / (g_rl + g)
    c_line = channel_gen.ChannelParams().c_pf_per_mm * 1e-12 * route.len_mm
    c_tot = p.c_tx_f + c_line + 2 * p.c_pad_f + p.c_rx_f + p.c_clkrx_in_f
    s = p.vdd_v / 2 * p.cs_on_f[route.cs_code] / c_tot
    return v_cm - s, v_cm + s


def measure_clock(env, route: codes.RouteCodes = codes.PRESETS["long"], levels=LEVELS,
                  body_dir=None, pre=None, dly_levels=DLY_LEVELS) -> tuple[dict, list[BenchRun], dict]:
    """Run model_clk, then model_clkdly (its source from model_clk's line), at env's corner; return
    (fields, runs, field -> source). pre: the ModelParams whose driver and receiver fields give the
    running line's start (running_line_v); None starts the line at rest (its first cycles are then
    skewed: see the deck's Start)."""
    kw = {} if body_dir is None else {"body_dir": body_dir}
    values = deck_values(route)
    if pre is not None:
        lo, hi = running_line_v(pre, route)
        values.update({"v_pre_lo": f"{lo:.4f}", "v_pre_hi": f"{hi:.4f}"})
    run = run_bench(env, DECK, values, levels, **kw)
    fields = fields_from_run(run, env.vdd_v)
    sources = {k: run.source for k in fields}
    drun = run_bench(env, DLY_DECK, dly_values(run, route), dly_levels, **kw)
    dfields, notes = dly_fields(drun)
    drift = dly_drift_ps(drun)
    moved = dly_unwrapped(drun)
    for k, v in dfields.items():
        fields[k] = v
        falls = notes[k]
        sources[k] = (drun.source + (f"; not monotonic: falls at codes {falls}" if falls else "; monotonic")
                      + f"; code 0 read again at the end: {drift[k]:+.2f} ps"
                      + (f"; codes {moved[k]} read a clock period short, unwrapped" if moved[k] else ""))
    return fields, [run, drun], sources
