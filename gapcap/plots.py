"""Plots of a lane, pad, model or training run, for the docs.

    python -m gapcap.plots eye RUN_DIR OUT.png --corner C --run RUN [--netlist N] [--title TEXT]
    python -m gapcap.plots pad-eye RUN_DIR OUT.png --corner C --run RUN [--netlist N] [--title TEXT]
    python -m gapcap.plots training RESULT.json OUT.png --corner C --run RUN [--netlist N] [--title TEXT]
    python -m gapcap.plots bathtub PARAMS.json RESULT.json OUT.png --corner C --run RUN [--netlist N]
                                                                  [--title TEXT]

Every plot's title names its run: what is drawn (--title, a default for each kind), the bench, the
corner (--corner), the netlist (--netlist: the extracted slicer with the other blocks' schematics,
the default, or schematic netlists throughout; the model's plots say the link model, its
parameters from the block benches on that netlist), and the run (--run: the commit of a CI run,
e.g. "CI run of 1ac282c", or "design-time run ..."), as run_title() joins them.

`eye` folds the slicer-input differential waveform of a lane run (lane_rx.txt, written by
gapcap.lane) on two UIs from the arrival time of the first sent bit (eye_t0_ns in
lane_figures.txt), over the compared bits, and marks the inner opening found by gapcap.eye.
`training` draws a training run's trace (the result file of gapcap.training: link time, the
sequencer's step, each scored candidate's cs and gm, the delay codes as the logic drove them --
clkpi's shared phase code cdly, the code training sets, and clkbuf's fine code dly -- and the score,
the span of error-free trim steps) against link time in us.
`pad-eye` folds the receiver-pad differential waveform of a pad-bench run (RUN_DIR is its pad/
folder: pad_rx.txt and pad_setup.json, written by gapcap.pad_bench) on two UIs around the best
phase, over the compared bits, and marks the inner height there (the lowest '1' and the highest
'0' at the best phase, gapcap.eye through gapcap.pad_bench.analyse).
`bathtub` draws the model's bathtub (gapcap.margin.plot) for the parameter file of a model-bench
run at the codes its training found (RESULT.json's codes: cs, gm, rl, both trims, cdly, dly), the
route the result names.
"""
from __future__ import annotations

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import eye, lane, prbs, spice

TITLE_WIDTH = 100           # characters a title line, at 8 points on a 6-inch figure

# what --netlist says in a title: the transistor benches' netlist, or the block benches' behind the model
NETLIST_TEXT = {
    "extracted": "extracted slicer, other blocks schematic",
    "schematic": "schematic netlists",
}
BENCH_OF = {"eye": "lane bench", "pad-eye": "pad bench", "training": "model bench",
            "bathtub": "model bench"}
SUBJECT = {"eye": "slicer-input eye, long route", "pad-eye": "receiver-pad eye, short route",
           "training": "training of the long route by the logic", "bathtub": "the model's bathtub"}


def run_title(subject: str, bench: str, corner: str, netlist: str, run: str, model: bool = False) -> str:
    """A plot's title: what is drawn, then its run: bench, corner, netlist (for the model's plots
    the link model, its parameters from block benches on that netlist) and the run (a commit's CI
    run or a design-time run). An empty corner or run, or an unknown netlist, raises ValueError."""
    if not corner.strip() or not run.strip():
        raise ValueError("a plot's title needs its corner and its run (the commit, or 'design-time run')")
    if netlist not in NETLIST_TEXT:
        raise ValueError(f"netlist {netlist!r} is none of {sorted(NETLIST_TEXT)}")
    net = NETLIST_TEXT[netlist]
    if model:
        net = f"link model, its parameters from block benches on: {net}"
    lines = [f"{subject}: {bench}, {corner}, {run}", net]
    return "\n".join(textwrap.fill(ln, TITLE_WIDTH) for ln in lines)


def _figures(run_dir: Path) -> dict[str, float]:
    path = run_dir / "lane_figures.txt"
    if not path.is_file():
        raise ValueError(f"{path} is missing: not a finished lane run")
    return spice.figures(path.read_text())


def eye_plot(run_dir: Path, out_png: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figs = _figures(run_dir)
    # the lane writes the slicer inputs and the slicers' clock pins (gapcap.lane.deck)
    a = spice.read_wrdata(run_dir / "lane_rx.txt", ["rx_p", "rx_n", "ck", "ck_b"])
    t, vd = a["time"], (a["rx_p"] - a["rx_n"])
    setup = lane.LaneSetup()
    sent = prbs.prbs7(8 * setup.n_words, seed=setup.seed)
    t0 = figs["eye_t0_ns"] * 1e-9
    ui = lane.T_UI_S
    skip = 8 * setup.skip_words
    e = eye.eye(t, vd, ui, sent, t0, skip_bits=skip)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for k in range(skip, len(sent) - 2, 2):
        ts = t0 + k * ui + np.linspace(0, 2 * ui, 161)
        if ts[-1] > t[-1]:
            break
        ax.plot((ts - t0 - k * ui) / ui, np.interp(ts, t, vd) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(e.best_phase_ui, color="tab:red", lw=0.8, ls="--")
    ax.axvline(e.best_phase_ui + 1, color="tab:red", lw=0.8, ls="--")
    ax.set_xlabel("time (UI, 500 ps)")
    ax.set_ylabel("slicer input, differential (mV)")
    ax.set_title(title, fontsize=8)
    ax.text(0.02, 0.03, f"inner height {e.height_v * 1e3:.0f} mV, width {e.width_ui:.2f} UI "
            f"(gapcap.eye), {len(sent) - skip} bits", transform=ax.transAxes, fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_png)
    plt.close(fig)


def pad_eye_plot(run_dir: Path, out_png: Path, title: str) -> dict:
    """The pad bench's eye: v(rx_p) - v(rx_n) folded on 2 UIs, the inner height marked; returns
    the figures it drew (pad_bench.analyse)."""
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from . import pad_bench

    run_dir = Path(run_dir)
    sp = run_dir / "pad_setup.json"
    if not sp.is_file():
        raise ValueError(f"{sp} is missing: not a pad-bench run folder")
    setup = pad_bench.PadSetup(**json.loads(sp.read_text()))
    figs = pad_bench.analyse(setup, run_dir)
    a = spice.read_wrdata(run_dir / "pad_rx.txt", ["rx_p", "rx_n"])
    t, vd = a["time"], a["rx_p"] - a["rx_n"]
    ui = pad_bench.T_UI_S
    t0 = figs["eye_t0_ns"] * 1e-9
    ph = figs["eye_phase_ui"]
    sent = setup.sent()
    k = np.arange(8 * setup.skip_words, sent.size)
    k = k[t0 + (k + ph + 1.0) * ui <= t[-1]]
    # the inner height at the best phase: the lowest '1' and the highest '0' there
    s = np.interp(t0 + (k + ph) * ui, t, vd)
    top, bot = s[sent[k] == 1].min(), s[sent[k] == 0].max()
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    x = np.linspace(-1.0, 1.0, 129)                   # UI, from the best phase
    for kk in k:
        ts = t0 + (kk + ph + x) * ui
        if ts[0] < t[0] or ts[-1] > t[-1]:
            continue
        ax.plot(x, np.interp(ts, t, vd) * 1e3, color="tab:blue", lw=0.4, alpha=0.4)
    ax.annotate("", xy=(0, top * 1e3), xytext=(0, bot * 1e3),
                arrowprops=dict(arrowstyle="<->", color="tab:red", lw=1.2))
    for y in (top, bot):
        ax.axhline(y * 1e3, color="tab:red", lw=0.6, ls="--")
    ax.set_xlabel("time from the best phase (UI, 500 ps)")
    ax.set_ylabel("receiver pad v(rx_p) - v(rx_n) (mV)")
    ax.set_title(title, fontsize=8)
    ax.text(0.02, 0.03, f"inner height {figs['eye_mv']:.0f} mV, width {figs['eye_ui']:.2f} UI "
            f"(gapcap.eye), {figs['bits']} bits, cs {setup.cs_code} gm {setup.gm_code} rl {setup.rl_code}",
            transform=ax.transAxes, fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_png)
    plt.close(fig)
    return figs


# the sequencer's step codes, in order (the logic's STATUS register; gapcap.cocotb_link decodes them)
STEPS = ["START", "IDLE_CAL", "ALIGN", "PHASE", "SEARCH", "REPHASE", "CHECK", "DONE", "FAIL", "MANUAL"]


def training_plot(result_json: Path, out_png: Path, title: str) -> None:
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(result_json)
    if not path.is_file():
        raise ValueError(f"{path} is missing: not a finished training run")
    try:
        r = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"{path} is not JSON: {err}") from None
    tr = r.get("trace") if isinstance(r, dict) else None
    if not tr:
        raise ValueError(f"{path} holds no trace")
    for i, e in enumerate(tr):
        lack = [k for k in ("t_us", "step", "cs", "gm", "cdly", "dly", "score", "scored") if k not in e]
        if lack:
            raise ValueError(f"{path}: trace entry {i} has no {', '.join(lack)}")
        if e["step"] not in STEPS:
            raise ValueError(f"{path}: trace entry {i}'s step {e['step']!r} is none of the sequencer's")
    t = np.array([e["t_us"] for e in tr])
    step = np.array([STEPS.index(e["step"]) for e in tr])
    fig, axs = plt.subplots(4, 1, figsize=(6, 6.4), dpi=100, sharex=True)
    axs[0].step(t, step, where="post", color="k", lw=1)
    axs[0].set_yticks(range(8), STEPS[:8], fontsize=7)
    axs[0].set_ylabel("step", fontsize=8)
    # each scored candidate's codes at the time its score was read (the trace's own points)
    axs[1].plot(t, [e["cs"] for e in tr], "o", ms=3, label="cs")
    axs[1].plot(t, [e["gm"] for e in tr], "s", ms=3, label="gm")
    axs[1].set_ylabel("far tx code", fontsize=8)
    axs[1].legend(fontsize=7, loc="upper left")
    # the clock codes as the logic drove them: clkpi's shared phase code (trained) and clkbuf's fine code
    axs[2].step(t, [e["cdly"] for e in tr], where="post", color="tab:green", lw=1.2, label="cdly (clkpi, shared)")
    axs[2].step(t, [e["dly"] for e in tr], where="post", color="tab:purple", lw=1.0, ls="--",
                label="dly (clkbuf, fine)")
    axs[2].set_ylabel("delay code", fontsize=8)
    axs[2].legend(fontsize=7, loc="upper center", ncol=2)      # above the settled codes, between the scans
    sc = [(e["t_us"], e["score"]) for e in tr if e["step"] == "SEARCH" and e["scored"] > 0]
    if sc:
        axs[3].plot([a for a, _ in sc], [b for _, b in sc], "o", ms=3)
    axs[3].set_ylabel("score (trim steps)", fontsize=8)
    axs[3].set_xlabel("link time from reset release (us)")
    c = r.get("codes", {})
    axs[0].set_title(f"{title}\n{r.get('status')} at {r.get('train_us', float('nan')):.1f} us: "
                     f"cs {c.get('cs')} gm {c.get('gm')} rl {c.get('rl')}, cdly {c.get('cdly')}, "
                     f"dly {c.get('dly')}", fontsize=8)
    for a in axs:
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_png)
    plt.close(fig)


BATHTUB_CODES = ("cs", "gm", "rl", "trim_e", "trim_o", "dly", "cdly")


def bathtub_plot(params_json: Path, result_json: Path, out_png: Path, title: str) -> dict:
    """The model's bathtub (gapcap.margin.plot) for a parameter file at the codes of a training
    result (its route and codes); returns the margin figures (gapcap.margin.margin_ui). A missing or
    garbled file, or a result without its codes, raises ValueError."""
    import json

    from . import margin
    from .params import ModelParams

    path = Path(result_json)
    if not path.is_file():
        raise ValueError(f"{path} is missing: not a finished training run")
    try:
        r = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"{path} is not JSON: {err}") from None
    c = r.get("codes") or {}
    lack = [k for k in BATHTUB_CODES if not isinstance(c.get(k), int)]
    if lack or r.get("status") != "done":
        raise ValueError(f"{path}: a training that did not end in DONE or lacks the codes "
                         f"{', '.join(lack) or '(none lacking)'} (status {r.get('status')})")
    route = r.get("route", "long")
    p = ModelParams.from_json(Path(params_json))
    est = margin.margin_estimate(p, route, (c["cs"], c["gm"], c["rl"]), (c["trim_e"], c["trim_o"]),
                                 dly=c["dly"], cdly=c["cdly"])
    margin.plot(est.bathtub, Path(out_png),
                f"{title}\ntrained codes: trims {c['trim_e']} / {c['trim_o']}, cdly {c['cdly']} (clkpi, shared), "
                f"dly {c['dly']} (clkbuf, fine)")
    return margin.margin_ui(est.bathtub)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    parsers = {}
    for what, inputs in (("eye", ["run_dir"]), ("pad-eye", ["run_dir"]), ("training", ["result_json"]),
                         ("bathtub", ["params_json", "result_json"])):
        sp = parsers[what] = sub.add_parser(what)
        for name in inputs + ["out_png"]:
            sp.add_argument(name)
        sp.add_argument("--corner", required=True, help="the run's corner (typical, slow, ...)")
        sp.add_argument("--run", required=True,
                        help="which run: e.g. 'CI run of 1ac282c' or 'design-time run on 1ac282c'")
        sp.add_argument("--netlist", choices=sorted(NETLIST_TEXT), default="extracted",
                        help="the transistor netlist of the run (of its block benches for the model's plots)")
        sp.add_argument("--title", default=SUBJECT[what], help="what is drawn (the run is added to it)")
    a = ap.parse_args(argv)
    try:
        title = run_title(a.title, BENCH_OF[a.what], a.corner, a.netlist, a.run,
                          model=a.what in ("training", "bathtub"))
        if a.what == "eye":
            eye_plot(Path(a.run_dir), Path(a.out_png), title)
        elif a.what == "pad-eye":
            pad_eye_plot(Path(a.run_dir), Path(a.out_png), title)
        elif a.what == "training":
            training_plot(Path(a.result_json), Path(a.out_png), title)
        else:
            for k, v in bathtub_plot(Path(a.params_json), Path(a.result_json), Path(a.out_png), title).items():
                print(f"{k} = {v:.6g}")
    except ValueError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
