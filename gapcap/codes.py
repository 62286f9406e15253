"""Route presets: the driver, load and trim codes of each route.

These are the register presets of the first lane (the values the register block will hold at
reset for each route). Until the training logic runs on the model, the lane is run with these
presets; the reason for each value is in the capacitive driver's design note (docs/driver.md)
and in the headers of spice/capdrv.spice and spice/rxterm.spice.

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

# Trim DAC mid code: sign-magnitude, magnitude 0 (no trim capacitance on either side).
TRIM_MID = 0


def trim_bits(code: int) -> list[int]:
    """Six trim bits, LSB first: trim0..trim4 magnitude, trim5 sign."""
    if not 0 <= code < (1 << TRIM_BITS):
        raise ValueError(f"trim code {code} does not fit {TRIM_BITS} bits")
    return [(code >> k) & 1 for k in range(TRIM_BITS)]


# clkbuf's delay code (dly0..dly3, binary): the register's reset value, mid-range.
DLY_BITS = 4
DLY_RESET = 8


def dly_bits(code: int) -> list[int]:
    """Four delay-code bits, LSB first (dly0 first)."""
    if not 0 <= code < (1 << DLY_BITS):
        raise ValueError(f"delay code {code} does not fit {DLY_BITS} bits")
    return [(code >> k) & 1 for k in range(DLY_BITS)]
