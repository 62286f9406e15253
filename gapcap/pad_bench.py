"""The `pad` command bench: the driver and the channel in transistors on the short route, with the
codes the logic trains on the model, and the model's eye beside it.

    python -m gapcap.pad_bench                              # under signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)
    python -m gapcap.pad_bench --corner typical [--out DIR] # design time, a locked corner

What it runs, at the corner signoff gives:
    1. the block benches (gapcap.blocks.measure, through gapcap.bench.measure_params; at design
       time one slicer deck at a time): the link model's parameters, params.json;
    2. the logic's Verilator build and its training of the short route on the link model
       (gapcap.bench.build_logic, gapcap.bench.train): the trained cs, gm and rl;
    3. one ngspice transient (one thread), deck pad/pad.sp (the header's kit MOSFET file cut to the
       binned cards the deck's instances can select, gapcap.kitmodels):
       data     PRBS7 (prbs7(8 n_words, seed 0x7F), the lane's and the model's bits, bit 0 first),
                one bit each 500 ps from T_LEAD_S, zeros before; a PWL at {vdd} and its
                complement with 30-ps ramps behind 200 ohm each into predrv in / in_b;
       start    capdrv's idle held at 1 until T_LEAD_S (every plate at vss, the Gm off), so the
                line starts at rest, with no differential signal, and the compared bits see the
                data's own settled state: a line that starts after a run of zeros is still one
                and a half time constants (RL x Cwire, about 20 ns on this route) from it at the
                first compared bit, and its eye then measures that start (the model's eye, from
                the pattern's periodic steady state, is within 0.6 % of one from a line at rest:
                docs/model.md);
       path     predrv -> capdrv (trained cs, gm; idle 0 from T_LEAD_S) -> tx pads -> channel (len_mm 2, the
                short route) -> rx pads -> rxterm (trained rl) at rx_p / rx_n, loaded there by
                two slicer instances (the even and odd slicers' inputs, trim code mid, 000000)
                clocked by a bench 1 GHz clock (ck, and ck_b for the odd one) behind 50 ohm with
                30-ps ramps; each slicer's q and q_b loaded by Q_LOAD_F (7 fF: the deserialiser's
                input inverter, ~1.7 fF of gate, and 5 fF of wire, the slicer bench's load);
       neighbour the aggressor pair as in the lane: pads at both ends, driven from the
                capacitive driver's source impedance on the same codes with a PRBS9 (seed 0x1AB)
                and loaded at its far end by the receiver load's (gapcap.aggressor; its plates
                cross the driver's launch delay t_tx_clk after the bits' source edges, with the
                driver's plate edges, both from the block benches: PadSetup.agg_timing);
       supplies vdd_tx (predriver, driver), vdd_rx (load, slicers), vdd_agg (the aggressor's
                far-end load, a bench element), vdd_pad (the pads' ESD rail); codes through 1 kohm
                from a vdd rail or from vss, as register outputs would hold them.
    Timing taken from the model, so the transient and the model's eye line up alike: the
    aggressor's edges lead or lag the data's by T_AGG_DELAY + t_tx_clk - t_tx_data (the model's
    and the lane's alignment of the aggressor's bits against the data's: there the data pass the
    4:1 stage too); the slicers' clock rises where the model's even slicer samples its bit
    (tau_e less the slicer's sampling offset), so their kickback falls where it does in the lane.
What it prints (`name = number`; messages go to stderr in words):
    eye_mv, eye_ui   the receiver-pad eye: v(rx_p) - v(rx_n) at the slicer inputs, differential,
                     inner height in mV at the best phase and its width at 0 V in UI, over the
                     compared bits (bits 8 skip_words .. of the PRBS7), by gapcap.eye (find_t0 in
                     T_LEAD_S .. T_LEAD_S + 2 ns, 5-ps steps; eye), as the lane bench does
    model_eye_mv     the model's noise-free eye height at the same route, codes and bits
    model_eye_ui     (gapcap.model.model_eye, aggressor on) and its width
    model_error_pct  |model_eye_mv - eye_mv| / eye_mv x 100 (the pad eye must be open)
    code_cs, code_gm, code_rl   the trained codes the transient ran
    bits             bits compared; cpu_s: ngspice's CPU time for the transient (user and system)
A failed training, simulation or reading exits non-zero; the run folder keeps pad_figures.txt,
pad_setup.json (what the plot needs) and the deck, its log and the waveform file.

Measured, with the line starting at rest (design-time runs of the transient alone,
gapcap.pad_bench.run_transient, at the CI run of 1ac282c's trained short-route codes on the
parameter files tests/cases/model_params_C.json, extracted slicer, 288 bits sent, 264 compared;
CPU: the transient alone, beside other simulations on the machine):
    corner    codes cs gm rl   eye_mv  eye_ui   model_eye_mv  model_error_pct   cpu_s
    typical   9 4 3            468.8   0.979    471.4         0.55              152
    slow      8 4 3            452.5   0.968    466.4         3.1               135
    fast      9 4 3            424.6   0.985    429.8         1.2               151
The same codes with the data held at 0 from the operating point (the CI run of 1ac282c) read
423.8, 401.6 and 424.7 mV: the compared bits then carried the line's start-up.
"""
from __future__ import annotations

import argparse
import json
import math
import resource
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import aggressor, bench, codes, eye, kitmodels, lane, prbs, spice
from .simenv import SimEnv

ROOT = spice.ROOT
ROUTE = "short"
T_UI_S = lane.T_UI_S
T_CLK_S = 2 * T_UI_S             # the slicers' clock, 1 GHz
T_LEAD_S = 2e-9                  # bit 0's source edge; zeros before it
T_DRAIN_S = 2e-9                 # after the last bit's source edge: the path's delay is ~0.3 ns
T0_SPAN_S = 2e-9                 # find_t0's search range after T_LEAD_S
T0_STEP_S = 5e-12
R_DATA_OHM = lane.R_DATA_OHM     # 200 ohm, the lane's data sources
Q_LOAD_F = 7e-15                 # each slicer output: deserialiser input inverter and wire
V_LINE_DC = lane.V_LINE_DC       # .nodeset level of the line nodes and the Gm chains
LEVELS = ("pad", "channel")      # bench models the deck includes (the cells come in the netlist)
DRIVERS = ("xcapdrv",)
LINE_NODES = [f"{a}{s}" for a in ("tx_", "bump_tx_", "bump_rx_", "rx_", "agg_tx_", "agg_rx_",
                                   "agg_core_tx_", "agg_core_rx_") for s in ("p", "n")]
FIGURES = ("eye_mv", "eye_ui", "model_eye_mv", "model_eye_ui", "model_error_pct",
           "code_cs", "code_gm", "code_rl", "bits", "cpu_s")


@dataclass
class PadSetup:
    """What one pad transient runs: the codes, the bits and the two timing offsets."""

    cs_code: int
    gm_code: int
    rl_code: int
    n_words: int = 36               # 288 bits sent, as the lane bench
    skip_words: int = 3             # start-up, not compared: 264 bits compared
    seed: int = 0x7F                # PRBS7, as the lane and gapcap.model.model_eye
    agg_seed: int = 0x1AB           # PRBS9, as the lane and the model
    trim_code: int = codes.TRIM_MID
    agg_offset_s: float = 0.0       # the aggressor's source edges after the data's
    t_ck_s: float = 0.25e-9         # the slicers' clock: first rising 50 % crossing, in [0, T_CLK_S)
    agg_timing: aggressor.Timing = aggressor.TYPICAL  # the aggressor's plates: the corner's block benches

    def __post_init__(self):
        # read back from pad_setup.json, the timing comes as a dict
        if isinstance(self.agg_timing, dict):
            self.agg_timing = aggressor.Timing(**self.agg_timing)

    @property
    def n_bits(self) -> int:
        return 8 * self.n_words

    def sent(self) -> np.ndarray:
        return prbs.prbs7(self.n_bits, seed=self.seed)

    def t_stop_s(self) -> float:
        return T_LEAD_S + self.n_bits * T_UI_S + T_DRAIN_S


def _say(msg: str) -> None:
    """Progress on stderr, in words (signoff reads `name = number` on both streams)."""
    print(f"pad_bench: {msg}".replace("=", " is "), file=sys.stderr, flush=True)


def timing_from_model(params, cs: int, gm: int, rl: int) -> tuple[float, float]:
    """(agg_offset_s, t_ck_s) from the model's parameters and pulses at these codes.

    In the model (gapcap.model, equation 7) bit k is launched at k T and its bottom plates cross
    at k T + t_tx_data; the aggressor's plates cross at k T + T_AGG_DELAY + t_tx_clk. Here the
    data and the aggressor pass the same predriver and driver (t_tx_clk from source to plates),
    so the aggressor's source edges sit T_AGG_DELAY + t_tx_clk - t_tx_data after the data's, and
    the model's launch of bit k is at T_LEAD + k T + t_tx_clk - t_tx_data. The even slicer samples
    its bit tau_e after that launch, t_sample_offset after its clock's crossing."""
    from . import model

    ps = model.pulse_set(params, ROUTE, cs, gm, rl)
    shift = params.t_tx_clk_s - params.t_tx_data_s
    agg_offset = model.T_AGG_DELAY_S + shift
    t_ck = (T_LEAD_S + shift + ps.tau_e_s - params.t_sample_offset_s) % T_CLK_S
    return float(agg_offset), float(t_ck)


def _code_nets(setup: PadSetup) -> dict[str, int]:
    route = codes.RouteCodes(ROUTE, codes.PRESETS[ROUTE].len_mm, setup.cs_code, setup.gm_code, setup.rl_code)
    nets = route.nets()
    for k, b in enumerate(codes.trim_bits(setup.trim_code)):
        nets[f"tr{k}"] = b
    return nets


def deck_body(setup: PadSetup) -> str:
    """The circuit and control lines of the pad transient (after the header, netlist and levels)."""
    len_mm = codes.PRESETS[ROUTE].len_mm
    sent = setup.sent()
    n_pre = 4  # zeros before bit 0 (the source holds its first value from t = 0)
    src_bits = np.concatenate([np.zeros(n_pre, dtype=np.uint8), sent])
    t_first = T_LEAD_S - n_pre * T_UI_S
    t_stop = setup.t_stop_s()
    agg = prbs.prbs(int(t_stop / T_UI_S) + 2, 9, setup.agg_seed)
    lines = [f".options {lane.OPTIONS}",
             "* supplies, one a group", "vvdd_tx vdd_tx 0 {vdd}", "vvdd_rx vdd_rx 0 {vdd}",
             "vvdd_agg vdd_agg 0 {vdd}", "vvdd_pad vdd_pad 0 {vdd}", "vhi code_hi 0 {vdd}",
             "* data: PRBS7 and its complement behind 200 ohm, 30-ps ramps",
             f"vd d_src 0 {lane._bits_pwl(src_bits, t_first, T_UI_S)}",
             f"vdb db_src 0 {lane._bits_pwl(1 - src_bits, t_first, T_UI_S)}",
             f"rd d_src d_in {R_DATA_OHM:g}", f"rdb db_src d_in_b {R_DATA_OHM:g}",
             "* the slicers' clock: 1 GHz and its complement behind 50 ohm, 30-ps ramps",
             (lane._clock("ck", T_CLK_S, setup.t_ck_s) + lane._clock("ck_b", T_CLK_S, setup.t_ck_s, invert=True)).rstrip(),
             "* static codes through 1 kohm (trained cs, gm, rl; trims at mid code); idle held at 1",
             "* until bit 0's source edge, so the line starts at rest (no differential signal), as",
             "* the lane's does from its operating point, and not after a long run of zeros"]
    nets = _code_nets(setup)
    del nets["idle"]
    for net, b in nets.items():
        lines.append(f"rc_{net} {'code_hi' if b else '0'} {net} 1k")
    lines += [f"vidle idle_src 0 pwl(0 {{vdd}} {T_LEAD_S * 1e9:.4f}n {{vdd}} "
              f"{(T_LEAD_S + lane.T_EDGE_S) * 1e9:.4f}n 0)", "rc_idle idle_src idle 1k"]
    trims = " ".join(f"tr{k}" for k in range(codes.TRIM_BITS))
    lines += ["* --- data path: predriver, capacitive driver, pads, channel, pads, receiver load",
              "xpredrv d_in d_in_b pd_p pd_n vdd_tx 0 predrv",
              "xcapdrv pd_p pd_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_tx 0 capdrv",
              "xpad_txp bump_tx_p tx_p vdd_pad 0 pad", "xpad_txn bump_tx_n tx_n vdd_pad 0 pad",
              f"xch bump_tx_p bump_tx_n bump_rx_p bump_rx_n agg_tx_p agg_tx_n agg_rx_p agg_rx_n 0 channel len_mm={len_mm:g}",
              "xpad_rxp bump_rx_p rx_p vdd_pad 0 pad", "xpad_rxn bump_rx_n rx_n vdd_pad 0 pad",
              "xrxterm rx_p rx_n rl0 rl1 rl2 vdd_rx 0 rxterm",
              "* the two slicers as the load of rx_p / rx_n; their outputs loaded by 7 fF each",
              f"xslicer_e rx_p rx_n ck {trims} qe qe_b vdd_rx 0 slicer",
              f"xslicer_o rx_p rx_n ck_b {trims} qo qo_b vdd_rx 0 slicer"]
    for q in ("qe", "qe_b", "qo", "qo_b"):
        lines.append(f"cl_{q} {q} 0 {Q_LOAD_F * 1e15:g}f")
    lines += ["* --- aggressor pair beside the data route (as in the lane): pads, and the bench source",
              "xpad_atp agg_tx_p agg_core_tx_p vdd_pad 0 pad", "xpad_atn agg_tx_n agg_core_tx_n vdd_pad 0 pad",
              "xpad_arp agg_rx_p agg_core_rx_p vdd_pad 0 pad", "xpad_arn agg_rx_n agg_core_rx_n vdd_pad 0 pad"]
    lines += aggressor.source_lines(agg, T_LEAD_S + setup.agg_offset_s, T_UI_S, setup.cs_code,
                                    setup.gm_code, setup.rl_code, setup.agg_timing)
    # start the operating point's search with the line nodes and the drivers' Gm chains at the
    # receiver load's level, as gapcap/lane.py does (the failure note "capdrv: the lane's operating
    # point settled inside a Gm resistor chain at -660 V")
    lines.append(".nodeset " + " ".join(f"v({n})={V_LINE_DC:g}" for n in LINE_NODES))
    lines.append(".nodeset " + " ".join(f"v({d}.{n})={V_LINE_DC:g}" for d in DRIVERS for n in lane.GM_NODES))
    lines += [f".tran 1p {t_stop * 1e9:.3f}n 0 {lane.TMAX_S * 1e12:.1f}p", ".control",
              "set num_threads=1", "save rx_p rx_n", "run", "rusage all",
              "wrdata pad_rx.txt v(rx_p) v(rx_n)", "echo pad_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(env: SimEnv, setup: PadSetup) -> str:
    """The whole pad deck: signoff's (or the design-time) header and netlist, the bench models,
    then the body."""
    return env.deck_text(f"gapcap pad bench: PRBS7, {ROUTE} route, driver and channel in transistors, "
                         f"cs {setup.cs_code} gm {setup.gm_code} rl {setup.rl_code}",
                         deck_body(setup), levels=LEVELS)


def analyse(setup: PadSetup, run_dir: Path) -> dict:
    """The receiver-pad eye of one run from its waveform file (pad_rx.txt)."""
    a = spice.read_wrdata(Path(run_dir) / "pad_rx.txt", ["rx_p", "rx_n"])
    if a["time"][-1] < setup.t_stop_s() - T_UI_S:
        raise ValueError(f"waveform file {Path(run_dir) / 'pad_rx.txt'} ends at {a['time'][-1]:.3g} s, "
                         f"before the run's end {setup.t_stop_s():.3g} s")
    vd = a["rx_p"] - a["rx_n"]
    sent = setup.sent()
    t0 = eye.find_t0(a["time"], vd, T_UI_S, sent, T_LEAD_S, T_LEAD_S + T0_SPAN_S, T0_STEP_S)
    e = eye.eye(a["time"], vd, T_UI_S, sent, t0, skip_bits=8 * setup.skip_words)
    return {"eye_mv": e.height_v * 1e3, "eye_ui": e.width_ui, "bits": e.n_bits,
            "eye_t0_ns": t0 * 1e9, "eye_phase_ui": e.best_phase_ui}


def model_error_pct(model_eye_mv: float, pad_eye_mv: float) -> float:
    """|model - pad| / pad x 100; the pad bench's eye must be open (a closed eye has no relative
    error: ValueError)."""
    if not (math.isfinite(model_eye_mv) and math.isfinite(pad_eye_mv)):
        raise ValueError(f"eye heights must be finite: model {model_eye_mv}, pad {pad_eye_mv}")
    if pad_eye_mv <= 0:
        raise ValueError(f"the pad eye is closed ({pad_eye_mv:.1f} mV): the model's relative error is not defined")
    # error = |model - pad| / pad x 100
    return abs(model_eye_mv - pad_eye_mv) / pad_eye_mv * 100.0


def run_transient(env: SimEnv, setup: PadSetup) -> dict:
    """Run the pad deck in env's folder pad/ and read its figures (eye and ngspice's statistics)."""
    run_dir = env.sub("pad")
    (run_dir / "pad_setup.json").write_text(json.dumps(asdict(setup), indent=1) + "\n")
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    # the kit's MOSFET file cut to the binned cards this deck's instances can select (gapcap.kitmodels)
    text, _ = kitmodels.prune_deck(deck(env, setup), env.header, run_dir)
    log = spice.run_deck(text, run_dir, name="pad", done="pad_done")
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs = analyse(setup, run_dir)
    figs.update(lane.sim_stats(log))
    figs["cpu_s"] = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    return figs


def measure_params(env: SimEnv) -> Path:
    """The block benches at env's corner (gapcap.bench.measure_params); at design time with one
    slicer deck at a time (one ngspice process), under signoff as the lane and model benches."""
    if env.under_signoff:
        return bench.measure_params(env)
    from .blocks import measure
    from .blocks.slicer import measure_slicer

    t0 = time.time()
    params = measure(env, slicer=lambda e, cm_data, cm_idle: measure_slicer(e, cm_data, cm_idle, jobs=1))
    path = env.run_dir / "params.json"
    params.to_json(path)
    _say(f"block benches done in {time.time() - t0:.0f} s wall, one deck at a time")
    return path


def run_pad(env: SimEnv, n_words: int | None = None) -> dict:
    """The whole bench: block benches, training of the short route, the transient, the model."""
    from . import model
    from .params import ModelParams

    pj = measure_params(env)
    build_dir = bench.build_logic(env)
    r = bench.train(env, build_dir, pj, ROUTE)
    if r["status"] != "done":
        raise RuntimeError(f"the {ROUTE} route did not train on the model ({r['status']}: "
                           f"{r.get('reason')}): the pad bench has no trained codes to run")
    c = r["codes"]
    params = ModelParams.from_json(pj)
    setup = PadSetup(cs_code=c["cs"], gm_code=c["gm"], rl_code=c["rl"],
                     agg_timing=aggressor.Timing.from_params(params))
    if n_words:
        setup.n_words = n_words
    setup.agg_offset_s, setup.t_ck_s = timing_from_model(params, setup.cs_code, setup.gm_code, setup.rl_code)
    _say(f"pad transient: cs {setup.cs_code} gm {setup.gm_code} rl {setup.rl_code}, {setup.n_bits} bits, "
               f"aggressor edges {setup.agg_offset_s * 1e12:.0f} ps from the data edges, slicer clock rising at {setup.t_ck_s * 1e12:.0f} ps")
    figs = run_transient(env, setup)
    me = model.model_eye(params, ROUTE, (setup.cs_code, setup.gm_code, setup.rl_code),
                         n_words=setup.n_words, skip_words=setup.skip_words)
    figs["model_eye_mv"] = me.height_mv
    figs["model_eye_ui"] = me.width_ui
    figs["code_cs"], figs["code_gm"], figs["code_rl"] = setup.cs_code, setup.gm_code, setup.rl_code
    figs["train_short_us"] = bench.train_us(r)
    try:
        figs["model_error_pct"] = model_error_pct(me.height_mv, figs["eye_mv"])
    except ValueError as err:
        # a closed pad eye is a measurement: its figures are printed, the error figure is not,
        # and the bench exits non-zero (main)
        _say(str(err))
    return figs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the pad command bench (driver and channel, short route)")
    ap.add_argument("--corner", default=None, help="design-time run at a locked corner")
    ap.add_argument("--out", default=None, help="design time: the run folder (build/pad/CORNER by default)")
    ap.add_argument("--words", type=int, default=None, help="design time: words of 8 bits sent (36 by default)")
    a = ap.parse_args(argv)
    if a.corner is None and a.words is not None:
        print("pad_bench: --words is for design-time runs; under signoff the bench sends its own count",
              file=sys.stderr)
        return 2
    try:
        if a.corner is None:
            env = SimEnv.from_signoff()
        else:
            out = Path(a.out) if a.out else ROOT / "build" / "pad" / a.corner
            env = SimEnv.design_time(a.corner, out)
    except (KeyError, FileNotFoundError, ValueError) as err:
        print(f"pad_bench: {err}; give --corner for a design-time run".replace("=", " is "), file=sys.stderr)
        return 2
    w0 = time.time()
    try:
        figs = run_pad(env, a.words)
    except Exception as err:  # a failed simulation, build, training or reading fails the bench
        print(f"pad_bench: {type(err).__name__}: {err}".replace("=", " is "), file=sys.stderr)
        return 1
    with open(env.run_dir / "pad_figures.txt", "w") as fh:
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    bad = []
    for k in FIGURES:
        v = figs.get(k, math.nan)
        if math.isfinite(v):
            print(f"{k} = {v:.6g}")
        else:
            bad.append(k)
    if bad:
        _say(f"figures missing or not finite: {', '.join(bad)}")
        return 1
    _say(f"pad done in {time.time() - w0:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
