"""Known-answer tests of the block benches' measurement code (gapcap.blocks) on plain-element stand-ins.

The decks in benches/model_*.sp run here unchanged, on tests/cases/blocks_standin_cells.spice: each
cell a deck instantiates is a plain-element stand-in with a known answer (a known capacitor read as
Cs, C_tx, C_pad, c_rx; a known conductance read as G and RL; known delays read as delays, on the clock
path clkpi -> predrv -> capdrv -> line -> rxterm, clkrx -> clkspine -> clkbuf, model_clk's clkpi being the
stand-in's output as model_clkpi's run gave it, repeated; and clkpi alone; a known resistor's noise). No kit is needed; ngspice is. The slicer's fields come from a stand-in function
here (STANDIN_SLICER), never from these benches.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from gapcap import codes, spice
from gapcap.blocks import FIGURES_FILE, SLICER_FIELDS, apply_slicer, clock, driver, measure, rx
from gapcap.blocks.deck import BenchError, BenchRun, run_bench, set_params
from gapcap.params import ModelParams
from gapcap.simenv import SimEnv

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "blocks_standin_cells.spice"
VDD = 1.8
K_B = 1.380649e-23
T_K = 300.15  # ngspice's 27 C
# the stand-ins' values (tests/cases/blocks_standin_cells.spice)
CU_F, GU_S, CTX_F, R_CS_OHM = 24e-15, 1e-6, 210e-15, 200.0
TAU_CD_S, T_RAMP_S, TD_MUX_S = 1e3 * 60e-15, 30e-12, 70e-12
CE0_F, CE1_F, CM_F = 50e-15, 5e-15, 20e-15
GU_RL_S, VTH_V, CRX_F, RLEAK_OHM = 16e-6, 1.116, 40e-15, 1e12
CPAD_F, RPAD_OHM, CIN_CLKRX_F = 120e-15, 2.5, 13e-15
TD_RX_S, TD_SP_S = 150e-12, 60e-12      # the stand-in clkrx's delay, clkspine's (in -> out)
TDR_S, TDF_S = 60e-12, 120e-12           # the stand-in clkbuf's delay at fine code 0: ck, ck_b
STEP_R_S, STEP_F_S = 10e-12, 16e-12      # and per fine code: ck, ck_b
TPI_R_S, TPI_F_S = 90e-12, 130e-12       # the stand-in clkpi's delay at shared code 0: out (from i), out_b (from i_b)
PSTEP_R_S, PSTEP_F_S = 9e-12, 14e-12     # and per shared code: out, out_b
R_A_OHM, C_A_F = 100.0, 10e-15
LEVELS = {"model_tx": ("channel",), "model_rx": (), "model_clk": ("channel",)}


def ramp_rc(t_s: float) -> float:
    """A 0..1 ramp of T_RAMP_S from t = 0 through the stand-in capdrv's RC (tau = TAU_CD_S), at t."""
    tau, tr = TAU_CD_S, T_RAMP_S
    if t_s <= tr:
        return (t_s - tau * (1 - math.exp(-t_s / tau))) / tr
    return 1 - tau / tr * (math.exp(tr / tau) - 1) * math.exp(-t_s / tau)


def ramp_rc_time(level: float) -> float:
    """When ramp_rc reaches level (bisection; ramp_rc rises monotonically)."""
    lo, hi = 0.0, 20 * TAU_CD_S + T_RAMP_S
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ramp_rc(mid) < level else (lo, mid)
    return (lo + hi) / 2


TD_CD_S = ramp_rc_time(0.5) - T_RAMP_S / 2          # the RC's 50 % delay after the ramp's 50 % point
T_EDGE_CD_S = ramp_rc_time(0.9) - ramp_rc_time(0.1)  # its 10-90 % edge


def standin_env(tmp_path: Path) -> SimEnv:
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header: no kit\n.param vdd=1.8\n.temp 27\n")
    return SimEnv(header.resolve(), CELLS.resolve(), tmp_path.resolve(), "standin", VDD, 27.0, False)


def standin_slicer(env, v_cm_data_v, v_cm_idle_v) -> dict:
    """STANDIN_SLICER: typed-in slicer fields for these tests only (the slicer's benches are elsewhere)."""
    assert 0.5 < v_cm_idle_v < 1.5 and 0.5 < v_cm_data_v < 1.5, "the line's common modes reach the slicer"
    return {"trim_data_mv": [float(k) for k in range(64)], "trim_idle_mv": [float(k) for k in range(64)],
            "t_sample_offset_s": 30e-12, "t_clk_q_s": 200e-12, "clk_q_overdrive_mv": 10.0,
            "hysteresis_mv": 0.5, "c_in_slicer_f": 6.7e-15, "v_noise_slicer_rms_v": 0.5e-3}


@pytest.fixture(scope="module")
def blocks_dir(tmp_path_factory) -> Path:
    """The run folder of the module's one run of every deck."""
    return tmp_path_factory.mktemp("blocks")


SJ_STANDIN_PS = 1.75  # the supply-noise figure the stand-in run takes for its corner (a made-up value)
PN_STANDIN_PS = (0.31, 0.57)  # the stage-noise figures it takes (clkpi, the receive path; made-up values)


@pytest.fixture(scope="module")
def params(blocks_dir) -> ModelParams:
    """One run of every deck on the stand-ins, through measure() (the same path as the command benches),
    with the supply-noise and stage-noise tables holding the stand-in corner (SJ_STANDIN_PS, PN_STANDIN_PS)."""
    env = standin_env(blocks_dir)
    with pytest.MonkeyPatch.context() as mp:
        mp.setitem(clock.SUPPLY_JITTER_RMS_PS, env.corner, SJ_STANDIN_PS)
        mp.setitem(clock.STAGE_NOISE_RMS_PS, env.corner, PN_STANDIN_PS)
        return measure(env, slicer=standin_slicer, levels=LEVELS)


def test_supply_jitter_is_the_tables_figure(params):
    """t_sj_rms_s is the supply-noise table's figure for the run's corner, in seconds, with its source
    naming the supply-noise bench; a corner the table lacks fails with a clear error, and a corner
    with a design-time temperature takes its locked corner's figure."""
    close(params.t_sj_rms_s, SJ_STANDIN_PS * 1e-12, 1e-9, "t_sj_rms_s")
    assert params.source["t_sj_rms_s"].startswith("benches/clkpath_noise_tb.sp"), params.source["t_sj_rms_s"]
    with pytest.raises(clock.BenchError, match="no supply-noise figure for corner 'no_such_corner'"):
        clock.t_sj_s("no_such_corner", table={"typical": 1.0})
    v, src = clock.t_sj_s("typical_t105", table={"typical": 2.0, "slow": 3.0}, run="run X")
    assert math.isclose(v, 2.0e-12) and src == "benches/clkpath_noise_tb.sp, typical, run X", (v, src)
    with pytest.raises(clock.BenchError, match="is not a jitter"):
        clock.t_sj_s("typical", table={"typical": float("nan")})


def test_stage_noise_is_the_tables_figures(params):
    """t_pn_tx_rms_s and t_pn_rx_rms_s are the stage-noise table's two figures for the run's corner, in
    seconds and not swapped (0.31 and 0.57 ps), with sources naming the stage-noise bench; a corner the
    table lacks, a figure that is not a jitter or not a pair fails with a clear error; a corner with a
    design-time temperature takes its locked corner's figures."""
    close(params.t_pn_tx_rms_s, PN_STANDIN_PS[0] * 1e-12, 1e-9, "t_pn_tx_rms_s")
    close(params.t_pn_rx_rms_s, PN_STANDIN_PS[1] * 1e-12, 1e-9, "t_pn_rx_rms_s")
    for name in ("t_pn_tx_rms_s", "t_pn_rx_rms_s"):
        assert params.source[name].startswith("benches/clkpath_stage_noise.sp"), params.source[name]
    with pytest.raises(clock.BenchError, match="no stage-noise figure for corner 'no_such_corner'"):
        clock.t_pn_s("no_such_corner", table={"typical": (1.0, 2.0)})
    tx, rx, src = clock.t_pn_s("typical_t105", table={"typical": (1.0, 2.0), "slow": (3.0, 4.0)}, run="run X")
    assert (tx, rx) == pytest.approx((1.0e-12, 2.0e-12)) and src == "benches/clkpath_stage_noise.sp, typical, run X", \
        (tx, rx, src)
    with pytest.raises(clock.BenchError, match="receive path: nan ps is not a jitter"):
        clock.t_pn_s("typical", table={"typical": (1.0, float("nan"))})
    with pytest.raises(clock.BenchError, match="not a pair of jitters"):
        clock.t_pn_s("typical", table={"typical": (1.0,)})


@pytest.fixture(scope="module")
def figures(params, blocks_dir) -> dict:
    """That run's blocks_figures.json (every deck's figures), which measure() writes in the run folder."""
    path = blocks_dir / FIGURES_FILE
    assert path.is_file(), f"measure() wrote no {FIGURES_FILE} in {blocks_dir}"
    return json.loads(path.read_text())


def close(got, want, rel, what):
    assert math.isclose(got, want, rel_tol=rel), f"{what}: got {got:.6g}, expected {want:.6g} (+-{rel:.1%})"


def test_cs_on_reads_the_known_capacitor(params):
    """Cs_on[k] is the stand-in's k x 24 fF (charge into the held pin per volt of plate move), every code."""
    for k, c in enumerate(params.cs_on_f):
        assert abs(c - k * CU_F) < 0.005 * CU_F * max(k, 1), f"Cs_on[{k}] = {c:.4g} F, expected {k * CU_F:.4g} F"


def test_g_reads_the_known_conductance(params):
    """G[g] is the stand-in's g x 1 uS (DC current, data high minus low, over vdd), every code."""
    for g, x in enumerate(params.g_s):
        assert abs(x - g * GU_S) < 0.002 * GU_S * max(g, 1), f"G[{g}] = {x:.4g} S, expected {g * GU_S:.4g} S"


def test_c_tx_reads_every_unit_on_the_pin(params):
    """C_tx is the pin's 210 fF plus the 15 Cs units (24 fF each, behind the stand-in's 200 ohm) at 1 GHz."""
    wrc = 2 * math.pi * 1e9 * R_CS_OHM * 15 * CU_F
    close(params.c_tx_f, CTX_F + 15 * CU_F / (1 + wrc ** 2), 0.01, "C_tx")


def test_tx_delays_and_edges_read_the_known_delays(params):
    """t_tx_data = mux 70 ps + the plates' RC delay; t_tx_clk = the RC delay + (130 - 90) / 2 ps: model_clk
    reads it from clkpi's out, over both edges and both sides, and the n side's plate follows the stand-in
    clkpi's out_b, 40 ps behind out (a reading of the p side alone is 20 ps off, of a wrong edge a period);
    edges: the RC's 10-90 %. The RC's delay is over 40 ps: model_clk reads the plates from clkpi's out
    crossing (`meas ... td=`), and ngspice reads a crossing between the first two points after td (20-ps
    steps) from the next pair."""
    assert 40e-12 < TD_CD_S < 50e-12 and 120e-12 < T_EDGE_CD_S < 150e-12, "stand-in RC figures out of range"
    assert abs(params.t_tx_data_s - (TD_MUX_S + TD_CD_S)) < 2e-12, \
        f"t_tx_data = {params.t_tx_data_s:.4g} s, expected {TD_MUX_S + TD_CD_S:.4g} s"
    want = TD_CD_S + (TPI_F_S - TPI_R_S) / 2
    assert abs(params.t_tx_clk_s - want) < 2e-12, f"t_tx_clk = {params.t_tx_clk_s:.4g} s, expected {want:.4g} s"
    for name in ("t_bot_rise_s", "t_bot_fall_s"):
        close(getattr(params, name), T_EDGE_CD_S, 0.05, name)


def test_energy_per_transition_reads_the_known_supply_charge(params):
    """e_tx[k] = (50 fF + k x 5 fF) vdd^2 (driver) + 20 fF vdd^2 (4:1 stage), and the slope over the codes."""
    e = params.e_tx_transition_j
    for k in (0, 7, 15):
        close(e[k], (CE0_F + CE1_F * k + CM_F) * VDD ** 2, 0.02, f"e_tx_transition[{k}]")
    close(e[15] - e[0], 15 * CE1_F * VDD ** 2, 0.02, "e_tx_transition[15] - [0]")


def test_rl_reads_the_known_conductance(params):
    """RL[r] = 1/(r x 16 uS + 1/1 TOhm) for r = 1..7; code 0 (the leak alone) becomes inf."""
    assert math.isinf(params.rl_ohm[0]), f"rl code 0 should read as no DC path, got {params.rl_ohm[0]}"
    for r in range(1, 8):
        close(params.rl_ohm[r], 1 / (r * GU_RL_S + 1 / RLEAK_OHM), 0.002, f"RL[{r}]")


def test_rx_capacitances_and_pad_read_the_known_elements(params):
    """c_rx 40 fF, c_pad 120 fF, r_pad 2.5 ohm, clkrx input 13 fF (all at 1 GHz)."""
    close(params.c_rx_f, CRX_F, 0.01, "c_rx")
    close(params.c_pad_f, CPAD_F, 0.01, "c_pad")
    close(params.r_pad_ohm, RPAD_OHM, 0.01, "r_pad")
    close(params.c_clkrx_in_f, CIN_CLKRX_F, 0.01, "c_clkrx_in")


def test_line_levels_read_the_known_thevenin(params):
    """Idle: rxterm's 1.116 V; clock running: each side's mean (G vdd/2 + g vth)/(G + g), G = 6 x 1 uS."""
    close(params.v_line_idle_v, VTH_V, 0.002, "v_line_idle")
    g_tx, g_rl = 6 * GU_S, 4 * GU_RL_S
    close(params.v_line_data_v, (g_tx * VDD / 2 + g_rl * VTH_V) / (g_tx + g_rl), 0.005, "v_line_data")


def test_clock_path_delays_read_the_known_delays_per_edge(params, figures):
    """Rising: clkrx 150 ps + clkspine 60 ps + clkbuf's ck path 60 ps; falling: 150 + 60 + clkbuf's ck_b path
    120 ps, each after the line's own crossing, so from the line's mean crossing less / plus half its duty
    error (the deck's line_duty_err_ps, a couple of ps here). A swapped edge is 60 ps off, a path without
    the spine 60 ps; allowed 1.5 ps (the stand-ins' ideal lines, rel = 10, interpolated in model_clk's
    20-ps steps). The path is under a period, so read whole and stage by stage it is the same."""
    clk = figures["model_clk"]["figures"]
    err_ps = clk["line_duty_err_ps"]
    assert abs(err_ps) < 10.0, f"the stand-in line's duty error {err_ps} ps: not a small one"
    for name, want in (("t_rxclk_rise_s", TD_RX_S + TD_SP_S + TDR_S - err_ps / 2 * 1e-12),
                       ("t_rxclk_fall_s", TD_RX_S + TD_SP_S + TDF_S + err_ps / 2 * 1e-12)):
        got = getattr(params, name)
        assert abs(got - want) < 1.5e-12, f"{name} = {got:.4g} s, expected {want:.4g} s"
    extras = figures["clock_path_extras"]
    assert extras["t_rxclk_rise_unwrapped_ps"] == pytest.approx(extras["t_rxclk_rise_ps"]), \
        f"a path under a period read stage by stage differs: {extras}"


def code0_drift_ps(source: str) -> float:
    """The drift of code 0 that a table's source records ('code 0 read again at the end: +x ps')."""
    m = re.search(r"code 0 read again at the end: ([-+][0-9.]+) ps$", source)
    assert m, f"no drift recorded in the source {source!r}"
    return float(m.group(1))


def test_delay_code_tables_read_the_known_steps(params):
    """t_dly_e[K] = K x 10 ps (ck rising), t_dly_o[K] = K x 16 ps (ck_b rising), every fine code 0..20 (the
    stand-in clkbuf counts its high thermometer lines); entry 0 is 0; a swapped pair of tables or of edges
    would be off by 6 ps a code, a factor of 2 by 10 or 16 ps a code, a table read a code late 10 or 16 ps
    (allowed: 3 ps + 3 %, the stand-in's ideal lines, interpolated in 20-ps steps, read within 2.5 ps);
    code 0 read again at the end is within 3 ps of code 0 at the start."""
    for name, step in (("t_dly_e_s", STEP_R_S), ("t_dly_o_s", STEP_F_S)):
        table = getattr(params, name)
        assert len(table) == 21 and table[0] == 0.0, f"{name}: 21 entries from 0 expected, got {table}"
        for k, got in enumerate(table):
            assert abs(got - k * step) < 3e-12 + 0.03 * k * step, \
                f"{name}[{k}] = {got * 1e12:.2f} ps, expected {k * step * 1e12:.1f} ps"
        assert params.source[name].startswith("model_clk (benches/model_clk.sp), standin; monotonic"), \
            f"{name}: source {params.source[name]!r}"
        assert abs(code0_drift_ps(params.source[name])) < 3.0, f"{name}: code 0's drift {params.source[name]!r}"


def rotation_residual_ps(source: str) -> float:
    """Code 16's residual from the rotation that a shared table's source records (': +x ps' at its end)."""
    m = re.search(r"code 16 against code 0 \+ 250 ps: ([-+][0-9.]+) ps$", source)
    assert m, f"no rotation residual recorded in the source {source!r}"
    return float(m.group(1))


def test_shared_delay_code_tables_read_the_known_steps(params):
    """t_cdly_e[C] = (C mod 16) x 9 ps + 250 ps x floor(C / 16) (clkpi's out rising after i's rising
    crossing), t_cdly_o[C] the same with 14 ps (out_b rising after i's falling one), every shared code
    0..63, from model_clkpi's codes 0..16 (clkpi alone) and the quarter-period rotation. The stand-in
    decodes the code from its 64 one-hot lines (unit 0's phase and the count of units a phase ahead of it),
    so a deck that drives a wrong unit or phase, or steps the lines a window behind, reads 9 or 14 ps a code
    off or more; a swapped pair of tables is 5 ps a code off, a factor of 2 9 or 14 ps, a rotation the wrong
    way 500 ps a quadrant (allowed: 1.5 ps: the stand-in's lines carry the bench's 30-ps ramps, whose
    corners are the simulator's time points). Code 16 reads code 0 + 250 ps within 1.5 ps."""
    for name, step in (("t_cdly_e_s", PSTEP_R_S), ("t_cdly_o_s", PSTEP_F_S)):
        table = getattr(params, name)
        assert len(table) == 64 and table[0] == 0.0, f"{name}: 64 entries from 0 expected, got {table}"
        for k, got in enumerate(table):
            want = (k % 16) * step + 250e-12 * (k // 16)
            assert abs(got - want) < 1.5e-12, \
                f"{name}[{k}] = {got * 1e12:.2f} ps, expected {want * 1e12:.1f} ps"
        assert params.source[name].startswith("model_clkpi (benches/model_clkpi.sp), standin; monotonic; "
                                              "codes 0..15 read, the rest by the quarter-period rotation"), \
            f"{name}: source {params.source[name]!r}"
        assert abs(rotation_residual_ps(params.source[name])) < 1.5, f"{name}: {params.source[name]!r}"


def test_pi_launch_delay_reads_the_known_delay(params):
    """t_pi_s is clkpi's out rising after i's rising crossing at shared code 0: the stand-in's 90 ps (its out_b,
    read from i's falling crossing, is 130 ps: a swapped edge is 40 ps off), read on model_clkpi (allowed:
    1 ps)."""
    assert abs(params.t_pi_s - TPI_R_S) < 1e-12, f"t_pi = {params.t_pi_s:.4g} s, expected {TPI_R_S:.4g} s"
    assert params.source["t_pi_s"] == "model_clkpi (benches/model_clkpi.sp), standin", params.source["t_pi_s"]


def test_pi_launch_delay_reader():
    """t_pi_s reads model_clkpi's t_pi_ps_0 in seconds (92.5 ps, and 1049 ps at the far end of its window); a
    reading outside the deck's search window for code 0, 50 .. 1050 ps (49 ps, 50 ps, 1050 ps, negative,
    nan: a wrong edge or a failed reading), is a BenchError naming the figure, and so is a missing one."""
    assert clock.t_pi_s(run_of({"t_pi_ps_0": 92.5, "t_pib_ps_0": 131.0}, "model_clkpi")) == pytest.approx(92.5e-12), \
        "t_pi_s is t_pi_ps_0 (out rising), in s"
    assert clock.t_pi_s(run_of({"t_pi_ps_0": 1049.0}, "model_clkpi")) == pytest.approx(1049e-12)
    for bad in (49.0, 50.0, 1050.0, -90.0, float("nan")):
        with pytest.raises(BenchError, match=r"model_clkpi: t_pi_ps_0 = .* not a delay within the deck's search"):
            clock.t_pi_s(run_of({"t_pi_ps_0": bad}, "model_clkpi"))
    with pytest.raises(BenchError, match=r"model_clkpi: the deck printed no 't_pi_ps_0 = \.\.\.' figure"):
        clock.t_pi_s(run_of({"t_pib_ps_0": 130.0}, "model_clkpi"))


def test_jitter_reads_a_known_resistor_noise_over_a_known_slew(params):
    """t_rj = sqrt(2 x 4kTR fc [atan(f/fc)] over the band) / (2 pi 1 GHz x 1 V), R = 100 ohm, C = 10 fF a side."""
    fc = 1 / (2 * math.pi * R_A_OHM * C_A_F)
    band = math.atan(driver.NOISE_F_HI_HZ / fc) - math.atan(driver.NOISE_F_LO_HZ / fc)
    vn = math.sqrt(2 * 4 * K_B * T_K * R_A_OHM * fc * band)
    close(params.t_rj_rms_s, vn / (2 * math.pi * 1e9 * 1.0), 0.02, "t_rj_rms")


def test_whole_params_are_checked_and_sourced(params):
    """measure() returns a ModelParams that passes check(), each of these fields naming its deck and corner."""
    params.check()
    assert params.source["cs_on_f"].startswith("model_tx (benches/model_tx.sp), standin"), params.source["cs_on_f"]
    assert params.source["rl_ohm"].startswith("model_rx"), params.source["rl_ohm"]
    assert params.source["t_rj_rms_s"].startswith("model_clk"), params.source["t_rj_rms_s"]
    assert params.source["t_cdly_e_s"].startswith("model_clkpi"), params.source["t_cdly_e_s"]
    assert params.noise_band_hz == driver.NOISE_F_HI_HZ, f"noise band {params.noise_band_hz}"


# --- missing, garbled or implausible input: a clear error -----------------------------------------

def run_of(figures: dict, name="model_tx") -> BenchRun:
    return BenchRun(name, "standin", figures, 0.0, Path("/nonexistent"))


def test_missing_figure_names_the_deck():
    """A figure the deck did not print is a BenchError naming the deck and the figure."""
    with pytest.raises(BenchError, match=r"model_rx: the deck printed no 'c_rx_ff"):
        run_of({"c_pad_ff": 1.0}, "model_rx").get("c_rx_ff")


def test_garbled_figure_line_is_not_read():
    """A garbled `name = number` line gives no figure, so reading it fails (it is never a zero)."""
    figs = spice.figures("c_tx_ff = 25x5.4\nt_tx_data_ps = nan\nc_pad_ff = 150\n")
    assert "c_tx_ff" not in figs and "t_tx_data_ps" not in figs, f"garbled lines were parsed: {figs}"
    with pytest.raises(BenchError, match="c_tx_ff"):
        run_of(figs).get("c_tx_ff")


def test_non_monotonic_cs_is_an_error():
    """Cs_on that falls between two codes (a wrong bit order) is refused."""
    q = {f"cs_on_ff_{k}": 16.2 * k for k in range(16)}
    q["cs_on_ff_8"], q["cs_on_ff_7"] = q["cs_on_ff_7"], q["cs_on_ff_8"]
    with pytest.raises(BenchError, match="not positive and increasing"):
        driver.cs_on_f(run_of({**q, "bot_swing_min_v": 1.8}), VDD)


def test_bottom_plate_swing_must_be_rail_to_rail():
    """A plate move that is not about vdd (a plate that did not move, a wrong node) is refused."""
    q = {f"cs_on_ff_{k}": 16.2 * k for k in range(16)}
    with pytest.raises(BenchError, match="bot_swing_min_v"):
        driver.cs_on_f(run_of({**q, "bot_swing_min_v": 0.02}), VDD)


def test_rl_code_0_with_a_dc_path_is_an_error():
    """rl code 0 must leave no DC path; a reading of 50 kOhm there is refused."""
    r = {f"rl_kohm_{k}": 63.6 / max(k, 1) for k in range(8)}
    r["rl_kohm_0"] = 50.0
    with pytest.raises(BenchError, match="rl code 0"):
        rx.rl_ohm(run_of(r, "model_rx"))


def rl_figures(r0_kohm: float, unit_kohm: float = 63.6) -> dict:
    """model_rx's RL figures: code r = unit / r (r = 1..7), code 0 as given (kOhm)."""
    return {"rl_kohm_0": r0_kohm, **{f"rl_kohm_{k}": unit_kohm / k for k in range(1, 8)}}


def test_rl_code_0_leak_is_held_against_the_largest_rl_in_use():
    """Code 0's leak is judged against the largest RL a route runs: the presets' smallest rl code, 3
    (the short route's; 21.2 kOhm here), not the long route's 4 (15.9 kOhm). The bound is 50 x that:
    the fast, hot leak (4.12 MOhm, 194 x) passes, 70 x passes, 30 x fails (a bound off by a factor of
    2 either way would turn one of them), and 45 x RL[3] fails though it is 60 x RL[4]."""
    rl3 = 63.6 / 3
    r = rx.rl_ohm(run_of(rl_figures(4120.0), "model_rx"))
    assert math.isinf(r[0]) and r[3] == pytest.approx(rl3 * 1e3), f"RL table {r}"
    assert rx.rl_in_use(r) == (3, pytest.approx(rl3 * 1e3)), "the largest RL in use is the short route's"
    rx.rl_ohm(run_of(rl_figures(70 * rl3), "model_rx"))
    for bad in (30 * rl3, 45 * rl3):
        with pytest.raises(BenchError, match=r"rl code 0 reads .* x RL\[3\]"):
            rx.rl_ohm(run_of(rl_figures(bad), "model_rx"))
    assert 45 * rl3 > 50 * 63.6 / 4, "the case must pass against RL[4] to tell the two apart"


def test_rl_in_use_follows_the_presets():
    """With presets of rl 5 and 6 the largest RL in use is RL[5]; presets with no rl code above 0
    leave nothing to judge the leak against, which is an error."""
    presets = {"a": codes.RouteCodes("a", 8.0, 12, 6, 6), "b": codes.RouteCodes("b", 2.0, 6, 5, 5)}
    r = [math.inf] + [63.6e3 / k for k in range(1, 8)]
    assert rx.rl_in_use(r, presets) == (5, pytest.approx(63.6e3 / 5)), "the smallest code among the presets"
    with pytest.raises(BenchError, match="no route preset"):
        rx.rl_in_use(r, {"a": codes.RouteCodes("a", 8.0, 12, 6, 0)})


def test_rl_in_the_wrong_order_is_an_error():
    """RL must fall with the code (units add in parallel); a rising table (a swapped code) is refused."""
    r = {f"rl_kohm_{k}": 10.0 * k for k in range(1, 8)}
    r["rl_kohm_0"] = 1e9
    with pytest.raises(BenchError, match="not positive and falling"):
        rx.rl_ohm(run_of(r, "model_rx"))


CLK_FIGS = {"t_tx_clk_ps": 224.0, "t_ck_line_rise_ps": 489.1, "t_ckb_line_fall_ps": 493.8,
            "line_duty_err_ps": -2.3, "vn_a_uv": 3000.0, "sr_a_v_per_ns": 16.0, "v_cm_clk_mv": 1100.0,
            "clk_settled": 1.0, "clk_window_ns": 15.0, "clk_change_rise_ps": 0.1, "clk_change_fall_ps": -0.2,
            "clk_change_duty_ps": 0.05}


def test_a_clock_path_that_did_not_settle_is_an_error():
    """A deck whose windows never agreed (clk_settled = -1), or that printed no settling figure, gives no
    clock fields: the reason names the last window and its changes."""
    with pytest.raises(BenchError, match=r"did not settle.*from 51 ns.*1.2 / -0.2 / 0.05 ps"):
        clock.fields_from_run(run_of({**CLK_FIGS, "clk_settled": -1.0, "clk_window_ns": 51.0,
                                      "clk_change_rise_ps": 1.2}, "model_clk"), VDD)
    with pytest.raises(BenchError, match="clk_settled"):
        clock.fields_from_run(run_of({k: v for k, v in CLK_FIGS.items() if k != "clk_settled"}, "model_clk"), VDD)


def test_negative_delay_is_an_error():
    """A delay that came out negative (the wrong edge found) is refused, never used."""
    with pytest.raises(BenchError, match="t_tx_clk_ps"):
        clock.fields_from_run(run_of({**CLK_FIGS, "t_tx_clk_ps": -12.0}, "model_clk"), VDD)
    with pytest.raises(BenchError, match="t_ck_line_rise_ps"):
        clock.fields_from_run(run_of({**CLK_FIGS, "t_ck_line_rise_ps": -5.0}, "model_clk"), VDD)


def test_clock_path_is_read_from_the_lines_mean_crossing():
    """The pins' edges after the line's mean crossing: rise = 489.1 + 1.15, fall = 493.8 - 1.15 ps for a
    duty error of -2.3 ps (a swapped sign would give 488.0 / 494.9). A line whose high time is 40 ps short
    (rising crossing 20 ps late, falling 20 ps early, the pins where they were) reads the same two figures,
    so the model's slicers stay as far apart as the pins: 2.4 ps, not the 42.4 of the per-crossing delays."""
    f = clock.fields_from_run(run_of(CLK_FIGS, "model_clk"), VDD)
    assert f["t_rxclk_rise_s"] == pytest.approx(490.25e-12) and f["t_rxclk_fall_s"] == pytest.approx(492.65e-12), f
    duty = {**CLK_FIGS, "t_ck_line_rise_ps": 489.1 - 20.0 + 1.15, "t_ckb_line_fall_ps": 493.8 + 20.0 - 1.15,
            "line_duty_err_ps": -40.0}
    g = clock.fields_from_run(run_of(duty, "model_clk"), VDD)
    assert g["t_rxclk_rise_s"] == pytest.approx(490.25e-12) and g["t_rxclk_fall_s"] == pytest.approx(492.65e-12), g
    assert (duty["t_ckb_line_fall_ps"] - duty["t_ck_line_rise_ps"]) == pytest.approx(42.4)


def test_a_duty_error_that_is_no_clock_is_an_error():
    """A duty error of a quarter period (250 ps), a missing one, or a path that comes out negative from
    the mean crossing is refused."""
    for bad in (250.0, -251.0, float("nan")):
        with pytest.raises(BenchError, match="line_duty_err_ps"):
            clock.fields_from_run(run_of({**CLK_FIGS, "line_duty_err_ps": bad}, "model_clk"), VDD)
    with pytest.raises(BenchError, match="line_duty_err_ps"):
        clock.fields_from_run(run_of({k: v for k, v in CLK_FIGS.items() if k != "line_duty_err_ps"},
                                     "model_clk"), VDD)
    with pytest.raises(BenchError, match="not a delay"):
        clock.fields_from_run(run_of({**CLK_FIGS, "t_ck_line_rise_ps": 50.0, "line_duty_err_ps": 200.0},
                                     "model_clk"), VDD)


PI = ("t_pi_ps_", "t_pib_ps_")   # model_clkpi's prefixes: out rising, out_b rising


def dly_figures(steps_e_ps, steps_o_ps, base_e=200.0, base_o=230.0, hold_ps=800.0, settle_ps=410.0,
                prefix=("t_ck_ps_", "t_ckb_ps_")) -> dict:
    """model_clk's delay-code figures for given per-code delays (ps) above a base (its 21 fine codes;
    with prefix PI and 64 entries, model_clkpi's shared codes), every window holding its code hold_ps
    past its edges and reading a crossing settle_ps after its change."""
    pe, po = prefix
    figs = {f"{pe}{k}": base_e + x for k, x in enumerate(steps_e_ps)}
    figs.update({f"{po}{k}": base_o + x for k, x in enumerate(steps_o_ps)})
    figs.update({f"{pe}0_end": base_e + 0.5, f"{po}0_end": base_o - 0.25})
    for k in [str(k) for k in range(len(steps_e_ps))] + ["0_end"]:
        figs[f"t_hold_ps_{k}"] = hold_ps
        figs[f"t_settle_ps_{k}"] = settle_ps
    return figs


def pi_figures(steps_e_ps, steps_o_ps, base_e=200.0, base_o=230.0, hold_ps=800.0, settle_ps=410.0) -> dict:
    """model_clkpi's figures for given per-code delays (ps) above a base, codes 0..16 (17 entries), every
    window holding its code hold_ps past its edges and reading a crossing settle_ps after its change."""
    assert len(steps_e_ps) == 17 and len(steps_o_ps) == 17, "model_clkpi reads codes 0..16"
    figs = {f"t_pi_ps_{k}": base_e + x for k, x in enumerate(steps_e_ps)}
    figs.update({f"t_pib_ps_{k}": base_o + x for k, x in enumerate(steps_o_ps)})
    for k in range(17):
        figs[f"t_hold_ps_{k}"] = hold_ps
        figs[f"t_settle_ps_{k}"] = settle_ps
    return figs


def quadrant(step_ps: float, res_ps: float = 0.0) -> list:
    """model_clkpi's 17 readings: step_ps a code over codes 0..15, and code 16 a quarter period (250 ps)
    after code 0, plus res_ps."""
    return [step_ps * c for c in range(16)] + [250.0 + res_ps]


def rotated(step_ps: float) -> list:
    """The 64-code table (ps) that quadrant(step_ps) stands for: (c mod 16) x step + 250 x floor(c / 16)."""
    return [step_ps * (c % 16) + 250.0 * (c // 16) for c in range(64)]


def fine(step_ps: float) -> list:
    """A fine table of 21 codes: step_ps a code."""
    return [step_ps * k for k in range(21)]


def shared(step_ps: float) -> list:
    """A shared table of 64 codes: step_ps a code."""
    return [step_ps * c for c in range(64)]


def test_delay_tables_are_differences_against_code_0():
    """The tables are each code's delay minus code 0's, per edge: unequal tables stay apart (not swapped),
    fine (21 codes, model_clk) and shared (64 codes, model_clkpi), with code 0's drift per edge."""
    fields, notes = clock.dly_fields(run_of(dly_figures(fine(5.0), fine(9.0)), "model_clk"))
    assert fields["t_dly_e_s"][20] == pytest.approx(100e-12) and fields["t_dly_o_s"][20] == pytest.approx(180e-12), \
        f"tables {fields}"
    assert len(fields["t_dly_e_s"]) == 21 and len(fields["t_dly_o_s"]) == 21, "21 fine codes"
    assert fields["t_dly_e_s"][0] == 0.0 and fields["t_dly_o_s"][0] == 0.0, "entry 0 must be exactly 0"
    assert notes == {"t_dly_e_s": [], "t_dly_o_s": []}, f"monotonic tables flagged: {notes}"
    drift = clock.dly_table_notes(run_of(dly_figures(fine(5.0), fine(9.0)), "model_clk"),
                                  run_of(pi_figures(quadrant(7.0, 0.5), quadrant(11.0, -0.25), base_e=90.0,
                                                    base_o=131.0), "model_clkpi"))
    assert (drift["t_dly_e_s"]["code0_drift_ps"], drift["t_dly_o_s"]["code0_drift_ps"]) == (0.5, -0.25), \
        f"code 0's drift per edge: {drift}"
    assert (drift["t_cdly_e_s"]["rotation_residual_ps"], drift["t_cdly_o_s"]["rotation_residual_ps"]) == \
        pytest.approx((0.5, -0.25)), f"shared code 16's residual per edge: {drift}"
    assert drift["t_cdly_e_s"]["ps"][63] == pytest.approx(855.0) and drift["t_cdly_o_s"]["ps"][63] == pytest.approx(915.0), \
        f"shared tables in ps {drift}"
    fields, notes = clock.cdly_fields(run_of(pi_figures(quadrant(7.0), quadrant(11.0), base_e=90.0, base_o=131.0),
                                             "model_clkpi"))
    assert len(fields["t_cdly_e_s"]) == 64 and fields["t_cdly_o_s"][63] == pytest.approx(915e-12), f"{fields}"
    assert fields["t_cdly_e_s"] == pytest.approx([x * 1e-12 for x in rotated(7.0)]), "out's table: the rotated quadrant"
    assert fields["t_cdly_o_s"] == pytest.approx([x * 1e-12 for x in rotated(11.0)]), "out_b's: the rotated quadrant"
    assert fields["t_cdly_e_s"][0] == 0.0 and fields["t_cdly_o_s"][0] == 0.0, "entry 0 must be exactly 0"
    assert notes == {"t_cdly_e_s": [], "t_cdly_o_s": []}, f"monotonic shared tables flagged: {notes}"


def test_a_quadrant_that_does_not_rotate_is_an_error():
    """Code 16 more than 5 ps from code 0 + 250 ps (a clkpi that is not symmetric under a quarter-period
    rotation of its phases) is refused, either way and on either edge; 4.9 ps is read."""
    for res in (5.1, -5.1):
        with pytest.raises(BenchError, match=r"t_pi_ps_16 .* not symmetric under a quarter-period rotation"):
            clock.cdly_fields(run_of(pi_figures(quadrant(9.0, res), quadrant(14.0)), "model_clkpi"))
        with pytest.raises(BenchError, match=r"t_pib_ps_16 .* not symmetric"):
            clock.cdly_fields(run_of(pi_figures(quadrant(9.0), quadrant(14.0, res)), "model_clkpi"))
    fields, _ = clock.cdly_fields(run_of(pi_figures(quadrant(9.0, 4.9), quadrant(14.0, -4.9)), "model_clkpi"))
    assert fields["t_cdly_e_s"][16] == pytest.approx(250e-12), "code 16 comes from the rotation, not its reading"


def test_a_long_path_reads_past_one_clock_period():
    """A slow, cold path: 869 ps at code 0 and about 25 ps a code (1375 ps at fine code 20) reads whole;
    and the shared code's whole turn, 63 x 15.625 ps (984 ps), from model_clkpi's codes 0..16 read from 869 ps
    (code 16 at 1119 ps, past a period), each window from the one before's delay less 100 ps; the tables are each code's delay less code 0's (506 ps, 984.4 ps), with nothing wrapped or
    moved."""
    steps = fine(25.3)
    fields, notes = clock.dly_fields(run_of(dly_figures(steps, steps, base_e=869.1, base_o=869.3), "model_clk"))
    assert fields["t_dly_e_s"][20] == pytest.approx(506e-12), f"table {fields['t_dly_e_s']}"
    assert notes == {"t_dly_e_s": [], "t_dly_o_s": []}, f"a rising table is monotonic: {notes}"
    fields, notes = clock.cdly_fields(run_of(pi_figures(quadrant(15.625), quadrant(15.625), base_e=869.0,
                                                        base_o=870.0), "model_clkpi"))
    assert fields["t_cdly_e_s"][63] == pytest.approx(984.375e-12) and \
        fields["t_cdly_o_s"][63] == pytest.approx(984.375e-12), f"shared tables {fields}"
    assert fields["t_cdly_e_s"][0] == 0.0 and fields["t_cdly_o_s"][0] == 0.0, "entry 0 must be exactly 0"
    assert notes == {"t_cdly_e_s": [], "t_cdly_o_s": []}, f"a rising table is monotonic: {notes}"


def test_a_delay_beyond_the_search_window_is_an_error():
    """Fine code 0 is searched from 150 ps after its crossing (150 .. 1150 ps), shared code 0 from 50 ps
    (50 .. 1050 ps: clkpi alone, from its i phase), every other window from the one before's delay less
    100 ps to a period later: a reading outside (149 ps at fine code 0, 49 ps at shared code 0; at fine code
    7 a fall of 101 ps below code 6, or a rise of a whole period, the previous crossing's edge; at shared
    code 10 a fall of 101 ps below code 9, or a rise of a period at code 15) is refused, naming the code;
    100 ps below and 899 ps above the window before are read."""
    with pytest.raises(BenchError, match=r"t_ck_ps_0 = 149"):
        clock.dly_fields(run_of(dly_figures([0.0] * 21, [0.0] * 21, base_e=149.0), "model_clk"))
    for bad in (30.0 - 101.0, 30.0 + 900.0):
        steps = fine(5.0)
        steps[7] = bad
        with pytest.raises(BenchError, match=r"codes \[7[],]"):
            clock.dly_fields(run_of(dly_figures(steps, fine(9.0), base_e=869.0), "model_clk"))
    cd = quadrant(9.0)
    cd[10] = cd[9] - 101.0
    with pytest.raises(BenchError, match=r"t_pi_ps_K at codes \[10[],]"):
        clock.cdly_fields(run_of(pi_figures(cd, quadrant(14.0), base_e=400.0, base_o=400.0), "model_clkpi"))
    cd = quadrant(9.0)
    cd[15] = cd[14] + 1000.0
    with pytest.raises(BenchError, match=r"t_pib_ps_K at codes \[15[],]"):
        clock.cdly_fields(run_of(pi_figures(quadrant(9.0), cd), "model_clkpi"))
    with pytest.raises(BenchError, match=r"t_pi_ps_0 = 49"):
        clock.cdly_fields(run_of(pi_figures(quadrant(9.0), quadrant(14.0), base_e=49.0), "model_clkpi"))
    clock.cdly_fields(run_of(pi_figures(quadrant(9.0), quadrant(14.0), base_e=51.0), "model_clkpi"))
    steps = fine(5.0)
    steps[7], steps[8] = 30.0 - 100.0, 30.0 - 100.0 + 899.0
    steps[9:] = [steps[8] + 5.0 * k for k in range(1, 13)]
    fields, _ = clock.dly_fields(run_of(dly_figures(steps, fine(9.0), base_e=869.0), "model_clk"))
    assert fields["t_dly_e_s"][7] == pytest.approx(-70e-12) and fields["t_dly_e_s"][8] == pytest.approx(829e-12)


def test_a_window_that_did_not_hold_its_code_is_an_error():
    """A code that changed less than 50 ps after an edge it measured reached the pins (the edge ran
    through the next code), or a crossing read less than 300 ps after the code changed, is refused, on
    model_clk's 21 windows and code 0 again, and model_clkpi's 17 (shared codes 0..16)."""
    steps = fine(5.0)
    figs = dly_figures(steps, steps)
    figs["t_hold_ps_12"] = 49.0
    with pytest.raises(BenchError, match=r"codes \['12'\] an edge reached the pins"):
        clock.dly_fields(run_of(figs, "model_clk"))
    figs = dly_figures(steps, steps)
    figs["t_settle_ps_0_end"] = 299.0
    with pytest.raises(BenchError, match=r"codes \['0_end'\] the crossing read came"):
        clock.dly_fields(run_of(figs, "model_clk"))
    figs = dly_figures(steps, steps)
    del figs["t_hold_ps_3"]
    with pytest.raises(BenchError, match="t_hold_ps_3"):
        clock.dly_fields(run_of(figs, "model_clk"))
    figs = dly_figures(steps, steps)
    del figs["t_hold_ps_20"]
    with pytest.raises(BenchError, match="t_hold_ps_20"):
        clock.dly_fields(run_of(figs, "model_clk"))
    figs = pi_figures(quadrant(9.0), quadrant(14.0))
    figs["t_hold_ps_16"] = 49.0
    with pytest.raises(BenchError, match=r"model_clkpi: at codes \['16'\] an edge reached the pins"):
        clock.cdly_fields(run_of(figs, "model_clkpi"))
    figs = pi_figures(quadrant(9.0), quadrant(14.0))
    figs["t_settle_ps_8"] = 299.0
    with pytest.raises(BenchError, match=r"model_clkpi: at codes \['8'\] the crossing read came"):
        clock.cdly_fields(run_of(figs, "model_clkpi"))
    figs = pi_figures(quadrant(9.0), quadrant(14.0))
    del figs["t_settle_ps_16"]
    with pytest.raises(BenchError, match="t_settle_ps_16"):
        clock.cdly_fields(run_of(figs, "model_clkpi"))


def test_a_missing_delay_code_is_an_error():
    """A code the deck did not print (code 11 of ck_b; fine code 20 of ck; shared code 15 or 16 of out_b) is
    a BenchError naming the figure."""
    for missing in ("t_ckb_ps_11", "t_ck_ps_20"):
        figs = dly_figures(fine(5.0), fine(9.0))
        del figs[missing]
        with pytest.raises(BenchError, match=missing):
            clock.dly_fields(run_of(figs, "model_clk"))
    for missing in ("t_pib_ps_15", "t_pib_ps_16"):
        figs = pi_figures(quadrant(9.0), quadrant(14.0))
        del figs[missing]
        with pytest.raises(BenchError, match=f"model_clkpi: the deck printed no '{missing}"):
            clock.cdly_fields(run_of(figs, "model_clkpi"))


def test_a_delay_that_is_no_delay_is_an_error():
    """A reading outside its search window (negative, a fall of more than 100 ps below the code before's,
    or a period past it: the wrong edge found) is refused, naming the code."""
    for bad in (-250.0, 30.0 - 101.0, 30.0 + 900.0):
        steps = fine(5.0)
        steps[7] = bad
        with pytest.raises(BenchError, match=r"codes \[7[],]"):
            clock.dly_fields(run_of(dly_figures(steps, fine(9.0)), "model_clk"))


def test_a_non_monotonic_table_is_kept_and_recorded():
    """A table that falls between two codes is a measured fact: kept as measured, the falls recorded
    (codes 8 and 12 of ck only), not refused; in a falling table the step against it is recorded. Shared:
    one fall of out_b at code 10, kept and recorded in every quadrant (codes 10, 26, 42, 58); and a
    quadrant that rises 20 ps a code to code 8 and then falls 5 ps a code, with code 16 a quarter period on,
    is kept, its falls recorded at codes 9..15 of each quadrant."""
    steps = fine(5.0)
    steps[8], steps[12] = 30.0, 50.0          # 35 -> 30 at code 8, 55 -> 50 at code 12
    fields, notes = clock.dly_fields(run_of(dly_figures(steps, fine(9.0)), "model_clk"))
    assert fields["t_dly_e_s"][8] == pytest.approx(30e-12), f"the measured value is kept: {fields['t_dly_e_s']}"
    assert notes == {"t_dly_e_s": [8, 12], "t_dly_o_s": []}, f"falls recorded at {notes}"
    cd_o = quadrant(15.0)
    cd_o[10] = 15.0 * 9 - 3.0
    fields, notes = clock.cdly_fields(run_of(pi_figures(quadrant(14.0), cd_o), "model_clkpi"))
    assert fields["t_cdly_o_s"][42] == pytest.approx((132.0 + 500.0) * 1e-12), f"kept: {fields['t_cdly_o_s']}"
    assert notes == {"t_cdly_e_s": [], "t_cdly_o_s": [10, 26, 42, 58]}, f"shared falls recorded at {notes}"
    bent = [20.0 * c if c <= 8 else 160.0 - 5.0 * (c - 8) for c in range(16)] + [250.0]
    fields, notes = clock.cdly_fields(run_of(pi_figures(bent, quadrant(14.0), base_e=90.0), "model_clkpi"))
    assert fields["t_cdly_e_s"][8] == pytest.approx(160e-12) and fields["t_cdly_e_s"][63] == pytest.approx(875e-12), \
        f"the measured table is kept: {fields['t_cdly_e_s']}"
    assert notes == {"t_cdly_e_s": [c + 16 * q for q in range(4) for c in range(9, 16)], "t_cdly_o_s": []}, \
        f"the bent quadrant's falls at {notes}"
    # a falling table (a trim that takes delay off) is monotonic too; a rise inside it is the odd step
    down = fine(-4.0)
    down[5] = -12.0                            # -16 -> -12 at code 5, then -20 at code 6
    _, notes = clock.dly_fields(run_of(dly_figures(down, fine(9.0), base_e=300.0), "model_clk"))
    assert notes["t_dly_e_s"] == [5] and notes["t_dly_o_s"] == [], f"falling table: odd steps recorded at {notes}"


def test_clock_start_is_the_running_lines_common_mode():
    """The deck's start: the line's common mode (v_idle / RL + G vdd/2) / (1/RL + G) at the route's gm and rl
    codes: idle 1.116 V, RL[4] 15.9 kOhm, G[6] 6 uS, vdd 1.8 V give 1.0972 V (a swapped pair of codes, RL[6] and
    G[4], would give 1.1072 V; a G ten times as large 1.0105 V)."""
    p = ModelParams(corner="standin", vdd_v=VDD, temp_c=27.0)
    p.v_line_idle_v = 1.116
    p.rl_ohm = [math.inf] + [63.6e3 / k for k in range(1, 8)]
    p.g_s = [k * 1e-6 for k in range(8)]
    route = codes.PRESETS["long"]
    assert (route.gm_code, route.rl_code) == (6, 4), f"the long route's codes changed: {route}"
    v = clock.running_line_cm(p, route)
    g, g_rl = 6e-6, 4 / 63.6e3
    assert v == pytest.approx((1.116 * g_rl + g * 0.9) / (g_rl + g)) and v == pytest.approx(1.0972, abs=1e-4), v
    p.g_s = [k * 1e-5 for k in range(8)]
    assert clock.running_line_cm(p, route) == pytest.approx(1.0105, abs=1e-4), "G must pull towards vdd/2"


def test_delay_code_timing_is_the_checks_own():
    """The deck's delay-code timing (code_values) is set from the constants its read-outs are checked
    against: a window's crossing 300 ps after its change, edges 50 ps before the next, searches from 150 ps
    (code 0) and code 0's delay less 100 ps, the switch 400 ps before the crossing, windows sized 150 ps
    past the longest delay read; model_clkpi's the same but its search for code 0 from 50 ps (clkpi alone, from
    its i phase)."""
    assert clock.code_values() == {"t_settle": "300p", "t_skip": "150p", "t_back": "100p", "t_guard": "50p",
                                   "t_ahead": "100p", "t_lead": "400p"}
    assert clock.code_values(clock.T_SKIP_CDLY_PS) == {**clock.code_values(), "t_skip": "50p"}, \
        "model_clkpi's timing: code 0 searched from 50 ps, the rest as model_clk's"
    assert clock.T_LEAD_PS > clock.T_SETTLE_PS, "the crossing read must come after the code has settled"


def test_set_params_refuses_an_unknown_parameter():
    """Setting a parameter the deck body does not declare is an error, not a silent no-op."""
    body = "* t\n.param cs_code=12 gm_code=6\n"
    assert "cs_code=9 gm_code=6" in set_params(body, {"cs_code": 9}), "cs_code was not rewritten"
    with pytest.raises(BenchError, match="rl_code"):
        set_params(body, {"rl_code": 3})


def test_deck_without_its_last_line_fails(tmp_path):
    """A deck that ends without `<name>_done = 1` (cut short) is a failed run, not a partial result."""
    (tmp_path / "model_cut.sp").write_text("* model_cut -- a deck cut short\nr1 a 0 1k\nv1 a 0 1\n"
                                           ".control\nop\necho \"x_ff = 1\"\n.endc\n.end\n")
    env = standin_env(tmp_path)
    with pytest.raises(spice.SimulationError, match="model_cut_done"):
        run_bench(env, "model_cut", body_dir=tmp_path)


def test_missing_deck_body_is_an_error(tmp_path):
    """A deck body that is not there is a clear error naming the file."""
    with pytest.raises(BenchError, match="model_none.sp"):
        run_bench(standin_env(tmp_path), "model_none", body_dir=tmp_path)


def test_slicer_result_must_carry_every_slicer_field():
    """measure_slicer's dict must hold every slicer field and no unknown name."""
    p = ModelParams(corner="standin", vdd_v=VDD, temp_c=27.0)
    good = standin_slicer(None, 1.1, 1.12)
    bad = dict(good)
    del bad["hysteresis_mv"]
    with pytest.raises(BenchError, match="hysteresis_mv"):
        apply_slicer(p, bad, "standin")
    with pytest.raises(BenchError, match="no_such_field"):
        apply_slicer(p, {**good, "no_such_field": 1.0}, "standin")
    apply_slicer(p, good, "standin")
    assert set(SLICER_FIELDS) <= set(p.source), f"slicer fields without a source: {p.source}"


def test_route_without_an_enabled_segment_is_refused():
    """A cs code of 0 moves no bottom plate, so the decks' edge readings have nothing to read."""
    with pytest.raises(BenchError, match="enables no Cs segment"):
        driver.deck_values(codes.RouteCodes("x", 8.0, 0, 6, 4))
    assert driver.bot_seg(12) == 3 and driver.bot_seg(6) == 2 and driver.bot_seg(1) == 0, "wrong plate"


def test_rxclk_unwrapped_adds_the_whole_periods():
    """t_rxclk_rise is read modulo one period; the deck's stage-by-stage reading gives the whole
    periods: a path read as 129.7 ps whole and 1129.7 ps by stages (the slow corner's path over a
    period) is 1129.7 ps less half the duty error unwrapped, and a path under a period stays as read;
    stage readings that are not the whole reading plus whole periods are refused, and so is a missing one."""
    figs = {**CLK_FIGS, "t_ck_line_rise_ps": 129.7, "t_ck_line_rise_unwrapped_ps": 1129.7, "line_duty_err_ps": -2.0}
    run = run_of(figs, "model_clk")
    assert clock.rxclk_rise_unwrapped_ps(run) == pytest.approx(1130.7), "one whole period added, err/2 taken off"
    assert clock.rxclk_from_line(run)[0] * 1e12 == pytest.approx(130.7), "the parameter stays modulo a period"
    under = run_of({**figs, "t_ck_line_rise_unwrapped_ps": 129.7}, "model_clk")
    assert clock.rxclk_rise_unwrapped_ps(under) == pytest.approx(130.7), "a path under a period is as read"
    two = run_of({**figs, "t_ck_line_rise_unwrapped_ps": 2131.0}, "model_clk")
    assert clock.rxclk_rise_unwrapped_ps(two) == pytest.approx(2130.7), "two whole periods"
    with pytest.raises(BenchError, match="plus whole periods"):
        clock.rxclk_rise_unwrapped_ps(run_of({**figs, "t_ck_line_rise_unwrapped_ps": 629.7}, "model_clk"))
    with pytest.raises(BenchError, match="plus whole periods"):
        clock.rxclk_rise_unwrapped_ps(run_of({**figs, "t_ck_line_rise_unwrapped_ps": 29.7}, "model_clk"))
    with pytest.raises(BenchError, match="t_ck_line_rise_unwrapped_ps"):
        clock.rxclk_rise_unwrapped_ps(run_of(CLK_FIGS, "model_clk"))
