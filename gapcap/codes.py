"""Route codes: the driver's design codes of each route, and the logic's register presets.

PRESETS are the driver's design codes of each route (the reason for each value is in the
capacitive driver's design note, docs/driver.md, and in the headers of spice/capdrv.spice and
spice/rxterm.spice): the clock lane runs them (it serves all 16 bits and is not trained), the
block benches measure the route at them, and the cid deck runs them.

REG_PRESETS are the register presets per route: the CODES register's reset values in
rtl/regs.sv, selected by gapcap_ctrl's static route strap route_long_i, from which training
starts. They are the codes that training found at typical. NEUTRAL is the start code of the
logic before it had presets, the reference of the training-time comparison (make train-compare).

A code is a tuple of bits, LSB first, as the SPICE pins are numbered (cs0 cs1 ...).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class RouteCodes:
    """Codes of one route: Cs segments, Gm segments, RL segments (LSB first)."""

    route: str
    len_mm: float
    cs_code: int
    gm_code: int
    rl_code: int

    def bits(self, name: str, width: int) -> list[int]:
        value = getattr(self, f"{name}_code")
        if not 0 <= value < (1 << width):
            raise ValueError(f"{name}_code {value} does not fit {width} bits")
        return [(value >> k) & 1 for k in range(width)]

    def nets(self, prefix: str = "") -> dict[str, int]:
        """The driver's and load's code pins as a deck names them (cs0..cs3, gm0..gm2, rl0..rl2,
        each with prefix) -> bit, and the idle pin at 0 (driver running)."""
        out = {}
        for name, width in (("cs", CS_BITS), ("gm", GM_BITS), ("rl", RL_BITS)):
            for k, b in enumerate(self.bits(name, width)):
                out[f"{prefix}{name}{k}"] = b
        out[f"{prefix}idle"] = 0
        return out


CS_BITS, GM_BITS, RL_BITS, TRIM_BITS = 4, 3, 3, 6

# Filled from the driver's design runs (benches/driver_line_tb.sp at typical); see docs/driver.md.
PRESETS = {
    # long: Cs = 12 x 16.2 fF, G = 6 x 1.08 uS, RL = 63.6 kOhm / 4: G*RL = 0.103 ~ Cs/Cwire = 0.100
    "long": RouteCodes("long", 8.0, cs_code=12, gm_code=6, rl_code=4),
    # short: Cs = 6 units, G = 5 units, RL = 63.6 kOhm / 3: G*RL = 0.114 ~ Cs/Cwire = 0.111
    "short": RouteCodes("short", 2.0, cs_code=6, gm_code=5, rl_code=3),
}


@dataclass(frozen=True)
class RegPreset:
    """One route's register preset (rtl/regs.sv, CODES: cs, gm, rl; idle 1 at reset)."""

    route: str
    cs_code: int
    gm_code: int
    rl_code: int


# The codes that training found at typical on each route: the model bench at typical
# (`signoff sim signoff/gapcap.toml model --corner typical --samples 0`, extracted slicer, at
# commit fc19ff7, before the presets; its model_figures.txt): long cs 10, gm 4, rl 4 (trims 33,
# 33, dly 7), short cs 9, gm 4, rl 3 (trims 33, 33, dly 7). Both routes trained to dly 7, so the
# delay code has no route preset (DLY's reset value stays DLY_RESET). rtl/regs.sv holds the same
# values (CodesLong, CodesShort); tests/test_logic.py checks that the two agree.
REG_PRESETS = {
    "long": RegPreset("long", cs_code=10, gm_code=4, rl_code=4),
    "short": RegPreset("short", cs_code=9, gm_code=4, rl_code=3),
}

# The neutral start code (the CODES reset value before the presets): cs 8, gm 4; rl is the route's.
NEUTRAL = RegPreset("neutral", cs_code=8, gm_code=4, rl_code=4)

# Trim DAC mid code: sign-magnitude, magnitude 0 (no trim capacitance on either side).
TRIM_MID = 0


def trim_bits(code: int) -> list[int]:
    """Six trim bits, LSB first: trim0..trim4 magnitude, trim5 sign."""
    if not 0 <= code < (1 << TRIM_BITS):
        raise ValueError(f"trim code {code} does not fit {TRIM_BITS} bits")
    return [(code >> k) & 1 for k in range(TRIM_BITS)]


# clkbuf's delay code (dly0..dly3, binary): the per-bit fine trim; the register's reset value, mid-range.
DLY_BITS = 4
DLY_RESET = 8
# clkdly's delay code (0..31): the shared trim of the clock lane, ahead of the 16 bits' clkbufs; the
# register's reset value, mid-range. It reaches clkdly as 31 thermometer unit lines ct1..ct31
# (cdly_therm: line k set for every k up to the code), as the logic's cdly_th_o drives them.
CDLY_BITS = 5
CDLY_RESET = 16


def dly_bits(code: int) -> list[int]:
    """Four delay-code bits, LSB first (dly0 first)."""
    if not 0 <= code < (1 << DLY_BITS):
        raise ValueError(f"delay code {code} does not fit {DLY_BITS} bits")
    return [(code >> k) & 1 for k in range(DLY_BITS)]


def cdly_therm(code: int) -> list[int]:
    """clkdly's 31 unit lines ct1..ct31 for a shared code: line k is 1 for k <= code."""
    if not 0 <= code < (1 << CDLY_BITS):
        raise ValueError(f"shared delay code {code} does not fit {CDLY_BITS} bits")
    return [1 if k <= code else 0 for k in range(1, 1 << CDLY_BITS)]
