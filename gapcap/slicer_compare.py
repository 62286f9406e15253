"""The drawn slicer against its schematic: the slicer's figures on both netlists, and the
capacitance that the extraction puts on its inner nodes.

    python -m gapcap.slicer_compare --corners typical slow fast --out DIR [--jobs N]
        [--cm-data 1.10] [--extracted-dir DIR] [--config FILE]

For each corner and for each netlist of the slicer, schematic (spice/slicer.spice with its trim
DAC) and extracted (build/extracted/slicer.spice, which `signoff extract` writes; --extracted-dir
names another folder, a stand-in's), two decks run:
    benches/slicer_tb.sp (through gapcap.runbench, no mismatch, common mode 1.1 V):
        offset_mv (trim code 000000), off_c32_mv (100000), tclkq_10mv_ps, trim_step1_mv,
        trim_lsb_mv, trim_range_mv; every other figure it prints goes into a second table.
    benches/model_slicer_timing.sp (gapcap.blocks.slicer.run_timing, at --cm-data):
        t_sample_offset_ps (the sampling instant after the clk pin's 50 % crossing), and the
        same deck's t_clk_q_ps and c_in_slicer_ff.
Every required figure must be in both runs and finite, or the comparison fails.

Capacitance, read from the C elements of the slicer subcircuit (read_capacitance): for each of
x_p, x_n, o_p, o_n the sum to ground (0, gnd, vss, untied_substrate), each coupling to another
net, the total, and the differences x_p - x_n and o_p - o_n (of the totals and of the ground
parts). The schematic's column reads the schematic's own C elements the same way (its estimated
wire loads while it has any; none at all once the drawn slicer replaces them), so a node the
schematic leaves unloaded reads 0 there. In the extracted netlist each of the four nodes must
carry capacitance: a node with none fails (an extraction that lost the node's name).

Writes DIR/compare.md (figure | corner | schematic | extracted | difference, difference =
extracted - schematic) and DIR/compare.json (every figure, the netlists read, each deck's wall
time); the runs are in DIR/<corner>/<netlist>/.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import runbench, simenv, spice
from .blocks import slicer as blocks_slicer

ROOT = spice.ROOT
TB_DECK = ROOT / "benches" / "slicer_tb.sp"
CELL = "slicer"
NETLISTS = ("schematic", "extracted")
NODES = ("x_p", "x_n", "o_p", "o_n")
PAIRS = (("x_p", "x_n"), ("o_p", "o_n"))
GROUND = ("0", "gnd", "vss", "untied_substrate")
CAP_CORNER = "all"   # the corner column of the capacitance rows: read from the netlist, no simulation
# slicer_tb's figures that the comparison needs (name, unit as printed)
TB_REQUIRED = ("offset_mv", "off_c32_mv", "tclkq_10mv_ps", "trim_step1_mv", "trim_lsb_mv", "trim_range_mv")
TIMING_REQUIRED = ("t_sample_offset_ps", "t_clk_q_ps", "c_in_slicer_ff")


# ----------------------------------------------------------------------------- capacitance
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word: str) -> float | None:
    """A plain SPICE number with its scale suffix (1.5f, 2e-15, 3meg); None for anything else
    (an expression, a parameter name)."""
    m = _NUMBER.match(word.lower())
    return float(m.group(1)) * _SCALE[m.group(2)] if m else None


@dataclass
class NodeCap:
    """The capacitance on one net from a subcircuit's C elements (farads)."""
    node: str
    ground_f: float = 0.0
    couplings_f: dict[str, float] = field(default_factory=dict)

    @property
    def total_f(self) -> float:
        return self.ground_f + sum(self.couplings_f.values())


def _logical_lines(text: str, where: str) -> list[tuple[int, str]]:
    """(line number, line) with comments dropped and '+' continuations joined."""
    out: list[tuple[int, str]] = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError(f"{where}:{k}: a continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((k, line))
    return out


def _subcircuits(text: str, where: str) -> dict[str, dict]:
    subs: dict[str, dict] = {}
    cur = None
    for k, line in _logical_lines(text, where):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{where}:{k}: .subckt with no name")
            cur = {"ports": [w for w in words[2:] if "=" not in w], "elems": [], "line": k}
            subs[words[1]] = cur
        elif words[0].startswith(".ends"):
            cur = None
        elif cur is not None and not words[0].startswith("."):
            cur["elems"].append((k, words, line))
    return subs


def _capacitors(sub: dict, where: str) -> list[tuple[str, str, float]]:
    caps = []
    for k, words, line in sub["elems"]:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"{where}:{k}: capacitor line '{line}' needs two nets and a value")
        value = spice_number(words[3])
        if value is None:
            raise ValueError(f"{where}:{k}: cannot read the capacitance '{words[3]}' in '{line}'")
        if len(words) > 4:
            raise ValueError(f"{where}:{k}: '{line}' is not a plain capacitor (name, two nets, value)")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{where}:{k}: capacitance {words[3]} in '{line}' is not positive")
        if words[1] == words[2]:
            raise ValueError(f"{where}:{k}: capacitor '{line}' has both ends on {words[1]}")
        caps.append((words[1], words[2], value))
    return caps


def _nets(sub: dict) -> set[str]:
    nets = set(sub["ports"])
    for _, words, _ in sub["elems"]:
        pos = [w for w in words[1:] if "=" not in w]
        if words[0].startswith("x"):
            nets.update(pos[:-1])
        elif words[0].startswith("m"):
            nets.update(pos[:4])
        else:
            nets.update(pos[:2])
    return nets


def read_capacitance(text: str, cell: str = CELL, nodes=NODES, ground=GROUND,
                     where: str = "netlist", need_caps: bool = True) -> dict[str, NodeCap]:
    """Each node's capacitance in `.subckt cell` of a netlist's text, from its C elements.

    The subcircuit must be flat as far as capacitance goes: an instance of a subcircuit of the
    same text that holds capacitors raises (its capacitance would be missed). A C line without
    two nets and a plain positive value, a missing subcircuit or node, and (need_caps) a node
    that no capacitor touches raise ValueError naming the file and line."""
    subs = _subcircuits(text, where)
    cell = cell.lower()
    if cell not in subs:
        raise ValueError(f"{where}: no .subckt {cell}")
    top = subs[cell]
    with_caps = {name for name, s in subs.items() if _capacitors(s, where)}
    grew = True
    while grew:   # subcircuits that hold one with capacitors hold capacitance too
        grew = False
        for name, s in subs.items():
            if name not in with_caps and any(
                    w[0].startswith("x") and [t for t in w if "=" not in t][-1] in with_caps
                    for _, w, _ in s["elems"]):
                with_caps.add(name)
                grew = True
    for k, words, line in top["elems"]:
        if words[0].startswith("x"):
            model = [t for t in words if "=" not in t][-1]
            if model in with_caps:
                raise ValueError(f"{where}:{k}: {words[0]} is a {model}, whose capacitors a flat "
                                 f"reading of {cell} would miss: not a flat netlist")
    caps = _capacitors(top, where)
    ground = {g.lower() for g in ground}
    nets = _nets(top)
    out = {}
    for node in nodes:
        n = node.lower()
        if n not in nets:
            raise ValueError(f"{where}: .subckt {cell} has no net {node}")
        nc = NodeCap(node)
        touched = False
        for a, b, c in caps:
            if n not in (a, b):
                continue
            touched = True
            other = b if a == n else a
            if other in ground:
                nc.ground_f += c
            else:
                nc.couplings_f[other] = nc.couplings_f.get(other, 0.0) + c
        if need_caps and not touched:
            raise ValueError(f"{where}: no capacitor on {node} in .subckt {cell}: the extraction "
                             f"lost the net's name or its wiring")
        out[node] = nc
    return out


def capacitance_figures(caps: dict[str, NodeCap]) -> dict[str, float]:
    """Figures in fF: c_<node>_gnd_ff, c_<node>_to_<net>_ff, c_<node>_total_ff, and for the
    pairs c_<p>_minus_<n>_total_ff, c_<p>_minus_<n>_gnd_ff."""
    fig = {}
    for node, nc in caps.items():
        fig[f"c_{node}_gnd_ff"] = nc.ground_f * 1e15
        for other, c in sorted(nc.couplings_f.items()):
            fig[f"c_{node}_to_{other}_ff"] = c * 1e15
        fig[f"c_{node}_total_ff"] = nc.total_f * 1e15
    for p, n in PAIRS:
        if p in caps and n in caps:
            fig[f"c_{p}_minus_{n}_total_ff"] = (caps[p].total_f - caps[n].total_f) * 1e15
            fig[f"c_{p}_minus_{n}_gnd_ff"] = (caps[p].ground_f - caps[n].ground_f) * 1e15
    return fig


# ----------------------------------------------------------------------------- figures
def required(fig: dict[str, float], names, where: str) -> dict[str, float]:
    """The named figures, each present and finite, or ValueError naming the first missing."""
    out = {}
    for name in names:
        if name not in fig:
            raise ValueError(f"{where}: no '{name} = ...' figure")
        v = fig[name]
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"{where}: {name} = {v!r} is not a finite number")
        out[name] = float(v)
    return out


def rows(results: dict, names, corners) -> list[tuple[str, str, float, float, float]]:
    """(figure, corner, schematic, extracted, extracted - schematic) for each figure and corner;
    a figure missing from either netlist at any corner raises ValueError."""
    out = []
    for name in names:
        for corner in corners:
            vals = []
            for net in NETLISTS:
                try:
                    v = results[corner][net][name]
                except KeyError:
                    raise ValueError(f"{name} is missing at {corner} on the {net} netlist") from None
                if not math.isfinite(v):
                    raise ValueError(f"{name} = {v} at {corner} on the {net} netlist is not finite")
                vals.append(v)
            d = vals[1] - vals[0]
            # a sum's rounding (1.5 against 1.0 + 0.5) is no difference
            if abs(d) <= 1e-12 * max(abs(vals[0]), abs(vals[1])):
                d = 0.0
            out.append((name, corner, vals[0], vals[1], d))
    return out


def table(rs) -> str:
    lines = ["| figure | corner | schematic | extracted | difference |", "|---|---|---:|---:|---:|"]
    lines += [f"| {n} | {c} | {s:.4g} | {e:.4g} | {d:+.3g} |" for n, c, s, e, d in rs]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- runs
@dataclass
class Setup:
    out: Path
    cm_data_v: float = 1.10
    config: Path | None = None
    extracted_dir: Path | None = None


def run_tb(setup: Setup, corner: str, netlist: str) -> tuple[dict, float]:
    """slicer_tb on one netlist at one corner: every figure it prints, and the wall time."""
    text, done = runbench.deck_text(TB_DECK, corner, netlist, setup.config, setup.extracted_dir)
    if (netlist == "extracted") != (CELL in done):
        raise ValueError(f"slicer_tb at {corner}: asked for the {netlist} slicer, the deck got "
                         f"{'the extraction' if done else 'the schematic'} (is the slicer's layout "
                         f"in the configuration?)")
    t0 = time.time()
    log = spice.run_deck(text, setup.out / corner / netlist / "slicer_tb", name="slicer_tb",
                         done="trim_range_neg_mv")
    return spice.figures(log), time.time() - t0


def run_timing(setup: Setup, corner: str, netlist: str) -> tuple[dict, float]:
    """model_slicer_timing on one netlist at one corner (gapcap.blocks.slicer.run_timing)."""
    env = simenv.SimEnv.design_time(corner, setup.out / corner / netlist, netlist=netlist,
                                    config=setup.config, extracted_dir=setup.extracted_dir)
    if (netlist == "extracted") != (CELL in env.extracted):
        raise ValueError(f"timing deck at {corner}: asked for the {netlist} slicer, the netlist holds "
                         f"{'the extraction' if env.extracted else 'the schematic'}")
    blocks_slicer.check_internal_nodes(env.netlist)
    t0 = time.time()
    tim = blocks_slicer.run_timing(env, setup.cm_data_v)
    return ({"t_sample_offset_ps": tim["t_sample_offset_s"] * 1e12, "t_clk_q_ps": tim["t_clk_q_s"] * 1e12,
             "c_in_slicer_ff": tim["c_in_slicer_f"] * 1e15}, time.time() - t0)


def netlist_texts(setup: Setup) -> dict[str, tuple[Path, str]]:
    """The slicer's two netlists as read for capacitance: (file, text)."""
    sch = ROOT / "spice" / f"{CELL}.spice"
    ext = simenv.extracted_netlist(CELL, setup.extracted_dir)
    return {"schematic": (sch, simenv.inlined(sch)), "extracted": (ext, ext.read_text(errors="replace"))}


def _shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def compare(corners: list[str], setup: Setup, jobs: int = 2) -> dict:
    """Every figure for every corner and netlist; raises on any missing one."""
    setup.out.mkdir(parents=True, exist_ok=True)
    texts = netlist_texts(setup)     # the extraction must be there before any run starts
    caps = {net: capacitance_figures(read_capacitance(t, where=str(p), need_caps=(net == "extracted")))
            for net, (p, t) in texts.items()}
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    w0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {(c, n, kind): pool.submit(fn, setup, c, n)
                for c in corners for n in NETLISTS
                for kind, fn in (("slicer_tb", run_tb), ("timing", run_timing))}
        done = {k: f.result() for k, f in futs.items()}
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, other, wall = {}, {}, {}
    for c in corners:
        results[c], other[c], wall[c] = {}, {}, {}
        for n in NETLISTS:
            tb, t_tb = done[(c, n, "slicer_tb")]
            tim, t_tim = done[(c, n, "timing")]
            where = f"slicer_tb at {c}, {n} netlist"
            results[c][n] = {**required(tb, TB_REQUIRED, where),
                             **required(tim, TIMING_REQUIRED, f"model_slicer_timing at {c}, {n} netlist")}
            other[c][n] = {k: v for k, v in tb.items() if k not in TB_REQUIRED}
            wall[c][n] = {"slicer_tb": t_tb, "model_slicer_timing": t_tim}
    names_other = sorted(set().union(*(set(other[c][n]) for c in corners for n in NETLISTS)))
    cap_names = list(dict.fromkeys(list(caps["extracted"]) + list(caps["schematic"])))
    for n in NETLISTS:    # a coupling that only one netlist has reads 0 on the other
        for k in cap_names:
            caps[n].setdefault(k, 0.0)
    main_rows = rows(results, TB_REQUIRED + TIMING_REQUIRED, corners)
    cap_rows = rows({CAP_CORNER: caps}, cap_names, [CAP_CORNER])
    other_rows = rows(other, names_other, corners)
    return {"corners": corners, "cm_data_v": setup.cm_data_v, "out": _shown(setup.out),
            "netlists": {n: _shown(p) for n, (p, _) in texts.items()},
            "figures": results, "capacitance": caps, "other_slicer_tb": other,
            "rows": main_rows, "capacitance_rows": cap_rows, "other_rows": other_rows,
            "wall_s": wall, "wall_total_s": time.time() - w0, "jobs": jobs,
            "cpu_total_s": (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)}


def markdown(r: dict) -> str:
    per_corner = {c: sum(sum(d.values()) for d in r["wall_s"][c].values()) for c in r["corners"]}
    out = [
        "# The slicer: extracted layout against schematic", "",
        f"Netlists: schematic {r['netlists']['schematic']} (with its trim DAC); extracted "
        f"{r['netlists']['extracted']}. Difference = extracted - schematic.", "",
        "## The slicer's figures", "",
        "offset_mv, off_c32_mv (trim codes 000000 and 100000), tclkq_10mv_ps, trim_step1_mv, trim_lsb_mv, "
        "trim_range_mv: benches/slicer_tb.sp (no mismatch, common mode 1.1 V). t_sample_offset_ps, "
        f"t_clk_q_ps, c_in_slicer_ff: benches/model_slicer_timing.sp at common mode {r['cm_data_v']:.3f} V "
        "(gapcap.blocks.slicer). Design-time runs at each corner's locked models, in "
        f"{r['out']}/<corner>/<netlist>/.", "",
        table(r["rows"]),
        "## Capacitance from the netlists' C elements (fF)", "",
        "Per node: the sum to ground (0, gnd, vss, substrate), each coupling to another net, the total; "
        "the differences x_p - x_n and o_p - o_n. The schematic reads its own C elements (estimated wire "
        "loads, if it has any). No simulation, so no corner: one row per figure (corner 'all').", "",
        table(r["capacitance_rows"]),
        "## Every other figure of slicer_tb", "",
        table(r["other_rows"]),
        "## Cost", "",
        f"{r['jobs']} decks at once; wall {r['wall_total_s']:.0f} s in all, ngspice CPU {r['cpu_total_s']:.0f} s. "
        "Deck wall times summed per corner (both netlists, both decks): "
        + ", ".join(f"{c} {per_corner[c]:.0f} s" for c in r["corners"]) + ".", "",
    ]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["typical", "slow", "fast"])
    ap.add_argument("--out", required=True, help="folder for compare.md, compare.json and the runs")
    ap.add_argument("--jobs", type=int, default=2, help="decks at once (default 2)")
    ap.add_argument("--cm-data", type=float, default=1.10, help="the timing deck's input common mode (V)")
    ap.add_argument("--extracted-dir", default=None,
                    help="folder holding slicer.spice in place of build/extracted (a stand-in)")
    ap.add_argument("--config", default=None, help="signoff configuration in place of signoff/gapcap.toml")
    a = ap.parse_args(argv)
    setup = Setup(Path(a.out).resolve(), a.cm_data,
                  Path(a.config).resolve() if a.config else None,
                  Path(a.extracted_dir).resolve() if a.extracted_dir else None)
    try:
        r = compare(a.corners, setup, a.jobs)
    except (FileNotFoundError, ValueError, spice.SimulationError) as err:
        print(f"slicer_compare: {err}", file=sys.stderr)
        return 1
    (setup.out / "compare.md").write_text(markdown(r))
    (setup.out / "compare.json").write_text(json.dumps(r, indent=1) + "\n")
    for name, corner, s, e, d in r["rows"]:
        print(f"{name}  {corner}: schematic {s:.4g}  extracted {e:.4g}  difference {d:+.3g}")
    print(f"slicer_compare: wrote {setup.out / 'compare.md'} and compare.json "
          f"(wall {r['wall_total_s']:.0f} s, CPU {r['cpu_total_s']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
