"""gapcap.slicer_compare's measurement code: the capacitance read from a netlist's C elements
(tests/cases/slicer_caps_*.spice, whose values are stated in their headers) and the table of
figures, which fails on a missing one."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from gapcap import simenv, slicer_compare as sc, spice

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "slicer_caps_known.spice"


def read(path: Path, **kw) -> dict:
    return sc.capacitance_figures(sc.read_capacitance(path.read_text(), where=str(path), **kw))


def test_known_capacitances():
    """Every sum, coupling and total of the known netlist to 1e-6 fF (a factor of 2 on any C, a
    ground cap counted as a coupling or a dropped parallel cap all show)."""
    f = read(KNOWN)
    want = {
        "c_x_p_gnd_ff": 3.0, "c_x_p_to_x_n_ff": 0.5, "c_x_p_to_o_n_ff": 0.25, "c_x_p_to_vdd_ff": 0.2,
        "c_x_p_total_ff": 3.95,
        "c_x_n_gnd_ff": 1.5, "c_x_n_to_x_p_ff": 0.5, "c_x_n_to_o_p_ff": 0.3, "c_x_n_total_ff": 2.3,
        "c_o_p_gnd_ff": 2.0, "c_o_p_to_o_n_ff": 0.4, "c_o_p_to_x_n_ff": 0.3, "c_o_p_total_ff": 2.7,
        "c_o_n_gnd_ff": 1.2, "c_o_n_to_o_p_ff": 0.4, "c_o_n_to_x_p_ff": 0.25, "c_o_n_total_ff": 1.85,
        "c_x_p_minus_x_n_total_ff": 1.65, "c_x_p_minus_x_n_gnd_ff": 1.5,
        "c_o_p_minus_o_n_total_ff": 0.85, "c_o_p_minus_o_n_gnd_ff": 0.8,
    }
    for k, v in want.items():
        assert f[k] == pytest.approx(v, abs=1e-6), f"{k}: {f[k]} fF, expected {v}"
    assert set(f) == set(want), f"unexpected figures: {set(f) ^ set(want)}"


def test_swapped_nodes_flip_the_difference():
    """x_p and x_n exchanged (and o_p, o_n): the same magnitudes, the differences' sign reversed."""
    t = KNOWN.read_text()
    for a, b in (("x_p", "x_n"), ("o_p", "o_n")):
        t = t.replace(a, "@tmp@").replace(b, a).replace("@tmp@", b)
    f = sc.capacitance_figures(sc.read_capacitance(t, where="swapped"))
    assert f["c_x_p_total_ff"] == pytest.approx(2.3, abs=1e-6)
    assert f["c_x_n_total_ff"] == pytest.approx(3.95, abs=1e-6)
    assert f["c_x_p_minus_x_n_total_ff"] == pytest.approx(-1.65, abs=1e-6)
    assert f["c_o_p_minus_o_n_total_ff"] == pytest.approx(-0.85, abs=1e-6)


def test_node_order_in_a_line_does_not_matter():
    """Cw7 o_p vss and Cw8 vss o_p: both are o_p's ground (2.0 fF), none a coupling to vss."""
    f = read(KNOWN)
    assert f["c_o_p_gnd_ff"] == pytest.approx(2.0, abs=1e-6) and "c_o_p_to_vss_ff" not in f


@pytest.mark.parametrize("case, message", [
    ("slicer_caps_garbled.spice", r"slicer_caps_garbled.spice:\d+: cannot read the capacitance 'three_ff'"),
    ("slicer_caps_short.spice", r"slicer_caps_short.spice:\d+: capacitor line .* needs two nets and a value"),
    ("slicer_caps_nested.spice", r"not a flat netlist"),
])
def test_garbled_netlists_fail(case, message):
    with pytest.raises(ValueError, match=message):
        read(CASES / case)


def test_a_node_without_capacitance_fails_in_an_extraction():
    t = "\n".join(ln for ln in KNOWN.read_text().splitlines() if not (ln.startswith("Cw") and " o_n" in ln))
    with pytest.raises(ValueError, match="no capacitor on o_n"):
        sc.read_capacitance(t, where="no o_n caps")
    f = sc.capacitance_figures(sc.read_capacitance(t, where="schematic", need_caps=False))
    assert f["c_o_n_total_ff"] == 0.0, "a schematic with no load on o_n reads 0"


def test_missing_net_or_cell_fails():
    with pytest.raises(ValueError, match="has no net x_q"):
        sc.read_capacitance(KNOWN.read_text(), nodes=("x_p", "x_q"))
    with pytest.raises(ValueError, match=r"no \.subckt slicer"):
        sc.read_capacitance(KNOWN.read_text().replace("slicer", "other"))


def test_schematic_reads_its_own_wire_loads():
    """spice/slicer.spice: whatever ideal C elements it holds, the reading equals their sum on
    x_p (none once the drawn slicer's schematic drops its estimated loads)."""
    text = simenv.inlined(spice.ROOT / "spice" / "slicer.spice")
    want = sum(sc.spice_number(ln.split()[3]) for ln in text.splitlines()
               if ln.lower().startswith("c") and len(ln.split()) > 3 and ln.split()[1] == "x_p")
    f = sc.capacitance_figures(sc.read_capacitance(text, need_caps=False))
    assert f["c_x_p_total_ff"] == pytest.approx(want * 1e15, abs=1e-9)


def test_spice_numbers():
    assert sc.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert sc.spice_number("2e-15") == pytest.approx(2e-15)
    assert sc.spice_number("3meg") == pytest.approx(3e6)
    assert sc.spice_number("1m") == pytest.approx(1e-3)
    assert sc.spice_number("{c_w}") is None and sc.spice_number("cw") is None


def _results(ext_offset: float) -> dict:
    base = {"offset_mv": 0.03, "tclkq_10mv_ps": 210.0}
    return {c: {"schematic": dict(base), "extracted": {k: v + ext_offset for k, v in base.items()}}
            for c in ("typical", "slow")}


def test_rows_give_extracted_minus_schematic():
    r = _results(5.0)
    r["slow"]["extracted"]["tclkq_10mv_ps"] = 200.0      # slower schematic at slow: negative
    rows = sc.rows(r, ["tclkq_10mv_ps"], ["typical", "slow"])
    assert rows[0] == ("tclkq_10mv_ps", "typical", 210.0, 215.0, pytest.approx(5.0))
    assert rows[1][4] == pytest.approx(-10.0)
    assert "| tclkq_10mv_ps | slow | 210 | 200 | -10 |" in sc.table(rows)


def test_rows_fail_on_a_missing_or_bad_figure():
    r = _results(0.0)
    del r["slow"]["extracted"]["offset_mv"]
    with pytest.raises(ValueError, match="offset_mv is missing at slow on the extracted netlist"):
        sc.rows(r, ["offset_mv"], ["typical", "slow"])
    r = _results(0.0)
    r["typical"]["schematic"]["offset_mv"] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        sc.rows(r, ["offset_mv"], ["typical"])


def test_required_figures():
    fig = spice.figures("offset_mv = 0.03\ntrim_lsb_mv = 1.82\n")
    assert sc.required(fig, ["offset_mv", "trim_lsb_mv"], "log") == {"offset_mv": 0.03, "trim_lsb_mv": 1.82}
    with pytest.raises(ValueError, match="log: no 'off_c32_mv = ...' figure"):
        sc.required(fig, ["offset_mv", "off_c32_mv"], "log")


def test_extracted_run_refuses_a_slicer_without_layout(tmp_path):
    """Asked for the extracted slicer while the configuration gives it no layout: an error before
    any simulation (never the schematic's figures under the extraction's name)."""
    cfg = tmp_path / "cfg.toml"
    cfg.write_text('[library]\ncells = ["slicer"]\n')
    setup = sc.Setup(tmp_path, config=cfg, extracted_dir=CASES / "extracted")
    with pytest.raises(ValueError, match="asked for the extracted slicer"):
        sc.run_tb(setup, "typical", "extracted")
    with pytest.raises(ValueError, match="asked for the extracted slicer"):
        sc.run_timing(setup, "typical", "extracted")
