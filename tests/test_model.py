"""Known answers for the link model (gapcap/model.py): its network code, its timing and LinkModel.

The parameter file is the stand-in tests/cases/model_params_example.json (figures typed in from
the block headers, not measured; its clock-code tables 0 at every code, 64 shared and 21 fine);
the fast corner's file takes the made-up clock-code tables of tests/cases/clock_tables_standin.json
(tests/clock_tables.py); the tests check the model's equations, not those figures.
"""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from gapcap import channel_gen as cg
from gapcap import model as mdl
from gapcap import prbs
from gapcap import sparams as sp
from gapcap.params import ModelParams
from pathlib import Path

import clock_tables

CASE = Path(__file__).parent / "cases" / "model_params_example.json"
T = mdl.T_UI_S


@pytest.fixture(scope="module")
def params() -> ModelParams:
    """The stand-in parameters."""
    return ModelParams.from_json(CASE)


def lumped_route() -> mdl.Route:
    """A route of 1 nm with no end resistance: the network reduces to its lumped ends."""
    return mdl.Route("lumped", 1e-6, dataclasses.replace(mdl.channel_params(), r_end_ohm=0.0))


def lumped_params(p: ModelParams, cs_f: float, g_s: float, rl_ohm: float, c_load_f: float) -> ModelParams:
    """Driver cs code 1 = cs_f, gm code 1 = g_s, rl code 1 = rl_ohm; C_tx = Cs alone; no pads; the
    load C = c_load_f (no slicer input C)."""
    cs = list(p.cs_on_f)
    cs[1] = cs_f
    g = list(p.g_s)
    g[1] = g_s
    rl = list(p.rl_ohm)
    rl[1] = rl_ohm
    return dataclasses.replace(p, cs_on_f=cs, g_s=g, rl_ohm=rl, c_tx_f=cs_f, c_pad_f=0.0, r_pad_ohm=0.0,
                               c_rx_f=c_load_f, c_in_slicer_f=0.0)


LONG_GRID = mdl.Grid(df_hz=1.0 / 1e-6, n_h=10001, dt_s=T / 32, n_t=2000 * 32)   # 1 us period, to 10 GHz


def ramp_step(t: np.ndarray, tau_s: float, tr_s: float) -> np.ndarray:
    """Response of a first-order lag (unit DC gain) to a 0 -> 1 ramp of tr starting at t = 0:
    R(t) = (t - tau (1 - e^{-t/tau})) / tr for t >= 0, S(t) = R(t) - R(t - tr)."""
    def r(x):
        x = np.maximum(x, 0.0)
        return (x - tau_s * (1 - np.exp(-x / tau_s))) / tr_s
    return r(t) - r(t - tr_s)


def test_rc_step_closed_form(params):
    """A Gm-only driver (G into R || C, no Cs) through the model's whole network code on a 1-nm
    route: the differential pulse equals vdd G/(G + 1/R) x (two ramp-step responses of tau =
    C/(G + 1/R)) within 0.2 % of its level; a tau off by 2 would miss by far more."""
    g, r, c = 50e-6, 20e3, 2e-12
    p = lumped_params(params, 0.0, g, r, c)
    h, _ = mdl.data_transfers(p, lumped_route(), 0, 1, 1, LONG_GRID.f_hz)
    te = 100e-12
    width, centre = 100e-9, 200e-9
    y = mdl.synthesis_v(LONG_GRID, h, width, te, centre, 0.5 * p.vdd_v)
    t = LONG_GRID.t_s
    tau = c / (g + 1 / r)
    level = p.vdd_v * g / (g + 1 / r)             # differential: each side moves vdd G/(G + 1/R)
    t_a = centre - width / 2 - te / 2
    want = level * (ramp_step(t - t_a, tau, te) - ramp_step(t - t_a - width, tau, te))
    err = np.max(np.abs(y - want)[t < 600e-9])
    assert err < 2e-3 * level, f"RC pulse differs from the closed form by {err * 1e3:.3f} mV (level {level * 1e3:.1f} mV)"
    wrong = level * (ramp_step(t - t_a, 2 * tau, te) - ramp_step(t - t_a - width, 2 * tau, te))
    assert np.max(np.abs(y - wrong)) > 50 * err, "the check cannot tell tau from 2 tau"


def test_norton_dc_hf_and_flat(params):
    """Cs and G into RL || Cwire (lumped): a step per side is dc + (hf - dc) exp(-t/tau) with
    hf = vdd Cs/(Cs + Cwire) (right after the edge), dc = vdd G RL/(1 + G RL) (long after it) and
    tau = (Cs + Cwire)/(G + 1/RL); with Cs/G = RL Cwire it is flat (within 0.5 % from 2 ns to
    400 ns); with G doubled the late level follows the doubled G."""
    cs, cw, rl = 194.4e-15, 1.941e-12, 15.9e3
    g_flat = cs / (rl * cw)
    te = 150e-12
    t = LONG_GRID.t_s
    t_edge = 100e-9
    for g in (g_flat, 2 * g_flat):
        p = lumped_params(params, cs, g, rl, cw)
        h, _ = mdl.data_transfers(p, lumped_route(), 1, 1, 1, LONG_GRID.f_hz)
        # a 600-ns pulse: its rising edge at 100 ns stands in for a step. The symbol moves by 1
        # (-1 -> 0), half of a 0 -> vdd step of the plates, so the differential response equals
        # one side's response to a full step
        y = mdl.synthesis_v(LONG_GRID, h, 600e-9, te, t_edge + 300e-9, 0.5 * p.vdd_v)
        hf = p.vdd_v * cs / (cs + cw)
        dc = p.vdd_v * g * rl / (1 + g * rl)
        # one pole: y(t) = dc + (hf - dc) exp(-t / tau), tau = (Cs + Cwire) / (G + 1/RL)
        tau = (cs + cw) / (g + 1 / rl)
        for dt in (2e-9, 20e-9):
            got = np.interp(t_edge + dt, t, y)
            want = dc + (hf - dc) * math.exp(-dt / tau)
            assert abs(got - want) < 0.005 * hf, \
                f"G = {g:.3g} S: level {dt * 1e9:.0f} ns after the edge {got * 1e3:.2f} mV, want {want * 1e3:.2f} mV (hf {hf * 1e3:.2f}, dc {dc * 1e3:.2f})"
        late = np.interp(t_edge + 500e-9, t, y)
        assert abs(late - dc) < 0.005 * dc, f"G = {g:.3g} S: level after 500 ns {late * 1e3:.2f} mV, want vdd G RL/(1+G RL) = {dc * 1e3:.2f} mV"
        seg = y[(t > t_edge + 2e-9) & (t < t_edge + 400e-9)]
        spread = (seg.max() - seg.min()) / hf
        if g == g_flat:
            assert spread < 0.005, f"flat condition Cs/G = RL Cwire: the step moves by {100 * spread:.2f} %"
        else:
            assert spread > 0.3, f"G doubled: the step should rise towards the higher DC level, moved {100 * spread:.1f} %"


def line_per_m_lossless(l_h_per_m: float, c_f_per_m: float, f: np.ndarray):
    """Z' = s L, Y' = s C for one conductor (1 x 1 stacks)."""
    s = mdl.s_of(f)
    return (s * l_h_per_m)[:, None, None], (s * c_f_per_m)[:, None, None]


def test_lossless_line_delay():
    """A lossless line (L, C per mm, R = G = 0) between matched ends: exact ABCD gives |H| = 1/2
    and a delay of len sqrt(L C) (8 mm: 73.98 ps) at every frequency; the 256-section ladder's
    pulse crosses 50 % at the same delay within 0.5 ps."""
    l_m, c_m, length = 0.45e-6, 0.19e-9, 8e-3
    z0 = math.sqrt(l_m / c_m)
    delay = length * math.sqrt(l_m * c_m)
    f = np.arange(1, 2001) * 10e6
    z, y = line_per_m_lossless(l_m, c_m, f)
    t_ex = mdl.distributed_abcd(z, y, length)
    h_ex, _ = sp.terminated_transfer(t_ex, [z0], [z0])
    h = h_ex[:, 0, 0]
    assert np.allclose(np.abs(h), 0.5, atol=1e-9), "matched lossless line: |H| must be 1/2"
    d = -np.unwrap(np.angle(h)) / (2 * np.pi * f)
    assert np.allclose(d, delay, rtol=1e-9), f"exact line delay {d.min() * 1e12:.3f}..{d.max() * 1e12:.3f} ps, want {delay * 1e12:.3f} ps"
    grid = mdl.Grid(df_hz=1 / (64 * T), n_h=int(40e9 * 64 * T) + 1, dt_s=T / 256, n_t=64 * 256)
    z, y = line_per_m_lossless(l_m, c_m, grid.f_hz)
    t_lad = mdl.ladder_abcd(z, y, length, 256)
    h_lad, _ = sp.terminated_transfer(t_lad, [z0], [z0])
    tr, start = 30e-12, 1e-9
    out = mdl.synthesis_v(grid, h_lad[:, 0, 0], T, tr, start + T / 2, 2.0)
    t = grid.t_s
    k = np.flatnonzero((out[:-1] < 0.5) & (out[1:] >= 0.5))[0]
    t50 = t[k] + (0.5 - out[k]) / (out[k + 1] - out[k]) * (t[k + 1] - t[k])
    assert abs((t50 - start) - delay) < 0.5e-12, f"ladder pulse delay {(t50 - start) * 1e12:.2f} ps, want {delay * 1e12:.2f} ps"


def test_route_ladder_is_the_generators_and_agrees_with_the_exact_line():
    """The model's route is the generator's ladder (50-ohm transfer equal to channel_gen's to 1e-9);
    against the exact distributed line of the same Z', Y' its SDD21 differs < 0.01 dB at 1 and
    5 GHz (8 mm), and spice/channel.spice's header states the values the model uses."""
    r = mdl.route_of("long")
    f = np.array([1e9, 5e9])
    t = mdl.route_abcd(r, f)
    zr = np.full(4, 50.0)
    h_far, h_near = sp.terminated_transfer(t, zr, zr)
    g_far, g_near = cg.model_transfer(r.channel, r.len_mm, f)
    assert np.allclose(h_far, g_far, atol=1e-9) and np.allclose(h_near, g_near, atol=1e-9), \
        "the model's route ABCD is not the generator's ladder"
    z, y = mdl.line_per_m(r.channel, f)
    t_ex = mdl.distributed_abcd(z, y, r.len_mm * 1e-3, r.channel.r_end_ohm)
    e_far, _ = sp.terminated_transfer(t_ex, zr, zr)
    d_db = sp.db(sp.diff_transfer(h_far, (0, 1), (0, 1))) - sp.db(sp.diff_transfer(e_far, (0, 1), (0, 1)))
    assert np.all(np.abs(d_db) < 0.01), f"ladder vs exact line SDD21: {d_db} dB"
    hv = mdl.header_values()
    for k, v in hv.items():
        assert math.isclose(getattr(r.channel, k), v, rel_tol=1e-9), \
            f"spice/channel.spice states {k} = {v}, the model uses {getattr(r.channel, k)}"


def test_superposition_of_two_pulses(params):
    """Bits 1, 1 (at k = 0, 1) on a quiet line of zeros: the waveform minus the all-zeros one is
    2 p(t) + 2 p(t - T) (d goes from -1 to +1), to 1e-9 V; LinkModel's sampled levels are the same
    sums of the same pulses."""
    ps = mdl.pulse_set(params, "long", 12, 6, 4)
    t = np.arange(0, 20e-9, T / 64)
    zeros_a = np.zeros(60, dtype=np.uint8)
    bits = np.zeros(40, dtype=np.uint8)
    bits[:2] = 1
    v = (mdl.waveform_v(ps, bits, zeros_a, t, history="zeros")
         - mdl.waveform_v(ps, np.zeros(40, dtype=np.uint8), zeros_a, t, history="zeros"))
    def p_of(tt):  # one period of p as a causal kernel (nothing before t = 0)
        return np.interp(tt, ps.grid.t_s, ps.p_v, left=0.0)
    want = 2 * p_of(t) + 2 * p_of(t - T)
    assert np.max(np.abs(v - want)) < 1e-9, f"superposition off by {np.max(np.abs(v - want)):.3g} V"
    assert np.max(np.abs(want)) > 0.2, "the pulses are too small for the check to mean anything"
    # LinkModel: levels of stream bits after sending a PRBS, against the direct sum over cursors
    m = mdl.LinkModel(params, "long", latency_bits=21)
    sent = prbs.prbs7(8 * 40)
    for w in sent.reshape(-1, 8):
        m.run(w)
    cset = m.code_set(12, 6, 4)
    for s, name, tau in ((0, "e", ps.tau_e_s), (1, "o", ps.tau_o_s)):
        first = 8 * 30 + s
        got = m._levels(cset[name], first)
        assert cset[name][3] == 0, "no clock delay: each slicer decides its own bit"
        d = 2.0 * sent - 1.0
        agg = 2.0 * prbs.prbs(511, 9, 0x1AB) - 1.0
        for i in range(4):
            n = first + 2 * i
            j = np.arange(-n_pre_of(tau), 505 - n_pre_of(tau))        # one period of cursors
            dn = np.where(n - j >= 0, d[np.clip(n - j, 0, None)], -1.0)
            vv = np.sum(dn * mdl.periodic_at(ps.grid, ps.p_v, tau + j * T))
            jx = np.arange(-n_pre_of(tau), 505 - n_pre_of(tau))
            vv += np.sum(agg[(n - jx) % 511] * mdl.periodic_at(ps.grid, ps.x_v, tau + jx * T))
            assert abs(got[i] - vv) < 2e-4, f"slicer {name}, bit {n}: LinkModel level {got[i]:.5f} V, direct sum {vv:.5f} V"


def n_pre_of(tau_s: float) -> int:
    """Bits sent after a bit that reach its sampling instant (as model.cursors counts them)."""
    return int(math.floor(tau_s / T))


def test_start_up_enters_the_periodic_steady_state(params):
    """A slow single-pole line (Cs 1 pF and G 16.7 uS into RL 15 kOhm || 1 pF, lumped: tau =
    (Cs + C)/(G + 1/RL) = 24 ns, DC gain G RL/(1 + G RL) = 0.2 against Cs/(Cs + C) = 0.5 at the
    edges) carrying 1110 repeated (mean symbol +1/2): in its periodic steady state the line's mean
    over one period is vdd x 1/2 x G RL/(1 + G RL) = 180 mV. With the pattern's own period before
    bit 0 (the default history) the waveform is already that, over the 4 bits after the 24 that
    model_eye skips (within 1 %) and from bit 0 on (periodic to 0.1 % of the level); with zeros
    before bit 0 (the start-up before) the same 4 bits read about -150 mV, still 1.5 time
    constants from the level (off by more than the level itself: a factor of 2 shows)."""
    cs, g, rl, c = 1e-12, 1 / 60e3, 15e3, 1e-12
    p = lumped_params(params, cs, g, rl, c)
    ps = mdl.pulse_set(p, lumped_route(), 1, 1, 1)
    bits = np.tile(np.array([1, 1, 1, 0], dtype=np.uint8), 72)
    assert mdl.pattern_period(bits) == 4, "1110 repeated has a period of 4 bits"
    zeros_a = np.zeros(bits.size + 40, dtype=np.uint8)
    want = p.vdd_v * 0.5 * g * rl / (1 + g * rl)
    t = 24 * T + np.arange(0, 4 * T, T / 128)            # one period after the 24 skipped bits
    v_per = mdl.waveform_v(ps, bits, zeros_a, t)
    v_zero = mdl.waveform_v(ps, bits, zeros_a, t, history="zeros")
    assert abs(v_per.mean() - want) < 0.01 * want, \
        f"periodic start: mean {v_per.mean() * 1e3:.2f} mV over bits 24..27, steady state {want * 1e3:.2f} mV"
    assert abs(v_zero.mean() - want) > want, \
        f"zeros before bit 0: mean {v_zero.mean() * 1e3:.2f} mV should still be far from {want * 1e3:.2f} mV"
    t0 = np.arange(0, 40 * T, T / 32)
    drift = np.max(np.abs(mdl.waveform_v(ps, bits, zeros_a, t0) - mdl.waveform_v(ps, bits, zeros_a, t0 + 4 * T)))
    assert drift < 1e-3 * want, f"the periodic start is not periodic from bit 0: {drift * 1e3:.3f} mV in one period"


def test_history_of_the_line_before_bit_0():
    """history_symbols: the period of PRBS7 in the lane's 288 bits is 127 and the bits before bit 0
    continue it (bit -1 is bit 126), zeros give -1, rest gives 0, a bit run with no repeat is
    repeated whole; an unknown history or an empty pattern is refused with the reason."""
    sent = prbs.prbs7(8 * 36, seed=mdl.DATA_SEED)
    assert mdl.pattern_period(sent) == 127, f"PRBS7's period in 288 bits: {mdl.pattern_period(sent)}"
    h = mdl.history_symbols(sent, 300)
    assert h[-1] == 2.0 * sent[126] - 1 and h[-127] == 2.0 * sent[0] - 1, "the history continues the pattern backwards"
    assert np.array_equal(h[-254:-127], h[-127:]), "the history repeats with the pattern's period"
    assert np.all(mdl.history_symbols(sent, 5, "zeros") == -1.0) and np.all(mdl.history_symbols(sent, 5, "rest") == 0.0)
    odd = np.array([1, 0, 0, 1, 1], dtype=np.uint8)
    assert mdl.pattern_period(odd) == 5 and np.array_equal(mdl.history_symbols(odd, 5), 2.0 * odd - 1), \
        "a pattern with no repeat inside it is repeated whole"
    with pytest.raises(ValueError, match="history"):
        mdl.history_symbols(sent, 5, "steady")
    with pytest.raises(ValueError, match="bits"):
        mdl.history_symbols(np.array([], dtype=np.uint8), 5)


def test_trim_decode():
    """Sign-magnitude: bit 5 = 0 up (+), 1 down (-); 000000 and 100000 are both the mid code; out of range fails."""
    assert mdl.trim_signed(0) == 0 and mdl.trim_signed(32) == 0, "both mid codes must decode to 0"
    assert mdl.trim_signed(1) == 1 and mdl.trim_signed(33) == -1, "code 1 is +1, code 33 is -1"
    assert mdl.trim_signed(31) == 31 and mdl.trim_signed(63) == -31, "full scale is +-31"
    assert mdl.trim_signed(0b010110) == 22 and mdl.trim_signed(0b110110) == -22, "magnitude bits 4..0"
    with pytest.raises(ValueError, match="6-bit"):
        mdl.trim_signed(64)


def quiet(p: ModelParams) -> ModelParams:
    """The parameters with no noise and no hysteresis."""
    return dataclasses.replace(p, v_noise_rms_v=0.0, v_noise_slicer_rms_v=0.0, hysteresis_mv=0.0)


def test_trim_moves_the_threshold_through_the_model(params):
    """A dead link (v = 0) with no noise: trim 000001 (threshold up) decides 0, 100001 (down) 1,
    both mid codes decide on the noise-free 0 V as 0 (0 > 0 is false); the even and odd slicers
    follow their own registers."""
    m = mdl.LinkModel(quiet(params), "long", dead=True)
    m.set_rx_codes(4, 0b000001, 0b100001)
    e, o = m.run(np.ones(8, dtype=np.uint8))
    assert not e.any() and o.all(), f"trim_e up, trim_o down: got even {e}, odd {o}"
    m.set_rx_codes(4, 0b100001, 0b000001)
    e, o = m.run(np.ones(8, dtype=np.uint8))
    assert e.all() and not o.any(), f"trim_e down, trim_o up: got even {e}, odd {o}"
    for mid in (0, 32):
        m.set_rx_codes(4, mid, mid)
        e, o = m.run(np.ones(8, dtype=np.uint8))
        assert not e.any() and not o.any(), f"mid code {mid:06b} at 0 V must decide 0"


@pytest.mark.parametrize("latency", [21, 20])
def test_latency_and_even_odd_order(params, latency):
    """With no noise the received stream (even[i] at 8 w + 2 i, odd[i] at 8 w + 2 i + 1) equals the
    sent stream delayed by latency_bits, for an odd and an even latency (zeros before the stream)."""
    m = mdl.LinkModel(quiet(params), "long", latency_bits=latency)
    sent = prbs.prbs7(8 * 60)
    rx = np.zeros(sent.size, dtype=np.uint8)
    for w, word in enumerate(sent.reshape(-1, 8)):
        e, o = m.run(word)
        assert e.dtype == np.uint8 and o.dtype == np.uint8 and e.shape == (4,) and o.shape == (4,), \
            "run() returns two arrays of 4 np.uint8"
        rx[8 * w: 8 * w + 8: 2] = e
        rx[8 * w + 1: 8 * w + 8: 2] = o
    want = np.concatenate([np.zeros(latency, dtype=np.uint8), sent[:-latency]])
    bad = np.flatnonzero(rx != want)
    assert bad.size == 0, f"latency {latency}: {bad.size} bits differ from the sent stream delayed, first at {bad[:5]}"
    assert not np.array_equal(rx, np.concatenate([np.zeros(latency + 1, dtype=np.uint8), sent[:-latency - 1]])), \
        "the check cannot tell a one-bit shift"


@pytest.mark.parametrize("mode", ["dead", "idle"])
def test_dead_and_idle_carry_no_data(params, mode):
    """Dead or idle: with the same noise seed, two different sent patterns give the same decisions
    (noise against the threshold alone), while a live link's decisions follow the data."""
    outs = []
    for pattern in (prbs.prbs7(8 * 30), 1 - prbs.prbs7(8 * 30)):
        for live in (False, True):
            m = mdl.LinkModel(params, "long", seed=7, dead=(mode == "dead" and not live))
            if mode == "idle" and not live:
                m.set_tx_codes(12, 6, 1)
            got = np.concatenate([np.concatenate(m.run(w)) for w in pattern.reshape(-1, 8)])
            outs.append((live, got))
    dead_a, dead_b = [g for live, g in outs if not live]
    live_a, live_b = [g for live, g in outs if live]
    assert np.array_equal(dead_a, dead_b), f"{mode}: the decisions depend on the sent data"
    assert not np.array_equal(live_a, live_b), "a live link's decisions must depend on the data"
    assert 0 < dead_a.mean() < 1, f"{mode}: the noise at the mid code should give both 0 and 1 ({dead_a.mean():.2f})"


def test_codes_are_checked(params):
    """Codes out of range and a malformed bit vector fail clearly."""
    m = mdl.LinkModel(params, "long")
    with pytest.raises(ValueError, match="cs"):
        m.set_tx_codes(16, 6, 0)
    with pytest.raises(ValueError, match="trim_o"):
        m.set_rx_codes(4, 0, 64)
    with pytest.raises(ValueError, match="8 bits"):
        m.run(np.ones(7, dtype=np.uint8))
    with pytest.raises(ValueError, match="route"):
        mdl.LinkModel(params, "medium")


def test_garbled_parameter_file_fails(tmp_path, capsys):
    """A parameter file that is not JSON, or lacks a field, fails with a message naming the problem
    (ModelParams.from_json and the model's command line, exit code 2)."""
    text = CASE.read_text()
    bad = tmp_path / "garbled.json"
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="not JSON"):
        ModelParams.from_json(bad)
    assert mdl.main(["--params", str(bad)]) == 2, "the model's command line must fail on a garbled file"
    assert "not JSON" in capsys.readouterr().err, "the failure must say what is wrong"
    short = tmp_path / "missing.json"
    short.write_text(text.replace('"t_rj_rms_s"', '"t_rj_typo_s"'))
    with pytest.raises(ValueError, match="missing"):
        ModelParams.from_json(short)


def test_model_eye_runs_the_lanes_eye_code(params):
    """model_eye at the long presets on the stand-in file: the eye's height and width equal the
    eye's definition worked here by hand on the same waveform (lowest 1 minus highest 0 per phase,
    64 phases a UI; the width where every 1 is above 0 V and every 0 below), within 0.5 mV and
    1/64 UI; the height lies between the pulse's peak-distortion bound and twice its main cursor
    at the best phase; and both equal the figures docs/model.md records for this file (304.2 mV,
    0.988 UI) within 1 % and 0.005 UI. A cs code halved gives a clearly smaller eye."""
    from gapcap import prbs
    e = mdl.model_eye_full(params, "long", (12, 6, 4))
    assert abs(e.height_mv - 304.20) < 3.0 and abs(e.width_ui - 0.9882) < 0.005, \
        f"eye {e.height_mv:.2f} mV, {e.width_ui:.4f} UI; docs/model.md records 304.2 mV, 0.988 UI"
    assert e.n_bits > 200, f"too few bits counted: {e.n_bits}"
    # the definition by hand, on the waveform model_eye_full builds
    ps = mdl.pulse_set(params, "long", 12, 6, 4)
    sent = prbs.prbs7(8 * 36, seed=mdl.DATA_SEED)
    t_stop = len(sent) * T + 16e-9
    agg = prbs.prbs(int(t_stop / T) + 2, mdl.AGG_ORDER, mdl.AGG_SEED)
    t = np.arange(0.0, t_stop, T / 64)
    v = mdl.waveform_v(ps, sent, agg, t)
    k = np.arange(24, len(sent) - 2)
    b = sent[k]
    phases = np.arange(-32, 96) / 64            # half a UI either side: a run may cross the boundary
    top, bot = [], []
    for ph in phases:
        s_k = np.interp(e.t0_s + (k + ph) * T, t, v)
        top.append(s_k[b == 1].min())
        bot.append(s_k[b == 0].max())
    top, bot = np.array(top), np.array(bot)
    h = top - bot
    j = int(np.argmax(h))
    assert abs(h[j] * 1e3 - e.height_mv) < 0.5, f"by hand {h[j] * 1e3:.2f} mV, model_eye {e.height_mv:.2f} mV"
    open_ = (top > 0) & (bot < 0)
    lo, hi = j, j
    while lo > 0 and open_[lo - 1]:
        lo -= 1
    while hi < len(phases) - 1 and open_[hi + 1]:
        hi += 1
    assert abs((hi - lo) / 64 - e.width_ui) <= 1.5 / 64, \
        f"by hand {(hi - lo) / 64:.4f} UI open at 0 V, model_eye {e.width_ui:.4f} UI"
    c, n_pre = ps.taps(e.t0_s + phases[j] * T)
    c0 = c[n_pre]
    isi = np.abs(c).sum() - abs(c0)
    assert 2 * (c0 - isi) * 1e3 - 30.0 < e.height_mv <= 2 * c0 * 1e3 + 30.0, \
        f"eye {e.height_mv:.1f} mV outside [2 (c0 - ISI), 2 c0] = [{2e3 * (c0 - isi):.1f}, {2e3 * c0:.1f}] mV " \
        f"(30 mV allowed for the neighbour's crosstalk)"
    fig = mdl.model_eye(params, "long", (6, 6, 4))
    h6, _ = fig
    assert fig.height_mv == h6, "model_eye's result unpacks as (height_mv, width_ui) and names them"
    assert h6 < 0.75 * e.height_mv, f"cs 6 eye {h6:.1f} mV is not clearly below cs 12's {e.height_mv:.1f} mV"


def equivalent_deck(p: ModelParams, len_mm: float, cs: int, gm: int, rl: int) -> str:
    """The model's own circuit (equations 1-5) in ngspice around spice/channel.spice: each driver
    side a PWL bottom plate with Cs_on and 1/G to the pin, C_tx - Cs_on to ground; pads as C_pad
    and r_pad; loads RL to 1.1 V with c_rx (+ 2 c_in_slicer on the victim). Instance v pulses the
    victim (p +, n -) for one UI, instance x the aggressor; the other pair rests at mid-rail."""
    te = mdl.t_edge_s(p)
    half = 0.5 * p.vdd_v

    def pwl(t50: float, sign: int) -> str:
        pts = [(0, half), (t50 - te / 2, half), (t50 + te / 2, half + sign * half),
               (t50 + T - te / 2, half + sign * half), (t50 + T + te / 2, half)]
        return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pts) + ")"

    lines = ["* the link model's equivalent circuit around spice/channel.spice",
             f".include {cg.CHANNEL_FILE}", "vref ref 0 1.1"]
    for inst, t_first, pulsed in (("v", p.t_tx_data_s, (0, 1)), ("x", mdl.T_AGG_DELAY_S + p.t_tx_clk_s, (2, 3))):
        nodes = []
        for k, side in enumerate(("vp", "vn", "ap", "an")):
            src = pwl(t_first, +1 if k % 2 == 0 else -1) if k in pulsed else f"dc {half}"
            b, tx, bt, br, rx = (f"{inst}_{nm}_{side}" for nm in ("bot", "tx", "btx", "brx", "rx"))
            lines += [f"vb_{inst}_{side} {b} 0 {src}",
                      f"cs_{inst}_{side} {b} {tx} {p.cs_on_f[cs]:.6e}",
                      f"ctx_{inst}_{side} {tx} 0 {p.c_tx_f - p.cs_on_f[cs]:.6e}",
                      f"rp1_{inst}_{side} {tx} {bt} {p.r_pad_ohm}", f"cp1_{inst}_{side} {bt} 0 {p.c_pad_f:.6e}",
                      f"cp2_{inst}_{side} {br} 0 {p.c_pad_f:.6e}", f"rp2_{inst}_{side} {br} {rx} {p.r_pad_ohm}",
                      f"rl_{inst}_{side} {rx} ref {p.rl_ohm[rl]:.6e}",
                      f"crx_{inst}_{side} {rx} 0 {p.c_rx_f + (2 * p.c_in_slicer_f if k < 2 else 0):.6e}"]
            if p.g_s[gm] > 0:
                lines.append(f"rg_{inst}_{side} {b} {tx} {1 / p.g_s[gm]:.6e}")
            nodes.append((bt, br))
        (a1, b1), (a2, b2), (a3, b3), (a4, b4) = nodes
        lines.append(f"xch_{inst} {a1} {a2} {b1} {b2} {a3} {a4} {b3} {b4} 0 channel len_mm={len_mm:g}")
    lines += [".options reltol=1e-4 abstol=1e-15 vntol=1e-9", ".tran 1p 30n 0 2p", ".control", "run",
              "wrdata eqv.txt v(v_rx_vp)-v(v_rx_vn) v(x_rx_vp)-v(x_rx_vn)", "echo eqv_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_network_against_ngspice_equivalent_circuit(params, tmp_path):
    """The model's victim pulse and the aggressor's FEXT pulse (long route, codes 12/6/4) against
    ngspice on the same linear circuit with spice/channel.spice: within 0.5 % of the victim's peak
    over 30 ns (one ngspice run, one thread)."""
    from gapcap import spice
    ps = mdl.pulse_set(params, "long", 12, 6, 4)
    spice.run_deck(equivalent_deck(params, 8.0, 12, 6, 4), tmp_path, name="eqv", done="eqv_done")
    d = spice.read_wrdata(tmp_path / "eqv.txt", ["vic", "agg"])
    t = d["time"]
    peak = np.max(ps.p_v)
    ev = np.max(np.abs(mdl.periodic_at(ps.grid, ps.p_v, t) - d["vic"]))
    ex = np.max(np.abs(mdl.periodic_at(ps.grid, ps.x_v, t) - d["agg"]))
    assert ev < 5e-3 * peak, f"victim pulse: model and ngspice differ by {ev * 1e3:.3f} mV (peak {peak * 1e3:.1f} mV)"
    assert ex < 5e-3 * peak, f"FEXT pulse: model and ngspice differ by {ex * 1e3:.3f} mV (peak FEXT {np.max(np.abs(d['agg'])) * 1e3:.2f} mV)"
    assert np.max(np.abs(d["agg"])) > 1e-4, "the FEXT pulse is too small for its check to mean anything"


def test_clock_crossings_and_sampling_instants(params):
    """A Gm-only clock driver into R || C (1-nm route, 1-ps edges): the 1 GHz square wave's rising
    0-V crossing comes tau ln(1 + tanh(H / 2 tau)) after the plates' edge (the plates rise t_pi +
    t_tx_clk after the i phase; H = 500 ps, tau =
    C/(G + 1/R): the first-order lag's periodic steady state), the falling one 500 ps later; the
    odd slicer's instant is then the even one's + (t_rxclk_fall - t_rxclk_rise), the skew of the two
    clock edges at the slicers' pins (the model's line itself has none)."""
    g, r, c = 50e-6, 20e3, 1.4e-12
    p = lumped_params(params, 0.0, g, r, c)
    p = dataclasses.replace(p, c_clkrx_in_f=0.0, t_bot_rise_s=0.8e-12, t_bot_fall_s=0.8e-12,
                            t_rxclk_rise_s=292e-12, t_rxclk_fall_s=312e-12)
    tau = c / (g + 1 / r)
    t_cr, t_cf = mdl.clock_crossings_s(p, lumped_route(), 0, 1, 1)
    want = (mdl.T_CLK_RISE0_S + p.t_pi_s + p.t_tx_clk_s + tau * math.log(1 + math.tanh(250e-12 / tau))) % 1e-9
    assert abs(t_cr - want) < 0.5e-12, f"rising crossing at {t_cr * 1e12:.2f} ps, want {want * 1e12:.2f} ps (tau {tau * 1e12:.0f} ps)"
    assert abs((t_cf - t_cr) % 1e-9 - 500e-12) < 0.2e-12, f"falling crossing {(t_cf - t_cr) * 1e12:.2f} ps after the rising one, want 500 ps"
    ps = mdl.pulse_set(p, lumped_route(), 0, 1, 1)
    d = (ps.tau_o_s - ps.tau_e_s + T / 2) % T - T / 2
    assert abs(d - 20e-12) < 0.3e-12, f"odd minus even instant {d * 1e12:.2f} ps, want the pins' 20 ps skew"
    assert abs(ps.tau_e_s - ps.t_mid_s) <= T / 2 + 1e-15, "the even instant is within half a UI of the pulse centre"


def test_clock_delay_moves_the_instants(params):
    """set_clock_delay: a small delay moves both instants by it (same bits decided); one UI of
    delay makes each slicer decide the next bit (the stream comes out one bit earlier)."""
    sent = prbs.prbs7(8 * 40)
    runs = {}
    for delay in (0.0, 50e-12, T):
        m = mdl.LinkModel(quiet(params), "long", latency_bits=21)
        m.set_clock_delay(delay)
        rx = np.zeros(sent.size, dtype=np.uint8)
        for w, word in enumerate(sent.reshape(-1, 8)):
            e, o = m.run(word)
            rx[8 * w: 8 * w + 8: 2] = e
            rx[8 * w + 1: 8 * w + 8: 2] = o
        cset = m.code_set(12, 6, 4)
        runs[delay] = (rx, cset)
    ps = runs[0.0][1]["pulses"]
    assert np.array_equal(runs[0.0][0][21:], sent[:-21]), "no delay: the stream delayed by 21 bits"
    assert np.array_equal(runs[T][0][20:-1], sent[:-21]), "one UI of clock delay: each slicer decides the next bit"
    assert runs[T][1]["e"][3] == 1 and runs[50e-12][1]["e"][3] == 0, "bit shifts: 1 for one UI, 0 for 50 ps"
    for s in ("e", "o"):
        moved = runs[50e-12][1][s][4] - runs[0.0][1][s][4]
        assert abs(moved - 50e-12) < 1e-15, f"slicer {s}: 50 ps of delay moved the instant by {moved * 1e12:.2f} ps"
    with pytest.raises(ValueError, match="finite"):
        mdl.LinkModel(params, "long").set_clock_delay(float("nan"))
    # the pulses LinkModel keeps carry the code-0 instants: the clock line's crossing + the path at
    # codes 0 + the slicer's offset, reduced to within half a UI of the reference pulse centre
    t_cr, t_cf = mdl.clock_crossings_s(params, mdl.route_of("long"), 12, 6, 4)
    for name, t_line, t_path in (("tau_e_s", t_cr, params.t_rxclk_rise_s), ("tau_o_s", t_cf, params.t_rxclk_fall_s)):
        want = mdl.reduce_to_ui(t_line + t_path + params.t_sample_offset_s, ps.t_mid_s)
        assert abs(getattr(ps, name) - want) < 1e-15, \
            f"{name} = {getattr(ps, name) * 1e12:.3f} ps, the clock's crossing and path give {want * 1e12:.3f} ps"


def test_a_code_set_without_signal_decides_on_noise(params):
    """cs = gm = 0 passes no pulse (pulse_set raises NoSignal); LinkModel then decides on noise
    alone, as a dead link, instead of stopping the bench."""
    with pytest.raises(mdl.NoSignal):
        mdl.pulse_set(params, "long", 0, 0, 4)
    m = mdl.LinkModel(quiet(params), "long")
    m.set_tx_codes(0, 0, 0)
    m.set_rx_codes(4, 0b000001, 0b100001)
    e, o = m.run(np.ones(8, dtype=np.uint8))
    assert not e.any() and o.all(), f"no signal: the thresholds alone decide (even up, odd down), got {e} {o}"
    assert m.code_set(0, 0, 4)["silent"], "the code set records why it is silent"


def test_hysteresis_sign(params):
    """Dead link, no noise, offset -0.3 mV: a hysteresis of -1 mV (threshold after a 0 is 1 mV
    below the one after a 1) makes each slicer alternate 1, 0, 1, 0 (after a 0 the threshold is
    -0.8 mV, after a 1 +0.2 mV); +1 mV holds the first decision (0) for ever."""
    for h_mv, want in ((-1.0, [1, 0, 1, 0]), (1.0, [0, 0, 0, 0])):
        p = dataclasses.replace(quiet(params), hysteresis_mv=h_mv)
        m = mdl.LinkModel(p, "long", dead=True, offset_mv=(-0.3, -0.3))
        for _ in range(3):
            e, o = m.run(np.zeros(8, dtype=np.uint8))
            assert list(e) == want and list(o) == want, f"hysteresis {h_mv} mV: got even {e}, odd {o}, want {want}"


# --- clkbuf's delay code: the tables move the instants ------------------------------------------

DLY_E_PS = [0.0, 9.0, 21.0, 28.0, 40.0, 500.0, 47.0, 55.0, 64.0, 70.0, 85.0, 90.0, 101.0, 110.0, 118.0, 130.0,
            137.0, 146.0, 152.0, 161.0, 170.0]
DLY_O_PS = [0.0, 14.0, 30.0, 45.0, 61.0, 500.0, 88.0, 101.0, 117.0, 130.0, 148.0, 160.0, 175.0, 190.0, 204.0, 221.0,
            236.0, 250.0, 263.0, 279.0, 292.0]


def with_dly(p: ModelParams, e_ps=DLY_E_PS, o_ps=DLY_O_PS) -> ModelParams:
    """The parameters with known, unequal delay tables (code 5: one UI on both edges)."""
    return dataclasses.replace(p, t_dly_e_s=[x * 1e-12 for x in e_ps], t_dly_o_s=[x * 1e-12 for x in o_ps])


def test_delay_code_moves_each_slicers_instant_by_its_table(params):
    """set_rx_codes(..., dly=k): the even instant moves by t_dly_e[k], the odd one by t_dly_o[k] (unequal
    tables, so a swap shows: at code 12 they differ by 74 ps); counted with the bit shift (instant + shift x T),
    since past half a UI the slicer decides the next bit (code 3 stays on the same bits, code 12 does not);
    the default code is the register's reset value (10) and code 0 is the parameters' own clock path."""
    from gapcap import codes
    p = with_dly(quiet(params))
    m = mdl.LinkModel(p, "long")
    assert m.dly == codes.DLY_RESET == 10, f"a new LinkModel's delay code {m.dly}, expected the reset value 10"
    m.set_rx_codes(4, 0, 0, dly=0)
    base = m.code_set(12, 6, 4)
    for k in (3, 12):
        m.set_rx_codes(4, 0, 0, dly=k)
        cs = m.code_set(12, 6, 4)
        for s, table in (("e", DLY_E_PS), ("o", DLY_O_PS)):
            moved = (cs[s][4] + cs[s][3] * T) - (base[s][4] + base[s][3] * T)
            assert abs(moved - table[k] * 1e-12) < 1e-15, \
                f"code {k}, slicer {s}: the instant moved {moved * 1e12:.3f} ps, the table says {table[k]} ps"
            if k == 3:
                assert cs[s][3] == base[s][3], f"code 3, slicer {s}: a move within the UI changed the bit decided"
    assert m.code_set(12, 6, 4)["e"][3] == base["e"][3] + 1, "code 12: the even slicer decides the next bit"
    m.set_rx_codes(4, 0, 0)
    assert m.dly == 10, "set_rx_codes without dly sets the reset value"
    m.set_clock_delay(10e-12)
    m.set_rx_codes(4, 0, 0, dly=3)
    moved = m.code_set(12, 6, 4)["e"][4] - base["e"][4]
    assert abs(moved - (DLY_E_PS[3] + 10.0) * 1e-12) < 1e-15, "set_clock_delay adds to the code's delay"


def test_delay_code_of_one_ui_decides_the_next_bit(params):
    """At code 5 (one UI on both edges) each slicer decides the next bit: the stream comes out one bit
    earlier than at code 0 (as a clock delay of one UI does), with the same code-0 numbering."""
    sent = prbs.prbs7(8 * 40)
    rx = {}
    for dly in (0, 5):
        m = mdl.LinkModel(with_dly(quiet(params)), "long", latency_bits=21)
        m.set_rx_codes(4, 0, 0, dly=dly)
        out = np.zeros(sent.size, dtype=np.uint8)
        for w, word in enumerate(sent.reshape(-1, 8)):
            e, o = m.run(word)
            out[8 * w: 8 * w + 8: 2] = e
            out[8 * w + 1: 8 * w + 8: 2] = o
        rx[dly] = out
    assert np.array_equal(rx[0][21:], sent[:-21]), "code 0: the stream delayed by 21 bits"
    assert np.array_equal(rx[5][20:-1], sent[:-21]), "code 5 (one UI): each slicer decides the next bit"


def test_delay_code_out_of_range_fails(params):
    """A delay code outside 0..20 (or not a whole number) is a ValueError wherever it is given, and a
    table entry beyond the model's +-8 UI of room is refused when the code is set."""
    p = with_dly(params)
    m = mdl.LinkModel(p, "long")
    for bad in (-1, 21, 2.5, True):
        with pytest.raises(ValueError, match="dly"):
            m.set_rx_codes(4, 0, 0, dly=bad)
    assert m.dly == 10, "a refused code leaves the register as it was"
    with pytest.raises(ValueError, match="dly"):
        mdl.pulse_set(p, "long", 12, 6, 4, dly=21)
    with pytest.raises(ValueError, match="dly"):
        mdl.model_eye(p, "long", (12, 6, 4), dly=21)
    far = with_dly(params, e_ps=DLY_E_PS[:9] + [4100.0] + DLY_E_PS[10:])
    with pytest.raises(ValueError, match="beyond"):
        mdl.LinkModel(far, "long").set_rx_codes(4, 0, 0, dly=9)


def test_pulse_set_and_model_eye_take_the_delay_code(params):
    """pulse_set(dly=k): tau_e and tau_o are code 0's plus the tables (reduced to the UI: code 5 lands on
    the same phase); model_eye_full's slicer phases move by the same, and its opening there is the eye's
    h(p) at that phase (at the best phase it equals the height)."""
    p = with_dly(params)
    ps0 = mdl.pulse_set(p, "long", 12, 6, 4, dly=0)
    assert ps0.dly == 0, "the pulse set names its delay code"
    for k in (4, 5, 15):
        ps = mdl.pulse_set(p, "long", 12, 6, 4, dly=k)
        for name, table in (("tau_e_s", DLY_E_PS), ("tau_o_s", DLY_O_PS)):
            want = mdl.reduce_to_ui(getattr(ps0, name) + table[k] * 1e-12, ps0.t_mid_s)
            assert abs(getattr(ps, name) - want) < 1e-15, f"code {k}: {name} {getattr(ps, name)} want {want}"
    assert mdl.pulse_set(p, "long", 12, 6, 4).dly == 10, "pulse_set's default is the reset value"
    e0 = mdl.model_eye_full(p, "long", (12, 6, 4), dly=0)
    e4 = mdl.model_eye_full(p, "long", (12, 6, 4), dly=4)
    for a, b, table in ((e0.instant_e_ui, e4.instant_e_ui, DLY_E_PS), (e0.instant_o_ui, e4.instant_o_ui, DLY_O_PS)):
        assert abs((b - a) - table[4] * 1e-12 / T) < 1e-9, f"model_eye's instant moved {b - a:.5f} UI, want {table[4] * 1e-12 / T}"
    assert (e0.height_mv, e0.width_ui) == (e4.height_mv, e4.width_ui), "the eye itself does not depend on the code"
    # the opening at an instant, by hand: lowest 1 minus highest 0 of v(n T + tau) over the counted bits
    ps = mdl.pulse_set(p, "long", 12, 6, 4, dly=4)
    sent = prbs.prbs7(8 * 36, seed=mdl.DATA_SEED)
    agg = prbs.prbs(int((8 * 36 * T + 16e-9) / T) + 2, mdl.AGG_ORDER, mdl.AGG_SEED)
    n = np.arange(24, 8 * 36)
    s_n = mdl.waveform_v(ps, sent, agg, n * T + ps.tau_o_s)
    want = (s_n[sent[n] == 1].min() - s_n[sent[n] == 0].max()) * 1e3
    assert abs(e4.height_o_mv - want) < 0.5, f"opening at the odd instant {e4.height_o_mv:.2f} mV, by hand {want:.2f} mV"
    assert 0 < e4.height_o_mv < e4.height_mv, f"the opening at an instant off the centre is open and below the eye's best"


# --- the parameters: the delay tables and mixed() ---------------------------------------------------

def test_delay_tables_are_checked(params):
    """check(): both tables 21 long, finite, entry 0 exactly 0; each fault named (16 entries, the
    fine code before the thermometer, is refused too)."""
    from gapcap.params import ModelParams as MP
    with pytest.raises(ValueError, match="t_dly_o_s: 20 entries"):
        dataclasses.replace(params, t_dly_o_s=[0.0] * 20).check()
    with pytest.raises(ValueError, match="t_dly_e_s: 16 entries, expected 21"):
        dataclasses.replace(params, t_dly_e_s=[0.0] * 16).check()
    with pytest.raises(ValueError, match=r"t_dly_e_s: entries \[3\]"):
        dataclasses.replace(params, t_dly_e_s=[0.0, 1e-12, 2e-12, math.nan] + [0.0] * 17).check()
    with pytest.raises(ValueError, match=r"t_dly_e_s\[0\]"):
        dataclasses.replace(params, t_dly_e_s=[1e-12] * 21).check()
    assert MP.__dataclass_fields__["t_dly_e_s"].default_factory() == [], "an unset table is empty (check() refuses it)"


def corner_pair(params) -> tuple[ModelParams, ModelParams]:
    """Two parameter sets that differ in every number (b = a scaled by 1.5, tables too; both delay
    codes' tables non-zero, so a table taken from the wrong die shows)."""
    a = dataclasses.replace(with_dly(params), t_cdly_e_s=[x * 1e-12 for x in CDLY_E_PS],
                            t_cdly_o_s=[x * 1e-12 for x in CDLY_O_PS])
    kw = {}
    for f in dataclasses.fields(ModelParams):
        v = getattr(a, f.name)
        if f.name in ("corner", "source", "noise_band_hz"):
            continue
        kw[f.name] = [x * 1.5 for x in v] if isinstance(v, list) else v * 1.5
    b = dataclasses.replace(a, corner="slowish", source={"cs_on_f": "bench B"}, **kw)
    a = dataclasses.replace(a, corner="fastish", source={"cs_on_f": "bench A"})
    return a, b


def test_mixed_takes_each_side_from_its_die(params):
    """mixed(tx, rx), both orders: driver fields, launch delays, the phase interpolator's shared-code
    tables (clkpi is on the transmit die) and vdd from tx; load, slicer, clock path, the fine-code tables,
    slicer noise and RJ from rx; the pad and the line noise the larger of the two; the corner named
    tx_<a>_rx_<b>; sources name the die."""
    from gapcap.params import RX_FIELDS, TX_FIELDS, WORSE_FIELDS, mixed
    a, b = corner_pair(params)
    for tx, rx in ((a, b), (b, a)):
        m = mixed(tx, rx)
        assert m.corner == f"tx_{tx.corner}_rx_{rx.corner}", f"corner {m.corner}"
        for name in ("cs_on_f", "g_s", "t_tx_data_s", "t_tx_clk_s", "t_bot_rise_s", "e_tx_transition_j", "vdd_v",
                     "t_cdly_e_s", "t_cdly_o_s", "t_pn_tx_rms_s"):
            assert getattr(m, name) == getattr(tx, name), f"{name} should come from the tx die ({tx.corner})"
        for name in ("rl_ohm", "trim_data_mv", "t_rxclk_rise_s", "t_rxclk_fall_s", "t_dly_e_s", "t_dly_o_s",
                     "t_sample_offset_s", "v_noise_slicer_rms_v", "t_rj_rms_s", "t_pn_rx_rms_s",
                     "c_in_slicer_f", "v_line_idle_v"):
            assert getattr(m, name) == getattr(rx, name), f"{name} should come from the rx die ({rx.corner})"
        for name in WORSE_FIELDS:
            assert getattr(m, name) == max(getattr(a, name), getattr(b, name)), f"{name}: the larger of the two"
        assert m.source["cs_on_f"] == f"tx die at {tx.corner}: bench {'A' if tx is a else 'B'}", m.source["cs_on_f"]
        assert m.source["t_dly_e_s"].startswith(f"rx die at {rx.corner}"), m.source["t_dly_e_s"]
        assert m.source["t_cdly_o_s"].startswith(f"tx die at {tx.corner}"), m.source["t_cdly_o_s"]
    assert not set(TX_FIELDS) & set(RX_FIELDS), "a field on both sides"


def test_mixed_refuses_unlike_parameter_sets(params):
    """mixed() checks both inputs, and two sets measured over different noise bands are refused."""
    from gapcap.params import mixed
    a, b = corner_pair(params)
    with pytest.raises(ValueError, match="noise_band_hz differs"):
        mixed(a, dataclasses.replace(b, noise_band_hz=2 * b.noise_band_hz))
    with pytest.raises(ValueError, match="t_dly_e_s"):
        mixed(a, dataclasses.replace(b, t_dly_e_s=[]))


def test_odd_numbering_shift_both_wraps():
    """The odd slicer's instant one small skew after the even's: when it wraps past the +half-UI
    end the odd slicer is numbered one bit later (m = +1), past the -half-UI end one bit earlier
    (m = -1), and not at all when both sit inside (m = 0)."""
    from types import SimpleNamespace
    from gapcap import model as mdl
    T = mdl.T_UI_S
    prm = SimpleNamespace(t_rxclk_rise_s=300e-12, t_rxclk_fall_s=300e-12, t_sample_offset_s=0.0)
    t_mid = 1e-9
    for frac_e, skew_frac, want in ((0.49, 0.03, 1), (-0.49, -0.03, -1), (0.10, 0.03, 0), (0.10, -0.03, 0)):
        t_cr = 0.0
        t_cf = t_cr + T + skew_frac * T          # the falling line crossing one UI (+ skew) later
        tau_e = t_mid + frac_e * T
        tau_o = mdl.reduce_to_ui(tau_e + skew_frac * T, t_mid)
        ps = SimpleNamespace(t_cr_s=t_cr, t_cf_s=t_cf, tau_e_s=tau_e, tau_o_s=tau_o)
        got = mdl.odd_numbering_shift(prm, ps)
        assert got == want, f"tau_e at {frac_e} UI, skew {skew_frac} UI: shift {got}, expected {want}"


def test_slicers_decide_adjacent_bits_when_code0_straddles_a_crossing():
    """Fast corner, short route, preset codes (tests/cases/model_params_fast.json with its clock
    path moved so that the even slicer's code-0 instant sits at +0.497 UI, and the odd's edge set
    3 ps (0.006 UI) after the even's, so that it wraps to the other end): both slicers must still
    decide the stream with one latency (adjacent bits), at fine delay codes 0, 8 and 15."""
    p0 = clock_tables.load(Path(__file__).resolve().parent / "cases" / "model_params_fast.json")
    # the clock path moved by the same time on both edges puts the even instant at +0.497 UI, and
    # the odd edge 3 ps (0.006 UI) after it (the file's own pins' skew replaced) takes the odd one
    # past the half-UI end, where it wraps
    m0 = mdl.LinkModel(p0, "short")
    m0.set_tx_codes(6, 5, 0)
    m0.set_rx_codes(3, 0, 0, dly=0, cdly=0)
    ps0 = m0.pulses(6, 5, 3)
    d = (0.497 * T) - (ps0.tau_e_s - ps0.t_mid_s)
    skew = (ps0.tau_o_s - ps0.tau_e_s) - 3e-12
    p = dataclasses.replace(p0, t_rxclk_rise_s=p0.t_rxclk_rise_s + d, t_rxclk_fall_s=p0.t_rxclk_fall_s + d - skew)
    m1 = mdl.LinkModel(p, "short")
    m1.set_tx_codes(6, 5, 0)
    m1.set_rx_codes(3, 0, 0, dly=0, cdly=0)
    ps1 = m1.pulses(6, 5, 3)
    assert abs((ps1.tau_e_s - ps1.t_mid_s) / T - 0.497) < 1e-9 and (ps1.tau_o_s - ps1.t_mid_s) / T < -0.49, \
        f"the case must straddle the crossing: even at {(ps1.tau_e_s - ps1.t_mid_s) / T:+.4f} UI, odd at " \
        f"{(ps1.tau_o_s - ps1.t_mid_s) / T:+.4f} UI after the pulse centre"
    assert mdl.odd_numbering_shift(p, ps1) == 1, "the odd slicer's wrapped instant is numbered one bit on"
    bits = prbs.prbs7(8 * 120, seed=0x7F)
    for dly in (0, 8, 15):
        m = mdl.LinkModel(p, "short")
        m.set_tx_codes(6, 5, 0)
        m.set_rx_codes(3, 0, 0, dly=dly)
        ev, od = [], []
        for w in range(120):
            e, o = m.run(bits[8 * w:8 * w + 8])
            ev += list(e)
            od += list(o)
        lags = []
        for x, ph in ((np.array(ev), 0), (np.array(od), 1)):
            best = min((int(np.sum(x[30:400][((np.arange(30, 400) * 2 + ph - lag) >= 0)]
                                   != bits[(np.arange(30, 400) * 2 + ph - lag)[(np.arange(30, 400) * 2 + ph - lag) >= 0]])), lag)
                       for lag in range(0, 40))
            lags.append(best)
        assert lags[0][0] <= 1 and lags[1][0] == 0, f"dly {dly}: errors at the best lag {lags}"
        assert lags[0][1] == lags[1][1], f"dly {dly}: even lag {lags[0][1]} != odd lag {lags[1][1]}"


CDLY_E_PS = [21.0 * k for k in range(64)]
CDLY_O_PS = [23.0 * k for k in range(64)]


def test_shared_delay_code_adds_to_the_fine_code(params):
    """set_rx_codes(..., dly=k, cdly=c): the even instant moves by t_cdly_e[c] + t_dly_e[k], the odd one by
    t_cdly_o[c] + t_dly_o[k] (unequal tables for both codes and both slicers, so a swap of the codes or
    of the slicers shows); the default shared code is the register's reset value (16)."""
    from gapcap import codes
    p = dataclasses.replace(with_dly(quiet(params)), t_cdly_e_s=[x * 1e-12 for x in CDLY_E_PS],
                            t_cdly_o_s=[x * 1e-12 for x in CDLY_O_PS])
    m = mdl.LinkModel(p, "long")
    assert m.cdly == codes.CDLY_RESET == 16, f"a new LinkModel's shared code {m.cdly}, expected 16"
    m.set_rx_codes(4, 0, 0, dly=0, cdly=0)
    base = m.code_set(12, 6, 4)
    for k, c in ((3, 7), (12, 2), (0, 31), (20, 63)):
        m.set_rx_codes(4, 0, 0, dly=k, cdly=c)
        cs = m.code_set(12, 6, 4)
        for s, fine, shared in (("e", DLY_E_PS, CDLY_E_PS), ("o", DLY_O_PS, CDLY_O_PS)):
            moved = (cs[s][4] + cs[s][3] * T) - (base[s][4] + base[s][3] * T)
            want = (fine[k] + shared[c]) * 1e-12
            assert abs(moved - want) < 1e-15, \
                f"codes {c}/{k}, slicer {s}: the instant moved {moved * 1e12:.3f} ps, the tables say {want * 1e12} ps"
    e0, o0 = mdl.dly_delays_s(p, 3, 7)
    assert abs(e0 - (DLY_E_PS[3] + CDLY_E_PS[7]) * 1e-12) < 1e-18
    assert abs(o0 - (DLY_O_PS[3] + CDLY_O_PS[7]) * 1e-12) < 1e-18
    m.set_rx_codes(4, 0, 0)
    assert (m.dly, m.cdly) == (10, 16), "set_rx_codes without codes sets the reset values"


def test_shared_delay_code_out_of_range_fails(params):
    """A shared code outside 0..63 is a ValueError wherever it is given, and leaves the codes as they were;
    a table of the wrong length (32, the shared code before the interpolator, among them) or with a
    non-zero entry at code 0 is refused by the parameters' check."""
    m = mdl.LinkModel(params, "long")
    for bad in (-1, 64, 2.5, True):
        with pytest.raises(ValueError, match="cdly"):
            m.set_rx_codes(4, 0, 0, cdly=bad)
    assert m.cdly == 16
    with pytest.raises(ValueError, match="cdly"):
        mdl.pulse_set(params, "long", 12, 6, 4, cdly=64)
    with pytest.raises(ValueError, match="t_cdly_e_s: 32 entries, expected 64"):
        dataclasses.replace(params, t_cdly_e_s=[0.0] * 32).check()
    with pytest.raises(ValueError, match=r"t_cdly_o_s\[0\]"):
        dataclasses.replace(params, t_cdly_o_s=[1e-12] + [0.0] * 63).check()


def fast_case() -> ModelParams:
    """The fast corner's parameter file (tests/cases/model_params_fast.json): its long-route eye at
    cs 11, gm 4, rl 4 is centred a third of a UI after the data pulse's centre t_mid."""
    return clock_tables.load(Path(__file__).resolve().parent / "cases" / "model_params_fast.json")


def instants_at(p: ModelParams, codes: tuple, centre_ui: float, base: "mdl.ModelEye",
                off_e_ui: float, off_o_ui: float) -> ModelParams:
    """p with fine code 1's table entries set so that the even instant lands off_e_ui and the odd
    one off_o_ui from centre_ui (UI after t_mid), from the code-0 instants of base."""
    e = list(p.t_dly_e_s)
    o = list(p.t_dly_o_s)
    e[1] = ((centre_ui + off_e_ui - base.instant_e_ui) % 1.0) * T
    o[1] = ((centre_ui + off_o_ui - base.instant_o_ui) % 1.0) * T
    return dataclasses.replace(p, t_dly_e_s=e, t_dly_o_s=o)


def test_model_eye_reads_each_instant_in_the_eye_it_lies_in():
    """Fast corner, long route, cs 11 gm 4 rl 4 (the eye's centre 0.33 UI after t_mid): an even
    instant 0.38 UI after the eye's centre and an odd one 0.30 UI before it (the outer third of
    the UI on each side, unequal so a swap shows) read at +0.38 and -0.30 UI from the centre, and
    the opening there is positive and equals the one worked by hand over the bit each instant
    lies in; the even instant reduced about t_mid instead (the reduction before) falls a UI
    early, on the next bit's sample, and reads closed."""
    p0 = fast_case()
    codes = (11, 4, 4)
    base = mdl.model_eye_full(p0, "long", codes, dly=0, cdly=0)
    assert 0.25 < base.eye_centre_ui < 0.4, f"the case's eye centre sits {base.eye_centre_ui:.3f} UI after t_mid"
    p = instants_at(p0, codes, base.eye_centre_ui, base, +0.38, -0.30)
    e = mdl.model_eye_full(p, "long", codes, dly=1, cdly=0)
    assert abs(e.eye_centre_ui - base.eye_centre_ui) < 1e-12, "the eye does not move with the code"
    assert abs((e.instant_e_ui - e.eye_centre_ui) - 0.38) < 1e-9, f"even instant {e.instant_e_ui - e.eye_centre_ui:+.4f} UI from the centre"
    assert abs((e.instant_o_ui - e.eye_centre_ui) + 0.30) < 1e-9, f"odd instant {e.instant_o_ui - e.eye_centre_ui:+.4f} UI from the centre"
    assert e.height_e_mv > 0 and e.height_o_mv > 0, f"both instants lie in the eye: {e.height_e_mv:.1f} / {e.height_o_mv:.1f} mV"
    ps = mdl.pulse_set(p, "long", *codes, dly=1, cdly=0)
    sent = prbs.prbs7(8 * 36, seed=mdl.DATA_SEED)
    agg = prbs.prbs(int((8 * 36 * T + 16e-9) / T) + 2, mdl.AGG_ORDER, mdl.AGG_SEED)
    n = np.arange(24, 8 * 36)
    b = sent[n]
    for name, inst, got in (("even", e.instant_e_ui, e.height_e_mv), ("odd", e.instant_o_ui, e.height_o_mv)):
        s_n = mdl.waveform_v(ps, sent, agg, n * T + ps.t_mid_s + inst * T)
        want = (s_n[b == 1].min() - s_n[b == 0].max()) * 1e3
        assert abs(got - want) < 0.5, f"{name}: opening {got:.2f} mV, by hand {want:.2f} mV"
    # the even instant, 0.71 UI after t_mid, reduced about t_mid instead (the reduction before):
    # -0.29 UI, the next bit's sample taken as this bit's, closed
    old = ((e.instant_e_ui + 0.5) % 1.0) - 0.5
    assert old < -0.2, f"the even instant about t_mid sits at {old:+.3f} UI"
    s_old = mdl.waveform_v(ps, sent, agg, n * T + ps.t_mid_s + old * T)
    assert s_old[b == 1].min() - s_old[b == 0].max() < 0, \
        f"about t_mid the even instant ({old:+.3f} UI) should read another bit's, closed"
