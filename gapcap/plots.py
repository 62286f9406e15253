"""Plots of a lane run, for the docs.

    python -m gapcap.plots eye RUN_DIR OUT.png [--title TEXT]

`eye` folds the slicer-input differential waveform of a lane run (lane_rx.txt, written by
gapcap.lane) on two UIs from the arrival time of the first sent bit (eye_t0_ns in
lane_figures.txt), over the compared bits, and marks the inner opening found by gapcap.eye.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import eye, lane, prbs, spice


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
    a = spice.read_wrdata(run_dir / "lane_rx.txt", ["rx_p", "rx_n"])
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
    ax.set_title(title, fontsize=9)
    ax.text(0.02, 0.03, f"inner height {e.height_v * 1e3:.0f} mV, width {e.width_ui:.2f} UI "
            f"(gapcap.eye), {len(sent) - skip} bits", transform=ax.transAxes, fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_png)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    pe = sub.add_parser("eye")
    pe.add_argument("run_dir")
    pe.add_argument("out_png")
    pe.add_argument("--title", default="slicer-input eye, lane bench")
    a = ap.parse_args(argv)
    try:
        eye_plot(Path(a.run_dir), Path(a.out_png), a.title)
    except ValueError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
