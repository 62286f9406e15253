"""benches/cid.sp's measurement block on synthetic slicer-input waveforms with known answers.

The deck's .control block (the level after 32 equal bits: the least sign x vdiff at the bit
middles of the run of ones and of the run of zeros) runs unchanged here on plain PWL sources in
place of the transistor routes: a run of ones that droops and a run of zeros that grows, so the
least level sits at the run's end in one case and at its start in the other; a narrow dip between
bit middles must not count in the level (it shows in dip_*_mv).
"""
from __future__ import annotations

import numpy as np
import pytest

from gapcap import spice

ROOT = spice.ROOT
UI = 500e-12
T_ONES, T_ZEROS, T_END = 18.25e-9, 34.26e-9, 51e-9   # the deck's pattern: ones from bit 40, zeros from bit 72


def waveform(case: str):
    if case == "droop_ones":      # ones droop 200 -> 120 mV, zeros flat -160 mV
        def one(x): return 0.20 - 0.08 * (x - T_ONES) / (T_ZEROS - T_ONES)
        def zero(x): return -0.16
    else:                         # ones flat 170 mV, zeros grow from -90 to -150 mV
        def one(x): return 0.17
        def zero(x): return -0.09 - 0.06 * (x - T_ZEROS) / (T_END - T_ZEROS)
    t = np.arange(0, T_END + 1e-15, 5e-12)
    out = []
    for x in t:
        if x < T_ONES - 50e-12:
            out.append(-0.1)
        elif x < T_ONES + 50e-12:
            out.append(-0.1 + (x - (T_ONES - 50e-12)) / 100e-12 * (one(T_ONES + 50e-12) + 0.1))
        elif x < T_ZEROS - 50e-12:
            out.append(one(x))
        elif x < T_ZEROS + 50e-12:
            a, b = one(T_ZEROS - 50e-12), zero(T_ZEROS + 50e-12)
            out.append(a + (x - (T_ZEROS - 50e-12)) / 100e-12 * (b - a))
        else:
            out.append(zero(x))
    vd = np.array(out)
    if case == "droop_ones":      # a narrow dip at a bit boundary of the ones run
        vd += np.where(np.abs(t - (T_ONES + 3.0 * UI)) < 20e-12, -0.10, 0.0)
    return t, vd


def expected(t, vd):
    """Least sign x vdiff at the 32 bit middles after each run's 0-V crossing, in mV."""
    def cross(t0, rising):
        i = np.nonzero((t > t0) & ((vd > 0) if rising else (vd < 0)))[0][0]
        return t[i - 1] + (0 - vd[i - 1]) / (vd[i] - vd[i - 1]) * (t[i] - t[i - 1])
    c1, c0 = cross(18e-9, True), cross(34e-9, False)
    lo1 = min(np.interp(c1 + (k + 0.5) * UI, t, vd) for k in range(32))
    lo0 = min(-np.interp(c0 + (k + 0.5) * UI, t, vd) for k in range(32))
    return lo1 * 1e3, lo0 * 1e3


def run_control(tmp_path, t, vd) -> dict:
    deck = (ROOT / "benches" / "cid.sp").read_text()
    ctrl = deck[deck.index(".control"):deck.index(".endc") + 5]

    def pw(v):
        return " ".join(f"{a:.4e} {b:.6f}" for a, b in zip(t[::2], v[::2]))
    q = "pwl(0 0 18n 0 18.1n 1.8 34.5n 1.8 34.6n 0)"
    lines = ["cid measurement on known waveforms", ".param vdd=1.8", "vtx vdd_tx_l 0 1.8",
             f"vp rx_p_l 0 pwl({pw(1.1 + vd / 2)})", f"vn rx_n_l 0 pwl({pw(1.1 - vd / 2)})",
             f"vps rx_p_s 0 pwl({pw(1.1 + vd / 2)})", f"vns rx_n_s 0 pwl({pw(1.1 - vd / 2)})",
             f"vqe qe_l 0 {q}", f"vqo qo_l 0 {q}", f"vqes qe_s 0 {q}", f"vqos qo_s 0 {q}",
             "r1 rx_p_l 0 1k", f".tran 5p {T_END * 1e12:.0f}p 0 10p", ctrl, ".end"]
    log = spice.run_deck("\n".join(lines) + "\n", tmp_path, name="known")
    return spice.figures(log)


@pytest.mark.parametrize("case", ["droop_ones", "grow_zeros"])
def test_level_is_the_least_bit_middle_of_both_runs(tmp_path, case):
    """The deck's level_*_mv is the smaller of the two runs' least bit-middle levels (to 0.05 mV),
    on both routes' probes; the run that sets it differs between the two cases (both orders)."""
    t, vd = waveform(case)
    lo1, lo0 = expected(t, vd)
    f = run_control(tmp_path, t, vd)
    for r in ("long", "short"):
        assert f[f"lo1_{r}_mv"] == pytest.approx(lo1, abs=0.05), f"{case} {r}: ones {f[f'lo1_{r}_mv']} vs {lo1}"
        assert f[f"lo0_{r}_mv"] == pytest.approx(lo0, abs=0.05), f"{case} {r}: zeros {f[f'lo0_{r}_mv']} vs {lo0}"
        assert f[f"level_{r}_mv"] == pytest.approx(min(lo1, lo0), abs=0.05), f"{case} {r}: level {f}"
    if case == "droop_ones":
        assert lo1 < lo0, "the droop case must be set by the run of ones"
        assert f["dip_long_mv"] < f["level_long_mv"] - 20, f"the narrow dip was not seen apart: {f}"
    else:
        assert lo0 < lo1, "the growing case must be set by the run of zeros"


def test_inverted_polarity_fails_the_run(tmp_path):
    """rx_p and rx_n swapped (a sign slip): the runs' crossings are not where the pattern puts
    them, a measure fails and ngspice reports it, so the run gives no level at all (never a
    positive one)."""
    t, vd = waveform("droop_ones")
    with pytest.raises(spice.SimulationError, match="measure"):
        run_control(tmp_path, t, -vd)
