"""The link model's parameters: what the block benches measure at one corner, in one place.

The block benches (gapcap.blocks) fill a ModelParams at a corner from transistor runs of the
cells that signoff supplies ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); the link model (gapcap.model)
reads nothing else about the circuits. The channel's own per-mm values are not measured: they
come from the channel generator (gapcap.channel_gen.ChannelParams), the one place where they are
kept, as spice/channel.spice is generated from them.

Units are in the names (SI unless the name says otherwise). Per-code tables are lists indexed by
the code: cs 0..15, gm 0..7, rl 0..7, trim 0..63 (the 6-bit register value), clkbuf's fine
deskew code dly 0..20 (t_dly_e_s, t_dly_o_s: 21 entries) and the shared phase code cdly 0..63 of the
transmit die's phase interpolator clkpi (t_cdly_e_s, t_cdly_o_s: 64 entries); a quantity "per side" is one conductor of the differential
pair. The bench that measures each field is named in docs/model.md.

mixed(tx, rx) composes the parameters of a link whose transmitting die is at one corner and whose
receiving die is at another (the rule is in its docstring).

The file format is JSON (to_json / from_json); a missing or unknown field is an error, so a
parameter file and this dataclass can't drift apart silently.
"""
from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

N_CS, N_GM, N_RL, N_TRIM, N_DLY, N_CDLY = 16, 8, 8, 64, 21, 64


@dataclass
class ModelParams:
    """Parameters of the bit-by-bit link model at one corner (see the module docstring)."""

    corner: str
    vdd_v: float
    temp_c: float
    # --- transmitter: capacitive driver (capdrv, driven by predrv), per side ------------------
    # Norton form at the driver's line pin tx: an injected current (s*Cs_on + G) * V_bot(s),
    # where V_bot is the bottom plates' (and the Gm driver's) 0..vdd data waveform, in parallel
    # with the pin's own admittance s*C_tx + G to AC ground.
    cs_on_f: list = field(default_factory=list)        # [16] series Cs switched by the data, per cs code
    g_s: list = field(default_factory=list)            # [8] Gm conductance per gm code
    c_tx_f: float = math.nan                           # the tx pin's capacitance to AC ground (all Cs units, wire, junctions)
    t_bot_rise_s: float = math.nan                     # bottom-plate 10-90 % rise time
    t_bot_fall_s: float = math.nan                     # bottom-plate 90-10 % fall time
    # launch delays to the bottom plates' 50 % crossing
    t_tx_data_s: float = math.nan                      # from the ck1g crossing that launches a bit (mux4to1, predrv, capdrv)
    t_tx_clk_s: float = math.nan                       # from the clock lane's predriver pin (clkpi's out) crossing (predrv, capdrv)
    t_pi_s: float = math.nan                           # from the i phase's rising crossing (ck1g) to clkpi's out rising at code 0
    e_tx_transition_j: list = field(default_factory=list)  # [16] tx energy per data transition (4:1 stage, predriver, driver) per cs code at the bench's gm
    # --- pads (one pin) -------------------------------------------------------------------------
    c_pad_f: float = math.nan                          # pad and ESD at the line's DC level
    r_pad_ohm: float = math.nan                        # series resistance pin -> core
    # --- receiver load (rxterm) and slicer inputs, per side ---------------------------------------
    rl_ohm: list = field(default_factory=list)         # [8] RL per rl code (code 0: math.inf, no DC path)
    v_line_idle_v: float = math.nan                    # the line's DC level with the driver idle (rxterm's Thevenin)
    v_line_data_v: float = math.nan                    # the line's common mode with data running (the Gm pulls it)
    c_rx_f: float = math.nan                           # the rx node's capacitance without the slicers: rxterm, its switches, wire
    c_in_slicer_f: float = math.nan                    # one slicer's input capacitance (mean of precharge and decided)
    c_clkrx_in_f: float = math.nan                     # clkrx's input capacitance (the clock lane's rx node has rxterm + clkrx)
    # --- slicer (StrongARM with its trim DAC, loaded by deser1to4) ---------------------------------
    trim_data_mv: list = field(default_factory=list)   # [64] decision threshold (in_p - in_n at which q flips) per trim code, at the data's common mode
    trim_idle_mv: list = field(default_factory=list)   # [64] the same at the idle line's common mode
    t_sample_offset_s: float = math.nan                # effective sampling instant after the slicer's clk crossing
    t_clk_q_s: float = math.nan                        # clk -> q at the stated overdrive
    clk_q_overdrive_mv: float = math.nan
    hysteresis_mv: float = math.nan                    # threshold after a 0 minus after a 1, code 000000
    # --- clock path (the transmit die's clkpi and clock lane; the receive path: pads, rxterm,
    # clkrx, clkspine and the spine, clkbuf loaded by the slicers) --------------------------------
    t_rxclk_rise_s: float = math.nan                   # from the clock line's mean rising crossing (the 50 % square wave that fits its two 0-V crossings) to ck rising at the slicers' pins
    t_rxclk_fall_s: float = math.nan                   # from the mean falling crossing, half a period later, to ck_b rising there (fall - rise: the pins' skew, ck_b against ck less half a period)
    # (both at clkpi's shared phase code cdly 0 and clkbuf's fine code dly 0, and read modulo the
    # 1-ns period: the first edge after the line's crossing is taken, so a path longer than a
    # period reads one period short; the model needs the phase alone. The codes add the tables
    # below, entry 0 = 0 by definition: the clock's delay at (cdly, dly) is t_rxclk + t_cdly[cdly]
    # + t_dly[dly])
    t_dly_e_s: list = field(default_factory=list)      # [21] extra delay of ck rising (the even slicer's edge) at clkbuf's fine code dly (0..20) against dly 0, the shared code at 0
    t_dly_o_s: list = field(default_factory=list)      # [21] extra delay of ck_b rising (the odd slicer's edge) at fine code dly against dly 0, the shared code at 0
    t_cdly_e_s: list = field(default_factory=list)     # [64] extra delay of ck rising at clkpi's shared phase code cdly (0..63, ideally cdly x 15.625 ps) against cdly 0, the fine code at 0
    t_cdly_o_s: list = field(default_factory=list)     # [64] extra delay of ck_b rising at shared code cdly against cdly 0, the fine code at 0
    # --- noise -------------------------------------------------------------------------------------
    v_noise_rms_v: float = math.nan                    # differential noise at the slicer input from .noise (line, RL, driver)
    noise_band_hz: float = math.nan                    # the band it is integrated over
    v_noise_slicer_rms_v: float = math.nan             # the slicer's own input-referred noise (stated method in docs/model.md)
    t_rj_rms_s: float = math.nan                       # random jitter of the sampling clock (clock path noise over its slew)
    t_sj_rms_s: float = math.nan                       # the sampling clock's jitter from supply noise (10 mV rms a supply of the path)
    t_pn_tx_rms_s: float = math.nan                    # the clock's jitter from clkpi's own device noise (the transmit die's; the data does not share it)
    t_pn_rx_rms_s: float = math.nan                    # the clock's jitter from the receive path's device noise beyond clkrx's first stage
    # where each number came from: field name -> "bench (deck name), corner"
    source: dict = field(default_factory=dict)

    def check(self) -> None:
        """Raise ValueError if any field is missing, not finite, or a table has the wrong length."""
        lengths = {"cs_on_f": N_CS, "g_s": N_GM, "rl_ohm": N_RL, "trim_data_mv": N_TRIM,
                   "trim_idle_mv": N_TRIM, "e_tx_transition_j": N_CS, "t_dly_e_s": N_DLY, "t_dly_o_s": N_DLY,
                   "t_cdly_e_s": N_CDLY, "t_cdly_o_s": N_CDLY}
        for f in dataclasses.fields(self):
            v = getattr(self, f.name)
            if f.name in ("corner", "source"):
                continue
            if f.name in lengths:
                if len(v) != lengths[f.name]:
                    raise ValueError(f"ModelParams.{f.name}: {len(v)} entries, expected {lengths[f.name]}")
                bad = [i for i, x in enumerate(v) if not (math.isfinite(x) or (f.name == "rl_ohm" and i == 0))]
                if bad:
                    raise ValueError(f"ModelParams.{f.name}: entries {bad} are not finite")
            elif not math.isfinite(v):
                raise ValueError(f"ModelParams.{f.name} is not set (or not finite): {v}")
        for name in ("t_dly_e_s", "t_dly_o_s", "t_cdly_e_s", "t_cdly_o_s"):
            if getattr(self, name)[0] != 0.0:
                raise ValueError(f"ModelParams.{name}[0] = {getattr(self, name)[0]!r}: the delay at "
                                 f"code 0 against code 0 is 0 by definition")

    def to_json(self, path: Path) -> None:
        d = dataclasses.asdict(self)
        d["rl_ohm"] = [None if math.isinf(x) else x for x in d["rl_ohm"]]
        Path(path).write_text(json.dumps(d, indent=1) + "\n")

    @classmethod
    def from_json(cls, path: Path) -> "ModelParams":
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"model parameter file {path} is missing")
        try:
            d = json.loads(path.read_text())
        except json.JSONDecodeError as err:
            raise ValueError(f"model parameter file {path} is not JSON: {err}") from None
        names = {f.name for f in dataclasses.fields(cls)}
        missing, unknown = names - set(d), set(d) - names
        if missing or unknown:
            raise ValueError(f"model parameter file {path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        d["rl_ohm"] = [math.inf if x is None else float(x) for x in d["rl_ohm"]]
        p = cls(**d)
        p.check()
        return p


# --- a link across two dies at two corners ------------------------------------------------------

# The transmitting die's fields: the driver, its plates' edges and launch delays, its energy, its
# supply, and the phase interpolator's shared-code tables (clkpi sits on the transmit die).
TX_FIELDS = ("vdd_v", "cs_on_f", "g_s", "c_tx_f", "t_bot_rise_s", "t_bot_fall_s", "t_tx_data_s",
             "t_tx_clk_s", "t_pi_s", "e_tx_transition_j", "t_cdly_e_s", "t_cdly_o_s", "t_pn_tx_rms_s")
# The receiving die's fields: its load, the slicers, the clock path and clkbuf's fine-code tables,
# the slicer's noise and the clock's random jitter, its temperature.
RX_FIELDS = ("temp_c", "rl_ohm", "v_line_idle_v", "v_line_data_v", "c_rx_f", "c_in_slicer_f",
             "c_clkrx_in_f", "trim_data_mv", "trim_idle_mv", "t_sample_offset_s", "t_clk_q_s",
             "clk_q_overdrive_mv", "hysteresis_mv", "t_rxclk_rise_s", "t_rxclk_fall_s", "t_dly_e_s",
             "t_dly_o_s", "v_noise_slicer_rms_v", "t_rj_rms_s", "t_sj_rms_s", "t_pn_rx_rms_s")
# Fields of both ends that the model holds once: the larger of the two (the worse for the eye).
WORSE_FIELDS = ("c_pad_f", "r_pad_ohm", "v_noise_rms_v")
# The same on both sides by construction (the benches' own setting): must be equal.
EQUAL_FIELDS = ("noise_band_hz",)


def mixed(tx: ModelParams, rx: ModelParams) -> ModelParams:
    """The parameters of a link from a transmitting die at tx's corner to a receiving die at rx's.

    Rule: every field in TX_FIELDS from tx (driver tables, plate edges, the launch delays
    t_tx_data_s and t_tx_clk_s, the transmit energy, the phase interpolator's shared-code tables
    t_cdly_e_s and t_cdly_o_s, vdd_v: the plates swing to the transmitting die's supply); every
    field in RX_FIELDS from rx (RL, the line's levels, which rxterm's Thevenin sets and at which
    rx's slicer tables were measured, the rx node's and slicers' capacitances, the slicer, the
    clock path and clkbuf's fine-code tables, the slicer's noise, the
    clock's random jitter, temp_c). The model holds one pad (c_pad_f, r_pad_ohm, at both ends of
    the route) and one line-noise figure (v_noise_rms_v: the line, RL and the idle driver), so
    those take the larger of the two corners' values (the worse for the eye); noise_band_hz is
    the benches' own band and must be equal. The corner is "tx_<tx.corner>_rx_<rx.corner>";
    source names the die each field came from. Both inputs are checked first, the result after.
    """
    tx.check()
    rx.check()
    names = [f.name for f in dataclasses.fields(ModelParams) if f.name not in ("corner", "source")]
    sorted_out = set(TX_FIELDS) | set(RX_FIELDS) | set(WORSE_FIELDS) | set(EQUAL_FIELDS)
    if set(names) != sorted_out:
        raise ValueError(f"mixed(): fields with no rule {sorted(set(names) - sorted_out)}, "
                         f"rules for no field {sorted(sorted_out - set(names))}")
    kw, source = {}, {}
    for name in names:
        if name in TX_FIELDS:
            kw[name], side = getattr(tx, name), "tx"
        elif name in RX_FIELDS:
            kw[name], side = getattr(rx, name), "rx"
        elif name in WORSE_FIELDS:
            a, b = getattr(tx, name), getattr(rx, name)
            kw[name], side = (a, "tx") if a >= b else (b, "rx")
        else:
            a, b = getattr(tx, name), getattr(rx, name)
            if a != b:
                raise ValueError(f"mixed(): {name} differs between the corners ({a!r} at {tx.corner}, "
                                 f"{b!r} at {rx.corner}): the two parameter sets were not made alike")
            kw[name], side = a, "rx"
        src = tx if side == "tx" else rx
        if isinstance(kw[name], list):
            kw[name] = list(kw[name])
        rule = "the larger, " if name in WORSE_FIELDS else ""
        source[name] = f"{rule}{side} die at {src.corner}: {src.source.get(name, '(no source given)')}"
    source["mixed"] = (f"gapcap.params.mixed: transmitting die at {tx.corner}, receiving die at "
                       f"{rx.corner}")
    p = ModelParams(corner=f"tx_{tx.corner}_rx_{rx.corner}", source=source, **kw)
    p.check()
    return p
