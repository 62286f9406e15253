"""Known-answer tests for gapcap.xtalk's measurement (no ngspice): peak-to-peak, rms, the first
rising crossing and the largest difference of the two victims on synthetic waveforms whose answers
are known (a start-up spike before the window, a falling crossing ahead of the rising one, unequal
differences of both signs in both orders); the waveform file's columns as the deck writes them;
missing and garbled waveforms."""
import numpy as np
import pytest

from gapcap import aggressor, xtalk

DT = 1e-12
T = np.arange(0.0, 20e-9 + DT / 2, DT)          # 0 .. 20 ns, 1 ps a point
F = 1e9


def _waves():
    """Victim t: 10 mV sine at 1 GHz (pp 20, rms 7.071 mV) with a 1 V spike at 3 ns (before the
    window); victim b: a +-5 mV square wave (pp 10, rms 5 mV). Aggressor far ends: 0.2 V and 0.25 V
    sines (pp 400 / 500 mV). Near ends: copy t rises through 0 V at 9.2503 ns, copy b at 10.4 ns,
    each after a falling crossing at 8.6 ns."""
    xt_t = 0.010 * np.sin(2 * np.pi * F * T)
    xt_t[np.abs(T - 3e-9) < 5e-12] = 1.0
    xt_b = 0.005 * np.sign(np.sin(2 * np.pi * F * T + 0.3))
    ag_t, ag_b = 0.2 * np.sin(2 * np.pi * F * T), 0.25 * np.cos(2 * np.pi * F * T)

    def near(t_rise):
        v = np.full_like(T, 0.3)
        v[T >= 8.6e-9] = -0.3                           # a falling crossing first
        ramp = (T > t_rise - 50e-12) & (T < t_rise + 50e-12)
        v[ramp] = 0.3 * (T[ramp] - t_rise) / 50e-12      # through 0 V at t_rise
        v[T >= t_rise + 50e-12] = 0.3
        return v

    return {"time": T, "xt_t": xt_t, "ag_t": ag_t, "an_t": near(9.2503e-9),
            "xt_b": xt_b, "ag_b": ag_b, "an_b": near(10.4e-9)}


def test_figures_of_known_waveforms():
    """Each figure to its known value in mV and ns; the spike at 3 ns lies before the 8 ns window and
    is not seen; the first *rising* crossing is taken, not the falling one at 8.6 ns."""
    f = xtalk.measure(_waves())
    want = {"xt_pp_mv_t": 20.0, "xt_pp_mv_b": 10.0, "xt_rms_mv_t": 10 / np.sqrt(2), "xt_rms_mv_b": 5.0,
            "agg_pp_mv_t": 400.0, "agg_pp_mv_b": 500.0, "agg_t50_ns_t": 9.2503, "agg_t50_ns_b": 10.4}
    for k, v in want.items():
        assert f[k] == pytest.approx(v, rel=2e-3, abs=1e-6), f"{k} = {f[k]:.6g}, expected {v:.6g}"
    assert set(f) == set(xtalk.FIGURES), f"figures {sorted(f)}"


def test_largest_difference_takes_the_magnitude_in_either_order():
    """Victim t - victim b of +7 mV at 10 ns and -9 mV at 12 ns, then the two bumps swapped, then the
    victims swapped: 9 mV each time (the magnitude, wherever it stands; a signed maximum gives 7)."""
    w = _waves()
    base = np.zeros_like(T)
    bump = lambda t0, a: a * np.exp(-0.5 * ((T - t0) / 20e-12) ** 2)
    for first, second in ((0.007, -0.009), (-0.009, 0.007)):
        w["xt_t"], w["xt_b"] = base + bump(10e-9, first) + bump(12e-9, second), base
        assert xtalk.measure(w)["xt_diff_max_mv"] == pytest.approx(9.0, rel=1e-3), f"bumps {first}, {second}"
        w["xt_t"], w["xt_b"] = w["xt_b"], w["xt_t"]
        assert xtalk.measure(w)["xt_diff_max_mv"] == pytest.approx(9.0, rel=1e-3), "victims swapped"
    w["xt_t"], w["xt_b"] = base + bump(5e-9, 0.050), base          # before the window only
    assert xtalk.measure(w)["xt_diff_max_mv"] == pytest.approx(0.0, abs=1e-6), "a difference before 8 ns"


def test_the_window_starts_between_time_points():
    """A ramp v = t (V per ns) over 0 .. 20 ns on coarse points (1.5 ns apart): the window starts
    at 8 ns exactly (interpolated), so peak-to-peak is 12 and the rms sqrt((20^3 - 8^3) / 3 / 12)."""
    t = np.arange(0.0, 21e-9, 1.5e-9)
    v = t * 1e9
    assert xtalk.peak_to_peak(t, v, 8e-9) == pytest.approx(v[-1] - 8.0), "peak-to-peak from 8 ns"
    tt = np.linspace(0, 20e-9, 20001)
    assert xtalk.rms(tt, tt * 1e9, 8e-9) == pytest.approx(np.sqrt((20**3 - 8**3) / 3 / 12), rel=1e-6), "rms"
    assert xtalk.first_rise(t, v - 9.0, 8e-9) == pytest.approx(9e-9), "crossing of 9 V at 9 ns"


def test_no_rising_crossing_fails():
    """A near end that only falls in the window: ValueError naming the copy."""
    w = _waves()
    w["an_b"] = np.where(T < 9e-9, 0.3, -0.3)
    with pytest.raises(ValueError, match="copy b's aggressor near end: no rising crossing"):
        xtalk.measure(w)


def test_deck_writes_the_columns_that_are_read(tmp_path):
    """The deck's wrdata line names the columns of wave_names in order (the reader's), every vector
    it differentiates is saved, and it prints no figure of its own but its end mark."""
    body, t_stop = xtalk.deck_body("long", aggressor.TYPICAL)
    lines = body.splitlines()
    wr = [ln for ln in lines if ln.startswith("wrdata ")]
    assert wr == ["wrdata xtalk_waves.txt " + " ".join(xtalk.wave_names(("t", "b")))], wr
    lets = {ln.split()[1]: ln for ln in lines if ln.startswith("let ")}
    assert lets["xt_b"] == "let xt_b = v(rx_p_b) - v(rx_n_b)" and lets["an_t"] == "let an_t = v(atx_p_t) - v(atx_n_t)", lets
    saved = set(next(ln for ln in lines if ln.startswith("save ")).split()[1:])
    assert {"rx_p_t", "rx_n_b", "arx_p_b", "atx_n_t"} <= saved, f"saved {saved}"
    assert [ln for ln in lines if ln.startswith("echo")] == ["echo xtalk_done = 1"], "only the end mark"
    assert t_stop > xtalk.MEAS_FROM_S, "the run reaches the window"


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    """No file, a garbled line, too few columns, or a missing column in measure: ValueError naming it."""
    with pytest.raises(ValueError, match="xtalk_waves.txt is missing"):
        xtalk.read_waves(tmp_path)
    rows = np.column_stack([np.column_stack([T[::100], np.zeros(T[::100].size)])] * 6)
    np.savetxt(tmp_path / xtalk.WAVES_FILE, rows)
    assert set(xtalk.read_waves(tmp_path)) == {"time", *xtalk.wave_names(("t", "b"))}, "a whole file reads"
    text = (tmp_path / xtalk.WAVES_FILE).read_text().splitlines()
    (tmp_path / xtalk.WAVES_FILE).write_text("\n".join(text[:5] + ["1e-9 0.1 garbled"] + text[5:]) + "\n")
    with pytest.raises(ValueError, match="line 6 is not numeric"):
        xtalk.read_waves(tmp_path)
    np.savetxt(tmp_path / xtalk.WAVES_FILE, rows[:, :10])
    with pytest.raises(ValueError, match="expected 12 columns"):
        xtalk.read_waves(tmp_path)
    w = _waves()
    del w["ag_b"]
    with pytest.raises(ValueError, match="lack ag_b"):
        xtalk.measure(w)
