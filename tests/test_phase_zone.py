"""Known-answer tests for gapcap.phase_zone: the closed-zone rule (the lowest 1 and the highest 0
against the threshold, unequal values in both orders), the zone of a synthetic NRZ waveform whose
edges and offset give the answer in closed form (unequal rising and falling edges, a threshold on
either side of the offset), the model's zone on the typical parameter file, and bad inputs."""
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from gapcap import phase_zone

CASES = Path(__file__).parent / "cases"
T = 500e-12
N_PHASE = 1000                     # phases 0.001 UI apart: the closed-form widths land on the grid


def _nrz(bits, t_mid, a_v, off_v, t_rise, t_fall):
    """A piecewise-linear NRZ waveform: bit n at off +- a about n T + t_mid, a change of bit a linear
    ramp centred on the boundary n T + t_mid - T/2, lasting t_rise (0 to 1) or t_fall (1 to 0)."""
    lv = lambda b: off_v + (a_v if b else -a_v)
    tt, vv = [t_mid - T], [lv(bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tb = n * T + t_mid - T / 2
            half = (t_rise if bits[n] else t_fall) / 2
            tt += [tb - half, tb + half]
            vv += [lv(bits[n - 1]), lv(bits[n])]
    tt.append(len(bits) * T + t_mid)
    vv.append(lv(bits[-1]))
    return np.array(tt), np.array(vv)


BITS = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0])
T_MID = 1.3e-9


def _zone(th_v, t_rise=200e-12, t_fall=400e-12, off_v=0.020, skip=2):
    tt, v = _nrz(BITS, T_MID, 0.100, off_v, t_rise, t_fall)
    return phase_zone.closed_phases(tt, v, BITS, T_MID, th_v, skip, N_PHASE, t_ui_s=T)


def test_rule_takes_the_lowest_one_and_the_highest_zero_in_either_order():
    """At one phase, 1s at 30 and 80 mV against 50 mV: closed by the 30 mV 1 wherever it stands; 1s
    at 60 and 80 mV: open; 0s at -80 and 55 mV: closed by the 55 mV 0 in either order; the
    threshold itself counts as closed (at or below, at or above)."""
    bits = np.array([1, 1, 0, 0])
    for ones, zeros, want in (([0.030, 0.080], [-0.08, -0.09], True), ([0.060, 0.080], [-0.08, -0.09], False),
                              ([0.060, 0.080], [-0.08, 0.055], True), ([0.050, 0.080], [-0.08, -0.09], True),
                              ([0.060, 0.080], [-0.08, 0.050], True)):
        for o, z in ((ones, zeros), (ones[::-1], zeros[::-1])):
            got = phase_zone.closed_at(np.array([o + z]), bits, 0.050)
            assert got.tolist() == [want], f"1s {o}, 0s {z} at 50 mV: closed {got}, expected {want}"


def test_synthetic_eye_gives_its_closed_form_zone_at_each_edge():
    """Levels 20 +- 100 mV, a 200 ps rising and a 400 ps falling edge, threshold 60 mV (40 mV above
    the offset): the 1s close at the start of a 1 after a 0 for 0.4 x 200 / 1000 = 0.08 UI and at
    the end of a 1 before a 0 for 0.4 x 400 / 1000 = 0.16 UI, 0.24 UI in all; the 0s never close.
    A swapped edge would put 0.16 UI at the start; a factor of 2 in the UI or the swing moves the
    total to 0.12 or 0.48."""
    ph, closed = _zone(0.060)
    assert closed.mean() == pytest.approx(0.24, abs=2.5e-3), f"zone {closed.mean():.4f} UI, expected 0.24"
    start = closed[ph < 0.5].sum() / N_PHASE       # the fraction of the UI closed in its first half
    end = closed[ph >= 0.5].sum() / N_PHASE
    assert start == pytest.approx(0.08, abs=2e-3), f"start of the UI: {start:.4f} UI closed, expected 0.08 (rising edge)"
    assert end == pytest.approx(0.16, abs=2e-3), f"end of the UI: {end:.4f} UI closed, expected 0.16 (falling edge)"
    assert not closed[(ph > 0.1) & (ph < 0.8)].any(), "the middle of the UI is open"


def test_threshold_below_the_offset_closes_on_the_zeros():
    """The same eye at -40 mV (60 mV below the offset): the 0s close, 0.6 x 400 / 1000 = 0.24 UI at
    the start of a 0 (falling edge) and 0.6 x 200 / 1000 = 0.12 UI at its end, 0.36 UI; at +40 mV
    (20 mV above) 0.04 + 0.08 = 0.12 UI. A threshold of the wrong sign would swap the two."""
    ph, closed = _zone(-0.040)
    assert closed.mean() == pytest.approx(0.36, abs=2.5e-3), f"zone at -40 mV {closed.mean():.4f} UI, expected 0.36"
    start = closed[ph < 0.5].sum() / N_PHASE
    assert start == pytest.approx(0.24, abs=2e-3), f"the falling edge's part at the start: {start:.4f} UI"
    _, closed = _zone(0.040)
    assert closed.mean() == pytest.approx(0.12, abs=2.5e-3), f"zone at +40 mV {closed.mean():.4f} UI, expected 0.12"


def test_threshold_outside_the_levels_closes_the_whole_ui():
    """Above the 1s' level (200 mV) every phase is closed; at the offset with ideal edges (1 ps) the
    zone is one grid phase at most."""
    _, closed = _zone(0.200)
    assert closed.all(), "a threshold above every 1 closes the whole UI"
    _, closed = _zone(0.020, t_rise=1e-12, t_fall=1e-12)
    assert closed.mean() <= 1.5 / N_PHASE, f"zone {closed.mean()} UI at the offset with 1 ps edges"


def test_model_zone_on_the_typical_parameter_file():
    """The model's noise-free zone on tests/cases/model_params_typical.json, long route presets (cs 10,
    gm 4, rl 4) at trim +16: 0.0488 UI (the figure the seq phase-stress failure note records for this
    file); far above the eye (1 V) the whole UI is closed."""
    import clock_tables           # the file with the made-up clock tables (they move no zone)
    p = clock_tables.load(CASES / "model_params_typical.json")
    z = phase_zone.zone_ui(p, "long", (10, 4, 4), p.trim_data_mv[16])
    assert z == pytest.approx(0.0488, abs=1e-4), f"zone {z:.4f} UI at trim +16, long route"
    assert phase_zone.zone_ui(p, "long", (10, 4, 4), 1000.0) == 1.0, "a 1 V threshold closes every phase"


@pytest.mark.parametrize("kw, match", [
    (dict(v_len=-1), "one length"),
    (dict(backwards=True), "not increasing"),
    (dict(short=True), "the waveform"),
    (dict(nan=True), "NaN"),
    (dict(all_ones=True), "both a 1 and a 0"),
])
def test_bad_waveforms_fail_clearly(kw, match):
    """A waveform of the wrong length, backwards times, one that ends before the last sample, a NaN,
    or counted bits without a 0: ValueError saying which."""
    tt, v = _nrz(BITS, T_MID, 0.100, 0.020, 200e-12, 400e-12)
    bits = BITS.copy()
    if kw.get("v_len"):
        v = v[:-1]
    if kw.get("backwards"):
        tt = tt[::-1]
    if kw.get("short"):
        tt, v = tt[:-1], v[:-1]
    if kw.get("nan"):
        v = v.copy()
        v[5] = np.nan
    if kw.get("all_ones"):
        bits = np.ones_like(BITS)
    with pytest.raises(ValueError, match=match):
        phase_zone.closed_phases(tt, v, bits, T_MID, 0.06, 2, N_PHASE, t_ui_s=T)


def test_main_refuses_a_missing_or_garbled_file_and_a_bad_step(tmp_path, capsys):
    """A missing or garbled parameter file, or a step outside 0..31, exits 1 with a message and
    prints no figure."""
    assert phase_zone.main([str(tmp_path / "absent.json")]) == 1, "missing file"
    assert "missing" in capsys.readouterr().err
    (tmp_path / "bad.json").write_text('{"corner": "typ", ')
    assert phase_zone.main([str(tmp_path / "bad.json")]) == 1, "garbled file"
    assert "not JSON" in capsys.readouterr().err
    d = json.loads((CASES / "model_params_typical.json").read_text())
    del d["trim_data_mv"]
    (tmp_path / "short.json").write_text(json.dumps(d))
    assert phase_zone.main([str(tmp_path / "short.json")]) == 1, "a field missing"
    assert "trim_data_mv" in capsys.readouterr().err
    import clock_tables
    clock_tables.write(CASES / "model_params_typical.json", tmp_path / "p.json")
    assert phase_zone.main([str(tmp_path / "p.json"), "--steps", "32"]) == 1, "step 32"
    err = capsys.readouterr()
    assert "step 32" in err.err and "zone_ui" not in err.out, f"{err.err!r} {err.out!r}"
