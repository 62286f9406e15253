"""The `logic` command bench: gapcap_ctrl's training cases on the link model, and its reset test.

    python -m gapcap.logic_bench [--params tests/cases/model_params_typical.json]
                                 [--params-slow tests/cases/model_params_slow.json]
                                 [--params-fast tests/cases/model_params_fast.json]
                                 [--model gapcap.model:LinkModel] [--out FOLDER]

Every case straps its route (gapcap_ctrl's route_long_i: 1 for the long route, 0 for the short),
so that training starts from the route's register presets (gapcap.codes.REG_PRESETS; again after
the reset of the reset case); no register is written. Works in $SIGNOFF_DIR (or --out; else build/logic/bench). Builds the Verilator simulation of
rtl/ (gapcap.training.build), runs the cases below two at a time, then Icarus's reset test
(iverilog -g2012 on rtl/*.sv and tests/logic/tb_reset.sv). Each case has an expectation:

    long      long route, trains to DONE (error-free check passed)
    short     short route, trains to DONE
    offset    long route, even slicer offset +90 mV (beyond the trim DAC's range): must fail
              in IDLE_CAL with "offset beyond trim range" flagged on the even slicer
    dead      long route with no signal: must fail in ALIGN with "no lock" (no other step or
              reason)
    reset     long route, rst_ni pulled low for 10 cycles at cycle 3000 (mid-SEARCH), then
              must train to DONE
    long_tx_slow_rx_fast, long_tx_fast_rx_slow
              long route across two dies at two corners (gapcap.params.mixed of the slow and
              fast parameter files: the transmitting die at the first, the receiving die at the
              second): must train to DONE, then run error-free for 4096 more words at the
              trained codes (the checker's count after training is 0 and it stays locked)
    centre    long route at --params, where the eye is wider than clkbuf's old 16-code range
              (every one of those codes error-free at typical): must train to DONE with both
              slicers' instants 0.5 +- 0.1 UI after the data crossing (trained_instants: the
              model's noise-free waveform at the trained codes, as the lane bench states it)

Every DONE case must also have moved its delay codes one code step at a time, at least
codestep's 4 cycles apart (the result's delay_steps).
The first five cases and centre use --params; the mixed ones --params-slow and --params-fast
(the composed files are written to the run folder as params_<case>.json).
Prints `failures = N` (cases that missed their expectation, each named on stderr),
`reset_unknowns = N` (output bits of gapcap_ctrl that were X or Z after reset, Icarus), per
case its training time, cycles and the cycles of each step, and for each DONE case the trained
instants after the data crossing (`instant_e_ui_<case>`, `instant_o_ui_<case>`). Exits non-zero only when a simulation could not run (a build
or a case that did not run, or a reset test that printed no count).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gapcap import training

ROOT = training.ROOT
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_typical.json"
TB_RESET = ROOT / "tests" / "logic" / "tb_reset.sv"
DEFAULT_PARAMS_SLOW = ROOT / "tests" / "cases" / "model_params_slow.json"
DEFAULT_PARAMS_FAST = ROOT / "tests" / "cases" / "model_params_fast.json"
TRAINING_LIMIT_US = 250.0
INSTANT_UI = (0.4, 0.6)     # the trained instant after the data crossing: 0.5 +- 0.1 UI
STEP_GAP_CYCLES = 4         # rtl/codestep.sv's StepGap: two delay-code steps at least 32 ns apart
RESET_DELAY_CODES = (16, 8)  # cdly, dly at reset (rtl/codestep.sv)
STRAP_VALUES = (0, 1)      # route_long_i in the reset test: short, long
POST_CYCLES = 4096          # words of data after DONE in the mixed cases (65,536 bits)

CASES = {
    "long": dict(route="long", expect="done"),
    "short": dict(route="short", expect="done"),
    "offset": dict(route="long", expect="offset", offset_mv=(90.0, 0.0)),
    "dead": dict(route="long", expect="no_lock", dead=True),
    "reset": dict(route="long", expect="done", restart_at=3000),
    # mix: (the transmitting die's corner, the receiving die's)
    "long_tx_slow_rx_fast": dict(route="long", expect="done_post", mix=("slow", "fast")),
    "long_tx_fast_rx_slow": dict(route="long", expect="done_post", mix=("fast", "slow")),
    "centre": dict(route="long", expect="done_centre"),
}
STEPS = ("IDLE_CAL", "ALIGN", "PHASE", "SEARCH", "REPHASE", "CHECK")


def trained_instants(params, route: str, codes: dict, n_words: int = 36, skip_words: int = 3) -> dict:
    """The slicers' sampling instants after the data crossing (UI) at the trained codes, as the
    lane bench states them (gapcap.sampling): the model's noise-free slicer-input waveform for the
    lane's PRBS7 words and its aggressor at (cs, gm, rl) (gapcap.model, as model_eye_full), its
    0-V crossings folded on the UI, the eye's left edge the crossing that opens the widest gap;
    each slicer's instant (the forwarded clock's crossing + its clock path at both delay codes 0
    + gapcap.model.dly_delays_s + the sampling offset) folded the same way, taken after that edge.
    Returns {"e": UI, "o": UI, "eye_width_ui": the widest gap}."""
    import numpy as np
    from gapcap import model as mdl
    from gapcap import prbs
    from gapcap import sampling
    ps = mdl.pulse_set(params, route, int(codes["cs"]), int(codes["gm"]), int(codes["rl"]), dly=0)
    n_bits = 8 * n_words
    sent = prbs.prbs7(n_bits, seed=mdl.DATA_SEED)
    t_stop = n_bits * mdl.T_UI_S + 16e-9
    agg = prbs.prbs(int(t_stop / mdl.T_UI_S) + 2, mdl.AGG_ORDER, mdl.AGG_SEED)
    t = np.arange(0.0, t_stop, mdl.T_UI_S / 128)
    v = mdl.waveform_v(ps, sent, agg, t)
    tc = sampling.crossings(t, v, 0.0, 0, skip_words * 8 * mdl.T_UI_S, n_bits * mdl.T_UI_S)
    phi = sampling.fold_ui(tc, mdl.T_UI_S)
    i, width, _ = sampling.eye_gap(phi)
    left = float(np.sort(phi)[i])
    d_e, d_o = mdl.dly_delays_s(params, int(codes["dly"]), int(codes["cdly"]))
    t_e = ps.t_cr_s + params.t_rxclk_rise_s + d_e + params.t_sample_offset_s
    t_o = ps.t_cf_s + params.t_rxclk_fall_s + d_o + params.t_sample_offset_s
    after = [float(np.mod(float(sampling.fold_ui(np.array([x]), mdl.T_UI_S)[0]) - left, 1.0))
             for x in (t_e, t_o)]
    return {"e": after[0], "o": after[1], "eye_width_ui": width}


def single_steps(res: dict, gap: int = STEP_GAP_CYCLES) -> str | None:
    """None if every change of the delay codes' outputs (the result's delay_steps) is one code
    step of one code, at least gap cycles after the one before; else the first that is not. The
    one exception is rst_ni itself (the result's reset_at): it resets every flip-flop at once, so
    the change to the reset codes (cdly 16, dly 8) in the two cycles after its assertion is not
    a step, and the gap counts again from it."""
    prev = None
    resets = list(res.get("reset_at", []))
    for cyc, cdly, dly in res.get("delay_steps", []):
        if any(0 <= cyc - r <= 2 for r in resets) and (cdly, dly) == RESET_DELAY_CODES:
            prev = (cyc, cdly, dly)
            continue
        if prev is not None:
            moved = abs(cdly - prev[1]) + abs(dly - prev[2])
            if moved != 1:
                return f"the delay codes moved by {moved} steps at cycle {cyc} ({prev[1:]} -> {[cdly, dly]})"
            if cyc - prev[0] < gap:
                return f"two delay-code steps {cyc - prev[0]} cycles apart at cycle {cyc}"
        prev = (cyc, cdly, dly)
    return None


def step_cycles(res: dict) -> dict:
    """Cycles spent in each training step of the last training (after the last reset release or
    restart), from the trace: the first entry of each step to the first entry of the next."""
    first: dict = {}
    order = {name: k for k, name in enumerate(("START",) + STEPS)}
    last = -1
    for t in res.get("trace", []):
        k = order.get(t["step"], len(order))
        if k < last:
            first = {}                 # a reset or restart: training begins again
        last = k
        first.setdefault(t["step"], t["cycle"])
    order = sorted(first.items(), key=lambda kv: kv[1])
    return {a: cb - ca for (a, ca), (_, cb) in zip(order, order[1:]) if a in STEPS}


def judge_done(name: str, res: dict) -> str | None:
    """None if the case trained to DONE with an error-free final check, else why not."""
    st = res.get("status")
    if st != "done":
        return f"expected DONE, got {st} ({res.get('fail_step')}: {res.get('reason')})"
    if res.get("checker_errors", 1) != 0:
        return f"DONE with {res.get('checker_errors')} checker errors in the final check"
    if name == "reset" and res.get("resets") != 2:
        return f"the reset in the middle was not applied ({res.get('resets')} resets)"
    return single_steps(res)


def judge(name: str, res: dict) -> str | None:
    """None if the case met its expectation, else why not."""
    exp = CASES[name]["expect"]
    st = res.get("status")
    if exp == "done_post":
        why = judge_done(name, res)
        if why:
            return why
        if res.get("post_cycles", 0) < POST_CYCLES:
            return f"the run after training lasted {res.get('post_cycles')} cycles, not {POST_CYCLES}"
        if res.get("post_errors") != 0:
            return f"{res.get('post_errors')} checker errors in the run after training"
        if not res.get("post_lock"):
            return "the checker was not locked at the end of the run after training"
        return None
    if exp == "done":
        return judge_done(name, res)
    if exp == "done_centre":
        why = judge_done(name, res)
        if why:
            return why
        ins = res.get("instants")
        if not ins:
            return f"no trained instant computed ({res.get('instants_error', 'not run')})"
        for s_ in ("e", "o"):
            if not INSTANT_UI[0] <= ins[s_] <= INSTANT_UI[1]:
                return (f"the {'even' if s_ == 'e' else 'odd'} slicer's instant lies {ins[s_]:.3f} UI "
                        f"after the data crossing, outside {INSTANT_UI[0]}..{INSTANT_UI[1]}")
        return None
    if exp == "offset":
        if st != "fail" or res.get("reason") != "offset beyond trim range":
            return f"expected the calibration failure, got {st} ({res.get('fail_step')}: {res.get('reason')})"
        if res.get("fail_step") != "IDLE_CAL" or not res.get("cal_fail_even") or res.get("cal_fail_odd"):
            return (f"calibration failure reported as step {res.get('fail_step')}, even "
                    f"{res.get('cal_fail_even')}, odd {res.get('cal_fail_odd')} (expected IDLE_CAL, even only)")
        return None
    if exp == "no_lock":
        if st != "fail" or res.get("fail_step") != "ALIGN" or res.get("reason") != "no lock":
            return (f"expected the failure in ALIGN with \"no lock\", got {st} "
                    f"({res.get('fail_step')}: {res.get('reason')})")
        return None
    raise ValueError(f"case {name}: unknown expectation {exp}")


def reset_test(folder: Path, rtl_dir: Path | None = None) -> int:
    """Icarus reset test of rtl_dir/*.sv (default rtl/), run once with the route strap
    route_long_i at each value (0, 1); returns reset_unknowns, the unknown output bits of both
    runs added. Raises RuntimeError if it could not run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "tb_reset.vvp"
    rtl = sorted(Path(rtl_dir).glob("*.sv")) if rtl_dir is not None else training.rtl_sources()
    if not rtl:
        raise RuntimeError(f"no SystemVerilog sources in {rtl_dir}")
    srcs = [str(p) for p in rtl] + [str(TB_RESET)]
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset", *srcs],
                       capture_output=True, text=True)
    (folder / "iverilog.log").write_text(c.stdout + c.stderr)
    if c.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed (exit {c.returncode}): {c.stderr.strip()[-400:]}")
    total = 0
    for strap in STRAP_VALUES:             # the route strap at each value: one run each
        r = subprocess.run(["vvp", "-n", str(vvp), f"+route_long={strap}"], capture_output=True,
                           text=True, cwd=folder)
        log = folder / f"vvp_route_long_{strap}.log"
        log.write_text(r.stdout + r.stderr)
        m = re.search(r"^reset_unknowns = (\d+)$", r.stdout, re.M)
        if r.returncode != 0 or m is None:
            raise RuntimeError(f"the reset test at route_long = {strap} printed no count "
                               f"(exit {r.returncode}); see {log}")
        total += int(m.group(1))
    return total


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", type=Path, default=DEFAULT_PARAMS, help="ModelParams JSON")
    ap.add_argument("--params-slow", type=Path, default=DEFAULT_PARAMS_SLOW,
                    help="ModelParams JSON at the slow corner (the mixed cases)")
    ap.add_argument("--params-fast", type=Path, default=DEFAULT_PARAMS_FAST,
                    help="ModelParams JSON at the fast corner (the mixed cases)")
    ap.add_argument("--model", default=training.DEFAULT_MODEL, help="module:Class or file.py:Class")
    ap.add_argument("--out", type=Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--cases", nargs="*", default=list(CASES), choices=list(CASES))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    out = a.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    case_params = {}
    try:                                   # inputs first: a missing file fails before the build
        from gapcap import params as params_mod
        from gapcap.cocotb_link import load_class
        from gapcap.params import ModelParams
        ModelParams.from_json(a.params)
        load_class(training.absolute_model(a.model))
        by_corner = {}
        for name in a.cases:
            c = CASES[name]
            if "mix" not in c:
                case_params[name] = Path(a.params)
                continue
            for corner in c["mix"]:
                if corner not in by_corner:
                    f = {"slow": a.params_slow, "fast": a.params_fast}[corner]
                    by_corner[corner] = ModelParams.from_json(f)
            mixed = params_mod.mixed(by_corner[c["mix"][0]], by_corner[c["mix"][1]])
            case_params[name] = out / f"params_{name}.json"
            mixed.to_json(case_params[name])
    except (ValueError, ImportError, AttributeError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 2
    try:
        b = training.build(out)
    except training.TrainingError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 2
    print(f"verilator_build_s = {b['build_s']}")

    def one(name: str) -> dict:
        c = CASES[name]
        return training.run_case(
            Path(b["build_dir"]), case_params[name], c["route"], name, 1, out / f"{name}.json",
            model=a.model, offset_mv=c.get("offset_mv", (0.0, 0.0)), dead=c.get("dead", False),
            restart_at=c.get("restart_at"),
            post_cycles=POST_CYCLES if c["expect"] == "done_post" else 0)

    results, broken = {}, []
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {name: ex.submit(one, name) for name in a.cases}
        for name, f in futs.items():
            try:
                results[name] = f.result()
            except (training.TrainingError, ValueError) as err:
                broken.append(name)
                print(f"logic bench: case {name} did not run: {err}", file=sys.stderr)
    for name, res in results.items():     # the trained instants, from the model at the trained codes
        if res.get("status") == "done":
            try:
                params = ModelParams.from_json(case_params[name])
                res["instants"] = trained_instants(params, CASES[name]["route"], res["codes"])
            except (ValueError, KeyError, IndexError) as err:
                res["instants_error"] = str(err)
    failures = 0
    for name in a.cases:
        if name in broken:
            failures += 1
            continue
        res = results[name]
        why = judge(name, res)
        if why:
            failures += 1
            print(f"logic bench: case {name} missed: {why}", file=sys.stderr)
        if CASES[name]["expect"] in ("done", "done_post", "done_centre") and res["status"] == "done":
            print(f"training_us_{name} = {res['training_us']}")
            c = res["codes"]
            ins = res.get("instants")
            if ins:
                print(f"instant_e_ui_{name} = {ins['e']:.4f}")
                print(f"instant_o_ui_{name} = {ins['o']:.4f}")
            ph = res["phase"]
            print(f"logic bench: case {name}: DONE after {res['training_us']} us, codes cs {c['cs']} "
                  f"gm {c['gm']} rl {c['rl']} trims {c['trim_e']} {c['trim_o']} cdly {c['cdly']} "
                  f"dly {c['dly']}, phase rule {ph['rule']}, candidate {ph['cand']}, "
                  f"{ph['zones']} closed zones, error-free shared codes {ph['error_free']}"
                  + (f", instants {ins['e']:.3f} / {ins['o']:.3f} UI after the data crossing "
                     f"(eye {ins['eye_width_ui']:.3f} UI)" if ins else
                     f", no instant ({res.get('instants_error')})")
                  + (f", {res['post_errors']} errors in {res['post_cycles']} words after training"
                     if res.get("post_errors") is not None else ""), file=sys.stderr)
        print(f"cycles_{name} = {res['cycles_since_release']}")
        for st, n in step_cycles(res).items():
            print(f"cycles_{st.lower()}_{name} = {n}")
        print(f"wall_s_{name} = {res['wall_s']}")
    try:
        unknowns = reset_test(out / "icarus")
    except (RuntimeError, OSError) as err:
        print(f"logic bench: reset test did not run: {err}", file=sys.stderr)
        print(f"failures = {failures}")
        return 2
    summary = {"failures": failures, "reset_unknowns": unknowns, "cases": {
        n: {k: v for k, v in r.items() if k != "trace"} for n, r in results.items()},
        "broken": broken, "cases_wall_s": round(time.time() - t0, 1), "build_s": b["build_s"]}
    (out / "logic_bench.json").write_text(json.dumps(summary, indent=1) + "\n")
    done = [results[n]["training_us"] for n in ("long", "short")
            if n in results and results[n]["status"] == "done"]
    if len(done) == 2:
        print(f"training_us = {max(done)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 2 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
