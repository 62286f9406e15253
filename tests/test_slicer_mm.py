"""benches/slicer_mm.sp on a slicer with a known threshold (tests/cases/slicer_known.spice).

The deck's offset calibration (the logic's IDLE_CAL: range checks, then a 6-bit successive
approximation) and its offset reading (bisections of the threshold after a 1 and after a 0, each
test after a forced decision) run here unchanged, on a stand-in slicer whose threshold is
off_mv + step_mv * t (t the signed trim step) with a stated hysteresis and common-mode gain: the
codes and offsets it must find are known in closed form. The reads' final bracket is 0.098 mV, so
a threshold reads within 0.05 mV; the offset is the worse of the two thresholds, the raw offset
their middle. Every read starts in a narrow bracket and falls back to +-100 mV when the threshold
is outside it (wide_reads counts those).
"""
from __future__ import annotations

import pytest

from gapcap import spice
from gapcap.simenv import SimEnv

ROOT = spice.ROOT
KNOWN = ROOT / "tests" / "cases" / "slicer_known.spice"


def run_known(tmp_path, off_mv, step_mv, hyst_mv=0.0, cmk=0.0) -> dict:
    env = SimEnv.design_time("typical", tmp_path, netlist="schematic")
    body = (ROOT / "benches" / "slicer_mm.sp").read_text().split("\n", 1)[1].replace(".end\n", "")
    text = "\n".join([f"* slicer_mm on a known slicer, off {off_mv} mV", f".include {env.header}",
                      f".include {ROOT / 'benches' / 'standin' / 'common.spice'}", f".include {KNOWN}",
                      f".param off_mv={off_mv} step_mv={step_mv} hyst_mv={hyst_mv} cmk_mv_per_v={cmk}",
                      body, ".end"])
    log = spice.run_deck(text, tmp_path, name="mm", done="mm_done")
    return spice.figures(log)


def test_positive_offset_is_trimmed_down(tmp_path):
    """+7.3 mV with 2-mV steps: the search keeps t = -4 (register code 36, bit 5 the sign), the
    raw offset reads +7.3 mV and the trimmed one |7.3 - 8| = 0.7 mV (the narrow read suffices)."""
    f = run_known(tmp_path, 7.3, 2.0)
    assert f["cal_fail"] == 0, f"calibration failed on a 7.3 mV offset: {f}"
    assert f["wide_reads"] == 0, f"a 0.7 mV trimmed offset needed a wide read: {f}"
    assert f["trim_step"] == -4 and f["trim_code"] == 36, f"expected t -4 (code 36): {f}"
    assert f["raw_offset_mv"] == pytest.approx(7.3, abs=0.05), f"raw offset: {f['raw_offset_mv']}"
    assert f["offset_mv"] == pytest.approx(0.7, abs=0.05), f"trimmed offset: {f['offset_mv']}"


def test_steady_trials_end_at_their_first_counted_decision(tmp_path):
    """No memory: every calibration trial repeats its decisions, so each ends after 2 settling
    decisions and 1 counted (8 trials, 24 decisions; counting 2 a trial would give 32). The reads
    then take 50: the mid code's threshold after a 1 in half of +-25 mV (t < 0 puts it above zero:
    1 settling decision + 8 halvings of 2 decisions), after a 0 in 5 halvings, the calibrated
    code's after a 1 in 1 + 6, after a 0 in 5: 74 in all."""
    f = run_known(tmp_path, 7.3, 2.0)
    assert f["wide_reads"] == 0, f"a read left its narrow bracket: {f}"
    assert f["decisions"] == 74, f"expected 24 + 50 decisions: {f}"
    assert f["cal_lo_ones"] == 1 and f["cal_hi_ones"] == 0, f"range checks (1 decision counted each): {f}"


def test_raw_threshold_across_zero_from_the_trim_is_read_wide(tmp_path):
    """A common-mode gain of 124.3 mV per V and -2.137 mV of offset: +0.30 mV at the idle level
    (the calibration keeps t = -1: -1.70 mV there), -2.00 mV at the data's level. t < 0 says the
    mid code's threshold lies above zero, so its read starts in [-0.39, +24.6] mV; the threshold
    is outside it, and the read must fall back to the whole bracket and report -2.00 mV (never the
    half bracket's edge, -0.34 mV). The calibrated code's thresholds, -4.00 mV, stay narrow."""
    f = run_known(tmp_path, -2.137, 2.0, cmk=124.3)
    assert f["trim_step"] == -1, f"expected t -1: {f}"
    assert f["wide_reads"] == 1, f"the half bracket's edge was not caught: {f}"
    assert f["raw_offset_mv"] == pytest.approx(-2.00, abs=0.05), f"raw offset: {f}"
    assert f["raw_thr1_mv"] == pytest.approx(-2.00, abs=0.05), f"raw threshold after a 1: {f}"
    assert f["offset_mv"] == pytest.approx(4.00, abs=0.05), f"trimmed offset: {f}"


def test_negative_offset_is_trimmed_up(tmp_path):
    """-7.3 mV: t = +3 (code 3), raw -7.3 mV (signed: a swapped sign shows), trimmed |-7.3 + 6| = 1.3 mV."""
    f = run_known(tmp_path, -7.3, 2.0)
    assert f["trim_step"] == 3 and f["trim_code"] == 3, f"expected t +3 (code 3): {f}"
    assert f["raw_offset_mv"] == pytest.approx(-7.3, abs=0.05), f"raw offset: {f['raw_offset_mv']}"
    assert f["offset_mv"] == pytest.approx(1.3, abs=0.05), f"trimmed offset: {f['offset_mv']}"


def test_offset_beyond_reach_gives_no_figure(tmp_path):
    """+80 mV against a 62-mV reach: the range check fails and no offset line is printed, so the
    row fails (never a zero)."""
    f = run_known(tmp_path, 80.0, 2.0)
    assert f["cal_fail"] == 1, f"an 80 mV offset passed the range check: {f}"
    assert "offset_mv" not in f and "raw_offset_mv" not in f, f"offset printed after a failed calibration: {f}"


@pytest.mark.parametrize("hyst_mv, worse", [(1.0, "trim_thr0_mv"), (-1.0, "trim_thr1_mv")])
def test_offset_is_the_worse_threshold(tmp_path, hyst_mv, worse):
    """5.1 mV, 2.5-mV steps and 1 mV of latch memory of either sign: t = -2 (code 34) leaves
    thresholds of -0.4 and +0.6 mV, after a 1 and after a 0 (memory +1) or the reverse (memory
    -1, the calibration's trials then alternate). offset_mv is the worse one, 0.6 mV, whichever
    polarity it follows (their middle would read 0.1 mV); raw_offset_mv is the middle of 4.6 and
    5.6 mV, raw_worst_mv the worse, 5.6 mV. With memory -1 each threshold after a 0 lies below
    the one after a 1, outside its narrow bracket (-0.39..+2.73 mV from it), and is read wide."""
    f = run_known(tmp_path, 5.1, 2.5, hyst_mv=hyst_mv)
    assert f["trim_step"] == -2 and f["trim_code"] == 34, f"expected t -2 (code 34): {f}"
    t1, t0 = (-0.4, 0.6) if hyst_mv > 0 else (0.6, -0.4)
    assert f["trim_thr1_mv"] == pytest.approx(t1, abs=0.05), f"threshold after a 1: {f}"
    assert f["trim_thr0_mv"] == pytest.approx(t0, abs=0.05), f"threshold after a 0: {f}"
    assert f["offset_mv"] == pytest.approx(0.6, abs=0.05), f"offset is not the worse threshold: {f}"
    assert f["offset_mv"] == pytest.approx(abs(f[worse]), abs=1e-6), f"offset_mv is not {worse}: {f}"
    assert f["raw_offset_mv"] == pytest.approx(5.1, abs=0.05), f"raw offset (the middle): {f}"
    assert f["raw_worst_mv"] == pytest.approx(5.6, abs=0.05), f"raw worse threshold: {f}"
    assert f["wide_reads"] == (0 if hyst_mv > 0 else 2), f"wide reads: {f}"


def test_trimmed_threshold_outside_the_narrow_bracket_is_read_wide(tmp_path):
    """A common-mode gain of 1 mV per mV: the calibration trims the idle level's +19.6 mV to
    t = -8 (-0.4 mV at idle), which leaves -18.9 mV at the data's level, outside the calibrated
    code's narrow bracket (-5.47..+0.78 mV): the read falls back to the whole bracket and reports
    18.9 mV (never a figure clamped at the narrow edge, -5.47 mV). The raw offset reads +1.1 mV
    there."""
    f = run_known(tmp_path, 0.0, 2.5, cmk=1000.0)
    assert f["trim_step"] == -8, f"expected t -8: {f}"
    assert f["wide_reads"] == 1, f"the narrow bracket's edge was not caught: {f}"
    assert f["offset_mv"] == pytest.approx(18.90, abs=0.05), f"trimmed offset: {f}"
    assert f["raw_offset_mv"] == pytest.approx(1.10, abs=0.05), f"raw offset: {f}"
