"""An ss die trained hot and run cold (`make hot-cold`): what the clock path's drift over
temperature leaves of the sampling margin when the codes are not trained again.

    python -m gapcap.hot_cold --out DIR [--hot HOT.json --cold COLD.json] [--route long]

Without --hot / --cold the block benches run first at the locked corners slow (ss, 1.71 V, 105 C)
and slow_cold (ss, 1.71 V, -40 C), design-time runs (gapcap.bench.measure_params), each into its
own folder under DIR; with them the parameter files are taken as given. Then:

    1. the logic trains the route on the link model with the hot parameters (gapcap.training: one
       Verilator build, one case), giving the trained codes (cs, gm, rl, trim_e, trim_o, dly, cdly);
    2. the link model's 1e-12 margin (gapcap.margin.margin_estimate) and its eye at each slicer's
       instant (gapcap.model.model_eye_full) are taken at those codes twice: with the hot
       parameters (the die where it was trained) and with the cold ones (the same die at -40 C,
       every block at its cold figures: the clock path's delay, the slicers' thresholds at the
       same trim codes, the driver and the line).

Prints, for each of hot and cold: margin_ui_<t> (the 1e-12 margin: the sampling instant to the
nearer edge of the 1e-12 opening, the worse slicer), opening_ui_<t>, instant_e_ui_<t> and
instant_o_ui_<t> (each slicer's instant after the pulse centre, UI), height_e_mv_<t> and
height_o_mv_<t> (the noise-free vertical opening there); and margin_lost_ui = margin_ui_hot -
margin_ui_cold, instant_shift_ps_e / _o (how far the cold clock path moved each instant, ps, within
half a UI either way: an instant pushed past half a UI decides the next bit).
Writes hot_cold.json into DIR. A training that does not end in DONE is an error (exit 1): the
case has no codes to carry.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import margin as margin_mod
from . import model as mdl
from .params import ModelParams

ROOT = Path(__file__).resolve().parents[1]
CODE_KEYS = ("cs", "gm", "rl", "trim_e", "trim_o", "dly", "cdly")
T_UI_PS = mdl.T_UI_S * 1e12


class HotColdError(ValueError):
    """Codes or parameters that the case cannot be run on."""


def check_codes(codes: dict) -> dict:
    """The trained codes as whole numbers; a missing or non-integer one is a HotColdError."""
    missing = [k for k in CODE_KEYS if k not in codes]
    if missing:
        raise HotColdError(f"trained codes lack {missing} (have {sorted(codes)})")
    out = {}
    for k in CODE_KEYS:
        v = codes[k]
        if isinstance(v, bool) or int(v) != v:
            raise HotColdError(f"trained code {k} = {v!r} is not a whole number")
        out[k] = int(v)
    return out


def at_codes(params: ModelParams, route: str, codes: dict) -> dict:
    """The model's figures at one parameter set and one code set: margin_ui, opening_ui (the 1e-12
    figures of gapcap.margin), instant_e_ui / instant_o_ui and height_e_mv / height_o_mv (gapcap.model's
    noise-free eye at each slicer's instant)."""
    c = check_codes(codes)
    rx = (c["cs"], c["gm"], c["rl"])
    est = margin_mod.margin_estimate(params, route, rx, (c["trim_e"], c["trim_o"]), dly=c["dly"], cdly=c["cdly"])
    eye = mdl.model_eye_full(params, route, rx, dly=c["dly"], cdly=c["cdly"])
    return {"margin_ui": est.margin_ui, "opening_ui": est.width_ui,
            "instant_e_ui": eye.instant_e_ui, "instant_o_ui": eye.instant_o_ui,
            "height_e_mv": eye.height_e_mv, "height_o_mv": eye.height_o_mv}


def compare(hot: ModelParams, cold: ModelParams, route: str, codes: dict) -> dict:
    """at_codes at the hot and the cold parameters, suffixed _hot and _cold, with margin_lost_ui
    (hot less cold) and instant_shift_ps_e / _o (cold less hot, ps)."""
    h = at_codes(hot, route, codes)
    k = at_codes(cold, route, codes)
    out = {f"{n}_hot": v for n, v in h.items()}
    out.update({f"{n}_cold": v for n, v in k.items()})
    out["margin_lost_ui"] = h["margin_ui"] - k["margin_ui"]
    out["instant_shift_ps_e"] = _wrapped_ui(k["instant_e_ui"] - h["instant_e_ui"]) * T_UI_PS
    out["instant_shift_ps_o"] = _wrapped_ui(k["instant_o_ui"] - h["instant_o_ui"]) * T_UI_PS
    return out


def _wrapped_ui(d_ui: float) -> float:
    """A difference of two instants (each reduced to within half a UI of the pulse centre) as the
    shift within -0.5 .. 0.5 UI: an instant pushed past half a UI reads on the next bit."""
    return float((d_ui + 0.5) % 1.0 - 0.5)


def _params_at(corner: str, out: Path, given: Path | None) -> Path:
    """The parameter file: the one given, or the block benches' at the corner (a design-time run)."""
    if given is not None:
        ModelParams.from_json(given)           # a missing or garbled file fails here, clearly
        return given
    from . import bench
    from .simenv import SimEnv
    env = SimEnv.design_time(corner, out / f"blocks_{corner}")
    return bench.measure_params(env)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="an ss die trained at 105 C and run at -40 C with the same codes")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "hot_cold")
    ap.add_argument("--hot", type=Path, default=None, help="parameters of the hot die (default: block benches at slow)")
    ap.add_argument("--cold", type=Path, default=None, help="parameters of the cold die (default: block benches at slow_cold)")
    ap.add_argument("--route", default="long", choices=("long", "short"))
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    from . import training
    out = a.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        hot_p = _params_at("slow", out, a.hot)
        cold_p = _params_at("slow_cold", out, a.cold)
        build_dir = Path(training.build(out / "logic")["build_dir"])
        r = training.run_case(build_dir, hot_p, a.route, f"{a.route}_hot", a.seed, out / f"train_{a.route}_hot.json")
        if r["status"] != "done":
            print(f"hot_cold: the {a.route} route did not train hot ({r['status']}: {r.get('reason')})", file=sys.stderr)
            return 1
        figs = compare(ModelParams.from_json(hot_p), ModelParams.from_json(cold_p), a.route, r["codes"])
    except (ValueError, RuntimeError) as err:
        print(f"hot_cold: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    (out / "hot_cold.json").write_text(json.dumps({"hot": str(hot_p), "cold": str(cold_p), "route": a.route,
                                                   "codes": r["codes"], "figures": figs}, indent=1) + "\n")
    print("trained hot: " + ", ".join(f"{k} {r['codes'][k]}" for k in CODE_KEYS), file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
