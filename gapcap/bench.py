"""The `model` and `lane` command benches: one script serves both.

    python -m gapcap.bench model                 # under signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)
    python -m gapcap.bench lane
    python -m gapcap.bench model --corner typical [--out DIR]    # design time, a locked corner

Both start the same way, at the corner that signoff gives:
    1. the block benches (gapcap.blocks.measure): transistor runs of the listed cells that fill
       the link model's parameters (gapcap.params.ModelParams), written to params.json;
    2. the logic's Verilator simulation, built from rtl/ in this run's folder (gapcap.training);
    3. training by the logic on the link model (cocotb drives gapcap_ctrl; gapcap.cocotb_link).
`model` trains both routes and prints
    train_long_us, train_short_us   link time from reset release to an error-free done, in us;
                                    a route that ends in a failure or runs out of cycles prints
                                    the whole cycle limit as time, 800 us (and says so on stderr)
    margin_ui                       the model's 1e-12 timing-margin estimate on the long route at
                                    the trained codes, clkpi's shared phase code cdly among them
                                    (clkbuf's fine code dly is held at its register's value)
                                    (gapcap.margin): the distance from the
                                    slicers' effective sampling instants to the nearer edge of the
                                    1e-12 bathtub, the worse slicer, in UI; its stated noise and
                                    jitter are in margin.txt in the run folder
    opening_ui                      the width of that 1e-12 opening
    margin_noise_mv, margin_rj_ps   what that estimate assumes at this corner: the Gaussian
                                    voltage noise at the slicer (mV rms, the line's and the
                                    slicer's together) and the Gaussian random jitter of the
                                    sampling instant (ps rms), from the block benches
  and writes the trained codes of both routes (code_<name>_<route>, cdly and dly among them) to
  model_figures.txt in the run folder and on stderr, not on stdout.
`lane` trains the long route, then runs the transistor lane (gapcap.lane) with every code that
the logic found (cs, gm, rl, both trims, the shared delay code cdly and the
fine code dly) and prints the lane's figures, the
model's eye at the same codes, and
    model_error_pct                 |model eye height - lane eye height| / lane eye height x 100
    sample_margin_ui                the smallest distance, over the compared bits of both slicers,
                                    from the effective sampling instant (the clk crossing at the
                                    slicer's pin in this run plus the slicer's sampling offset from
                                    its block bench at this corner) to the nearer edge of the open
                                    slicer-input eye at 0 V, in UI (gapcap.sampling)
    sample_instant_e_ui, _o_ui      each slicer's mean instant after the eye's left edge (the data
                                    crossing), in UI
Benches share no results and write no cache: each run measures, builds and trains for itself.
A simulation that can't run exits non-zero; the figures are `name = number` lines on stdout.
"""
from __future__ import annotations

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

from . import aggressor, codes, kitmodels
from . import lane as lane_bench
from . import spice
from .simenv import SimEnv

ROOT = spice.ROOT
TRAIN_SEED = 1
ROUTES = ("long", "short")
CODE_NAMES = ("cs", "gm", "rl", "trim_e", "trim_o", "dly", "cdly")     # the trained codes (training's "codes")


def _say(msg: str) -> None:
    """Progress on stderr, in words (signoff reads `name = number` on both streams)."""
    print(f"bench: {msg}".replace("=", " is "), file=sys.stderr, flush=True)


def measure_params(env: SimEnv) -> Path:
    """The block benches at this corner; the parameters' file."""
    from .blocks import measure

    t0 = time.time()
    params = measure(env)
    path = env.run_dir / "params.json"
    params.to_json(path)
    _say(f"block benches done in {time.time() - t0:.0f} s wall")
    return path


def build_logic(env: SimEnv) -> Path:
    from . import training

    b = training.build(env.sub("logic_build"))
    _say(f"Verilator build of the logic in {b['build_s']} s")
    return Path(b["build_dir"])


def train(env: SimEnv, build_dir: Path, params_json: Path, route: str) -> dict:
    """Train one route on the model with the real logic; the result dict of gapcap.training."""
    from . import training

    out = env.sub(f"train_{route}") / "result.json"
    r = training.run_case(build_dir, params_json, route, f"train_{route}", TRAIN_SEED, out)
    _say(f"{route} route: {r['status']} after {r['cycles']} cycles, codes {r.get('codes')}")
    return r


def train_us(r: dict) -> float:
    """Training time: reset release to an error-free done. A training that ends in a failure, or
    runs out of cycles, never reaches error-free operation: it counts as the whole link time it
    was given (the cycle limit, 800 us), a lower bound on a time that does not exist, so that the
    row fails; it does not count the few cycles it took to fail."""
    from . import training

    if r["status"] == "done":
        return float(r["train_us"])
    _say(f"the {r.get('route')} route ended in {r['status']} ({r.get('fail_step')}: {r.get('reason')}): "
         f"its training time is given as the cycle limit")
    return training.DEFAULT_MAX_CYCLES * 8e-3


def run_model(env: SimEnv) -> dict:
    from . import margin, model
    from .params import ModelParams

    pj = measure_params(env)
    build_dir = build_logic(env)
    figs = {}
    results = {}
    for route in ROUTES:
        r = train(env, build_dir, pj, route)
        results[route] = r
        figs[f"train_{route}_us"] = train_us(r)
    params = ModelParams.from_json(pj)
    r = results["long"]
    if r["status"] == "done":
        c = r["codes"]
    else:
        # no trained codes: the estimate is made at the route's register presets (training's
        # start codes), and says so
        pre = codes.REG_PRESETS["long"]
        c = {"cs": pre.cs_code, "gm": pre.gm_code, "rl": pre.rl_code,
             "trim_e": codes.TRIM_MID, "trim_o": codes.TRIM_MID, "dly": codes.DLY_RESET,
             "cdly": codes.CDLY_RESET}
        _say("the long route did not train: the margin estimate below is at its preset codes")
    m = margin.margin_estimate(params, "long", (c["cs"], c["gm"], c["rl"]), (c["trim_e"], c["trim_o"]),
                               dly=c["dly"], cdly=c["cdly"])
    (env.run_dir / "margin.txt").write_text(m.describe() + "\n")
    figs["margin_ui"] = m.margin_ui           # sampling instant to the nearer 1e-12 edge
    figs["opening_ui"] = m.width_ui           # the 1e-12 opening's width
    figs["margin_noise_mv"] = m.bathtub.sigma_v * 1e3      # the noise it assumes, rms
    figs["margin_rj_ps"] = m.bathtub.sigma_t_s * 1e12      # the random jitter it assumes, rms
    for route, rr in results.items():          # the trained codes: model_figures.txt and stderr only
        if rr["status"] == "done":
            for k in CODE_NAMES:
                figs[f"code_{k}_{route}"] = rr["codes"][k]
    _say("trained codes: " + ", ".join(
        f"{route} " + (" ".join(f"{k} {rr['codes'][k]}" for k in CODE_NAMES)
                       if rr["status"] == "done" else "not trained")
        for route, rr in results.items()))
    (env.run_dir / "training.json").write_text(json.dumps(results, indent=1) + "\n")
    return figs


def run_lane(env: SimEnv, n_words: int | None = None) -> dict:
    from . import model
    from .params import ModelParams

    pj = measure_params(env)
    build_dir = build_logic(env)
    r = train(env, build_dir, pj, "long")
    if r["status"] != "done":
        raise RuntimeError(f"the long route did not train on the model ({r['status']}: "
                           f"{r.get('reason')}): the lane has no trained codes to run")
    c = r["codes"]
    params = ModelParams.from_json(pj)
    # the aggressor's bench source takes the driver's launch delay and plate edges of this corner
    setup = lane_bench.LaneSetup(route="long", cs_code=c["cs"], gm_code=c["gm"], rl_code=c["rl"],
                                 trim_e_code=c["trim_e"], trim_o_code=c["trim_o"],
                                 dly_code=c["dly"], cdly_code=c["cdly"], agg_timing=aggressor.Timing.from_params(params))
    if n_words:
        setup.n_words = n_words
    lane_dir = env.sub("lane")
    text, info = lane_bench.deck(setup, str(env.header), str(env.netlist))
    # the kit's MOSFET file cut to the binned cards this deck's instances can select (gapcap.kitmodels)
    text, _ = kitmodels.prune_deck(text, env.header, lane_dir)
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run_deck(text, lane_dir, name="lane", done="lane_done")
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    # the sampling margin: the clock crossing at each slicer's pin in this run plus the slicer's
    # sampling offset from its block bench at this corner (gapcap.sampling)
    figs = lane_bench.analyse(setup, lane_dir, info, env.vdd_v, t_sample_offset_s=params.t_sample_offset_s)
    figs.update(lane_bench.sim_stats(log))
    figs["cpu_s"] = cpu
    figs["cpu_s_per_bit"] = cpu / (8 * setup.n_words)     # the lane's ngspice alone, expansion included
    me = model.model_eye(params, "long", (c["cs"], c["gm"], c["rl"]), n_words=setup.n_words,
                         skip_words=setup.skip_words, dly=c["dly"], cdly=c["cdly"])
    figs["model_eye_mv"] = me.height_mv
    figs["model_eye_ui"] = me.width_ui
    figs["model_error_pct"] = abs(me.height_mv - figs["eye_mv"]) / figs["eye_mv"] * 100.0
    for k in CODE_NAMES:
        figs[f"code_{k}"] = c[k]
    figs["train_long_us"] = train_us(r)
    return figs


LANE_FIGURES = ("errors", "bits", "eye_mv", "eye_ui", "energy_pj", "energy_clk_pins_pj", "energy_vdd_cb_pj",
                "energy_vdd_cd_pj", "energy_vdd_ck_pj",
                "sample_margin_ui", "sample_instant_e_ui", "sample_instant_o_ui",
                "cpu_s_per_bit", "cpu_s", "sim_iterations", "sim_timepoints", "model_eye_mv",
                "model_eye_ui", "model_error_pct", "train_long_us",
                "code_cs", "code_gm", "code_rl", "code_trim_e", "code_trim_o", "code_dly",
                "code_cdly")
MODEL_FIGURES = ("train_long_us", "train_short_us", "margin_ui", "opening_ui", "margin_noise_mv", "margin_rj_ps")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the model and lane command benches")
    ap.add_argument("which", choices=["model", "lane"])
    ap.add_argument("--corner", default=None, help="design-time run at a locked corner")
    ap.add_argument("--out", default=None)
    ap.add_argument("--words", type=int, default=None, help="lane: words sent (design time)")
    a = ap.parse_args(argv)
    try:
        if a.corner is None:
            env = SimEnv.from_signoff()
        else:
            out = Path(a.out) if a.out else ROOT / "build" / "bench" / f"{a.which}_{a.corner}"
            env = SimEnv.design_time(a.corner, out)
    except (KeyError, FileNotFoundError, ValueError) as err:
        print(f"bench: {err}; give --corner for a design-time run", file=sys.stderr)
        return 2
    w0 = time.time()
    try:
        figs = run_model(env) if a.which == "model" else run_lane(env, a.words)
    except Exception as err:  # any failure to simulate, build or train is a failed bench
        print(f"bench {a.which}: {type(err).__name__}: {err}".replace("=", " is "), file=sys.stderr)
        return 1
    names = MODEL_FIGURES if a.which == "model" else LANE_FIGURES
    with open(env.run_dir / f"{a.which}_figures.txt", "w") as fh:
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    for k in names:
        v = figs[k]
        if not math.isfinite(v):
            print(f"bench {a.which}: figure {k} is not finite", file=sys.stderr)
            return 1
        print(f"{k} = {v:.6g}")
    _say(f"{a.which} done in {time.time() - w0:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
