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


# clkbuf's fine deskew code: 21 codes, 0..20, on its 20 thermometer lines dt1..dt20 (code k: dt1..dtk
# high; any mix of lines is a valid code and one step toggles one line); the DLY register's field is
# DLY_BITS wide (a write above DLY_MAX sets DLY_MAX) and resets to DLY_RESET, mid-range, which is
# also the value training holds. The logic drives the lines as gapcap_ctrl's dt_o (bit k - 1 = dt<k>).
N_DLY_CODES = 21
DLY_MAX = N_DLY_CODES - 1
DLY_LINES = 20
DLY_BITS = 5
DLY_RESET = 10
# The shared phase code of the transmit die's phase interpolator clkpi: 64 codes, 0..63, code c at
# c * T/64 (T = 1 ns, 2 UI: 1/32 UI a code, 32 codes a UI, half a UI 16 codes); the receive die's
# logic sends it in binary over the sideband (gapcap_ctrl's cpi_o, CDLY_BITS lines), and the
# transmit die's code register (rtl/clkpi_code.sv) decodes it to clkpi's 64 one-hot lines u<j>p<p>
# (cpi_lines). CDLY_RESET is the CDLY register's reset value and ALIGN's first code (16, 0, 24, 8
# then lie a quarter of a UI apart over one UI). CDLY_HALF_UI is PHASE_SET.n_half's reset value.
N_CDLY_CODES = 64
CDLY_BITS = 6
CDLY_RESET = 16
CDLY_HALF_UI = 16
CPI_UNITS, CPI_PHASES = 16, 4
# CPI_SETTLE's reset value: clk125 cycles the logic waits after a step of the shared code before a
# trial counts (the benches' sideband latency of 32 cycles, the code register's 3 to 4 cycles and 12
# to spare)
CPI_SETTLE_RESET = 48


def dt_therm(code: int) -> list[int]:
    """clkbuf's 20 fine-code lines dt1..dt20 for a code 0..20: line k is 1 for k <= code."""
    if not 0 <= code <= DLY_MAX:
        raise ValueError(f"fine code {code} is not a code 0..{DLY_MAX}")
    return [1 if k <= code else 0 for k in range(1, DLY_LINES + 1)]


def cpi_bits(code: int) -> list[int]:
    """The shared phase code's six sideband bits, LSB first (cpi_o[0] first)."""
    if not 0 <= code < N_CDLY_CODES:
        raise ValueError(f"shared phase code {code} does not fit {CDLY_BITS} bits")
    return [(code >> k) & 1 for k in range(CDLY_BITS)]


def cpi_unit_phase(code: int, unit: int) -> int:
    """The phase clkpi's unit j takes at code c: floor((c + j) / 16) mod 4 (0 i, 1 q, 2 i_b, 3 q_b)."""
    if not 0 <= code < N_CDLY_CODES:
        raise ValueError(f"shared phase code {code} is not a code 0..{N_CDLY_CODES - 1}")
    if not 0 <= unit < CPI_UNITS:
        raise ValueError(f"clkpi unit {unit} is not a unit 0..{CPI_UNITS - 1}")
    return ((code + unit) // CPI_UNITS) % CPI_PHASES


def cpi_line_names() -> list[str]:
    """clkpi's 64 code lines in the order of clkpi_code's u_o (index 4 j + p): u0p0 u0p1 .. u15p3."""
    return [f"u{j}p{p}" for j in range(CPI_UNITS) for p in range(CPI_PHASES)]


def cpi_lines(code: int) -> list[int]:
    """clkpi's 64 one-hot lines for a shared code, in cpi_line_names' order: u<j>p<p> is 1 when unit
    j takes phase p (one line a unit)."""
    return [1 if cpi_unit_phase(code, j) == p else 0 for j in range(CPI_UNITS) for p in range(CPI_PHASES)]
