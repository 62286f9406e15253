"""The transmit side's parameters from benches/model_tx.sp, model_gm.sp and model_txmux.sp.

What the decks print and how it becomes ModelParams (per side; codes are the route's unless swept):
  model_tx (capdrv driven by predrv from bench sources: held pins, the line, a data-static copy)
    cs_on_ff_K               Cs_on[K]: the charge the data step delivers into the tx pin held at the
                             line's DC level, over the highest enabled bottom plate's move in the same
                             window (bot_swing_min_v, the smallest such move, must be near vdd)
    e_tr_fj_K                predriver and driver energy per data transition at cs = K (the route's gm
                             and rl, line-loaded; the code change and the Gm's static current taken out)
    v_idle_mv                v_line_idle: the rx pins' DC level with idle = 1
    vn_rms_uv                v_noise_rms: .noise of the slicer-input difference, integrated from
                             NOISE_F_LO_HZ up to noise_f_hi (noise_band_hz), driver idle (the Gm's own
                             noise, about a tenth of RL's conductance, is left out)
  model_gm (the held copy alone: its operating points converge in a fraction of the time)
    g_us_G                   G[G]: DC current, data high minus data low, into the held pin, over vdd
    c_tx_ff                  C_tx: the held pin's capacitance at 1 GHz
  model_txmux (mux4to1 -> predrv -> capdrv -> the line, the route's codes)
    t_tx_data_ps             ck1g edge -> bottom plates 50 %
    t_bot_rise_ps/_fall_ps   the bottom plates' 10-90 % edges
    e_mux_fj_tr              the 4:1 stage's energy per transition at its test pattern's density, 0.5 (its
                             clocks run every bit)
  e_tx_transition[K] = e_tr_fj_K + e_mux_fj_tr.
(v_line_data comes from the clock deck, gapcap.blocks.clock: the line's common mode with the clock
running through the same driver at the route's codes.)
"""
from __future__ import annotations

import math

from .. import codes
from ..params import N_CS, N_GM
from .deck import BenchError, BenchRun, run_bench

DECK = "model_tx"
DECK_MUX = "model_txmux"
DECK_GM = "model_gm"
LEVELS = ("pad", "channel")
NOISE_F_LO_HZ = 1e4
NOISE_F_HI_HZ = 1e10


def check_increasing(values: list[float], what: str, deck: str) -> None:
    """Codes 1.. must give strictly increasing positive values and code 0 under a tenth of code 1."""
    if not all(math.isfinite(v) for v in values):
        raise BenchError(f"{deck}: {what} holds a non-finite value: {values}")
    if values[1] <= 0 or any(b <= a for a, b in zip(values[1:], values[2:])):
        raise BenchError(f"{deck}: {what} is not positive and increasing over codes 1..: {values}")
    if abs(values[0]) > 0.1 * values[1]:
        raise BenchError(f"{deck}: {what} at code 0 ({values[0]:.4g}) is not near zero "
                         f"(code 1: {values[1]:.4g})")


def positive(run: BenchRun, name: str, scale: float) -> float:
    """A figure that must be positive, in SI units."""
    v = run.get(name) * scale
    if not (math.isfinite(v) and v > 0):
        raise BenchError(f"{run.name}: {name} = {run.get(name)} is not a positive number")
    return v


def line_level(run: BenchRun, name: str, vdd_v: float) -> float:
    """A line DC level in V (figure in mV), which must lie within 0.3..0.9 vdd."""
    v = positive(run, name, 1e-3)
    if not 0.3 * vdd_v < v < 0.9 * vdd_v:
        raise BenchError(f"{run.name}: {name} = {v:.4g} V is outside 0.3..0.9 vdd")
    return v


def cs_on_f(run: BenchRun, vdd_v: float) -> list[float]:
    """Cs_on[K] in F; every plate the deck read must have moved by about vdd."""
    swing = run.get("bot_swing_min_v")
    if not 0.5 * vdd_v < swing < 1.2 * vdd_v:
        raise BenchError(f"{run.name}: bot_swing_min_v = {swing} V: a bottom plate did not swing rail to rail "
                         f"({vdd_v} V) in its window")
    cs = [x * 1e-15 for x in run.table("cs_on_ff_", N_CS)]
    check_increasing(cs, "Cs_on", run.name)
    return cs


def g_s(run: BenchRun) -> list[float]:
    """G[G] in S from the deck's uS."""
    g = [x * 1e-6 for x in run.table("g_us_", N_GM)]
    check_increasing(g, "G", run.name)
    return g


def e_tx_transition_j(run: BenchRun, run_mux: BenchRun) -> list[float]:
    """Energy per transition per cs code: predriver and driver at that code, plus the 4:1 stage."""
    e_mux = positive(run_mux, "e_mux_fj_tr", 1e-15)
    e = [x * 1e-15 + e_mux for x in run.table("e_tr_fj_", N_CS)]
    if any(not (math.isfinite(x) and x > 0) for x in e):
        raise BenchError(f"{run.name}: an energy per transition is not positive: {e}")
    return e


def fields_from_runs(run: BenchRun, run_gm: BenchRun, run_mux: BenchRun, vdd_v: float) -> tuple[dict, dict]:
    """The ModelParams fields the three decks give, and which run each came from."""
    tx = {
        "cs_on_f": cs_on_f(run, vdd_v),
        "v_line_idle_v": line_level(run, "v_idle_mv", vdd_v),
        "v_noise_rms_v": positive(run, "vn_rms_uv", 1e-6),
        "noise_band_hz": float(run.params.get("noise_f_hi", NOISE_F_HI_HZ)),
    }
    gm = {"g_s": g_s(run_gm), "c_tx_f": positive(run_gm, "c_tx_ff", 1e-15)}
    mux = {
        "t_bot_rise_s": positive(run_mux, "t_bot_rise_ps", 1e-12),
        "t_bot_fall_s": positive(run_mux, "t_bot_fall_ps", 1e-12),
        "t_tx_data_s": positive(run_mux, "t_tx_data_ps", 1e-12),
    }
    fields = {**tx, **gm, **mux, "e_tx_transition_j": e_tx_transition_j(run, run_mux)}
    sources = {k: run.source for k in tx}
    sources.update({k: run_gm.source for k in gm})
    sources.update({k: run_mux.source for k in mux})
    sources["e_tx_transition_j"] = f"{run.source} + {run_mux.source}"
    return fields, sources


def bot_seg(cs_code: int) -> int:
    """The highest Cs segment a cs code enables: the bottom plate whose edges the decks read."""
    if not 1 <= cs_code < (1 << codes.CS_BITS):
        raise BenchError(f"the route's cs code {cs_code} enables no Cs segment: no bottom plate moves")
    return cs_code.bit_length() - 1


def deck_values(route: codes.RouteCodes) -> dict:
    """The deck's parameters for a route."""
    return {"cs_code": route.cs_code, "gm_code": route.gm_code, "rl_code": route.rl_code,
            "len_mm": f"{route.len_mm:g}", "bot_seg": bot_seg(route.cs_code),
            "noise_f_lo": f"{NOISE_F_LO_HZ:g}", "noise_f_hi": f"{NOISE_F_HI_HZ:g}"}


def measure_tx(env, route: codes.RouteCodes = codes.PRESETS["long"], levels=LEVELS,
               body_dir=None) -> tuple[dict, list[BenchRun], dict]:
    """Run model_tx, model_gm and model_txmux at env's corner; return (fields, runs, field -> source)."""
    kw = {} if body_dir is None else {"body_dir": body_dir}
    v = deck_values(route)
    run = run_bench(env, DECK, {k: v[k] for k in ("gm_code", "rl_code", "len_mm", "noise_f_lo", "noise_f_hi")},
                    levels, **kw)
    run_gm = run_bench(env, DECK_GM, {k: v[k] for k in ("cs_code", "gm_code")}, (), **kw)
    run_mux = run_bench(env, DECK_MUX, {k: v[k] for k in ("cs_code", "gm_code", "rl_code", "len_mm", "bot_seg")},
                        levels, **kw)
    fields, sources = fields_from_runs(run, run_gm, run_mux, env.vdd_v)
    return fields, [run, run_gm, run_mux], sources
