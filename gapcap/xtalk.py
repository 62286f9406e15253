"""The crosstalk of the aggressor's bench source against the transistor aggressor, on the channel.

    python -m gapcap.xtalk --corner typical [--params FILE] [--route long] [--out DIR]

One ngspice transient (one thread) with two copies of the data route side by side, each a quiet
victim beside a driven neighbour, the same PRBS9 bits (seed 0x1AB, as the lane) on both neighbours:
    victim    predrv and capdrv with idle = 1 (every bottom plate held at vss, as a driver between
              edges: the line sees its Cs to AC ground), pads, channel (the route), pads, rxterm,
              each line side loaded by two slicers' inputs as a 10 fF stand-in (the pad bench's
              slicers are its real load; what is compared here is the two aggressors)
    copy t    the transistor aggressor of before: the bits behind 200 ohm with 30-ps ramps into its
              own predrv and capdrv on the route's codes, pads, the channel's neighbour pair, pads,
              rxterm (as spice/lane.spice held it)
    copy b    the bench source (gapcap.aggressor) on the same codes and pads, the bits' plates
              crossing t_plate_s after the copy-t source's edges
Printed (gapcap.xtalk.measure on the waveforms the deck writes, xtalk_waves.txt: each copy's
victim differential v(rx_p) - v(rx_n), its aggressor's far-end and near-end differentials; over
MEAS_FROM_S .. the end):
    xt_pp_mv_t, xt_pp_mv_b     peak-to-peak crosstalk at each victim's receiver (max - min)
    xt_rms_mv_t, xt_rms_mv_b   its rms over time (the victims rest at 0 V differential)
    xt_diff_max_mv             the largest |victim t - victim b| over the window
    agg_pp_mv_t, agg_pp_mv_b   each aggressor's own far-end differential peak-to-peak
    agg_t50_ns_t, agg_t50_ns_b the first rising 0-V crossing of each aggressor's near-end
                               differential after MEAS_FROM_S (their difference is the alignment)
The parameters file (a ModelParams JSON of the corner) gives t_plate_s and the plate edges;
without it, the typical figures of gapcap.aggressor.TYPICAL.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import aggressor, codes, lane, prbs, spice
from .simenv import SimEnv

ROOT = spice.ROOT
N_BITS = 120                # aggressor bits, 60 ns
T_FIRST_S = 1e-9            # the aggressor's bit 0 at the source
MEAS_FROM_S = 8e-9          # after the start-up
C_SLICERS_F = 10e-15        # two slicers' inputs a side, a stand-in load for both copies alike
LEVELS = ("pad", "channel")
WAVES_FILE = "xtalk_waves.txt"
FIGURES = ("xt_pp_mv_t", "xt_pp_mv_b", "xt_rms_mv_t", "xt_rms_mv_b", "xt_diff_max_mv",
           "agg_pp_mv_t", "agg_pp_mv_b", "agg_t50_ns_t", "agg_t50_ns_b")


def wave_names(labels) -> list[str]:
    """The columns of WAVES_FILE after time, per copy label: xt_ (the victim's differential at its
    receiver), ag_ (the aggressor's far-end differential), an_ (its near-end differential), in V."""
    return [f"{k}_{c}" for c in labels for k in ("xt", "ag", "an")]


def deck_body(route: str, timing: aggressor.Timing, n_bits: int = N_BITS,
              extra: dict[str, aggressor.Timing] | None = None) -> tuple[str, float]:
    """The deck body after header, netlist and levels, and its stop time. extra: more bench-source
    copies, label -> their timing (a design-time comparison of plate edges)."""
    copies = {"b": timing, **(extra or {})}
    rc = codes.PRESETS[route]
    bits = prbs.prbs(n_bits, 9, 0x1AB)
    t_stop = T_FIRST_S + n_bits * lane.T_UI_S + 2e-9
    lines = [f".options {lane.OPTIONS}", "vvdd vdd 0 {vdd}", "vvdd_agg vdd_agg 0 {vdd}",
             "vvdd_pad vdd_pad 0 {vdd}", "vhi code_hi 0 {vdd}"]
    nets = rc.nets()
    for net, b in nets.items():
        lines.append(f"rc_{net} {'code_hi' if b else '0'} {net} 1k")
    lines.append("rc_vidle code_hi vidle 1k")
    cs_pins = "cs0 cs1 cs2 cs3 gm0 gm1 gm2"
    for c in ("t", *copies):
        lines += [f"* --- copy {c}: quiet victim",
                  f"xvpd_{c} 0 code_hi vpd_p_{c} vpd_n_{c} vdd 0 predrv",
                  f"xvdrv_{c} vpd_p_{c} vpd_n_{c} {cs_pins} vidle vtx_p_{c} vtx_n_{c} vdd 0 capdrv",
                  f"xpvtp_{c} vbtx_p_{c} vtx_p_{c} vdd_pad 0 pad", f"xpvtn_{c} vbtx_n_{c} vtx_n_{c} vdd_pad 0 pad",
                  f"xch_{c} vbtx_p_{c} vbtx_n_{c} vbrx_p_{c} vbrx_n_{c} abtx_p_{c} abtx_n_{c} abrx_p_{c} abrx_n_{c} 0 "
                  f"channel len_mm={rc.len_mm:g}",
                  f"xpvrp_{c} vbrx_p_{c} rx_p_{c} vdd_pad 0 pad", f"xpvrn_{c} vbrx_n_{c} rx_n_{c} vdd_pad 0 pad",
                  f"xvterm_{c} rx_p_{c} rx_n_{c} rl0 rl1 rl2 vdd 0 rxterm",
                  f"cslc_p_{c} rx_p_{c} 0 {C_SLICERS_F:g}", f"cslc_n_{c} rx_n_{c} 0 {C_SLICERS_F:g}",
                  f"* aggressor pads, copy {c}",
                  f"xpatp_{c} abtx_p_{c} atx_p_{c} vdd_pad 0 pad", f"xpatn_{c} abtx_n_{c} atx_n_{c} vdd_pad 0 pad",
                  f"xparp_{c} abrx_p_{c} arx_p_{c} vdd_pad 0 pad", f"xparn_{c} abrx_n_{c} arx_n_{c} vdd_pad 0 pad"]
    lines += ["* --- copy t: the transistor aggressor (predriver, capacitive driver, receiver load)",
              f"vagg agg_src 0 {lane._bits_pwl(bits, T_FIRST_S, lane.T_UI_S)}",
              f"vaggb aggb_src 0 {lane._bits_pwl(1 - bits, T_FIRST_S, lane.T_UI_S)}",
              f"ragg agg_src agg_in {lane.R_DATA_OHM}", f"raggb aggb_src agg_in_b {lane.R_DATA_OHM}",
              "xagg_pd agg_in agg_in_b agg_pd_p agg_pd_n vdd_agg 0 predrv",
              f"xagg_drv agg_pd_p agg_pd_n {cs_pins} idle atx_p_t atx_n_t vdd_agg 0 capdrv",
              "xagg_term arx_p_t arx_n_t rl0 rl1 rl2 vdd_agg 0 rxterm"]
    for c, tm in copies.items():
        lines.append(f"* --- copy {c}: the bench source")
        lines += aggressor.source_lines(bits, T_FIRST_S, lane.T_UI_S, rc.cs_code, rc.gm_code, rc.rl_code,
                                        tm, tx=(f"atx_p_{c}", f"atx_n_{c}"), rx=(f"arx_p_{c}", f"arx_n_{c}"),
                                        prefix=f"agg{c}")
    nodes = [f"{n}_{c}" for c in ("t", *copies) for n in ("vtx_p", "vtx_n", "vbtx_p", "vbtx_n", "vbrx_p",
             "vbrx_n", "rx_p", "rx_n", "atx_p", "atx_n", "arx_p", "arx_n", "abtx_p", "abtx_n",
             "abrx_p", "abrx_n")]
    lines.append(".nodeset " + " ".join(f"v({n})={lane.V_LINE_DC:g}" for n in nodes))
    gm_nodes = [f"v({d}.{n})={lane.V_LINE_DC:g}" for d in ("xvdrv_t", *(f"xvdrv_{c}" for c in copies), "xagg_drv")
                for n in lane.GM_NODES]
    lines.append(".nodeset " + " ".join(gm_nodes))
    lines += [f".tran 1p {t_stop * 1e9:.3f}n 0 {lane.TMAX_S * 1e12:.1f}p", ".control", "set num_threads=1",
              "save " + " ".join(f"{n}_{c}" for c in ("t", *copies) for n in ("rx_p", "rx_n", "atx_p", "atx_n", "arx_p", "arx_n")),
              "run", "rusage all"]
    for c in ("t", *copies):
        lines += [f"let xt_{c} = v(rx_p_{c}) - v(rx_n_{c})", f"let ag_{c} = v(arx_p_{c}) - v(arx_n_{c})",
                  f"let an_{c} = v(atx_p_{c}) - v(atx_n_{c})"]
    lines += [f"wrdata {WAVES_FILE} " + " ".join(wave_names(("t", *copies))),
              "echo xtalk_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def _window(t: np.ndarray, v: np.ndarray, t_from: float) -> tuple[np.ndarray, np.ndarray]:
    """t, v from t_from to the end, with v interpolated at t_from as the first point."""
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"the window's start {t_from:.4g} s is outside the run (0 .. {t[-1]:.4g} s)")
    k = np.searchsorted(t, t_from, side="right")
    return np.concatenate([[t_from], t[k:]]), np.concatenate([[np.interp(t_from, t, v)], v[k:]])


def peak_to_peak(t: np.ndarray, v: np.ndarray, t_from: float) -> float:
    """max - min of v over t_from .. the end."""
    _, w = _window(t, v, t_from)
    return float(w.max() - w.min())


def rms(t: np.ndarray, v: np.ndarray, t_from: float) -> float:
    """The rms of v over time, t_from .. the end (trapezoidal rule on the time points)."""
    tw, w = _window(t, v, t_from)
    return float(np.sqrt(np.trapezoid(w * w, tw) / (tw[-1] - tw[0])))


def first_rise(t: np.ndarray, v: np.ndarray, t_from: float, level: float = 0.0) -> float:
    """The first time after t_from at which v rises through level (linear between time points);
    no such crossing raises ValueError."""
    tw, w = _window(t, v, t_from)
    up = np.nonzero((w[:-1] < level) & (w[1:] >= level))[0]
    if up.size == 0:
        raise ValueError(f"no rising crossing of {level:g} V after {t_from * 1e9:g} ns")
    i = up[0]
    return float(tw[i] + (level - w[i]) * (tw[i + 1] - tw[i]) / (w[i + 1] - w[i]))


def measure(waves: dict, labels=("t", "b"), t_from: float = MEAS_FROM_S) -> dict[str, float]:
    """The printed figures (module docstring) from the waveforms of each copy label (waves: "time"
    and the wave_names columns, in V), the first two labels the transistor and the bench-source
    copies: mV, ns. A missing column raises ValueError naming it."""
    missing = [k for k in ["time", *wave_names(labels)] if k not in waves]
    if missing:
        raise ValueError(f"the waveforms lack {', '.join(missing)}")
    t = np.asarray(waves["time"], dtype=float)
    figs = {}
    for c in labels:
        xt, ag, an = (np.asarray(waves[f"{k}_{c}"], dtype=float) for k in ("xt", "ag", "an"))
        figs[f"xt_pp_mv_{c}"] = 1e3 * peak_to_peak(t, xt, t_from)
        figs[f"xt_rms_mv_{c}"] = 1e3 * rms(t, xt, t_from)
        figs[f"agg_pp_mv_{c}"] = 1e3 * peak_to_peak(t, ag, t_from)
        try:
            figs[f"agg_t50_ns_{c}"] = 1e9 * first_rise(t, an, t_from)
        except ValueError as err:
            raise ValueError(f"copy {c}'s aggressor near end: {err}") from None
    a, b = labels[0], labels[1]
    d = np.abs(np.asarray(waves[f"xt_{a}"], dtype=float) - np.asarray(waves[f"xt_{b}"], dtype=float))
    figs["xt_diff_max_mv"] = 1e3 * float(_window(t, d, t_from)[1].max())
    return figs


def read_waves(run_dir: Path, labels=("t", "b")) -> dict:
    """WAVES_FILE of a run folder (spice.read_wrdata: a missing, short or garbled file raises
    ValueError naming it)."""
    return spice.read_wrdata(Path(run_dir) / WAVES_FILE, wave_names(labels))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="crosstalk: the aggressor's bench source against the transistor aggressor")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--route", default="long", choices=sorted(codes.PRESETS))
    ap.add_argument("--params", default=None, help="a ModelParams file of this corner (the plates' timing)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    timing = aggressor.TYPICAL
    if a.params:
        from .params import ModelParams
        timing = aggressor.Timing.from_params(ModelParams.from_json(Path(a.params)))
    out = Path(a.out) if a.out else ROOT / "build" / "xtalk" / f"{a.corner}_{a.route}"
    env = SimEnv.design_time(a.corner, out)
    body, _ = deck_body(a.route, timing)
    text = env.deck_text(f"gapcap crosstalk: bench-source aggressor against the transistor one, {a.route} route",
                         body, levels=LEVELS)
    try:
        spice.run_deck(text, env.run_dir, name="xtalk", done="xtalk_done")
        figs = measure(read_waves(env.run_dir))
    except (spice.SimulationError, ValueError) as err:
        print(f"xtalk: {err}", file=sys.stderr)
        return 1
    for k in FIGURES:
        print(f"{k} = {figs[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
