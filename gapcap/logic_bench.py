"""The `logic` command bench: gapcap_ctrl's training cases on the link model, and its reset test.

    python -m gapcap.logic_bench [--params tests/cases/model_params_typical.json]
                                 [--model gapcap.model:LinkModel] [--out FOLDER]

Every case first loads its route's presets (gapcap.codes: cs, gm, rl) into the start-code
register and restarts the sequencer through the control register (again after the reset of
the reset case, which clears the registers). Works in $SIGNOFF_DIR (or --out; else build/logic/bench). Builds the Verilator simulation of
rtl/ (gapcap.training.build), runs the cases below two at a time, then Icarus's reset test
(iverilog -g2012 on rtl/*.sv and tests/logic/tb_reset.sv). Each case has an expectation:

    long      long route, trains to DONE (error-free check passed)
    short     short route, trains to DONE
    offset    long route, even slicer offset +90 mV (beyond the trim DAC's range): must fail
              in IDLE_CAL with "offset beyond trim range" flagged on the even slicer
    dead      long route with no signal: must fail (ALIGN, "no lock")
    reset     long route, rst_ni pulled low for 10 cycles at cycle 3000 (mid-SEARCH), then
              must train to DONE

Prints `failures = N` (cases that missed their expectation, each named on stderr),
`reset_unknowns = N` (output bits of gapcap_ctrl that were X or Z after reset, Icarus), and per
case its training time and cycles. Exits non-zero only when a simulation could not run (a build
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
TRAINING_LIMIT_US = 250.0

CASES = {
    "long": dict(route="long", expect="done"),
    "short": dict(route="short", expect="done"),
    "offset": dict(route="long", expect="offset", offset_mv=(90.0, 0.0)),
    "dead": dict(route="long", expect="fail", dead=True),
    "reset": dict(route="long", expect="done", restart_at=3000),
}


def judge(name: str, res: dict) -> str | None:
    """None if the case met its expectation, else why not."""
    exp = CASES[name]["expect"]
    st = res.get("status")
    if exp == "done":
        if st != "done":
            return f"expected DONE, got {st} ({res.get('fail_step')}: {res.get('reason')})"
        if res.get("checker_errors", 1) != 0:
            return f"DONE with {res.get('checker_errors')} checker errors in the final check"
        if name == "reset" and res.get("resets") != 2:
            return f"the reset in the middle was not applied (resets = {res.get('resets')})"
        return None
    if exp == "offset":
        if st != "fail" or res.get("reason") != "offset beyond trim range":
            return f"expected the calibration failure, got {st} ({res.get('fail_step')}: {res.get('reason')})"
        if res.get("fail_step") != "IDLE_CAL" or not res.get("cal_fail_even") or res.get("cal_fail_odd"):
            return (f"calibration failure reported as step {res.get('fail_step')}, even "
                    f"{res.get('cal_fail_even')}, odd {res.get('cal_fail_odd')} (expected IDLE_CAL, even only)")
        return None
    if exp == "fail":
        if st != "fail":
            return f"expected a reported failure, got {st}"
        return None
    raise ValueError(f"case {name}: unknown expectation {exp}")


def reset_test(folder: Path, rtl_dir: Path | None = None) -> int:
    """Icarus reset test of rtl_dir/*.sv (default rtl/); returns reset_unknowns.
    Raises RuntimeError if it could not run."""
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
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(r.stdout + r.stderr)
    m = re.search(r"^reset_unknowns = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or m is None:
        raise RuntimeError(f"the reset test printed no count (exit {r.returncode}); see {folder / 'vvp.log'}")
    return int(m.group(1))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", type=Path, default=DEFAULT_PARAMS, help="ModelParams JSON")
    ap.add_argument("--model", default=training.DEFAULT_MODEL, help="module:Class or file.py:Class")
    ap.add_argument("--out", type=Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--cases", nargs="*", default=list(CASES), choices=list(CASES))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    out = a.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:                                   # inputs first: a missing file fails before the build
        from gapcap.cocotb_link import load_class
        from gapcap.params import ModelParams
        ModelParams.from_json(a.params)
        load_class(training.absolute_model(a.model))
    except (ValueError, ImportError) as err:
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
            Path(b["build_dir"]), a.params, c["route"], name, 1, out / f"{name}.json",
            model=a.model, offset_mv=c.get("offset_mv", (0.0, 0.0)), dead=c.get("dead", False),
            restart_at=c.get("restart_at"))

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
        if CASES[name]["expect"] == "done" and res["status"] == "done":
            print(f"training_us_{name} = {res['training_us']}")
        print(f"cycles_{name} = {res['cycles_since_release']}")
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
