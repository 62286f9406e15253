"""Tests of the lane bench's deck text and its reading of ngspice's statistics (no simulation)."""
import re

import pytest

from gapcap import lane, spice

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
