"""Training of gapcap_ctrl against the link model: the Verilator build and one case.

    python -m gapcap.training --build build/logic/sim                # build only
    python -m gapcap.training --build build/logic/sim --params P.json --route long \
        --case long --seed 1 --out build/logic/long.json [--model module:Class] [--neutral full|walk]

build(folder) compiles rtl/*.sv (top gapcap_ctrl) with Verilator and make, as cocotb's runner
would but with the project's flags (VERILATOR_ARGS, OPT_MAKEFILE, MAKE_ARGS: the C++ that does
not bear on the simulation's speed at -O0, only the top level's signals public, no trace), into
folder/sim_build, from source every time (the folder is emptied first; no object cache, no
-march flag). run_case() runs the cocotb test gapcap.cocotb_link for one case in its own
folder and returns its result (also written to the output JSON): status ("done", "fail" or
"timeout"), the failing step and reason, the training time in us of link time from the last
reset release to done_o, the trained codes as register values (cs, gm, rl, trim_e, trim_o, dly,
clkbuf's fine deskew code, and cdly, clkpi's shared phase code), the last phase step ("phase":
its chosen shared code, its rule, the candidate taken, the check flag, the closed zones seen and
every error-free code of the scan), every change of the delay codes' outputs ("delay_steps":
cycle, cdly, dly), the clk125 cycles run (also as "cycles"; "train_us" repeats training_us), the
wall seconds, the CPU seconds ("cpu_s") and a trace (time, step, cs, gm, cdly, dly, score) for a
plot.
A case that does not write its result (a crash, a model error) raises TrainingError.
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from gapcap.cocotb_link import load_class, takes_delay_codes

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "gapcap_ctrl"
DEFAULT_MODEL = "gapcap.model:LinkModel"
DEFAULT_MAX_CYCLES = 100_000     # 800 us of link time
ADDR_CTRL, ADDR_CODES, ADDR_CS_WIN, ADDR_GM_WIN = 0x00, 0x02, 0x0B, 0x0C
BUILD_JOBS = 2


def neutral_writes(route: str, full_window: bool = True) -> list[tuple[int, int]]:
    """Register writes that make a training start from the neutral code instead of the strapped
    route's preset: CODES = cs, gm of codes.NEUTRAL with the route's rl (idle = 1); with
    full_window also the search windows' radii at their largest, so that the search sweeps the
    whole window as it did before the presets (cs_min..cs_max, gm_min..gm_max at their reset
    values); then CTRL.restart. For the comparison of training times (make train-compare)."""
    from gapcap.codes import NEUTRAL, REG_PRESETS
    rl = REG_PRESETS[route].rl_code
    w = [(ADDR_CODES, NEUTRAL.cs_code | NEUTRAL.gm_code << 4 | rl << 7 | 1 << 10)]
    if full_window:
        w += [(ADDR_CS_WIN, 2 | 15 << 4 | 15 << 8), (ADDR_GM_WIN, 2 | 7 << 4 | 7 << 8)]
    return w + [(ADDR_CTRL, 1)]


class TrainingError(RuntimeError):
    """A training simulation could not be built or run, or wrote no result."""


def absolute_model(spec: str) -> str:
    """A model given as path/file.py:Class with its path made absolute (the simulation runs in
    its own folder); module:Class is left as it is."""
    mod, sep, cls = spec.rpartition(":")
    if sep and mod.endswith(".py"):
        return f"{Path(mod).resolve()}:{cls}"
    return spec


def rtl_sources() -> list[Path]:
    srcs = sorted(RTL.glob("*.sv"))
    if not any(p.stem == TOP for p in srcs):
        raise TrainingError(f"{RTL}/{TOP}.sv is missing")
    return srcs


# Verilator and C++ flags of the build. Most of the build is Verilator's runtime library, and of
# it only verilated_vpi (every port read and edge callback of cocotb goes through it) bears on the
# simulation's speed: it and the design's fast code keep verilated.mk's -Os, while verilated,
# verilated_threads (one thread: unused at run time) and the design's slow (start-up) code are
# compiled at -O0 (OPT_MAKEFILE, read after Vtop.mk). Only the top level's signals are made public
# (--public-depth 1: the bench reads and drives gapcap_ctrl's ports) instead of cocotb's runner's
# --public-flat-rw, which makes every signal public and the generated C++ larger; no trace support
# (VM_TRACE=0, no --trace). The design note "The lane's logic" (section The Verilator build's
# cost) has the CPU of each choice. No -march flag.
VERILATOR_ARGS = ["--vpi", "--public-depth", "1", "-O2"]
MAKE_ARGS = ["VM_TRACE=0", "OBJCACHE="]
OPT_MAKEFILE = """# written by gapcap/training.py (build): C++ optimisation per file of the Verilator build
OPT_SLOW = -O0
OPT_GLOBAL = -O0
verilated_vpi.o: OPT_GLOBAL = -Os
"""


def _children_cpu_s() -> float:
    """User + system CPU seconds of this process's finished children so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def build(folder: Path) -> dict:
    """Build the Verilator simulation of gapcap_ctrl into folder/sim_build, from source (the
    folder is emptied first; no object cache): Verilator with VERILATOR_ARGS, then make with
    OPT_MAKEFILE after Vtop.mk, MAKE_ARGS and BUILD_JOBS jobs, as cocotb's runner does but with
    these flags. Returns
    {"build_dir": ..., "build_s": wall seconds, "build_cpu_s": CPU seconds of the two commands
    (meaningful when nothing else of this process runs children meanwhile)}. Raises
    TrainingError if the build fails."""
    import cocotb_tools.config as cc

    folder = Path(folder).resolve()
    build_dir = folder / "sim_build"
    if build_dir.exists():
        shutil.rmtree(build_dir)
    build_dir.mkdir(parents=True)
    # verilated.mk runs `python3` with this interpreter's sys.path: the interpreter running this
    # must come first on PATH, or another python3 loads this stdlib
    env = dict(os.environ)
    bindir = str(Path(sys.executable).parent)
    env["PATH"] = bindir + os.pathsep + env.get("PATH", "")
    env["PYTHONPATH"] = os.pathsep.join(p for p in sys.path if p)
    env.pop("OBJCACHE", None)
    libs = cc.libs_dir
    cmds = [
        ["verilator", "-cc", "--exe", "-Mdir", str(build_dir), "--top-module", TOP,
         "--prefix", "Vtop", "-o", TOP,
         "-LDFLAGS", f"-Wl,-rpath,{libs} -L{libs} -lcocotbvpi_verilator",
         *VERILATOR_ARGS, "--timescale", "1ns/1ps",
         str(cc.share_dir / "lib" / "verilator" / "verilator.cpp"),
         *[str(p) for p in rtl_sources()]],
        ["make", "-j", str(BUILD_JOBS), "-C", str(build_dir), "-f", "Vtop.mk",
         "-f", "gapcap_opt.mk", *MAKE_ARGS],
    ]
    (build_dir / "gapcap_opt.mk").write_text(OPT_MAKEFILE)
    t0, c0 = time.time(), _children_cpu_s()
    log_path = folder / "build.log"
    with open(log_path, "w") as log:
        for cmd in cmds:
            log.write("$ " + " ".join(cmd) + "\n")
            log.flush()
            try:
                rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
            except OSError as err:
                raise TrainingError(f"Verilator build of {TOP}: {cmd[0]} did not start ({err})") from None
            if rc != 0:
                raise TrainingError(f"Verilator build of {TOP} failed ({cmd[0]} exit {rc}); see {log_path}")
    exe = build_dir / TOP
    if not exe.is_file():
        raise TrainingError(f"Verilator build wrote no {exe}; see {log_path}")
    return {"build_dir": str(build_dir), "build_s": round(time.time() - t0, 1),
            "build_cpu_s": round(_children_cpu_s() - c0, 2)}


def run_case(build_dir: Path, params: Path, route: str, case: str, seed: int, out: Path, *,
             model: str = DEFAULT_MODEL, offset_mv: tuple[float, float] = (0.0, 0.0),
             dead: bool = False, latency_bits: int = 21, sideband_cycles: int = 32,
             rx_phase_ns: float = 1.3, max_cycles: int = DEFAULT_MAX_CYCLES,
             reset_cycles: int = 10, restart_at: int | None = None,
             restart_hold: int = 10, writes: list[tuple[int, int]] | tuple = (),
             route_long: bool | None = None, post_cycles: int = 0) -> dict:
    """Run one training case on the built simulation; returns the result dict (see module doc).
    route_long: the route strap route_long_i (None, the default: the route's own, 1 for long and
    0 for short), which selects the route's presets as the registers' reset codes.
    writes: register writes (address, value) made right after every reset release (a reset
    clears the registers); () (the default) writes nothing.
    post_cycles: clk125 cycles of data after a DONE at the trained codes; the result's
    post_errors counts the checker's bit errors in them (gapcap.cocotb_link)."""
    from cocotb_tools import runner as cr
    from gapcap.params import ModelParams

    build_dir = Path(build_dir).resolve()
    out = Path(out).resolve()
    params = Path(params).resolve()
    if route not in ("long", "short"):
        raise ValueError(f"route {route!r} must be 'long' or 'short'")
    if writes is None:
        raise ValueError("writes must be a list of (address, value) pairs, () for none")
    if route_long is None:
        route_long = route == "long"
    if int(post_cycles) != post_cycles or post_cycles < 0:
        raise ValueError(f"post_cycles = {post_cycles!r} must be a whole number >= 0")
    if not 0.0 <= rx_phase_ns < 4.0:
        raise ValueError(f"rx_phase_ns = {rx_phase_ns} must be in [0, 4) ns (one clk250rx period)")
    ModelParams.from_json(params)          # a missing or garbled file fails here, clearly
    model = absolute_model(model)
    cls = load_class(model)                # an unknown model fails here, before the simulation
    if not takes_delay_codes(cls):
        raise ValueError(f"model {model}: set_rx_codes(rl, trim_e, trim_o, dly=..., cdly=...) takes "
                         f"no dly or no cdly keyword, so the logic's delay codes cannot reach it")
    if not (build_dir / TOP).is_file():
        raise TrainingError(f"no built simulation in {build_dir}: run build() first")
    case_dir = out.parent / f"{out.stem}_run"
    if case_dir.exists():
        shutil.rmtree(case_dir)
    case_dir.mkdir(parents=True)
    if out.exists():
        out.unlink()
    cfg = {"params": str(params), "route": route, "case": case, "seed": int(seed),
           "model": model, "offset_mv": list(offset_mv), "dead": bool(dead),
           "latency_bits": int(latency_bits), "sideband_cycles": int(sideband_cycles),
           "rx_phase_ns": float(rx_phase_ns), "max_cycles": int(max_cycles),
           "reset_cycles": int(reset_cycles), "restart_at": restart_at,
           "restart_hold": int(restart_hold), "writes": [list(w) for w in writes],
           "route_long": int(bool(route_long)),
           "post_cycles": int(post_cycles),
           "out": str(out)}
    cfg_path = case_dir / "case.json"
    cfg_path.write_text(json.dumps(cfg, indent=1) + "\n")
    env = {"GAPCAP_LINK_CONFIG": str(cfg_path)}
    # the runner hands this interpreter's sys.path to the simulator's Python as PYTHONPATH
    # (it replaces a PYTHONPATH given in extra_env): the project must be on it
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    r = cr.get_runner("verilator")
    t0, c0 = time.time(), _children_cpu_s()
    try:
        r.test(test_module="gapcap.cocotb_link", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
               build_dir=build_dir,
               test_dir=case_dir, extra_env=env, results_xml=str(case_dir / "results.xml"),
               seed=int(seed), log_file=case_dir / "sim.log")
    except (SystemExit, Exception) as err:
        raise TrainingError(f"case {case}: the simulation did not run ({err}); see {case_dir / 'sim.log'}") from None
    if not out.is_file():
        log = case_dir / "sim.log"
        errs = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
                if "Error" in ln or "error" in ln] if log.is_file() else []
        raise TrainingError(f"case {case}: the simulation wrote no result {out}"
                            f"{' (' + errs[-1] + ')' if errs else ''}; see {log}")
    result = json.loads(out.read_text())
    result["process_s"] = round(time.time() - t0, 1)
    # the simulation's CPU: this process's children while it ran (exact when cases run one at
    # a time; the logic bench's two at a time share the count)
    result["cpu_s"] = round(_children_cpu_s() - c0, 2)
    result["train_us"] = result["training_us"]       # names other benches read
    result["cycles"] = result["cycles_run"]
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", required=True, type=Path, help="folder of the Verilator build")
    ap.add_argument("--no-build", action="store_true", help="use an existing build in --build")
    ap.add_argument("--params", type=Path, help="model parameter file (ModelParams JSON)")
    ap.add_argument("--route", choices=["long", "short"])
    ap.add_argument("--case", default="case")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--out", type=Path)
    ap.add_argument("--model", default=DEFAULT_MODEL)
    ap.add_argument("--offset-mv", type=float, nargs=2, default=(0.0, 0.0))
    ap.add_argument("--dead", action="store_true")
    ap.add_argument("--max-cycles", type=int, default=DEFAULT_MAX_CYCLES)
    ap.add_argument("--restart-at", type=int, default=None)
    ap.add_argument("--neutral", choices=["full", "walk"], default=None,
                    help="start from the neutral code (codes.NEUTRAL) by register writes: 'full' "
                         "also sweeps the whole search window; default: the strapped route's presets")
    a = ap.parse_args(argv)
    if not a.no_build:
        b = build(a.build)
        print(f"verilator_build_s = {b['build_s']}")
        print(f"verilator_build_cpu_s = {b['build_cpu_s']}")
    if a.params is None:
        return 0
    if a.route is None or a.out is None:
        ap.error("a case needs --route and --out")
    res = run_case(a.build / "sim_build", a.params, a.route, a.case, a.seed, a.out, model=a.model,
                   offset_mv=tuple(a.offset_mv), dead=a.dead, max_cycles=a.max_cycles,
                   restart_at=a.restart_at,
                   writes=neutral_writes(a.route, a.neutral == "full") if a.neutral else ())
    print(json.dumps({k: v for k, v in res.items() if k != "trace"}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
