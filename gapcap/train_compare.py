"""Training from the route presets against training from the neutral code (`make train-compare`).

    python -m gapcap.train_compare --corner typical [--params P.json] [--out DIR]

With --params the model's parameter file is taken as given (e.g. the params.json of a model
bench run, so that the preset rows repeat that run's training); without it the block benches run
at the corner first (gapcap.bench.measure_params, a design-time run). Then one Verilator build
(gapcap.training.build) and, for each route, three trainings by the logic on the link model:

    preset        the route strap alone: training starts from the route's register presets
                  (gapcap.codes.REG_PRESETS), the search walking from them (what the model,
                  lane and pad benches run)
    neutral_walk  the same logic started from the neutral code (codes.NEUTRAL, written to CODES
                  with the route's rl, then CTRL.restart): the walk seeded at cs 8, gm 4
    neutral_full  the neutral code and both search windows' radii at their largest: the search
                  sweeps the whole window, as the logic did before the presets

Prints `train_<route>_<start>_us = T` and `saved_<route>_us = T(neutral_full) - T(preset)` per
route (the design time these figures go to docs/logic.md with), the trained codes of each run on
stderr, and writes compare.json into the run folder. A training that does not end in DONE, or
a simulation that cannot run, exits non-zero.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from . import training

ROOT = training.ROOT
ROUTES = ("long", "short")
STARTS = ("preset", "neutral_walk", "neutral_full")
CODE_NAMES = ("cs", "gm", "rl", "trim_e", "trim_o", "cdly", "dly")


def start_writes(route: str, start: str) -> list[tuple[int, int]]:
    """The register writes of one start: none for the presets, the neutral code otherwise."""
    if start == "preset":
        return []
    if start in ("neutral_walk", "neutral_full"):
        return training.neutral_writes(route, full_window=start == "neutral_full")
    raise ValueError(f"start {start!r} is not one of {STARTS}")


def compare(build_dir: Path, params: Path, out: Path, seed: int = 1) -> dict:
    """The six trainings; {route: {start: result}} (results as gapcap.training.run_case)."""
    res: dict = {}
    for route in ROUTES:
        res[route] = {}
        for start in STARTS:
            r = training.run_case(build_dir, params, route, f"{route}_{start}", seed,
                                  out / f"{route}_{start}.json", writes=start_writes(route, start))
            res[route][start] = r
    return res


def figures(res: dict) -> dict:
    """train_<route>_<start>_us and saved_<route>_us (the neutral full sweep's time less the
    preset's); raises ValueError for a route without one of the three starts, a training that did
    not end in DONE (its time would not be a training time), or a time that is not a finite
    number of us, 0 or more."""
    figs = {}
    for route, by_start in res.items():
        missing = [s for s in STARTS if s not in by_start]
        if missing:
            raise ValueError(f"{route}: no training from {', '.join(missing)}")
        for start in STARTS:
            r = by_start[start]
            if r.get("status") != "done":
                raise ValueError(f"{route} from {start}: {r.get('status')} "
                                 f"({r.get('fail_step')}: {r.get('reason')}), not DONE")
            try:
                t = float(r["training_us"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{route} from {start}: training_us is {r.get('training_us')!r}, "
                                 f"not a time in us") from None
            if not (math.isfinite(t) and t >= 0):
                raise ValueError(f"{route} from {start}: training_us is {t}, not a time in us")
            figs[f"train_{route}_{start}_us"] = t
        figs[f"saved_{route}_us"] = (figs[f"train_{route}_neutral_full_us"]
                                     - figs[f"train_{route}_preset_us"])
    return figs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--params", type=Path, default=None,
                    help="a model parameter file (default: run the block benches at --corner)")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = (a.out or ROOT / "build" / "train_compare" / a.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        if a.params is None:
            from .bench import measure_params
            from .simenv import SimEnv
            params = measure_params(SimEnv.design_time(a.corner, out))
        else:
            params = a.params.resolve()
            from .params import ModelParams
            ModelParams.from_json(params)          # a missing or garbled file fails here
        b = training.build(out / "logic_build")
        res = compare(Path(b["build_dir"]), params, out)
        figs = figures(res)
    except (training.TrainingError, ValueError, FileNotFoundError, RuntimeError) as err:
        print(f"train_compare: {err}".replace("=", " is "), file=sys.stderr)
        return 1
    for route, by_start in res.items():
        for start, r in by_start.items():
            c = r["codes"]
            print(f"train_compare: {route} from {start}: {r['training_us']} us, codes "
                  + " ".join(f"{k} {c[k]}" for k in CODE_NAMES)
                  + f", {r['cycles_since_release']} cycles", file=sys.stderr)
    (out / "compare.json").write_text(json.dumps(
        {"params": str(params), "figures": figs,
         "runs": {rt: {st: {k: v for k, v in r.items() if k != "trace"} for st, r in bs.items()}
                  for rt, bs in res.items()}}, indent=1) + "\n")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
