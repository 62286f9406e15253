"""Known-answer tests of model_clk's launch replay (gapcap.blocks.clock.launch_replay and its helpers):
one period of model_clkpi's predriver pins, cut, thinned and repeated as two PWL sources.

The waveforms here are written by the tests (trapezoids with known edges, in ngspice's wrdata layout);
the replay is run through ngspice into a resistor and its crossings read back, so the sources' repeat
and delay are checked as the simulator takes them.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from gapcap import spice
from gapcap.blocks import clock
from gapcap.blocks.deck import BenchError, inline_includes

VDD = 1.8
T = 1e-9


def trap(t: float, t_rise: float, width: float, ramp: float = 40e-12) -> float:
    """A 0..VDD trapezoid of period T: rising (ramp long) from t_rise mod T, high width, falling."""
    x = (t - t_rise) % T
    if x < ramp:
        return VDD * x / ramp
    if x < width:
        return VDD
    if x < width + ramp:
        return VDD * (1 - (x - width) / ramp)
    return 0.0


def write_wave(path: Path, t_end: float, p_rise: float = 0.611e-9, n_rise: float = 0.131e-9,
               drift_v_per_s: float = 0.0, step: float = 2e-12) -> Path:
    """A wrdata-like file: time, v(pi_p) (rising at p_rise mod T, high 480 ps), v(pi_n) (rising at n_rise
    mod T, high 500 ps), with a drift added to pi_p (a waveform that is not periodic), 0 .. t_end."""
    rows = [" time            v(pi_p)         v(pi_n)"]
    n = int(round(t_end / step))
    for k in range(n + 1):
        t = k * step
        rows.append(f" {t:.8e}  {trap(t, p_rise, 0.48e-9) + drift_v_per_s * t:.8e}  {trap(t, n_rise, 0.5e-9):.8e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def run_replay(text: str, tmp: Path, t_stop: float = 6e-9) -> dict:
    """The replay's sources into 1 kOhm each, run for t_stop: the figures of its crossings (vdd/2)."""
    deck = inline_includes("""* launch replay test
.include pi_replay.inc
rp pi_p 0 1k
rn pi_n 0 1k
.control
tran 1p {ts} 0 5p
meas tran p_r3 when v(pi_p)=0.9 rise=3
meas tran p_f3 when v(pi_p)=0.9 fall=3
meas tran n_r3 when v(pi_n)=0.9 rise=3
meas tran p_r1 when v(pi_p)=0.9 rise=1
echo "replay_done = 1"
.endc
.end
""".replace("{ts}", f"{t_stop * 1e9:g}n"), {"pi_replay.inc": text})
    log = spice.run_deck(deck, tmp, name="replay", done="replay_done")
    return spice.figures(log)


def test_replay_puts_both_edges_where_the_run_had_them(tmp_path):
    """pi_p rising at 0.611 ns, falling at 1.091 ns (mod 1 ns), pi_n rising at 0.131 ns: repeated from the
    run's last period, the sources cross vdd/2 at those times plus whole periods, within 0.2 ps (the 2 mV
    thinning at a 45 mV/ps edge is 0.05 ps). Before the cut's phase (0.371 ns) both hold the cut's
    values, so pi_n's edge at 0.131 ns is not in the first period: its third rise is at 3.131 ns. A swapped
    pair of pins is 480 ps off, a replay without the run's phase up to a period, one with a period of its
    own more than the shift of 3 periods."""
    wave = write_wave(tmp_path / "pi_wave.txt", 14.6e-9)
    text = clock.launch_replay(wave, VDD, 14.6e-9)
    figs = run_replay(text, tmp_path)
    mid = 20e-12  # the 40 ps ramp's middle
    for name, want in (("p_r3", 2.611e-9 + mid), ("p_f3", 3.091e-9 + mid), ("n_r3", 3.131e-9 + mid)):
        assert abs(figs[name] - want) < 0.2e-12, f"{name} = {figs[name]:.6g} s, expected {want:.6g} s"
    assert abs(figs["p_r1"] - (0.611e-9 + mid)) < 0.2e-12, f"the first edge {figs['p_r1']:.6g} s: the run's phase"


def test_replay_thins_the_points_and_cuts_in_the_low_phase(tmp_path):
    """A trapezoid sampled every 2 ps over a period (500 points) keeps its corners only (4 a pin, two points
    a corner where it falls between samples, and the period's ends: at most 10); the cut sits in the middle
    of pi_p's low phase, between 1.131 and 1.611 ns (mod 1 ns), so the sources' held value before the cut's
    phase is pi_p low."""
    wave = write_wave(tmp_path / "pi_wave.txt", 14.6e-9)
    text = clock.launch_replay(wave, VDD, 14.6e-9)
    counts = [int(m.group(1)) for m in re.finditer(r"\* pi_[pn]: (\d+) of \d+ points", text)]
    assert len(counts) == 2 and all(4 <= c <= 10 for c in counts), f"points kept: {counts}\n{text}"
    td = [float(m.group(1)) for m in re.finditer(r"cut phase ([0-9.]+) ps", text)]
    assert len(td) == 2 and all(abs(x - 371.0) < 2.0 for x in td), f"cut phase {td} ps, expected 371 (mod 1000)"
    first_p = re.search(r"bpi_p pi_p 0 v = pwl\(.*,\n\+ -1u, ([-0-9.]+),", text)
    assert first_p and abs(float(first_p.group(1))) < 1e-3, f"pi_p at the cut: {text[:300]}"


def test_replay_refuses_a_waveform_that_is_not_periodic(tmp_path):
    """pi_p drifting by 30 mV a nanosecond (a run not settled) is refused: its ends a period apart differ
    by more than 20 mV; 10 mV a nanosecond is taken."""
    wave = write_wave(tmp_path / "a.txt", 14.6e-9, drift_v_per_s=30e-3 / 1e-9)
    with pytest.raises(BenchError, match=r"v\(pi_p\) .* not periodic within 20 mV"):
        clock.launch_replay(wave, VDD, 14.6e-9)
    wave = write_wave(tmp_path / "b.txt", 14.6e-9, drift_v_per_s=10e-3 / 1e-9)
    clock.launch_replay(wave, VDD, 14.6e-9)


def test_replay_refuses_missing_short_or_garbled_waves(tmp_path):
    """A missing file, a wrong header, a garbled row, a time that goes back, a file that ends before code
    0's window does, and one with no whole period between low phases are each a BenchError."""
    with pytest.raises(BenchError, match="wrote no launch waveform"):
        clock.launch_replay(tmp_path / "none.txt", VDD, 14.6e-9)
    wave = write_wave(tmp_path / "w.txt", 14.6e-9)
    rows = wave.read_text().split("\n")
    bad = tmp_path / "h.txt"
    bad.write_text("\n".join([" time v(pi_n) v(pi_p)"] + rows[1:]))
    with pytest.raises(BenchError, match="header"):
        clock.launch_replay(bad, VDD, 14.6e-9)
    bad.write_text("\n".join(rows[:100] + [" 1.0e-10 x 0.0"] + rows[101:]))
    with pytest.raises(BenchError, match="line 101 is not three numbers"):
        clock.launch_replay(bad, VDD, 14.6e-9)
    bad.write_text("\n".join(rows[:100] + [" 1.0e-11 0.0 0.0"] + rows[100:]))
    with pytest.raises(BenchError, match="time 1e-11 after"):
        clock.launch_replay(bad, VDD, 14.6e-9)
    with pytest.raises(BenchError, match="before code 0's window ends"):
        clock.launch_replay(wave, VDD, 20e-9)
    short = write_wave(tmp_path / "s.txt", 1.5e-9)
    with pytest.raises(BenchError, match="no whole period"):
        clock.launch_replay(short, VDD, 1.5e-9)


def test_simplify_keeps_what_a_line_cannot_carry():
    """A straight line keeps its two ends; a triangle its apex too; a 1 mV bump under a 2 mV tolerance is
    dropped and a 3 mV one kept; no dropped point is further than the tolerance from the kept lines."""
    t = [k * 1e-12 for k in range(101)]
    assert clock.simplify(t, [2.0 * x for x in t], 2e-3) == [0, 100], "a straight line: its ends"
    tri = [min(k, 100 - k) * 0.01 for k in range(101)]
    assert clock.simplify(t, tri, 2e-3) == [0, 50, 100], "a triangle: its apex"
    for bump, kept in ((1e-3, False), (3e-3, True)):
        v = [0.0] * 101
        v[37] = bump
        assert (37 in clock.simplify(t, v, 2e-3)) == kept, f"a {bump * 1e3:g} mV bump"
    v = [math.sin(2 * math.pi * k / 100) for k in range(101)]
    keep = clock.simplify(t, v, 2e-3)
    for a, b in zip(keep, keep[1:]):
        for k in range(a + 1, b):
            line = v[a] + (v[b] - v[a]) * (t[k] - t[a]) / (t[b] - t[a])
            assert abs(v[k] - line) <= 2e-3, f"point {k} is {abs(v[k] - line):.4g} V off the kept lines"


def test_crossings_read_both_ways_at_the_level():
    """Rising and falling crossings of a known ramp, linear between points: 0 -> 1 V over 10 ps crosses
    0.5 V at 5 ps rising; the fall back at 25 ps; a swapped direction finds the other one."""
    t = [0.0, 10e-12, 20e-12, 30e-12]
    v = [0.0, 1.0, 1.0, 0.0]
    assert clock.crossings(t, v, 0.5, rising=True) == pytest.approx([5e-12])
    assert clock.crossings(t, v, 0.5, rising=False) == pytest.approx([25e-12])


def test_inline_includes_puts_the_text_in_place():
    """The named .include line becomes the text; other lines stay; a name the body does not include is an
    error."""
    body = "* t\n.include a.inc\n.include other.inc\nr1 a 0 1\n"
    out = inline_includes(body, {"a.inc": "v1 a 0 1\n"})
    assert out == "* t\nv1 a 0 1\n.include other.inc\nr1 a 0 1\n", out
    with pytest.raises(BenchError, match=r"no \.include line for \['b\.inc'\]"):
        inline_includes(body, {"b.inc": "x"})
