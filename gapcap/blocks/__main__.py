"""Design-time entry of the block benches: `python -m gapcap.blocks --corner typical --out DIR`.

Writes the design-time header and netlist for the locked corner into DIR (SimEnv.design_time),
runs every block bench there and writes DIR/params.json (a checked ModelParams) and
DIR/blocks_figures.json (every deck's figures and CPU seconds). --own-only runs this package's three
decks alone (no slicer, no params.json): the fields they give are printed, nothing is checked whole.
--params FILE also writes the checked parameters to FILE, with a `source` entry "generated"
naming this command (tests/cases/model_params_typical.json, the logic bench's fixed model, is
made so by `make params-typical`). A failed simulation or a missing figure exits non-zero.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import codes, spice
from ..simenv import SimEnv
from . import measure, measure_own, summary_lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--out", default=None, help="run folder (default build/blocks/<corner>)")
    ap.add_argument("--route", default="long", choices=sorted(codes.PRESETS))
    ap.add_argument("--own-only", action="store_true", help="skip the slicer; write no params.json")
    ap.add_argument("--params", default=None, help="also write the parameters here, marked as generated")
    a = ap.parse_args(argv)
    out = Path(a.out) if a.out else spice.ROOT / "build" / "blocks" / a.corner
    env = SimEnv.design_time(a.corner, out)
    route = codes.PRESETS[a.route]
    if a.own_only:
        p, runs = measure_own(env, route)
    else:
        p = measure(env, route=route)
        p.to_json(Path(env.run_dir) / "params.json")
        runs = []
        if a.params:
            p.source["generated"] = (f"by `python -m gapcap.blocks --corner {a.corner} --route {a.route}"
                                     f" --params FILE` (design-time header of the locked corner; the"
                                     f" drawn slicer's extraction, build/extracted/slicer.spice, and"
                                     f" the other cells' schematics from spice/); do not edit by hand")
            p.to_json(Path(a.params))
    for line in summary_lines(p):
        print(line)
    # t_rxclk_rise_s is read modulo one period; its unwrapped value beside it (blocks_figures.json)
    extras = json.loads((Path(env.run_dir) / "blocks_figures.json").read_text()).get("clock_path_extras", {})
    for name in ("t_rxclk_rise_ps", "t_rxclk_rise_unwrapped_ps"):
        if name in extras:
            print(f"{name} = {extras[name]:.6g}")
    for r in runs:
        print(f"cpu_s_{r.name} = {r.cpu_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
