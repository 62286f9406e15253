"""Tests of the lane bench's deck text, its energy accounting on synthetic waveforms and its reading
of ngspice's statistics (no simulation)."""
import re

import numpy as np
import pytest

from gapcap import aggressor, lane, prbs, spice

LOG = """Total iterations = 18200
Transient iterations = 18125
Circuit Equations = 9438
Transient timepoints = 4338
Accepted timepoints = 4268
Rejected timepoints = 70
Total analysis time (seconds) = 240.07
Transient analysis time = 216.627
Transient load time = 160.603
Transient sync time = 0
Transient factor time = 19.2996
Transient solve time = 6.33797
Transient trunc time = 7.1
lane_done = 1
"""


def test_sim_stats_reads_each_statistic():
    """Known log lines give their values, each under its own name (no two swapped)."""
    st = lane.sim_stats(LOG)
    assert st["sim_iterations"] == 18125, "transient iterations, not total iterations"
    assert st["sim_timepoints"] == 4338, "transient time points"
    assert st["sim_rejected"] == 70, "rejected time points"
    assert st["sim_tran_s"] == pytest.approx(216.627), "transient analysis time, not total analysis time"
    assert st["sim_load_s"] == pytest.approx(160.603), "device load time"
    assert st["sim_factor_s"] == pytest.approx(19.2996), "factor time"
    assert st["sim_solve_s"] == pytest.approx(6.33797), "solve time"


def test_sim_stats_missing_line_fails():
    """A log without `rusage all` output is a failed run, not zero iterations."""
    broken = "\n".join(ln for ln in LOG.splitlines() if not ln.startswith("Rejected"))
    with pytest.raises(spice.SimulationError, match="Rejected timepoints"):
        lane.sim_stats(broken)
    with pytest.raises(spice.SimulationError):
        lane.sim_stats("")


def test_deck_saves_what_analyse_reads():
    """The deck's save line holds every vector that its wrdata lines write, and runs before `run`."""
    text, info = lane.deck(lane.LaneSetup(n_words=8), "header.spice", "cells.spice")
    lines = text.splitlines()
    save = [ln for ln in lines if ln.startswith("save ")]
    assert len(save) == 1, "one save line"
    assert lines.index(save[0]) < lines.index("run"), "save must come before run"
    saved = set(save[0].split()[1:])
    wanted = set()
    for ln in lines:
        if ln.startswith("wrdata "):
            for v in ln.split()[2:]:
                m = re.fullmatch(r"v\((.+)\)", v) or re.fullmatch(r"i\((.+)\)", v)
                assert m, f"unexpected vector {v}"
                wanted.add(m.group(1) + "#branch" if v.startswith("i(") else m.group(1))
    assert wanted <= saved, f"written but not saved: {sorted(wanted - saved)}"
    assert "rusage all" in lines, "the statistics come from rusage all"


def test_deck_stop_time_and_options():
    """The transient stops T_DRAIN_S after the last word, and the deck carries OPTIONS."""
    setup = lane.LaneSetup(n_words=8)
    text, info = lane.deck(setup, "header.spice", "cells.spice")
    assert info["t_stop"] == pytest.approx(lane.T_WORD_S + 8 * lane.T_WORD_S + lane.T_DRAIN_S), "stop time"
    assert f".options {lane.OPTIONS}" in text, "options line"


def _subckt_ports(path, name):
    """The port names of .subckt name in a SPICE file (continuation lines joined), params left out."""
    text = path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M)
    assert m, f"no .subckt {name} in {path}"
    return [p for p in m.group(1).split() if "=" not in p and p != "params:"]


def test_deck_lane_ports_match_the_subckt():
    """The deck's xlane line gives spice/lane.spice's lane exactly its port count, with the quiet
    neighbour's four ends at the same places as in the .subckt line."""
    text, _ = lane.deck(lane.LaneSetup(n_words=8), "header.spice", "cells.spice")
    ports = _subckt_ports(spice.ROOT / "spice" / "lane.spice", "lane")
    xl = [ln for ln in text.splitlines() if ln.startswith("xlane ")]
    assert len(xl) == 1, "one lane instance"
    nodes = [w for w in xl[0].split()[1:] if "=" not in w][:-1]  # the last word is the subckt name
    assert len(nodes) == len(ports), f"xlane has {len(nodes)} nodes, lane has {len(ports)} ports"
    for end in lane.QUIET_ENDS + lane.AGG_ENDS:
        assert end in ports, f"lane has no port {end}"
        assert nodes[ports.index(end)] == end, f"xlane connects {nodes[ports.index(end)]} to port {end}"
    assert "vdd_agg" not in ports, "the aggressor's supply feeds bench elements only, not the lane"


def test_deck_drives_the_aggressor_from_its_bench_source():
    """The aggressor pair's near ends carry the bench source's Cs on the data bit's codes and its
    plate holds the PRBS9 (seed 0x1AB) from T_AGG_S + t_plate on; its far ends the receiver
    load's units; spice/lane.spice holds no aggressor driver or load of its own."""
    setup = lane.LaneSetup(n_words=8, cs_code=11, gm_code=5, rl_code=3)
    text, info = lane.deck(setup, "header.spice", "cells.spice")
    lines = text.splitlines()
    cs = [ln for ln in lines if ln.startswith("xagg_cs_p ")]
    assert len(cs) == 1 and cs[0].split()[1] == "agg_core_tx_p" and "m=11" in cs[0].split(), "11 Cs units on p"
    assert sum(ln.startswith(("xagg_rup0_n vdd_agg agg_core_rx_n ", "xagg_rup1_n vdd_agg agg_core_rx_n ",
                              "xagg_rup2_n vdd_agg agg_core_rx_n ")) for ln in lines) == 3 \
        and not any(ln.startswith("xagg_rup3_n ") for ln in lines), "rl 3 at the far end, n side"
    assert sum(bool(re.match(r"xagg_gm\d+_n agg_src_n agg_core_tx_n ", ln)) for ln in lines) == 5, "gm 5"
    line = next(ln for ln in lines if ln.startswith("bagg_p "))
    items = [x.strip() for x in re.search(r"pwl\(time, (.*)\)", line).group(1).split(",")]
    ta = np.array([float(x.rstrip("n")) * 1e-9 for x in items[0::2]])
    va = np.array([1.0 if x == "{vdd}" else float(x) for x in items[1::2]])
    n = 60
    mid = lane.T_AGG_S + setup.agg_timing.t_plate_s - aggressor.T_SRC_LEAD_S + (np.arange(n) + 0.5) * lane.T_UI_S
    assert np.array_equal(np.interp(mid, ta, va), prbs.prbs(n, 9, 0x1AB)), "the plate carries the PRBS9"
    body = (spice.ROOT / "spice" / "lane.spice").read_text()
    assert not any(ln.startswith("xagg") for ln in body.splitlines()), "no aggressor driver or load in the lane"


def test_lane_loads_the_word_clock_inside_div4():
    """The word clock ck250r comes from div4 on the spine, whose subcircuit holds the port's load (the
    logic's clk250 input, cw_lg, and the word clock's wire with the deserialisers' pins), so
    spice/lane.spice adds no load of its own on it; it is the word clock lane_rx takes."""
    body = (spice.ROOT / "spice" / "lane.spice").read_text()
    assert not re.search(r"^c\S* ck250r ", body, re.M), "a second load on ck250r in the lane"
    div4 = (spice.ROOT / "spice" / "div4.spice").read_text()
    assert re.search(r"^cw_lg w250 vss ", div4, re.M), "the logic's clk250 input inside div4"
    assert re.search(r"^xrx .* ck250r ck250r_b ", body, re.M), "ck250r is the word clock lane_rx takes"


def test_deck_terminates_the_quiet_neighbour():
    """Each of the quiet pair's four ends gets 25.5k to vdd_agg, 42.3k to ground and 150 fF in the
    deck, and spice/lane.spice holds no termination of its own any more."""
    text, _ = lane.deck(lane.LaneSetup(n_words=8), "header.spice", "cells.spice")
    lines = text.splitlines()
    for end in lane.QUIET_ENDS:
        assert f"rq_up_{end} vdd_agg {end} 25500" in lines, f"{end}: no 25.5k pull-up to vdd_agg"
        assert f"rq_dn_{end} {end} 0 42300" in lines, f"{end}: no 42.3k pull-down"
        assert f"cq_{end} {end} 0 1.5e-13" in lines, f"{end}: no 150 fF"
    body = (spice.ROOT / "spice" / "lane.spice").read_text()
    assert not re.search(r"^[rc]q_", body, re.M), "spice/lane.spice still terminates the quiet pair"


def test_deck_probes_the_counted_clock_pins():
    """The 4:1 stage's four clock pins and the quadrature pair get an ammeter between their 50-ohm
    resistor and the pin; ck250/ck250_b (the 8:4 stage's, not counted) do not."""
    text, _ = lane.deck(lane.LaneSetup(n_words=8), "header.spice", "cells.spice")
    lines = text.splitlines()
    for p in lane.CLK_PINS_MUX + lane.CLK_PINS_Q:
        assert f"vpin_{p} {p}_r {p} 0" in lines, f"no ammeter into {p}"
        assert f"r{p} {p}_src {p}_r 50.0" in lines, f"{p}'s resistor does not feed its ammeter"
    for p in ("ck250", "ck250_b"):
        assert f"r{p} {p}_src {p} 50.0" in lines, f"{p} should be driven straight through 50 ohm"
        assert not any(ln.startswith(f"vpin_{p} ") for ln in lines), f"{p} is not counted: no ammeter"


def _write_pairs(path, t, cols):
    """A wrdata-like file: (time, value) pairs, one pair a vector."""
    a = np.column_stack([c for col in cols for c in (t, col)])
    np.savetxt(path, a, fmt="%.12e")


def _trapezoid_clock(t, period, c_f, vdd, t_edge=30e-12):
    """A pin that follows a 0..vdd trapezoid clock (rising at k period, t_edge ramps) and its
    current into a capacitor c_f (c dv/dt)."""
    ph = np.mod(t, period)
    v = np.interp(ph, [0, t_edge, period / 2, period / 2 + t_edge, period], [0, vdd, vdd, 0, 0])
    return v, c_f * np.gradient(v, t)


def test_energy_figures_known_answer(tmp_path):
    """Constant supply currents and capacitive clock pins give the known split: each counted supply
    at its weight (the clock lane's at 1/16, vdd_ser and vdd_agg left out), the 4:1 stage's pins at
    C vdd^2 f whole, the quadrature pins at 1/16."""
    vdd = 1.8
    t = np.arange(0, 20001) * 1e-12  # 0..20 ns, 1-ps grid
    amps = {"vdd_ser": 5e-3, "vdd_tx": 1e-3, "vdd_rx": 2e-3, "vdd_cb": 0.5e-3, "vdd_ck": 3.2e-3, "vdd_cd": 4.8e-3,
            "vdd_cl": 1.6e-3, "vdd_agg": 7e-3, "vdd_pad": 9e-3}
    _write_pairs(tmp_path / "lane_i.txt", t, [np.full_like(t, -amps[s]) for s in lane.SUPPLIES])
    caps = {"ck1g": (1e-9, 10e-15), "ck1g_b": (1e-9, 10e-15), "ck500": (2e-9, 20e-15),
            "ck500_b": (2e-9, 20e-15), "ck_q": (1e-9, 200e-15), "ck_qb": (1e-9, 200e-15)}  # large, so that its 1/16 shows
    cols = []
    for p in lane.CLK_PINS_MUX + lane.CLK_PINS_Q:
        v, i = _trapezoid_clock(t, *caps[p], vdd)
        cols += [v, i]
    _write_pairs(tmp_path / "lane_clk.txt", t, cols)
    t_a, t_b, n = 4e-9, 12e-9, 16
    f = lane.energy_figures(tmp_path, t_a, t_b, n, vdd)
    span = t_b - t_a
    e_sup = {s: vdd * a * span / n * 1e12 for s, a in amps.items()}
    e_mux = sum(c * vdd ** 2 / per * span for per, c in (caps[p] for p in lane.CLK_PINS_MUX)) / n * 1e12
    e_q = sum(c * vdd ** 2 / per * span for per, c in (caps[p] for p in lane.CLK_PINS_Q)) / n * 1e12
    assert f["energy_clk_pins_pj"] == pytest.approx(e_mux, rel=2e-3), "the 4:1 stage's clock pins: C vdd^2 f"
    assert f["energy_clk_q_pins_pj"] == pytest.approx(e_q, rel=2e-3), "the quadrature pins: C vdd^2 f"
    assert abs(f["energy_clk_pins_absorbed_pj"]) < 1e-3 * e_mux, "the pins' net v i is ~0 for capacitors"
    for s in lane.ENERGY_SUPPLIES:
        assert f[f"energy_{s}_pj"] == pytest.approx(e_sup[s], rel=1e-9), f"{s} energy"
    want = (e_sup["vdd_tx"] + e_sup["vdd_rx"] + e_sup["vdd_cb"] + e_mux
            + (e_sup["vdd_cl"] + e_sup["vdd_ck"] + e_sup["vdd_cd"] + e_q) / 16)
    assert f["energy_pj"] == pytest.approx(want, rel=2e-3), f"energy_pj {f['energy_pj']:.5g}, expected {want:.5g}"


def test_energy_figures_missing_clock_file_fails(tmp_path):
    """A run without lane_clk.txt (the clock pins' probes) fails; it is not a zero clock energy."""
    t = np.arange(0, 101) * 1e-10
    _write_pairs(tmp_path / "lane_i.txt", t, [np.full_like(t, -1e-3) for _ in lane.SUPPLIES])
    with pytest.raises(ValueError, match="lane_clk.txt is missing"):
        lane.energy_figures(tmp_path, 1e-9, 9e-9, 16, 1.8)


def test_deck_drives_the_clock_codes_lines():
    """The shared code reaches the deck's clkpi as its 64 one-hot lines (code 21: units 0..10 on phase 1,
    q, and units 11..15 on phase 2, i_b), and the fine code reaches clkbuf as its thermometer (code 7:
    dt1..dt7 high, dt8..dt20 low); the lines are the lane's ports, each driven once."""
    text, _ = lane.deck(lane.LaneSetup(route="long", cdly_code=21, dly_code=7), "header.spice", "cells.spice")
    rows = [ln.split() for ln in text.splitlines() if ln.startswith("rc_")]
    hi = {r[2] for r in rows if r[1] == "code_hi"}
    lo = {r[2] for r in rows if r[1] == "0"}
    want_u = {f"u{j}p1" for j in range(11)} | {f"u{j}p2" for j in range(11, 16)}
    assert {n for n in hi if n.startswith("u")} == want_u, sorted(n for n in hi if n.startswith("u"))
    assert {n for n in lo if n.startswith("u")} == {f"u{j}p{p}" for j in range(16) for p in range(4)} - want_u, \
        "every other interpolator line is low"
    assert {n for n in hi if n.startswith("dt")} == {f"dt{k}" for k in range(1, 8)}, sorted(hi)
    assert {n for n in lo if n.startswith("dt")} == {f"dt{k}" for k in range(8, 21)}, sorted(lo)
    names = [r[2] for r in rows]
    assert len(names) == len(set(names)), "a code line is driven twice"
    xlane = next(ln for ln in text.splitlines() if ln.startswith("xlane "))
    assert all(f" {n} " in xlane for n in want_u | {"dt1", "dt20", "u15p3"}), "a code line is not a lane port"
