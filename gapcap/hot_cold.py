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
instant_o_ui_<t> (each slicer's instant after that corner's own pulse centre, UI: the hot and the
cold figures are read from different centres), height_e_mv_<t> and height_o_mv_<t> (the
noise-free vertical opening there); and margin_lost_ui = margin_ui_hot - margin_ui_cold,
instant_shift_ps_e / _o (how far the instant moved against the pulse centre, cold less hot, ps,
within half a UI either way: an instant pushed past half a UI decides the next bit) with its
parts, cold less hot: shift_line_ps_<s> (the clock line's crossing at the rx pads),
shift_path_ps_<s> (the clock path at both delay codes 0; these two are known modulo the clock's
period and are given within half a period either way), shift_cdly_ps_<s> (clkpi's shared
table at the trained code), shift_dly_ps_<s> (clkbuf's fine table), shift_offset_ps_<s> (the
slicer's sampling offset), shift_centre_ps_<s> (minus the pulse centre's move) and
shift_sum_ps_<s>, their sum (equal to instant_shift_ps_<s> within whole UIs).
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
    figures of gapcap.margin), instant_e_ui / instant_o_ui (each slicer's instant after this
    parameter set's own pulse centre t_mid, in UI, reduced to within half a UI of the eye's
    centre: gapcap.model.model_eye_full) and height_e_mv / height_o_mv (the noise-free opening
    there)."""
    c = check_codes(codes)
    rx = (c["cs"], c["gm"], c["rl"])
    est = margin_mod.margin_estimate(params, route, rx, (c["trim_e"], c["trim_o"]), dly=c["dly"], cdly=c["cdly"])
    eye = mdl.model_eye_full(params, route, rx, dly=c["dly"], cdly=c["cdly"])
    return {"margin_ui": est.margin_ui, "opening_ui": est.width_ui,
            "instant_e_ui": eye.instant_e_ui, "instant_o_ui": eye.instant_o_ui,
            "height_e_mv": eye.height_e_mv, "height_o_mv": eye.height_o_mv}


# the parts of a slicer's instant after the pulse centre (gapcap.model, equation 7), in the order
# printed: each a time (s) that adds to the instant, the pulse centre with its sign (the instant
# is read from it)
SHIFT_PARTS = ("line", "path", "cdly", "dly", "offset", "centre")
# parts known modulo the forwarded clock's period: the line's crossing is a phase in the 1-ns
# period, and the clock bench reads the path at codes 0 as the first ck edge after the crossing
# (gapcap.params: t_rxclk_rise_s), one period short where the path is longer than a period
PERIODIC_PARTS = ("line", "path")
T_CLK_PS = mdl.T_CLK_S * 1e12


def instant_parts(params: ModelParams, route: str, codes: dict) -> dict:
    """{"e": {...}, "o": {...}}: each slicer's instant after the pulse centre as the sum of its
    parts (s), before the reduction to the UI:
        line    the forwarded clock line's 0-V crossing at the rx pads (t_cr for the even
                slicer, t_cf for the odd), its phase in the 1-ns period
        path    the clock path at both delay codes 0 (t_rxclk_rise_s / t_rxclk_fall_s)
        cdly    clkpi's shared table at the code (t_cdly_e_s / t_cdly_o_s [cdly])
        dly     clkbuf's fine table at the code (t_dly_e_s / t_dly_o_s [dly])
        offset  the slicer's sampling offset (t_sample_offset_s)
        centre  minus the data pulse's centre t_mid (the instant is read after it)"""
    c = check_codes(codes)
    ps = mdl.pulse_set(params, route, c["cs"], c["gm"], c["rl"], dly=c["dly"], cdly=c["cdly"])
    out = {}
    for s, line, path, cdly_t, dly_t in (("e", ps.t_cr_s, params.t_rxclk_rise_s, params.t_cdly_e_s, params.t_dly_e_s),
                                         ("o", ps.t_cf_s, params.t_rxclk_fall_s, params.t_cdly_o_s, params.t_dly_o_s)):
        out[s] = {"line": line, "path": path, "cdly": float(cdly_t[c["cdly"]]), "dly": float(dly_t[c["dly"]]),
                  "offset": params.t_sample_offset_s, "centre": -ps.t_mid_s}
    return out


def compare(hot: ModelParams, cold: ModelParams, route: str, codes: dict) -> dict:
    """at_codes at the hot and the cold parameters, suffixed _hot and _cold, with margin_lost_ui
    (hot less cold), instant_shift_ps_e / _o (cold less hot, ps, each instant read after its own
    corner's pulse centre, within half a UI either way) and its parts, shift_<part>_ps_e / _o
    (cold less hot, ps: SHIFT_PARTS, instant_parts; the line's and the path's, known modulo the
    clock's period, within half a period either way), which sum to instant_shift_ps_<s> to within
    whole UIs (shift_sum_ps_<s> is their sum)."""
    h = at_codes(hot, route, codes)
    k = at_codes(cold, route, codes)
    out = {f"{n}_hot": v for n, v in h.items()}
    out.update({f"{n}_cold": v for n, v in k.items()})
    out["margin_lost_ui"] = h["margin_ui"] - k["margin_ui"]
    out["instant_shift_ps_e"] = _wrapped_ui(k["instant_e_ui"] - h["instant_e_ui"]) * T_UI_PS
    out["instant_shift_ps_o"] = _wrapped_ui(k["instant_o_ui"] - h["instant_o_ui"]) * T_UI_PS
    ph, pk = instant_parts(hot, route, codes), instant_parts(cold, route, codes)
    for s in ("e", "o"):
        total = 0.0
        for part in SHIFT_PARTS:
            d = (pk[s][part] - ph[s][part]) * 1e12
            if part in PERIODIC_PARTS:
                # known modulo the clock's period only (the line's phase; the path as model_clk
                # reads it): the drift is the difference within half a period either way
                d = (d + T_CLK_PS / 2) % T_CLK_PS - T_CLK_PS / 2
            out[f"shift_{part}_ps_{s}"] = d
            total += d
        out[f"shift_sum_ps_{s}"] = total
    return out


def _wrapped_ui(d_ui: float) -> float:
    """A difference of two instants (each reduced to within half a UI of its eye's centre) as the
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
