"""benches/slicer_mm.sp on a slicer with a known threshold (tests/cases/slicer_known.spice).

The deck's offset calibration (the logic's IDLE_CAL: range checks, then a 6-bit successive
approximation) and its offset reading (bisections of the threshold after a 1 and after a 0) run
here unchanged, on a stand-in slicer whose threshold is off_mv + step_mv * t (t the signed trim
step) with a stated hysteresis: the codes and offsets it must find are known in closed form.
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
    raw offset reads +7.3 mV and the trimmed one |7.3 - 8| = 0.7 mV."""
    f = run_known(tmp_path, 7.3, 2.0)
    assert f["cal_fail"] == 0, f"calibration failed on a 7.3 mV offset: {f}"
    assert f["trim_step"] == -4 and f["trim_code"] == 36, f"expected t -4 (code 36): {f}"
    assert f["raw_offset_mv"] == pytest.approx(7.3, abs=0.05), f"raw offset: {f['raw_offset_mv']}"
    assert f["offset_mv"] == pytest.approx(0.7, abs=0.05), f"trimmed offset: {f['offset_mv']}"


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
