"""Tests of the pad bench: its deck text, its eye reading and its error figure (no simulation)."""
import re
from pathlib import Path

import numpy as np
import pytest

from gapcap import aggressor, codes, model, pad_bench, prbs, spice
from gapcap.params import ModelParams
from gapcap.simenv import SimEnv

ROOT = spice.ROOT


def _subckt_ports(cell: str) -> list[str]:
    """The port names of a cell's .subckt line (continuation lines joined)."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    m = re.search(rf"^\.subckt {cell} (.*?)(?=^[^+])", text, re.M | re.S)
    assert m, f"no .subckt {cell} in spice/{cell}.spice"
    words = m.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w and w != "params:"]


def _instance(body: str, name: str) -> dict[str, str]:
    """Port -> net of one instance line of the deck body."""
    line = next((ln for ln in body.splitlines() if ln.split()[:1] == [name]), None)
    assert line is not None, f"no instance {name} in the deck"
    words = [w for w in line.split()[1:] if "=" not in w]
    cell = words[-1]
    ports = _subckt_ports(cell)
    assert len(words) - 1 == len(ports), f"{name}: {len(words) - 1} nets for the {len(ports)} ports of {cell}"
    return dict(zip(ports, words[:-1]))


def _code_levels(body: str) -> dict[str, int]:
    """Net -> 1 (tied through 1 kohm to code_hi) or 0 (to ground), from the rc_ lines."""
    out = {}
    for ln in body.splitlines():
        w = ln.split()
        if w and w[0].startswith("rc_") and w[0] != "rc_idle":
            assert w[1] in ("code_hi", "0") and w[3] == "1k", f"unexpected code line {ln}"
            out[w[2]] = 1 if w[1] == "code_hi" else 0
    return out


def _pwl_points(body: str, source: str) -> tuple[np.ndarray, np.ndarray]:
    """Times (s) and levels (1 for {vdd}, 0) of a PWL source of the deck body."""
    line = next(ln for ln in body.splitlines() if ln.split()[:1] == [source])
    pts = re.search(r"pwl\((.*)\)", line).group(1).split()
    t = np.array([float(x.rstrip("n")) * 1e-9 for x in pts[0::2]])
    v = np.array([1.0 if x == "{vdd}" else float(x) for x in pts[1::2]])
    return t, v


@pytest.mark.parametrize("cs,gm,rl", [(10, 6, 3), (5, 1, 4)])
def test_deck_puts_the_trained_codes_on_the_driver_and_load_pins(cs, gm, rl):
    """Each capdrv's csK/gmK pin and each rxterm's rlK pin sit on a net tied to bit K of the
    trained code (LSB first); idle is 1 until bit 0's source edge and 0 after; the slicers' trims
    are 0. Codes whose bits are not
    palindromes, two sets: a reversed or swapped code changes some pin."""
    body = pad_bench.deck_body(pad_bench.PadSetup(cs, gm, rl))
    level = _code_levels(body)
    want = {"cs": cs, "gm": gm, "rl": rl}
    widths = {"cs": codes.CS_BITS, "gm": codes.GM_BITS, "rl": codes.RL_BITS}
    pins = _instance(body, "xcapdrv")
    for name in ("cs", "gm"):
        got = sum(level[pins[f"{name}{k}"]] << k for k in range(widths[name]))
        assert got == want[name], f"xcapdrv: {name} pins carry code {got}, trained {want[name]}"
    # idle: 1 (through 1 kohm from a source) until bit 0's source edge, so the line starts at
    # rest, then 0 for every bit sent
    idle_line = next(ln for ln in body.splitlines() if ln.split()[:1] == ["rc_idle"]).split()
    assert idle_line[2:] == [pins["idle"], "1k"] and idle_line[1] == "idle_src", f"xcapdrv: idle from {idle_line}"
    t_i, v_i = _pwl_points(body, "vidle")
    assert v_i[0] == 1.0 and np.all(v_i[t_i > pad_bench.T_LEAD_S] == 0.0) and np.all(v_i[t_i <= pad_bench.T_LEAD_S] == 1.0), \
        f"xcapdrv: idle must be 1 until bit 0's source edge ({pad_bench.T_LEAD_S} s) and 0 after: {list(zip(t_i, v_i))}"
    pins = _instance(body, "xrxterm")
    got = sum(level[pins[f"rl{k}"]] << k for k in range(codes.RL_BITS))
    assert got == rl, f"xrxterm: rl pins carry code {got}, trained {rl}"
    # the aggressor's bench source runs the same codes: its unit counts
    lines = body.splitlines()
    for elem, count in (("xagg_cs_p", cs), ("xagg_csoff_p", 15 - cs)):
        ln = [x for x in lines if x.split()[:1] == [elem]]
        assert len(ln) == 1 and f"m={count}" in ln[0].split(), f"aggressor {elem}: {count} units"
    for elem, count in (("xagg_gm", gm), ("xagg_rup", rl)):
        n = sum(bool(re.fullmatch(rf"{elem}\d+_p", x.split()[0])) for x in lines if x.strip())
        assert n == count, f"aggressor {elem}: {count} resistor units, found {n}"
    for inst in ("xslicer_e", "xslicer_o"):
        pins = _instance(body, inst)
        got = sum(level[pins[f"trim{k}"]] << k for k in range(codes.TRIM_BITS))
        assert got == codes.TRIM_MID, f"{inst}: trim code {got}, expected mid code {codes.TRIM_MID}"


def test_deck_wires_the_path_in_order():
    """predrv -> capdrv -> tx pads -> channel (2 mm) -> rx pads -> rxterm and both slicers' inputs,
    the slicers on opposite clock phases; the aggressor pair on the channel's aggressor ports."""
    body = pad_bench.deck_body(pad_bench.PadSetup(9, 4, 3))
    pd = _instance(body, "xpredrv")
    assert (pd["in"], pd["in_b"]) == ("d_in", "d_in_b"), "the predriver's in / in_b on the data source pair"
    assert re.search(r"^rd d_src d_in 200$", body, re.M) and re.search(r"^rdb db_src d_in_b 200$", body, re.M), \
        "each data source behind 200 ohm, true to in, complement to in_b"
    drv = _instance(body, "xcapdrv")
    assert (drv["in_p"], drv["in_n"]) == (pd["out_p"], pd["out_n"]), "capdrv is fed by the predriver"
    ch = _instance(body, "xch")
    assert _instance(body, "xpad_txp")["core"] == drv["tx_p"] and _instance(body, "xpad_txp")["pin"] == ch["a_p"], \
        "tx_p reaches the channel's near end through its pad"
    assert _instance(body, "xpad_rxn")["pin"] == ch["b_n"], "the channel's far end n side goes to its pad"
    rxp, rxn = _instance(body, "xpad_rxp")["core"], _instance(body, "xpad_rxn")["core"]
    term = _instance(body, "xrxterm")
    assert (term["in_p"], term["in_n"]) == (rxp, rxn) == ("rx_p", "rx_n"), "rxterm at the rx pads' cores"
    se, so = _instance(body, "xslicer_e"), _instance(body, "xslicer_o")
    assert (se["in_p"], se["in_n"]) == (so["in_p"], so["in_n"]) == ("rx_p", "rx_n"), "slicer inputs on rx_p/rx_n"
    assert {se["clk"], so["clk"]} == {"ck", "ck_b"}, "the two slicers on opposite clock phases"
    assert _instance(body, "xpad_atp")["core"] == "agg_core_tx_p" and _instance(body, "xpad_atp")["pin"] == ch["agg_a_p"], \
        "the aggressor's pad joins its near end to the channel's aggressor pair"
    assert _instance(body, "xpad_arn")["core"] == "agg_core_rx_n" and _instance(body, "xpad_arn")["pin"] == ch["agg_b_n"], \
        "the aggressor's far end n side through its pad"
    assert re.search(r"^xagg_cs_p agg_core_tx_p agg_bot_p sky130_fd_pr__cap_mim_m3_1 ", body, re.M), \
        "the bench source's Cs on the aggressor's near end"
    assert not re.search(r"^xagg_(pd|drv|term) ", body, re.M), "no transistor aggressor"
    assert re.search(r"^xch .* channel len_mm=2$", body, re.M), "the short route, 2 mm"
    assert "save rx_p rx_n" in body.splitlines(), "only the vectors read are saved"


def test_sources_carry_the_prbs7_and_its_complement():
    """The data PWL holds bit k of prbs7 (seed 0x7F) mid-UI from T_LEAD_S on, zeros before, and
    the complement source its inverse; the aggressor's plate holds the PRBS9 shifted by agg_offset
    and the driver's launch delay t_plate."""
    setup = pad_bench.PadSetup(9, 4, 3, n_words=4, agg_offset_s=-70e-12)
    body = pad_bench.deck_body(setup)
    sent = prbs.prbs7(32, seed=0x7F)
    t, v = _pwl_points(body, "vd")
    tb, vb = _pwl_points(body, "vdb")
    mid = pad_bench.T_LEAD_S + (np.arange(32) + 0.5) * pad_bench.T_UI_S
    assert np.array_equal(np.interp(mid, t, v), sent), "data source at the UI centres is the PRBS7"
    assert np.array_equal(np.interp(mid, tb, vb), 1 - sent), "the complement source is inverted"
    pre = pad_bench.T_LEAD_S - (np.arange(1, 4) - 0.5) * pad_bench.T_UI_S
    assert np.all(np.interp(pre, t, v) == 0), "zeros before bit 0 (the line at rest)"
    line = next(ln for ln in body.splitlines() if ln.startswith("bagg_p "))
    items = [x.strip() for x in re.search(r"pwl\(time, (.*)\)", line).group(1).split(",")]
    ta = np.array([float(x.rstrip("n")) * 1e-9 for x in items[0::2]])
    va = np.array([1.0 if x == "{vdd}" else float(x) for x in items[1::2]])
    agg = prbs.prbs(40, 9, 0x1AB)
    mid_a = (pad_bench.T_LEAD_S + setup.agg_offset_s + setup.agg_timing.t_plate_s - aggressor.T_SRC_LEAD_S
             + (np.arange(40) + 0.5) * pad_bench.T_UI_S)
    assert np.array_equal(np.interp(mid_a, ta, va), agg), "aggressor plate: PRBS9 shifted by agg_offset_s + t_plate"


def test_deck_composes_with_the_env_files(tmp_path):
    """The whole deck includes the run's header and netlist first, then the bench models pad and
    channel, and names the codes in its title."""
    env = SimEnv(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "typical", 1.8, 27.0, False)
    lines = pad_bench.deck(env, pad_bench.PadSetup(9, 4, 3)).splitlines()
    assert "cs 9 gm 4 rl 3" in lines[0], "the title names the codes"
    assert lines[1:5] == [f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'n.spice'}",
                          f".include {ROOT / 'spice' / 'pad.spice'}", f".include {ROOT / 'spice' / 'channel.spice'}"], \
        "header, netlist, then the bench models"


def _write_waveform(path: Path, t: np.ndarray, vd: np.ndarray, cm: float = 1.1) -> None:
    """A wrdata file of v(rx_p), v(rx_n) for a differential vd around cm."""
    p, n = cm + vd / 2, cm - vd / 2
    np.savetxt(path, np.column_stack([t, p, t, n]), fmt="%.9e")


def _nrz(bits: np.ndarray, t: np.ndarray, t_first_s: float, amp_v: float, edge_s: float) -> np.ndarray:
    """NRZ of +-amp with linear edges of edge_s centred on the bit boundaries from t_first_s."""
    ui = pad_bench.T_UI_S
    lv = np.where(np.concatenate([[0], bits]), amp_v, -amp_v)
    tt, vv = [0.0], [lv[0]]
    for k in range(len(bits)):
        tc = t_first_s + k * ui
        tt += [tc - edge_s / 2, tc + edge_s / 2]
        vv += [lv[k], lv[k + 1]]
    return np.interp(t, tt, vv)


def test_analyse_known_eye(tmp_path):
    """An NRZ of +-150 mV arriving 300 ps after T_LEAD_S gives a 300 mV differential eye (not
    150: both sides count; not negative: rx_p - rx_n), t0 at the arrival, every compared bit."""
    setup = pad_bench.PadSetup(9, 4, 3, n_words=8, skip_words=2)
    t = np.arange(0.0, setup.t_stop_s(), 2e-12)
    vd = _nrz(setup.sent(), t, pad_bench.T_LEAD_S + 300e-12, 0.150, 40e-12)
    _write_waveform(tmp_path / "pad_rx.txt", t, vd)
    f = pad_bench.analyse(setup, tmp_path)
    assert f["eye_mv"] == pytest.approx(300.0, rel=1e-3), f"eye height {f['eye_mv']} mV, expected 300"
    assert f["eye_t0_ns"] == pytest.approx((pad_bench.T_LEAD_S + 300e-12) * 1e9, abs=0.006), "t0 at the arrival"
    assert f["bits"] == 8 * 8 - 16, "every bit after the 2 skipped words is compared"
    assert f["eye_ui"] == pytest.approx(1.0, abs=0.03), "an ISI-free eye is open over the whole UI"


def test_analyse_swapped_sides_is_a_closed_eye(tmp_path):
    """rx_p and rx_n exchanged: the eye of the sent bits is closed (negative), not the same."""
    setup = pad_bench.PadSetup(9, 4, 3, n_words=8, skip_words=2)
    t = np.arange(0.0, setup.t_stop_s(), 2e-12)
    vd = _nrz(setup.sent(), t, pad_bench.T_LEAD_S + 300e-12, 0.150, 40e-12)
    _write_waveform(tmp_path / "pad_rx.txt", t, -vd)
    f = pad_bench.analyse(setup, tmp_path)
    assert f["eye_mv"] < 0, f"an inverted waveform must read as a closed eye, got {f['eye_mv']} mV"


def test_analyse_missing_or_short_file_fails(tmp_path):
    """No waveform file, or one that stops before the run's end, is an error naming the file."""
    setup = pad_bench.PadSetup(9, 4, 3, n_words=8)
    with pytest.raises(ValueError, match="pad_rx.txt is missing"):
        pad_bench.analyse(setup, tmp_path)
    t = np.arange(0.0, setup.t_stop_s() / 2, 2e-12)
    _write_waveform(tmp_path / "pad_rx.txt", t, np.zeros_like(t))
    with pytest.raises(ValueError, match="before the run's end"):
        pad_bench.analyse(setup, tmp_path)


@pytest.mark.parametrize("model_mv,pad_mv,want", [(120.0, 100.0, 20.0), (100.0, 120.0, 100.0 / 6.0)])
def test_model_error_pct_relative_to_the_pad_eye(model_mv, pad_mv, want):
    """|model - pad| / pad x 100, both orders: the pad eye is the reference (120 vs 100 is 20 %,
    100 vs 120 is 16.7 %)."""
    assert pad_bench.model_error_pct(model_mv, pad_mv) == pytest.approx(want, rel=1e-9), \
        f"error of model {model_mv} against pad {pad_mv}"


@pytest.mark.parametrize("model_mv,pad_mv", [(100.0, 0.0), (100.0, -20.0), (float("nan"), 100.0)])
def test_model_error_pct_undefined_fails(model_mv, pad_mv):
    """A closed pad eye or a missing height gives no error figure (ValueError), not 0 or inf."""
    with pytest.raises(ValueError):
        pad_bench.model_error_pct(model_mv, pad_mv)


def test_timing_follows_the_model_delays():
    """The aggressor's source offset is T_AGG_DELAY + t_tx_clk - t_tx_data: a later data launch
    (t_tx_data + 50 ps) moves it 50 ps earlier, and the clock phase lies in one clock period."""
    p = ModelParams.from_json(ROOT / "tests" / "cases" / "model_params_example.json")
    off, t_ck = pad_bench.timing_from_model(p, 9, 4, 3)
    assert off == pytest.approx(model.T_AGG_DELAY_S + p.t_tx_clk_s - p.t_tx_data_s, abs=1e-15), "aggressor offset"
    assert 0 <= t_ck < pad_bench.T_CLK_S, f"clock phase {t_ck} outside one period"
    p.t_tx_data_s += 50e-12
    off2, _ = pad_bench.timing_from_model(p, 9, 4, 3)
    assert off2 == pytest.approx(off - 50e-12, abs=1e-15), "a later data launch moves the aggressor earlier"


def test_main_without_signoff_files_fails(tmp_path, monkeypatch, capsys):
    """Under signoff, a missing variable or a header file that is not there exits non-zero with a
    message naming it, and prints no figure."""
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(k, raising=False)
    assert pad_bench.main([]) == 2, "no signoff variables: exit 2"
    err = capsys.readouterr()
    assert "SIGNOFF_HEADER" in err.err and " = " not in err.out, "names the missing variable, prints no figure"
    (tmp_path / "n.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert pad_bench.main([]) == 2, "a missing header file: exit 2"
    err = capsys.readouterr()
    assert "absent.spice" in err.err and "missing" in err.err, f"names the missing file: {err.err}"
    assert "=" not in err.err, "messages carry no '=' (signoff reads name = number on stderr too)"


def test_pad_eye_plot_draws_a_known_eye(tmp_path):
    """The plot of a synthetic run folder (setup and waveform) writes a PNG and marks the same
    300 mV eye that analyse reads; a folder without pad_setup.json is refused by name."""
    import dataclasses
    import json

    from gapcap import plots

    setup = pad_bench.PadSetup(9, 4, 3, n_words=8, skip_words=2)
    t = np.arange(0.0, setup.t_stop_s(), 2e-12)
    _write_waveform(tmp_path / "pad_rx.txt", t, _nrz(setup.sent(), t, pad_bench.T_LEAD_S + 300e-12, 0.150, 40e-12))
    with pytest.raises(ValueError, match="pad_setup.json is missing"):
        plots.pad_eye_plot(tmp_path, tmp_path / "eye.png", "test")
    (tmp_path / "pad_setup.json").write_text(json.dumps(dataclasses.asdict(setup)))
    figs = plots.pad_eye_plot(tmp_path, tmp_path / "eye.png", "test")
    assert (tmp_path / "eye.png").stat().st_size > 1000, "a PNG was written"
    assert figs["eye_mv"] == pytest.approx(300.0, rel=1e-3), f"the plotted eye is {figs['eye_mv']} mV, expected 300"
