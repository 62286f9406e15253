"""The lane bench: PRBS7 through the whole transistor lane, at one corner.

    python -m gapcap.lane                       # under signoff: reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
    python -m gapcap.lane --corner typical      # while designing: kit header and spice/<cell>.spice

What it runs (one ngspice transient, one thread):
    bench   8 parallel PRBS7 bits a word at 250 MHz (d0 sent first) into ser8to4 through 200-ohm
            sources with 30-ps ramps; clock phases ck250, ck500, ck1g and complements, and the
            quadrature ck_q (ck1g 250 ps late) for the forwarded clock, each behind 50 ohm with
            30-ps ramps; the aggressor pair driven with PRBS9 at 2 Gb/s from the capacitive
            driver's source impedance on the data bit's codes, its far end on the receiver load's
            (gapcap.aggressor: bits changing 100 ps after ck1g edges, the plates crossing the
            driver's launch delay later, with the driver's plate edges: LaneSetup.agg_timing);
            the route's codes; div4 reset for the first t_rst; the clock
            route's quiet neighbour terminated at its four ends (QUIET_*: 150 fF for its pads and
            a Thevenin 15.9 kOhm at 1.12 V, the receiver load's level; plain bench elements).
    lane    spice/lane.spice: lane_tx, pads, channel (len_mm), pads, lane_rx; clk_tx, pads, its
            own channel, pads, clk_rx; each block group on its own supply.
What it measures (figures printed as `name = number`):
    errors, bits   the words of both deserialisers, read at the settled phase of each word,
                   interleaved (even slicer, odd slicer) and aligned once against the sent PRBS7;
                   then every bit of the overlap is compared
    eye_mv, eye_ui the slicer-input eye (v(rx_p) - v(rx_n)), differential, at the best phase:
                   inner height in mV and the width over which it is open, in UI, over the
                   compared bits (gapcap.eye)
    sample_margin_ui  (given the slicer's sampling offset: the `lane` command bench, or --params
                   here) the sampling margin over the compared bits, from v(ck), v(ck_b) at the
                   slicers' clock pins (gapcap.sampling; written whole to sampling.txt)
    energy_pj      energy per bit over whole words after start-up: vdd_tx (4:1 stage, predriver,
                   driver) + vdd_rx (load, slicers, deserialisers) + vdd_cb (the slicers' clock
                   buffers) + energy_clk_pins_pj (the 4:1 stage's clock buffers, below) + 1/16 of
                   the clock lane (vdd_cl transmit: clkpi, predriver, driver; vdd_ck receive: rxterm,
                   clkrx; vdd_cd distribution: clkspine with the spine's wire, div4 on the spine;
                   energy_clk_q_pins_pj)
    energy_clk_pins_pj  the 4:1 stage's clock pins ck1g, ck1g_b, ck500, ck500_b (mux4to1's only
                   clocks): the bench drives them from 50-ohm sources, where the chip has clock
                   buffers on its supply, and the specification counts the 4:1 stage's clock
                   buffers. Counted as a CMOS buffer on vdd would spend: vdd x the net charge each
                   pin takes while the buffer's pull-up would drive it (from its rising edge to its
                   falling one: gapcap.energy.drive_energy_j), C vdd^2 f for a capacitive pin. Neither
                   the sources' own energy (a 30-ps ramp into 50 ohm and ~10 fF charges the pin
                   almost losslessly and takes the energy back on the falling ramp) nor the net
                   v(pin) x i (the energy the pin keeps, close to zero over whole periods) is a
                   buffer's cost; the net v(pin) x i is written as energy_clk_pins_absorbed_pj.
                   ck250/ck250_b are not counted: they clock only the 8:4 stage (ser8to4, on its
                   own supply vdd_ser), which the specification's energy leaves out.
    energy_clk_q_pins_pj  the same for the forwarded clock's bench quadrature pins ck_q, ck_qb (the
                   clock lane's interpolator inputs q, q_b), of which 1/16 is counted with the clock
                   lane; ck1g, ck1g_b are also its i, i_b, and their pins' charge, clkpi's inputs
                   with it, is counted whole with the 4:1 stage's (an overcount of 15/16 of
                   clkpi's two input gates)
    cpu_s_per_bit  ngspice's CPU time (user and system, netlist expansion included) over the bits
                   sent; lane_figures.txt also keeps ngspice's statistics (`rusage all`: Newton
                   iterations, time points, rejected points, load, factor and solve times)
The ngspice step (tmax), tolerances, integration method and the drain time are constants below;
only the vectors the analysis reads are saved. The header's kit MOSFET file is replaced by a copy
that holds only the binned cards this deck's instances can select (gapcap.kitmodels: the same
cards, about a tenth of the expansion). A failed simulation exits non-zero.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aggressor, align, codes, corners, energy, eye, kitmodels, prbs, sampling, simenv, spice, words

ROOT = spice.ROOT
T_UI_S = 500e-12
T_WORD_S = 8 * T_UI_S  # 8 bits a 250-MHz word
T_EDGE_S = 30e-12  # bench ramps, 0 to 100 %
R_CLOCK_OHM = 50.0
R_DATA_OHM = 200.0
T_RST_S = 6e-9  # div4 held in reset while the received clock starts
TMAX_S = 20e-12  # the transient's largest step: 1/25 UI; edges are refined by the truncation error control
# Simulator settings (each one's effect is in the note "The lane bench's simulation cost"):
# reltol 5e-3 and trapezoidal integration take Newton iterations and rejected time points off,
# KLU cuts factor and solve 2.4 times, bypass skips evaluating devices whose terminals did not move.
OPTIONS = "reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap klu bypass=1 trtol=10"
SAVE_ONLY_READ = True  # save only the vectors analyse() reads (every node otherwise: 1.7 GB)
T_DRAIN_S = 12e-9  # after the last word: serialiser, line and deserialisers (latency about 9 ns)
# Included by the deck: the bench models (pad, channel) and the levels above the cells. The slicer's
# trim DAC comes with the slicer cell (spice/slicer.spice includes spice/trimdac.spice).
LEVELS = ["pad", "channel", "lane_tx", "clk_tx", "lane_rx", "clk_rx", "lane"]
# the bench's supplies; vdd_agg feeds only bench elements (the aggressor's far-end load, the quiet
# neighbour's terminations), the others are the lane's own
SUPPLIES = ["vdd_ser", "vdd_tx", "vdd_rx", "vdd_cb", "vdd_ck", "vdd_cd", "vdd_cl", "vdd_agg", "vdd_pad"]
LANE_SUPPLIES = [s for s in SUPPLIES if s != "vdd_agg"]
LINE_NODES = [f"{a}{s}" for a in ("tx_", "bump_tx_", "bump_rx_", "rx_", "ctx_", "cbump_tx_", "cbump_rx_",
                                   "crx_", "agg_tx_", "agg_rx_")
              for s in ("p", "n")]
# the aggressor pair's core ends: lane ports, driven and loaded by the bench (gapcap.aggressor)
AGG_ENDS = ["agg_core_tx_p", "agg_core_tx_n", "agg_core_rx_p", "agg_core_rx_n"]
T_AGG_S = 100e-12  # the aggressor's bits change 100 ps after ck1g's edges (gapcap.model's T_AGG_DELAY_S)
V_LINE_DC = 1.1  # V, rxterm's level (0.622 vdd at typical)
DRIVERS = ["xtx.xcapdrv", "xctx.xcapdrv"]
GM_NODES = [f"{n}_{s}" for n in ("gmo", "gmr0_1", "gmr0_2", "gmr0_3", "gmr1_1", "gmsw0", "gmsw1", "gmsw2")
            for s in ("p", "n")]
CLOCK_LANE_SHARE = 1.0 / 16.0  # the forwarded clock serves 16 bits
# bench clock pins whose drive is counted (see energy_clk_pins_pj in the docstring): the 4:1
# stage's, whole, and the clock lane's quadrature input, at CLOCK_LANE_SHARE; each has an ammeter
CLK_PINS_MUX = ["ck1g", "ck1g_b", "ck500", "ck500_b"]
CLK_PINS_Q = ["ck_q", "ck_qb"]
# the clock route's quiet neighbour: bench terminations at its four ends (lane ports), a Thevenin
# 25.5k to vdd_agg || 42.3k to ground (15.9 kOhm at 0.624 vdd, the receiver load's level) and
# 150 fF for its pads, plain elements, so that the lane's transistor count stays with the IP
QUIET_ENDS = ["cq_tx_p", "cq_tx_n", "cq_rx_p", "cq_rx_n"]
QUIET_R_UP_OHM = 25.5e3
QUIET_R_DN_OHM = 42.3e3
QUIET_C_F = 150e-15
# supplies whose energy is reported (vdd_pad carries only the ESD diodes' leakage; vdd_agg only the
# bench's own loads, reported and not counted in energy_pj)
ENERGY_SUPPLIES = ["vdd_ser", "vdd_tx", "vdd_rx", "vdd_cb", "vdd_ck", "vdd_cd", "vdd_cl", "vdd_agg"]


@dataclass
class LaneSetup:
    route: str = "long"
    n_words: int = 36  # 288 bits sent
    skip_words: int = 3  # start-up (div4 reset, first words): not compared; 264 bits compared
    max_lag_bits: int = 100  # latency search, below PRBS7's period of 127
    seed: int = 0x7F
    agg_seed: int = 0x1AB
    # the codes the lane runs: the route's preset unless the logic's training gave others
    cs_code: int | None = None
    gm_code: int | None = None
    rl_code: int | None = None
    trim_e_code: int = codes.TRIM_MID
    trim_o_code: int = codes.TRIM_MID
    dly_code: int = codes.DLY_RESET  # clkbuf's fine code: the register's reset value unless trained
    cdly_code: int = codes.CDLY_RESET  # the shared clock code: the register's reset value unless trained
    # the aggressor's plate timing: the corner's block benches (bench.run_lane, --params here);
    # the typical corner's figures otherwise
    agg_timing: aggressor.Timing = aggressor.TYPICAL

    def codes(self) -> codes.RouteCodes:
        """The route's codes with any trained value in place of its preset."""
        pre = codes.PRESETS[self.route]
        return codes.RouteCodes(pre.route, pre.len_mm,
                                pre.cs_code if self.cs_code is None else self.cs_code,
                                pre.gm_code if self.gm_code is None else self.gm_code,
                                pre.rl_code if self.rl_code is None else self.rl_code)


def _pwl(times_s, values_v) -> str:
    pts = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in zip(times_s, values_v))
    return f"pwl({pts})"


def _bits_pwl(bits, t_first_s, t_bit_s, hi="{vdd}") -> str:
    """PWL of a bit sequence: bit k holds from t_first + k*t_bit; ramps T_EDGE centred on changes."""
    t = [0.0]
    v = [hi if bits[0] else "0"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tc = t_first_s + k * t_bit_s
            t += [tc - T_EDGE_S / 2, tc + T_EDGE_S / 2]
            v += [hi if bits[k - 1] else "0", hi if bits[k] else "0"]
    return _pwl(t, v)


def _clock(name, period_s, delay_s, invert=False, probe=False) -> str:
    """A bench clock behind R_CLOCK_OHM: rising edges (50 %) at delay + k*period. With probe, a
    0-V ammeter vpin_<name> sits between the resistor and the pin: i(vpin_<name>) is the current
    into the pin."""
    lo, hi = ("{vdd}", "0") if invert else ("0", "{vdd}")
    td = delay_s - T_EDGE_S / 2
    while td < 0:
        td += period_s
    pw = period_s / 2 - T_EDGE_S
    src = (f"v{name} {name}_src 0 pulse({lo} {hi} {td * 1e9:.4f}n {T_EDGE_S * 1e12:.1f}p "
           f"{T_EDGE_S * 1e12:.1f}p {pw * 1e9:.4f}n {period_s * 1e9:.4f}n)\n")
    if not probe:
        return src + f"r{name} {name}_src {name} {R_CLOCK_OHM}\n"
    return src + (f"r{name} {name}_src {name}_r {R_CLOCK_OHM}\n"
                  f"vpin_{name} {name}_r {name} 0\n")


def deck(setup: LaneSetup, header: str, netlist: str, standin=()) -> tuple[str, dict]:
    """The lane deck and what the analysis needs to know about it."""
    route = setup.codes()
    n_bits = 8 * setup.n_words
    sent = prbs.prbs7(n_bits, seed=setup.seed)
    w = prbs.to_words(sent, 8)
    t_sample0 = T_WORD_S  # word k is sampled by ser8to4 at ck250 rising, t = (k + 1) * 4 ns
    t_stop = t_sample0 + setup.n_words * T_WORD_S + T_DRAIN_S
    lines = [f"* gapcap lane bench: PRBS7, {setup.route} route ({route.len_mm:g} mm), transistors",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / ('benches/standin' if lv in standin else 'spice') / (lv + '.spice')}"
              for lv in LEVELS]
    lines.append(f".options {OPTIONS}")
    for s in SUPPLIES:
        lines.append(f"v{s} {s} 0 {{vdd}}")
    lines.append("vhi code_hi 0 {vdd}")
    # clocks: rising edges aligned at t = k*period (ck250 at 4k ns, ck500 at 2k ns, ck1g at k ns)
    clk = ""
    probed = CLK_PINS_MUX + CLK_PINS_Q
    for name, period in (("ck250", 4e-9), ("ck500", 2e-9), ("ck1g", 1e-9)):
        clk += _clock(name, period, period, probe=name in probed)
        clk += _clock(name + "_b", period, period, invert=True, probe=name + "_b" in probed)
    clk += _clock("ck_q", 1e-9, 1e-9 + T_UI_S / 2, probe=True)
    clk += _clock("ck_qb", 1e-9, 1e-9 + T_UI_S / 2, invert=True, probe=True)
    lines.append(clk.rstrip())
    # data words: word k is set at the ck250 falling edge before its sampling edge
    for i in range(8):
        lines.append(f"vd{i} d{i}_src 0 {_bits_pwl(w[:, i], t_sample0 - T_WORD_S / 2, T_WORD_S)}")
        lines.append(f"rd{i} d{i}_src d{i} {R_DATA_OHM}")
    # aggressor: PRBS9, uncorrelated with the data, changing T_AGG_S after ck1g edges, from the
    # capacitive driver's source impedance on the data bit's codes (gapcap.aggressor)
    agg = prbs.prbs(int(t_stop / T_UI_S) + 2, 9, setup.agg_seed)
    lines += aggressor.source_lines(agg, T_AGG_S, T_UI_S, route.cs_code, route.gm_code, route.rl_code,
                                    setup.agg_timing, tx=tuple(AGG_ENDS[:2]), rx=tuple(AGG_ENDS[2:]))
    # static codes through 1 kohm, as register outputs would hold them
    code_nets = route.nets()
    # the clock lane's own codes: the route's preset (it serves all 16 bits; spice/lane.spice)
    code_nets.update(codes.PRESETS[setup.route].nets("c"))
    for k, b in enumerate(codes.trim_bits(setup.trim_e_code)):
        code_nets[f"te{k}"] = b
    for k, b in enumerate(codes.trim_bits(setup.trim_o_code)):
        code_nets[f"to{k}"] = b
    # clkbuf's fine code (20 thermometer lines from the logic's flip-flops) and the clock lane's
    # interpolator code (the transmit die's code register's 64 one-hot lines)
    for k, b in enumerate(codes.dt_therm(setup.dly_code), start=1):
        code_nets[f"dt{k}"] = b
    for name, b in zip(codes.cpi_line_names(), codes.cpi_lines(setup.cdly_code)):
        code_nets[name] = b
    for net, b in code_nets.items():
        lines.append(f"rc_{net} {'code_hi' if b else '0'} {net} 1k")
    lines.append(f"vrst rst_src 0 pwl(0 {{vdd}} {T_RST_S * 1e9:.3f}n {{vdd}} "
                 f"{(T_RST_S + T_EDGE_S) * 1e9:.3f}n 0)")
    lines.append("rrst rst_src rst 1k")
    # the clock route's quiet neighbour (not IP): terminated at each of its four ends
    for n in QUIET_ENDS:
        lines += [f"rq_up_{n} vdd_agg {n} {QUIET_R_UP_OHM:g}", f"rq_dn_{n} {n} 0 {QUIET_R_DN_OHM:g}",
                  f"cq_{n} {n} 0 {QUIET_C_F:g}"]
    ports = ("d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b ck500 ck500_b ck1g ck1g_b ck_q ck_qb "
             "cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle rl0 rl1 rl2 "
             "ccs0 ccs1 ccs2 ccs3 cgm0 cgm1 cgm2 cidle crl0 crl1 crl2 "
             + " ".join(f"dt{k}" for k in range(1, codes.DLY_LINES + 1)) + " "
             + " ".join(codes.cpi_line_names()) + " te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 rst "
             "qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 " + " ".join(AGG_ENDS + QUIET_ENDS) + " "
             + " ".join(LANE_SUPPLIES) + " 0")
    lines.append(f"xlane {ports} lane len_mm={route.len_mm:g}")
    # The serialiser's dynamic latches leave the operating point soft (a floating node can take
    # any value); start the search with every line node at the receiver loads' DC level.
    lines.append(".nodeset " + " ".join([f"v(xlane.{n})={V_LINE_DC:g}" for n in LINE_NODES]
                                        + [f"v({n})={V_LINE_DC:g}" for n in AGG_ENDS]))
    # The Gm resistor chains of the three drivers: the kit's poly resistor model turns negative
    # beyond ~200 V across a unit, and a search started at 0 V has settled there
    # (docs/failures/capdrv-open-chain-op.md); start every chain node at the line's level.
    lines.append(".nodeset " + " ".join(f"v(xlane.{d}.{n})={V_LINE_DC:g}" for d in DRIVERS for n in GM_NODES))
    qn = [f"qe{k}" for k in range(4)] + [f"qo{k}" for k in range(4)]
    vecs_q = " ".join(f"v({n})" for n in qn) + " v(xlane.ck250r)"
    vecs_a = "v(xlane.rx_p) v(xlane.rx_n) v(xlane.ck) v(xlane.ck_b)"
    vecs_i = " ".join(f"i(v{s})" for s in SUPPLIES)
    vecs_c = " ".join(f"v({p}) i(vpin_{p})" for p in probed)
    # keep only the vectors the analysis reads (ngspice keeps every node otherwise)
    saves = (qn + ["xlane.ck250r", "xlane.rx_p", "xlane.rx_n", "xlane.ck", "xlane.ck_b", "vdd_tx"] + [f"v{s}#branch" for s in SUPPLIES]
             + probed + [f"vpin_{p}#branch" for p in probed])
    save = [f"save {' '.join(saves)}"] if SAVE_ONLY_READ else []
    lines += [f".tran 1p {t_stop * 1e9:.3f}n 0 {TMAX_S * 1e12:.1f}p", ".control",
              "set num_threads=1", *save, "run", "rusage all",
              f"wrdata lane_q.txt {vecs_q}", f"wrdata lane_rx.txt {vecs_a}",
              f"wrdata lane_i.txt {vecs_i}", f"wrdata lane_vdd.txt v(vdd_tx)",
              f"wrdata lane_clk.txt {vecs_c}",
              "echo lane_done = 1", ".endc", ".end"]
    info = {"sent": sent, "qn": qn, "t_stop": t_stop, "t_sample0": t_sample0}
    return "\n".join(lines) + "\n", info


def analyse(setup: LaneSetup, run_dir: Path, info: dict, vdd: float,
            t_sample_offset_s: float | None = None) -> dict:
    """Figures of one lane run from its waveform files. With t_sample_offset_s (the slicer's
    sampling offset from its block bench at the same corner) it also gives the sampling margin
    (gapcap.sampling) over the compared bits: sample_margin_ui, and each slicer's mean instant
    after the eye's left edge, sample_instant_e_ui and sample_instant_o_ui; the whole result is
    written to sampling.txt in run_dir."""
    qn = info["qn"]
    q = spice.read_wrdata(run_dir / "lane_q.txt", qn + ["ck250r"])
    t = q["time"]
    t_from = info["t_sample0"] + setup.skip_words * T_WORD_S
    # the word clock's rising edges after reset give the reference; the words are read mid-gap
    ck_edges = words.crossings_s(t, q["ck250r"], vdd / 2)
    rising = [tc for tc in ck_edges if tc > t_from and np.interp(tc + 20e-12, t, q["ck250r"]) > vdd / 2]
    if not rising:
        raise spice.SimulationError("the received word clock (div4) never rises after start-up")
    t_ref = rising[0]
    # each deserialiser gives 4 bits a word period (4 ns, the same as the transmit word)
    phase, gap = words.sample_phase(t, [q[n] for n in qn], vdd / 2, t_ref, T_WORD_S, t_from)
    t_first = t_ref + phase * T_WORD_S
    n_words = int((t[-1] - t_first) // T_WORD_S) + 1
    wq = words.sample_words(t, [q[n] for n in qn], vdd / 2, t_first, T_WORD_S, n_words)
    even = wq[:, 0:4].reshape(-1)
    odd = wq[:, 4:8].reshape(-1)
    # the received words start when word skip_words is sampled at the transmitter, before it can
    # arrive, so the received stream lags the compared part of the sent one (lag >= 0)
    sent = info["sent"]
    sent_cmp = sent[8 * setup.skip_words:]
    al = align.align_halves(sent_cmp, even, odd, max_lag=setup.max_lag_bits)
    out = {"errors": al.errors, "bits": al.compared, "word_settled_ui": gap * T_WORD_S / T_UI_S}
    # slicer-input eye over the compared bits
    a = spice.read_wrdata(run_dir / "lane_rx.txt", ["rx_p", "rx_n", "ck", "ck_b"])
    vd = a["rx_p"] - a["rx_n"]
    t_lo = info["t_sample0"]
    t0 = eye.find_t0(a["time"], vd, T_UI_S, sent, t_lo, t_lo + 12e-9, 5e-12)
    skip = setup.skip_words * 8
    e = eye.eye(a["time"], vd, T_UI_S, sent, t0, skip_bits=skip)
    out["eye_mv"] = e.height_v * 1e3
    out["eye_ui"] = e.width_ui
    if t_sample_offset_s is not None:
        # the compared bits' UIs: bit k's centre is at t0 + (k + 0.5) UI
        t_to = min(t0 + len(sent) * T_UI_S, float(a["time"][-1]))
        sm = sampling.sample_margin(a["time"], vd, a["ck"], a["ck_b"], vdd, t0 + skip * T_UI_S, t_to,
                                    T_UI_S, t_sample_offset_s)
        (run_dir / "sampling.txt").write_text(sm.describe() + "\n")
        out["sample_margin_ui"] = sm.sample_margin_ui
        out["sample_instant_e_ui"] = sm.even.mean_after_left_ui
        out["sample_instant_o_ui"] = sm.odd.mean_after_left_ui
    # energy per bit over whole words after start-up
    t_a = t_from
    n_bits_e = int((info["t_sample0"] + setup.n_words * T_WORD_S - t_a) // T_UI_S)
    out.update(energy_figures(run_dir, t_a, t_a + n_bits_e * T_UI_S, n_bits_e, vdd))
    out["eye_t0_ns"] = t0 * 1e9
    return out


def energy_figures(run_dir: Path, t_a: float, t_b: float, n_bits: int, vdd: float) -> dict:
    """The energy figures (pJ a bit) over [t_a, t_b], which holds n_bits bits, from lane_i.txt (the
    supplies' currents) and lane_clk.txt (the probed bench clock pins): energy_pj, each supply's
    energy_<supply>_pj, energy_clk_pins_pj, energy_clk_pins_absorbed_pj, energy_clk_q_pins_pj
    (their definitions are in the module's docstring)."""
    i = spice.read_wrdata(Path(run_dir) / "lane_i.txt", SUPPLIES)
    vsup = np.full_like(i["time"], vdd)
    ej = {s: energy.energy_j(i["time"], vsup, -i[s], t_a, t_b) for s in ENERGY_SUPPLIES}
    # the bench clock pins: what a CMOS buffer on vdd would spend on each (vdd x the charge it takes)
    probed = CLK_PINS_MUX + CLK_PINS_Q
    c = spice.read_wrdata(Path(run_dir) / "lane_clk.txt", [f"{k}_{p}" for p in probed for k in ("v", "i")])
    e_drive = {p: energy.drive_energy_j(c["time"], c[f"v_{p}"], c[f"i_{p}"], vdd, t_a, t_b) for p in probed}
    e_pin = {p: energy.pin_energy_j(c["time"], c[f"v_{p}"], c[f"i_{p}"], t_a, t_b) for p in CLK_PINS_MUX}
    clk_mux_j = sum(e_drive[p] for p in CLK_PINS_MUX)
    clk_q_j = sum(e_drive[p] for p in CLK_PINS_Q)
    lane_j = (ej["vdd_tx"] + ej["vdd_rx"] + ej["vdd_cb"] + clk_mux_j
              + CLOCK_LANE_SHARE * (ej["vdd_cl"] + ej["vdd_ck"] + ej["vdd_cd"] + clk_q_j))
    out = {"energy_pj": lane_j / n_bits * 1e12}
    for s in ENERGY_SUPPLIES:
        out[f"energy_{s}_pj"] = ej[s] / n_bits * 1e12
    out["energy_clk_pins_pj"] = clk_mux_j / n_bits * 1e12
    out["energy_clk_pins_absorbed_pj"] = sum(e_pin.values()) / n_bits * 1e12
    out["energy_clk_q_pins_pj"] = clk_q_j / n_bits * 1e12
    return out


_STATS = {"sim_iterations": "Transient iterations", "sim_timepoints": "Transient timepoints",
          "sim_rejected": "Rejected timepoints", "sim_tran_s": "Transient analysis time",
          "sim_load_s": "Transient load time", "sim_factor_s": "Transient factor time",
          "sim_solve_s": "Transient solve time"}


def sim_stats(log: str) -> dict:
    """ngspice's transient statistics (`rusage all`) from a run's log: Newton iterations, time
    points, rejected points, and the analysis, device-load, factor and solve times in seconds.
    A statistic missing from the log raises SimulationError."""
    out = {}
    for key, label in _STATS.items():
        m = re.search(rf"^{label} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not m:
            raise spice.SimulationError(f"the lane log holds no '{label} = ...' line (rusage all)")
        out[key] = float(m.group(1))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the lane bench (PRBS7 through the transistor lane)")
    ap.add_argument("--corner", default=None, help="design-time run at a locked corner")
    ap.add_argument("--route", default="long", choices=sorted(codes.PRESETS))
    ap.add_argument("--words", type=int, default=LaneSetup.n_words)
    ap.add_argument("--out", default=None)
    ap.add_argument("--dly", type=int, default=codes.DLY_RESET, help="clkbuf's delay code")
    ap.add_argument("--params", default=None, help="design time: a ModelParams file of this corner "
                    "(its t_sample_offset_s gives the sampling margin)")
    ap.add_argument("--standin", default="", help="design-time bring-up only: comma-separated blocks "
                    "taken from benches/standin/ instead of spice/ (refused under signoff)")
    a = ap.parse_args(argv)
    standin = [b for b in a.standin.split(",") if b]
    if standin and a.corner is None:
        print("lane: --standin is for design-time bring-up and is refused under signoff", file=sys.stderr)
        return 2
    # the lane's latency is about 20 bits: a short design-time run (8 words) searches fewer lags so
    # that its search window keeps at least align.MIN_SEARCH_BITS bits
    setup = LaneSetup(route=a.route, n_words=a.words,
                      max_lag_bits=min(LaneSetup.max_lag_bits, 4 * a.words), dly_code=a.dly)
    t_off = None
    if a.params:
        from .params import ModelParams
        mp = ModelParams.from_json(Path(a.params))
        t_off = mp.t_sample_offset_s
        setup.agg_timing = aggressor.Timing.from_params(mp)
    if a.corner is None:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as err:
            print(f"lane: {err.args[0]} is not set; give --corner for a design-time run", file=sys.stderr)
            return 2
    else:
        run_dir = (Path(a.out) if a.out else ROOT / "build" / "lane" / f"{a.corner}_{a.route}").resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(corners.header(a.corner))
        netlist = run_dir / "cells.spice"
        blocks = simenv.listed_cells()
        for b in standin:
            if b not in blocks + LEVELS:
                print(f"lane: --standin {b}: not a block of the lane", file=sys.stderr)
                return 2
        # the drawn cells' extractions (build/extracted, as signoff gives them), the rest from spice/
        src = [(ROOT / "benches" / "standin" / f"{c}.spice") if c in standin else path
               for c, path, _ in simenv.cell_sources("extracted") if c not in LEVELS]
        if standin:
            src.insert(0, ROOT / "benches" / "standin" / "common.spice")
        netlist.write_text("".join(simenv.inlined(p) for p in src))
        vdd = corners.corners()[a.corner]["vdd"]
    for p in (header, netlist):
        if not p.is_file():
            print(f"lane: {p} is missing", file=sys.stderr)
            return 2
    text, info = deck(setup, str(header), str(netlist), standin)
    try:
        text, _ = kitmodels.prune_deck(text, header, run_dir)
    except kitmodels.ModelFileError as err:
        print(f"lane: {err}", file=sys.stderr)
        return 1
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    w0 = time.time()
    try:
        log = spice.run_deck(text, run_dir, name="lane", done="lane_done")
        figs = analyse(setup, run_dir, info, vdd, t_sample_offset_s=t_off)
        figs.update(sim_stats(log))
    except (spice.SimulationError, ValueError) as err:
        print(f"lane: {err}", file=sys.stderr)
        return 1
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice's whole CPU time (user and system; netlist expansion included) over the bits sent
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    figs["cpu_s"] = cpu
    figs["cpu_s_per_bit"] = cpu / (8 * setup.n_words)
    print(f"lane: wall {time.time() - w0:.0f} s, cpu {cpu:.0f} s, {figs['sim_iterations']:.0f} Newton "
          f"iterations, {figs['sim_timepoints']:.0f} time points ({figs['sim_rejected']:.0f} rejected)",
          file=sys.stderr)
    for k in ("errors", "bits", "eye_mv", "eye_ui", "energy_pj", "energy_clk_pins_pj", "sample_margin_ui",
              "sample_instant_e_ui", "sample_instant_o_ui", "cpu_s_per_bit"):
        if k in figs:
            print(f"{k} = {figs[k]:.6g}")
    with open(run_dir / "lane_figures.txt", "w") as fh:
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
