"""The block benches that fill the link model's parameters (gapcap.params.ModelParams) at one corner.

    from gapcap.blocks import measure
    params = measure(env)          # env: gapcap.simenv.SimEnv; returns a checked ModelParams

    python -m gapcap.blocks --corner typical --out build/blocks_tx/typical   # design time: params.json

Each bench is a plain ngspice deck body in benches/ (its first lines say what it measures and how),
composed after signoff's header and netlist (SimEnv.deck_text) and run in env.sub(<deck>):
    model_tx   (gapcap.blocks.driver)  capdrv driven by predrv (held pins: Cs_on per cs code, G per
               gm code, C_tx; on the line: energy per transition per cs code); the idle line's DC
               level and the slicer-input noise
    model_txmux (gapcap.blocks.driver) mux4to1 -> predrv -> capdrv on the line: t_tx_data, the plates'
               edges, the 4:1 stage's energy per transition
    model_rx   (gapcap.blocks.rx)      RL per rl code, c_rx, the pad's C and R, clkrx's input C
    model_clkpi (gapcap.blocks.clock)  clkpi alone: its launch delay at code 0 (t_pi), one quadrant of
               its 64 shared codes (0..16) and the table by the quarter-period rotation (t_cdly_e,
               t_cdly_o), and one period of its output at code 0 for model_clk; t_sj, the
               supply-induced jitter, is the supply-noise bench's design-time figure
               (gapcap.blocks.clock.SUPPLY_JITTER_RMS_PS)
    model_clk  (gapcap.blocks.clock)   the clock lane from clkpi's output at code 0 (model_clkpi's,
               repeated) through the long route to ck/ck_b at the slicers: t_tx_clk, t_rxclk_rise/fall,
               random jitter, energy per cycle; then, in the same transient, the extra delay of ck
               rising and ck_b rising at each of clkbuf's 21 fine codes on the running line (t_dly_e,
               t_dly_o)
    slicer     (gapcap.blocks.slicer.measure_slicer, called with the line's two common modes)
The route's codes are the long route's presets (gapcap.codes.PRESETS["long"]): cs, gm, rl, 8 mm.
measure() also writes blocks_figures.json in env.run_dir: every deck's figures and CPU seconds.
"""
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

from .. import codes
from ..params import ModelParams
from ..simenv import SimEnv
from . import clock, driver, rx
from .deck import BenchError, BenchRun

SLICER_FIELDS = ("trim_data_mv", "trim_idle_mv", "t_sample_offset_s", "t_clk_q_s",
                 "clk_q_overdrive_mv", "hysteresis_mv", "c_in_slicer_f", "v_noise_slicer_rms_v")
FIGURES_FILE = "blocks_figures.json"


def _default_slicer():
    from .slicer import measure_slicer  # written beside this package; imported when it is needed
    return measure_slicer


def apply_slicer(params: ModelParams, result: dict, corner: str) -> None:
    """Put measure_slicer's dict into params: every slicer field must be there and nothing else."""
    if not isinstance(result, dict):
        raise BenchError(f"measure_slicer returned {type(result).__name__}, not a dict")
    result = dict(result)
    src = result.pop("source", None)
    names = {f.name for f in dataclasses.fields(ModelParams)}
    unknown = set(result) - names
    if unknown:
        raise BenchError(f"measure_slicer returned fields ModelParams does not have: {sorted(unknown)}")
    missing = set(SLICER_FIELDS) - set(result)
    if missing:
        raise BenchError(f"measure_slicer did not return {sorted(missing)}")
    for k, v in result.items():
        setattr(params, k, v)
        params.source[k] = (src or {}).get(k, f"gapcap.blocks.slicer, {corner}")


def measure_own(env: SimEnv, route: codes.RouteCodes | None = None, levels: dict | None = None,
                body_dir: Path | None = None) -> tuple[ModelParams, list[BenchRun]]:
    """Run this package's three decks; return the ModelParams with their fields set (the slicer's
    still unset) and the runs. levels and body_dir replace the bench models and deck bodies (the
    tests run the decks on plain-element stand-ins)."""
    route = route or codes.PRESETS["long"]
    levels = levels or {}
    p = ModelParams(corner=env.corner, vdd_v=env.vdd_v, temp_c=env.temp_c)
    runs: list[BenchRun] = []
    for mod, fn in ((driver, driver.measure_tx), (rx, rx.measure_rx), (clock, clock.measure_clock)):
        # the clock deck starts from the running line's mean, estimated from the fields before it
        extra = {"pre": p} if mod is clock else {}
        fields, mod_runs, sources = fn(env, route, levels.get(mod.DECK, mod.LEVELS), body_dir, **extra)
        runs += mod_runs
        for k, v in fields.items():
            setattr(p, k, v)
            p.source[k] = sources[k]
    report = {r.name: {"cpu_s": r.cpu_s, "params": r.params, "figures": r.figures} for r in runs}
    by_name = {r.name: r for r in runs}
    report["clock_path_extras"] = clock.extras(by_name[clock.DECK], by_name[clock.DECK_CDLY])
    report["dly_table_notes"] = clock.dly_table_notes(by_name[clock.DECK], by_name[clock.DECK_CDLY])
    report["route"] = dataclasses.asdict(route)
    report["cpu_s_total"] = sum(r.cpu_s for r in runs)
    (Path(env.run_dir) / FIGURES_FILE).write_text(json.dumps(report, indent=1, default=str) + "\n")
    return p, runs


def measure(env: SimEnv, slicer=None, route: codes.RouteCodes | None = None,
            levels: dict | None = None, body_dir: Path | None = None) -> ModelParams:
    """Run every block bench at env's corner and return the checked ModelParams.

    slicer: a callable like gapcap.blocks.slicer.measure_slicer(env, v_cm_data_v, v_cm_idle_v)
    (the default), called with the line's common modes that model_tx measures.
    """
    slicer = slicer or _default_slicer()
    p, _ = measure_own(env, route, levels, body_dir)
    apply_slicer(p, slicer(env, p.v_line_data_v, p.v_line_idle_v), env.corner)
    p.check()
    return p


def summary_lines(p: ModelParams) -> list[str]:
    """`name = number` lines of the scalar fields (tables as their route-code entries), for logs."""
    out = []
    for f in dataclasses.fields(p):
        v = getattr(p, f.name)
        if isinstance(v, float) and math.isfinite(v):
            out.append(f"{f.name} = {v:.6g}")
    return out


__all__ = ["measure", "measure_own", "BenchError", "SLICER_FIELDS", "apply_slicer", "summary_lines"]
