"""The link model's parameters: what the block benches measure at one corner, in one place.

The block benches (gapcap.blocks) fill a ModelParams at a corner from transistor runs of the
cells that signoff supplies ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); the link model (gapcap.model)
reads nothing else about the circuits. The channel's own per-mm values are not measured: they
come from the channel generator (gapcap.channel_gen.ChannelParams), the one place where they are
kept, as spice/channel.spice is generated from them.

Units are in the names (SI unless the name says otherwise). Per-code tables are lists indexed by
the code (cs 0..15, gm 0..7, rl 0..7, trim 0..63); a quantity "per side" is one conductor of the
differential pair. The bench that measures each field is named in docs/model.md.

The file format is JSON (to_json / from_json); a missing or unknown field is an error, so a
parameter file and this dataclass can't drift apart silently.
"""
from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

N_CS, N_GM, N_RL, N_TRIM = 16, 8, 8, 64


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
    t_tx_clk_s: float = math.nan                       # from the ck_q crossing (clock lane: predrv, capdrv)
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
    # --- clock path (clock lane receive: pads, rxterm, clkrx, clkbuf loaded by the slicers) -------
    t_rxclk_rise_s: float = math.nan                   # from the clock line's differential 0-V crossing (rising) to ck rising at the slicers
    t_rxclk_fall_s: float = math.nan                   # from the falling line crossing to ck falling (ck_b rising)
    # --- noise -------------------------------------------------------------------------------------
    v_noise_rms_v: float = math.nan                    # differential noise at the slicer input from .noise (line, RL, driver)
    noise_band_hz: float = math.nan                    # the band it is integrated over
    v_noise_slicer_rms_v: float = math.nan             # the slicer's own input-referred noise (stated method in docs/model.md)
    t_rj_rms_s: float = math.nan                       # random jitter of the sampling clock (clock path noise over its slew)
    # where each number came from: field name -> "bench (deck name), corner"
    source: dict = field(default_factory=dict)

    def check(self) -> None:
        """Raise ValueError if any field is missing, not finite, or a table has the wrong length."""
        lengths = {"cs_on_f": N_CS, "g_s": N_GM, "rl_ohm": N_RL, "trim_data_mv": N_TRIM,
                   "trim_idle_mv": N_TRIM, "e_tx_transition_j": N_CS}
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
