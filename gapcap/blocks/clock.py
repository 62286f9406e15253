"""The forwarded-clock path's parameters from benches/model_clk.sp.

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
"""
from __future__ import annotations

from .. import channel_gen, codes
from .deck import BenchRun, run_bench
from .driver import deck_values, line_level, positive

DECK = "model_clk"
LEVELS = ("pad", "channel")
EXTRAS = ("e_cl_fj", "e_ck_fj", "e_cb_fj")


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
                  body_dir=None, pre=None) -> tuple[dict, list[BenchRun], dict]:
    """Run model_clk at env's corner; return (fields, runs, field -> source). pre: the ModelParams
    whose driver and receiver fields give the running line's start (running_line_v); None starts
    the line at rest (its first cycles are then skewed: see the deck's Start)."""
    kw = {} if body_dir is None else {"body_dir": body_dir}
    values = deck_values(route)
    if pre is not None:
        lo, hi = running_line_v(pre, route)
        values.update({"v_pre_lo": f"{lo:.4f}", "v_pre_hi": f"{hi:.4f}"})
    run = run_bench(env, DECK, values, levels, **kw)
    fields = fields_from_run(run, env.vdd_v)
    return fields, [run], {k: run.source for k in fields}
