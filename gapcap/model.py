"""The link model: one data bit of gapcap with its forwarded clock and its neighbour, linear, bit by bit.

    python -m gapcap.model --params FILE --route long            # the model's eye at the route's presets
    python -m gapcap.model --params FILE --route short --cs 6 --gm 5 --rl 3 --runtime 2000

Parameters come only from ModelParams (gapcap.params, filled by the block benches at one corner)
and, for the route, from the channel generator's ChannelParams (gapcap.channel_gen.fit(), the
values spice/channel.spice is generated from). Units are in the names; f is in Hz, s = j 2 pi f.

Equations (per frequency; every conductor is one side of a pair):

 1  Driver, per side, Norton at the tx pin, from the bottom plates' waveform V_bot (0..vdd):
        I_inj(s) = (s Cs_on[cs] + G[gm]) V_bot(s)          (the n side is driven by vdd - V_bot)
        Y_tx(s)  = s C_tx + G[gm]                          (idle = 1: I_inj = 0 and G = 0)
    V_bot has linear edges of 0-100 % time t_e = mean(t_bot_rise, t_bot_fall) / 0.8 (10-90 % given).
 2  Pads at both ends of each data conductor:  shunt C_pad at the bump, series r_pad bump -> core.
 3  Route: the generator's 4-conductor RLGC (vic_p, vic_n, agg_p, agg_n; vic_n beside agg_p) as the
    same ladder as spice/channel.spice: R_end, N pi-sections of Z' len/N, Y' len/N, R_end; ABCD
        T = T_end T_Y/2 (T_Z T_Y)^(N-1) T_Z T_Y/2 T_end       (tests: against the exact line)
    and the whole path  T = T_rpad T_Cpad T_route T_Cpad T_rpad.
 4  Receiver, per side:  Y_rx = 1/RL[rl] + s (c_rx + 2 c_in_slicer)    (victim data pair)
                         Y_rx = 1/RL[rl] + s c_rx                    (aggressor pair: no slicers)
                         Y_rx = 1/RL[rl] + s (c_rx + c_clkrx_in)     (clock pair)
    The clock route's quiet neighbour: 150 fF || 15.9 kOhm at both ends of its conductors (bench
    terminations of spice/lane.spice, straight at the channel ports). gmin = 1e-12 S at every end.
 5  Far-end voltages:  with V2 = far-end node voltages, I2 = Y_rx V2, [V1; I1] = T [V2; I2], and
    I_inj = Y_tx V1 + I1:
        V2 = M^-1 I_inj,    M = Y_tx (A + B Y_rx) + C + D Y_rx
 6  Bits as symbols d_k = 2 b_k - 1: V_bot,p = vdd/2 (1 + sum_k d_k u(t - k T)), u a 1-UI pulse of
    50 % width T and edges t_e; V_bot,n = vdd - V_bot,p. The differential rx voltage
        v(t) = sum_k d_k p(t - k T) + sum_k a_k x(t - k T) + v_mean,   v_mean = 0 (no DC path
    from the common mode to the difference in a symmetric pair), with the pulse responses
        p(t) = vdd/2 F^-1{ H_vic(f) U(f) },  H_vic = (V2_vp - V2_vn) for I_inj = (sCs + G)(+1, -1, 0, 0)
        x(t) = vdd/2 F^-1{ H_x(f) U_x(f) },  H_x   = (V2_vp - V2_vn) for I_inj = (sCs + G)(0, 0, +1, -1)
    by Fourier synthesis (inverse real FFT) on a uniform grid: df = 1/(512 T), H to 80 GHz, dt = T/128.
 7  Timing (gapcap/lane.py): bit k launched at k T, its bottom plates cross at k T + t_tx_data
    (pulse centre k T + t_tx_data + T/2); aggressor bit k changes at k T + 100 ps, plates + t_tx_clk.
    Forwarded clock: the i phase (ck1g) rises at m x 1 ns, clkpi's out t_pi later at code 0, and the
    plates t_tx_clk after that: plates rise at t_pi + t_tx_clk + m x 1 ns, fall 500 ps later; its far-end
    differential waveform is the periodic steady state (harmonics of 1 GHz through the clock
    route); t_cr, t_cf its rising and falling 0-V crossings (half a period apart: the line is
    linear and its plates' clock symmetric). Sampling instants at the transmit die's phase
    interpolator's shared code c (clkpi, 0..63, ideally c x T/64) and clkbuf's fine deskew code k
    (0..20; t_cdly_e[0] = t_dly_e[0] = 0, and the same for o):
        even slicer: t_cr + t_rxclk_rise + t_cdly_e[c] + t_dly_e[k] + t_sample_offset,
        odd slicer:  t_cf + t_rxclk_fall + t_cdly_o[c] + t_dly_o[k] + t_sample_offset
    t_rxclk_rise/fall are what the clock bench measures at the slicers' pins from the transistor
    line's mean crossing (the 50 % square wave that fits its two crossings), so the two instants
    are as far apart as the pins' edges, whatever the transistor line's duty error.
    pulse_set takes each instant after the launch of the bit it decides and reduces it by whole
    UIs to within half a UI of the data pulse's centre t_mid (the midpoint of its main lobe's
    50 % points): tau_e, tau_o. That numbers the bits (LinkModel, below); the eye and the
    margin read each instant against the eye instead, reduced to within half a UI of the centre
    of the eye's open interval (model_eye_full; gapcap.margin about its 1e-12 opening), so an
    instant inside the eye always reads inside it.
    LinkModel numbers the bits at both codes 0 and adds t_cdly[c] + t_dly[k] (and set_clock_delay's
    extra) to each slicer's code-0 instant: past half a UI a slicer decides the next bit.
    The bits' order between the two slicers is the bench's pipeline (latency_bits, in LinkModel).
 8  Decision of stream bit n by slicer s:
        q = 1  if  v(n T + tau_s) + noise > th_s,   th_s = trim[code_s] + offset_s -/+ hyst/2
    (trim = trim_data_mv with data running, trim_idle_mv when idle or dead; -hyst/2 after a 1,
    +hyst/2 after a 0: hysteresis_mv is the threshold after a 0 minus after a 1);
        noise ~ N(0, sigma^2),  sigma^2 = v_noise_rms^2 + v_noise_slicer_rms^2  (seeded Generator).
    Idle or dead: no signal (v = 0; the line rests at its DC level); bits sent then count as d = 0.
 9  Start-up (model_eye, waveform_v): before bit 0 the line carries the sent pattern's own period
    continued backwards for 504 UI (history "periodic"), so it enters bit 0 in the pattern's
    periodic steady state, as a line that has carried the data for a long time; from a run of
    zeros the line's slow pole RL x Cwire (19 to 39 ns at the trained codes) would still be
    settling in the bits the eye compares. LinkModel starts from zeros on a line at rest (its
    training runs for tens of microseconds).

Assumptions and limits (the model's design note lists them all): linear and time-invariant (no
slicer kickback, no supply noise, no clock jitter in LinkModel; the bathtub has random jitter);
the forwarded clock is a periodic steady state (no ISI on the clock line); idle applies to the data
and aggressor drivers, not to the clock lane; a code change acts at once on the whole bit history.
"""
from __future__ import annotations

import argparse
import dataclasses
import functools
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import channel_gen as cg
from . import codes as codes_mod
from . import eye as eye_mod
from . import prbs
from . import sparams as sp
from .params import N_CDLY, N_CS, N_DLY, N_GM, N_RL, N_TRIM, ModelParams

T_UI_S = 500e-12
T_CLK_S = 2 * T_UI_S                # forwarded clock period, 1 GHz
T_CLK_RISE0_S = 0.0                 # the i phase (ck1g) rises at m x 1 ns (gapcap/lane.py)
T_AGG_DELAY_S = 100e-12             # aggressor bits change 100 ps after ck1g's edges (gapcap/lane.py)
AGG_ORDER, AGG_SEED = 9, 0x1AB      # aggressor PRBS9 and its seed (gapcap/lane.py)
DATA_SEED = 0x7F                    # the lane's PRBS7 seed
N_PERIOD_UI = 512                   # Fourier period 512 UI = 256 ns (RL x Cwire ~ 31 ns, long route)
N_PER_UI = 128                      # time step of the synthesis: T/128 = 3.9 ps
F_MAX_HZ = 80e9                     # transfers evaluated to 80 GHz, zero above
N_HARMONICS = 63                    # clock harmonics (1 GHz fundamental)
GMIN_S = 1e-12                      # shunt at every network end, as a simulator's gmin
QUIET_C_F = 150e-15                 # the clock route's quiet neighbour: bench terminations of
QUIET_R_OHM = 1.0 / (1 / 25.5e3 + 1 / 42.3e3)   # spice/lane.spice (25.5k || 42.3k = 15.9 kOhm)
TAIL_REL = 1e-4                     # pulse taps kept until the rest of the tail sums below this x main
EDGE_10_90_OVER_0_100 = 0.8
MAX_CLOCK_DELAY_UI = 8              # LinkModel's range of a slicer's extra clock delay (code + set_clock_delay), +-4 ns


# ---------------------------------------------------------------------------------------------
# codes

class NoSignal(ValueError):
    """A code set that passes no data pulse or no clean forwarded clock."""


def trim_signed(code: int) -> int:
    """The trim register's signed step count: bit 5 sign (0: threshold up, +), bits 4..0 magnitude.

    000000 and 100000 both give 0 (the mid code)."""
    code = int(code)
    if not 0 <= code < N_TRIM:
        raise ValueError(f"trim code {code} is not a 6-bit value 0..63")
    # trim = (-1)^bit5 x (code & 31)
    mag = code & 0x1F
    return -mag if code & 0x20 else mag


def _check_code(name: str, value: int, n: int) -> int:
    if isinstance(value, bool) or int(value) != value or not 0 <= int(value) < n:
        raise ValueError(f"{name} = {value!r} is not a code 0..{n - 1}")
    return int(value)


# ---------------------------------------------------------------------------------------------
# the route

@dataclass(frozen=True)
class Route:
    """A route: its name, length and the channel generator's per-mm values."""
    name: str
    len_mm: float
    channel: cg.ChannelParams


@functools.lru_cache(maxsize=1)
def channel_params() -> cg.ChannelParams:
    """The channel's values as the generator writes spice/channel.spice: ChannelParams after fit()
    (R_s and R_end are solved there; the dataclass defaults are the fit's starting values)."""
    return cg.fit()


def route_of(route) -> Route:
    """A Route from 'long' / 'short', a codes.RouteCodes or a Route."""
    if isinstance(route, Route):
        return route
    if isinstance(route, codes_mod.RouteCodes):
        return Route(route.route, route.len_mm, channel_params())
    if isinstance(route, str) and route in codes_mod.PRESETS:
        return Route(route, codes_mod.PRESETS[route].len_mm, channel_params())
    raise ValueError(f"route {route!r} is not one of {sorted(codes_mod.PRESETS)} or a Route")


def header_values(path: Path = cg.CHANNEL_FILE) -> dict:
    """The per-mm values stated in spice/channel.spice's header (R_dc, R_s, L', C', tan(delta),
    R_end, Cm/C, Lm/L, N); ValueError if one is missing."""
    import re
    text = Path(path).read_text()
    pats = {"r_dc_ohm_per_mm": r"R_dc = ([\d.eE+-]+) ohm/mm", "r_s_ohm_per_mm": r"R_s = ([\d.eE+-]+) ohm/mm",
            "l_nh_per_mm": r"L' = ([\d.eE+-]+) nH/mm", "c_pf_per_mm": r"C' = ([\d.eE+-]+) pF/mm",
            "tan_delta": r"tan\(delta\) = ([\d.eE+-]+):", "r_end_ohm": r"R_end = ([\d.eE+-]+) ohm",
            "cm_over_c": r"Cm/C = ([\d.eE+-]+)", "lm_over_l": r"Lm/L = ([\d.eE+-]+)",
            "n_sections": r"Ladder: N = (\d+) pi-sections"}
    out = {}
    for k, pat in pats.items():
        m = re.search(pat, text)
        if not m:
            raise ValueError(f"{path}: the header does not state {k} (pattern {pat!r})")
        out[k] = float(m.group(1))
    return out


# ---------------------------------------------------------------------------------------------
# network pieces (stacks of matrices over frequency, conductor order vic_p vic_n agg_p agg_n)

def s_of(f_hz: np.ndarray) -> np.ndarray:
    """s = j 2 pi f."""
    return 2j * np.pi * np.asarray(f_hz, dtype=float)


def diag_stack(values: np.ndarray) -> np.ndarray:
    """(nf, n) -> (nf, n, n) diagonal matrices."""
    v = np.asarray(values)
    out = np.zeros(v.shape + (v.shape[-1],), dtype=complex)
    idx = np.arange(v.shape[-1])
    out[..., idx, idx] = v
    return out


def line_per_m(ch: cg.ChannelParams, f_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Z' and Y' per metre, 4 x 4 (nf, 4, 4), as the generator builds its ladder:
    Z'_ii = R_dc + sum R_i || sL_i + s L_ext,  Y'_ii = s C_inf + sum s C_j / (1 + s tau_j);
    vic_n (1) and agg_p (2): Z'_12 = s K L_ext, Y'_11 += s Cm, Y'_22 += s Cm, Y'_12 = -s Cm."""
    e = cg.elements(ch)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    s = s_of(f)
    z = diag_stack(np.repeat(cg.z_per_m(e, f)[:, None], 4, axis=1))
    y = diag_stack(np.repeat(cg.y_per_m(e, f)[:, None], 4, axis=1))
    z[:, 1, 2] = z[:, 2, 1] = s * e.k_m * e.l_ext
    y[:, 1, 1] += s * e.c_m
    y[:, 2, 2] += s * e.c_m
    y[:, 1, 2] = y[:, 2, 1] = -s * e.c_m
    return z, y


def ladder_abcd(z_per_m: np.ndarray, y_per_m: np.ndarray, len_m: float, n_sections: int,
                r_end_ohm: float = 0.0) -> np.ndarray:
    """T = T_end T_Y/2 (T_Z T_Y)^(N-1) T_Z T_Y/2 T_end, with Z = Z' len/N, Y = Y' len/N (spice/channel.spice)."""
    dl = len_m / n_sections
    z, y = z_per_m * dl, y_per_m * dl
    nf, n, _ = z.shape
    t_end = sp.abcd_series(np.broadcast_to(np.eye(n) * r_end_ohm, (nf, n, n)).astype(complex))
    t_half = sp.abcd_shunt(y / 2)
    t_sec = sp.cascade(sp.abcd_series(z), sp.abcd_shunt(y))
    return sp.cascade(t_end, t_half, sp.matrix_power(t_sec, n_sections - 1), sp.abcd_series(z), t_half, t_end)


def distributed_abcd(z_per_m: np.ndarray, y_per_m: np.ndarray, len_m: float,
                     r_end_ohm: float = 0.0) -> np.ndarray:
    """The exact line: T = expm(len [[0, Z'], [Y', 0]]) =
    [[cosh(len G), G^-1 sinh(len G) Z'], [Y' G^-1 sinh(len G), cosh(len sqrt(Y'Z'))]], G = sqrt(Z'Y'),
    by eigen-decomposition of Z'Y' (each function of G is even in G but for the sinh/G), with R_end at both ends."""
    nf, n, _ = z_per_m.shape
    lam, vec = np.linalg.eig(z_per_m @ y_per_m)
    vinv = np.linalg.inv(vec)
    g = np.sqrt(lam.astype(complex))
    ch = np.cosh(g * len_m)
    shg = np.where(np.abs(g) > 0, np.sinh(g * len_m) / np.where(g == 0, 1, g), len_m)
    f_ch = vec @ diag_stack(ch) @ vinv
    f_sh = vec @ diag_stack(shg) @ vinv
    t = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    t[:, :n, :n] = f_ch
    t[:, :n, n:] = f_sh @ z_per_m
    t[:, n:, :n] = y_per_m @ f_sh
    # D = cosh(len sqrt(Y'Z')), from the eigen-decomposition of Y'Z' (Y' may be 0 at DC)
    lam2, vec2 = np.linalg.eig(y_per_m @ z_per_m)
    t[:, n:, n:] = vec2 @ diag_stack(np.cosh(np.sqrt(lam2.astype(complex)) * len_m)) @ np.linalg.inv(vec2)
    t_end = sp.abcd_series(np.broadcast_to(np.eye(n) * r_end_ohm, (nf, n, n)).astype(complex))
    return sp.cascade(t_end, t, t_end)


def route_abcd(route: Route, f_hz: np.ndarray) -> np.ndarray:
    """The route's ladder (8 x 8 ABCD per frequency), the same as spice/channel.spice."""
    ch = route.channel
    z, y = line_per_m(ch, f_hz)
    return ladder_abcd(z, y, route.len_mm * 1e-3, ch.n_sections, ch.r_end_ohm)


def pads_abcd(params: ModelParams, f_hz: np.ndarray, padded=(1, 1, 1, 1)) -> tuple[np.ndarray, np.ndarray]:
    """(near, far) pad ABCDs: near = T_rpad T_Cpad (core -> bump), far = T_Cpad T_rpad (bump -> core),
    on the conductors flagged in padded (the clock route's quiet neighbour has none)."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    m = np.asarray(padded, dtype=float)
    y_pad = diag_stack(np.outer(s_of(f) * params.c_pad_f, m))
    z_pad = diag_stack(np.outer(np.full(f.size, params.r_pad_ohm), m).astype(complex))
    near = sp.cascade(sp.abcd_series(z_pad), sp.abcd_shunt(y_pad))
    far = sp.cascade(sp.abcd_shunt(y_pad), sp.abcd_series(z_pad))
    return near, far


def y_tx_s(params: ModelParams, gm: int, f_hz: np.ndarray, idle: bool = False) -> np.ndarray:
    """Y_tx = s C_tx + G[gm] (G off when idle), per side, (nf,)."""
    g = 0.0 if idle else params.g_s[gm]
    return s_of(f_hz) * params.c_tx_f + g


def injection_per_v(params: ModelParams, cs: int, gm: int, f_hz: np.ndarray) -> np.ndarray:
    """I_inj / V_bot = s Cs_on[cs] + G[gm], per side, (nf,)."""
    return s_of(f_hz) * params.cs_on_f[cs] + params.g_s[gm]


def g_rl_s(params: ModelParams, rl: int) -> float:
    """1 / RL[rl] (code 0: no DC path, 0 S)."""
    r = params.rl_ohm[rl]
    return 0.0 if math.isinf(r) else 1.0 / r


def y_rx_s(params: ModelParams, rl: int, f_hz: np.ndarray, c_extra_f: float) -> np.ndarray:
    """Y_rx = 1/RL[rl] + s (c_rx + c_extra), per side, (nf,)."""
    return g_rl_s(params, rl) + s_of(f_hz) * (params.c_rx_f + c_extra_f)


def far_end_impedance(t: np.ndarray, y_near: np.ndarray, y_far: np.ndarray) -> np.ndarray:
    """V2 = M^-1 I_inj,  M = Y_tx (A + B Y_rx) + C + D Y_rx;  returns M^-1 (nf, n, n)."""
    n = t.shape[1] // 2
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    m = y_near @ (a + b @ y_far) + c + d @ y_far
    return np.linalg.inv(m)


def data_transfers(params: ModelParams, route: Route, cs: int, gm: int, rl: int,
                   f_hz: np.ndarray, t_route: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(H_vic, H_x): the victim's differential rx voltage per volt of differential bottom-plate
    deviation (+1 on p, -1 on n) of the victim's own driver and of the aggressor's driver."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    t_route = route_abcd(route, f) if t_route is None else t_route
    near, far = pads_abcd(params, f)
    t = sp.cascade(near, t_route, far)
    ytx = y_tx_s(params, gm, f) + GMIN_S
    y_near = diag_stack(np.repeat(ytx[:, None], 4, axis=1))
    y_vic = y_rx_s(params, rl, f, 2 * params.c_in_slicer_f) + GMIN_S
    y_agg = y_rx_s(params, rl, f, 0.0) + GMIN_S
    y_far = diag_stack(np.stack([y_vic, y_vic, y_agg, y_agg], axis=1))
    zt = far_end_impedance(t, y_near, y_far)
    inj = injection_per_v(params, cs, gm, f)
    # H = (V2_0 - V2_1) for I = inj x (+1 on one side, -1 on the other) of a pair
    h_vic = inj * ((zt[:, 0, 0] - zt[:, 0, 1]) - (zt[:, 1, 0] - zt[:, 1, 1]))
    h_x = inj * ((zt[:, 0, 2] - zt[:, 0, 3]) - (zt[:, 1, 2] - zt[:, 1, 3]))
    return h_vic, h_x


def clock_transfer(params: ModelParams, route: Route, cs: int, gm: int, rl: int,
                   f_hz: np.ndarray) -> np.ndarray:
    """H_clk: the clock pair's differential rx voltage per volt of differential bottom-plate
    deviation; its neighbour quiet, 150 fF || 15.9 kOhm at both of its ends."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    near, far = pads_abcd(params, f, padded=(1, 1, 0, 0))
    t = sp.cascade(near, route_abcd(route, f), far)
    s = s_of(f)
    ytx = y_tx_s(params, gm, f) + GMIN_S
    yq = 1.0 / QUIET_R_OHM + s * QUIET_C_F + GMIN_S
    y_near = diag_stack(np.stack([ytx, ytx, yq, yq], axis=1))
    yck = y_rx_s(params, rl, f, params.c_clkrx_in_f) + GMIN_S
    y_far = diag_stack(np.stack([yck, yck, yq, yq], axis=1))
    zt = far_end_impedance(t, y_near, y_far)
    inj = injection_per_v(params, cs, gm, f)
    return inj * ((zt[:, 0, 0] - zt[:, 0, 1]) - (zt[:, 1, 0] - zt[:, 1, 1]))


# ---------------------------------------------------------------------------------------------
# time domain

def t_edge_s(params: ModelParams) -> float:
    """Bottom-plate edge, 0-100 %: t_e = mean(t_bot_rise, t_bot_fall) / 0.8 (10-90 % given)."""
    return 0.5 * (params.t_bot_rise_s + params.t_bot_fall_s) / EDGE_10_90_OVER_0_100


@dataclass(frozen=True)
class Grid:
    """Uniform frequency grid f_k = k df (k < n_h: transfers evaluated), time grid t_j = j dt."""
    df_hz: float
    n_h: int
    dt_s: float
    n_t: int

    @property
    def f_hz(self) -> np.ndarray:
        return np.arange(self.n_h) * self.df_hz

    @property
    def t_s(self) -> np.ndarray:
        return np.arange(self.n_t) * self.dt_s


GRID = Grid(df_hz=1.0 / (N_PERIOD_UI * T_UI_S), n_h=int(round(F_MAX_HZ * N_PERIOD_UI * T_UI_S)) + 1,
            dt_s=T_UI_S / N_PER_UI, n_t=N_PERIOD_UI * N_PER_UI)


def synthesis_v(grid: Grid, h: np.ndarray, width_s: float, edge_s: float, centre_s: float,
                amplitude_v: float) -> np.ndarray:
    """y(t_j) = df [H_0 P_0 + 2 sum_k Re(H_k P_k e^{j 2 pi f_k t_j})], P the trapezoid's spectrum
    (sparams.trapezoid_spectrum), by an inverse real FFT: y = n_t df irfft(H P)."""
    f = grid.f_hz
    hp = np.zeros(grid.n_t // 2 + 1, dtype=complex)
    n = min(grid.n_h, hp.size - 1)
    hp[:n] = h[:n] * sp.trapezoid_spectrum(f[:n], width_s, edge_s, centre_s, amplitude_v)
    return grid.n_t * grid.df_hz * np.fft.irfft(hp, grid.n_t)


def periodic_at(grid: Grid, y: np.ndarray, t_s: np.ndarray) -> np.ndarray:
    """y (one period of a periodic waveform on the time grid) at arbitrary times, linear."""
    tt = np.mod(np.asarray(t_s, dtype=float), grid.n_t * grid.dt_s) / grid.dt_s
    i = np.floor(tt).astype(int)
    w = tt - i
    return y[i % grid.n_t] * (1 - w) + y[(i + 1) % grid.n_t] * w


def pulse_centre_s(t_first_s: float) -> float:
    """Centre of bit 0's 1-UI bottom-plate pulse: its 50 % crossing + T/2."""
    return t_first_s + T_UI_S / 2


def main_lobe_mid_s(t_s: np.ndarray, p: np.ndarray) -> float:
    """t_mid: midpoint of the 50 % points around the pulse's peak (interpolated)."""
    j = int(np.argmax(p))
    half = 0.5 * p[j]
    if half <= 0:
        raise NoSignal("the pulse response has no positive peak: the link passes no signal")
    a = j
    while a > 0 and p[a - 1] > half:
        a -= 1
    b = j
    while b < p.size - 1 and p[b + 1] > half:
        b += 1
    if a == 0 or b == p.size - 1:
        raise ValueError("the pulse response does not fall to half its peak within the period")
    ta = t_s[a - 1] + (half - p[a - 1]) / (p[a] - p[a - 1]) * (t_s[a] - t_s[a - 1])
    tb = t_s[b] + (p[b] - half) / (p[b] - p[b + 1]) * (t_s[b + 1] - t_s[b])
    return 0.5 * (ta + tb)


def clock_crossings_s(params: ModelParams, route: Route, cs: int, gm: int, rl: int) -> tuple[float, float]:
    """(t_cr, t_cf) in [0, 1 ns): the clock line's differential 0-V rising and falling crossings at
    the far end in the periodic steady state. The plates' clock s(t) = +-1 rises at t_pi +
    t_tx_clk (+ m ns; clkpi at code 0), 50 % duty, edges t_e:  v(t) = vdd/2 sum_n 2 Re(H_clk(n f0) S_n e^{j 2 pi n f0 t}),
    S_n = 2 U_n, U_n = P(n f0)/T_clk (the 0..1 pulse's Fourier coefficients)."""
    f0 = 1.0 / T_CLK_S
    n = np.arange(1, N_HARMONICS + 1)
    fn = n * f0
    h = clock_transfer(params, route, cs, gm, rl, fn)
    t_c = T_CLK_RISE0_S + params.t_pi_s + params.t_tx_clk_s + T_CLK_S / 4
    s_n = 2.0 * sp.trapezoid_spectrum(fn, T_CLK_S / 2, t_edge_s(params), t_c) / T_CLK_S
    t = np.arange(0, 1000) * (T_CLK_S / 1000)
    v = 0.5 * params.vdd_v * 2.0 * np.real(np.exp(2j * np.pi * np.outer(t, fn)) @ (h * s_n))
    vn = np.roll(v, -1)
    ups = np.flatnonzero((v <= 0) & (vn > 0))
    downs = np.flatnonzero((v >= 0) & (vn < 0))
    if ups.size != 1 or downs.size != 1:
        raise NoSignal(f"the clock line crosses 0 V {ups.size} times rising and {downs.size} falling "
                         f"per period (codes cs {cs} gm {gm} rl {rl}): no clean forwarded clock")
    dt = T_CLK_S / 1000

    def cross(i):
        return (t[i] + dt * v[i] / (v[i] - vn[i])) % T_CLK_S
    return cross(int(ups[0])), cross(int(downs[0]))


def reduce_to_ui(tau_s: float, t_mid_s: float) -> float:
    """tau reduced by whole UIs to t_mid - T/2 <= tau < t_mid + T/2."""
    return t_mid_s + ((tau_s - t_mid_s + T_UI_S / 2) % T_UI_S) - T_UI_S / 2


@dataclass
class PulseSet:
    """What the model needs of one code set (cs, gm, rl): pulses on one period and sampling phases."""
    cs: int
    gm: int
    rl: int
    grid: Grid
    p_v: np.ndarray          # victim pulse p(t), absolute time (bit 0 launched at 0)
    x_v: np.ndarray          # aggressor's FEXT pulse x(t) at the victim's rx (aggressor bit 0)
    t_mid_s: float           # centre of the main lobe of p
    t_cr_s: float            # clock line crossings (phase in the 1 ns period)
    t_cf_s: float
    tau_e_s: float           # even slicer's sampling instant after its bit's launch
    tau_o_s: float           # odd slicer's
    dly: int = 0             # clkbuf's fine deskew code the instants are for
    cdly: int = 0            # clkpi's shared phase code the instants are for

    def taps(self, tau_s: float) -> tuple[np.ndarray, int]:
        """Cursors c_j = p(tau + j T), j = -n_pre .. n_post; returns (c, n_pre)."""
        return cursors(self.grid, self.p_v, tau_s)

    def xtaps(self, tau_s: float) -> tuple[np.ndarray, int]:
        """Aggressor cursors x(tau + j T), j = -n_pre .. n_post (same rule)."""
        return cursors(self.grid, self.x_v, tau_s, ref=self.p_v)


def cursors(grid: Grid, y: np.ndarray, tau_s: float, ref: np.ndarray | None = None) -> tuple[np.ndarray, int]:
    """Cursors y(tau + j T) for j = -n_pre .. n_post: n_pre UIs reach back to t = 0 (the launch of
    bit 0: nothing earlier responds), n_post ends where the rest of the tail sums below TAIL_REL of
    the main cursor of ref (default y), at most the period less n_pre."""
    n_pre = int(math.floor(tau_s / T_UI_S))
    j = np.arange(-n_pre, N_PERIOD_UI - n_pre - 1)
    c = periodic_at(grid, y, tau_s + j * T_UI_S)
    r = periodic_at(grid, y if ref is None else ref, tau_s + j * T_UI_S)
    main = np.max(np.abs(r))
    rest = np.cumsum(np.abs(c)[::-1])[::-1]          # rest[i] = sum_{i' >= i} |c_i'|
    keep = np.flatnonzero(rest > TAIL_REL * main)
    last = int(keep[-1]) if keep.size else n_pre
    return c[: max(last, n_pre) + 1].copy(), n_pre


def dly_delays_s(params: ModelParams, dly: int, cdly: int = codes_mod.CDLY_RESET) -> tuple[float, float]:
    """(t_cdly_e[cdly] + t_dly_e[dly], t_cdly_o[cdly] + t_dly_o[dly]): the extra delay of the even
    and the odd slicer's clock edge at clkpi's shared phase code cdly and clkbuf's fine code dly
    against both codes 0; a fine code outside 0..20 or a shared code outside 0..63 is a ValueError."""
    k = _check_code("dly", dly, N_DLY)
    c = _check_code("cdly", cdly, N_CDLY)
    return (float(params.t_cdly_e_s[c]) + float(params.t_dly_e_s[k]),
            float(params.t_cdly_o_s[c]) + float(params.t_dly_o_s[k]))


def pulse_set(params: ModelParams, route, cs: int, gm: int, rl: int,
              grid: Grid = GRID, t_mid_ref_s: float | None = None,
              dly: int = codes_mod.DLY_RESET, cdly: int = codes_mod.CDLY_RESET) -> PulseSet:
    """Pulses and sampling instants of one code set (equations 5-7), the instants at clkbuf's
    fine deskew code dly and clkpi's shared phase code cdly (defaults the registers' reset values,
    codes.DLY_RESET and codes.CDLY_RESET).

    t_mid_ref_s: the main-lobe centre that numbers the bits (which bit a sampling instant
    decides). None takes this code set's own main lobe. A link model that changes codes passes
    the centre of one reference code set, so the bit a clock edge decides depends on the timing
    alone and not on the code: a weak code (cs = 0, a Gm-only driver whose response peaks many
    UIs late) then decides the same bit with the little it passes, as the silicon would."""
    route = route_of(route)
    cs = _check_code("cs", cs, N_CS)
    gm = _check_code("gm", gm, N_GM)
    rl = _check_code("rl", rl, N_RL)
    d_e, d_o = dly_delays_s(params, dly, cdly)
    t_route = _route_abcd_grid(route, grid)
    h_vic, h_x = data_transfers(params, route, cs, gm, rl, grid.f_hz, t_route)
    te = t_edge_s(params)
    half_vdd = 0.5 * params.vdd_v
    p = synthesis_v(grid, h_vic, T_UI_S, te, pulse_centre_s(params.t_tx_data_s), half_vdd)
    x = synthesis_v(grid, h_x, T_UI_S, te, pulse_centre_s(T_AGG_DELAY_S + params.t_tx_clk_s), half_vdd)
    t = grid.t_s
    if t_mid_ref_s is None:
        t_mid = main_lobe_mid_s(t, p)
    else:
        if not np.max(p) > 0:
            raise NoSignal("the pulse response has no positive peak: the link passes no signal")
        t_mid = float(t_mid_ref_s)
    # the forwarded clock runs its own codes, the route's preset (spice/lane.spice): its
    # crossings do not move with the data bit's codes
    # (a route with no preset, as in the tests, runs the clock on the data's codes)
    clk = codes_mod.PRESETS.get(route.name)
    ck = (clk.cs_code, clk.gm_code, clk.rl_code) if clk is not None else (cs, gm, rl)
    t_cr, t_cf = clock_crossings_s(params, route, *ck)
    # sampling instants: line crossing + clock path (code 0) + the delay code's extra + the
    # slicer's own offset, reduced to the UI
    tau_e = reduce_to_ui(t_cr + params.t_rxclk_rise_s + d_e + params.t_sample_offset_s, t_mid)
    tau_o = reduce_to_ui(t_cf + params.t_rxclk_fall_s + d_o + params.t_sample_offset_s, t_mid)
    return PulseSet(cs, gm, rl, grid, p, x, t_mid, t_cr, t_cf, tau_e, tau_o, int(dly), int(cdly))


def odd_numbering_shift(params: ModelParams, ps: PulseSet) -> int:
    """The bits that the odd slicer's code-0 instant tau_o is numbered against, in UIs past its
    nominal bit (the even slicer's bit + 1).

    pulse_set reduces each slicer's instant to within half a UI of the pulse centre on its own.
    The two clock edges are one UI apart plus a small skew s (ck_b rising against ck rising at
    the slicers' pins, t_rxclk_fall - t_rxclk_rise at code 0), so
    the odd instant after its nominal bit's launch is tau_o' = tau_e + s. When tau_e sits near
    the +half-UI end of its range, tau_e + s may pass it and tau_o wraps to the other end:
    tau_o = tau_o' - m T, and the odd slicer then decides its nominal bit + m. Without m the two
    slicers would be numbered a bit apart from each other (both deciding bits of one parity).

        s = ((tau_o_abs - tau_e_abs) reduced to [0, 2 T)) - T,   m = round((tau_e + s - tau_o) / T)
    """
    e_abs = ps.t_cr_s + params.t_rxclk_rise_s + params.t_sample_offset_s
    o_abs = ps.t_cf_s + params.t_rxclk_fall_s + params.t_sample_offset_s
    skew = ((o_abs - e_abs) % (2 * T_UI_S)) - T_UI_S
    return int(round((ps.tau_e_s + skew - ps.tau_o_s) / T_UI_S))


@functools.lru_cache(maxsize=8)
def _route_abcd_grid(route: Route, grid: Grid) -> np.ndarray:
    """The route's ABCD on the synthesis grid (it does not depend on the codes)."""
    return route_abcd(route, grid.f_hz)


HISTORIES = ("periodic", "zeros", "rest")


def pattern_period(bits) -> int:
    """The shortest period P of a bit sequence (bits[k + P] == bits[k] wherever both exist and at
    least one whole repeat fits, P <= len / 2), or its length when it does not repeat within it:
    127 for the lane's 288 PRBS7 bits."""
    b = np.asarray(bits)
    n = b.size
    for p in range(1, n // 2 + 1):
        if np.array_equal(b[p:], b[:n - p]):
            return p
    return n


def history_symbols(bits, n_ui: int, history: str = "periodic") -> np.ndarray:
    """The n_ui symbols d_k (k = -n_ui .. -1) the line carries before bit 0 of bits:

        periodic  the bits' own period continued backwards, d_k = 2 b_(k mod P) - 1 with P =
                  pattern_period(bits): the line enters bit 0 as it would after a long run of the
                  same data (its periodic steady state, to within the pulse's tail beyond n_ui UI)
        zeros     d_k = -1: the line after a long run of zeros (a bench that holds a 0 from its
                  operating point)
        rest      d_k = 0: the line at rest, both plates at mid-rail (no differential signal)
    """
    if history not in HISTORIES:
        raise ValueError(f"history {history!r} is not one of {HISTORIES}")
    n_ui = int(n_ui)
    if history == "zeros":
        return -np.ones(n_ui)
    if history == "rest":
        return np.zeros(n_ui)
    b = np.asarray(bits, dtype=float)
    if b.size == 0:
        raise ValueError("a periodic history needs the bits it repeats")
    period = pattern_period(b)
    return 2.0 * b[np.arange(-n_ui, 0) % period] - 1.0


def waveform_v(ps: PulseSet, bits, agg_bits, t_s: np.ndarray, n_rest_ui: int = N_PERIOD_UI - 8,
               agg_first: int | None = None, history: str = "periodic") -> np.ndarray:
    """v(t) = sum_k d_k p(t - k T) + sum_k a_k x(t - k T) at times t_s, for bits 0.. sent from
    t = 0, the n_rest_ui bits before them given by history (history_symbols: by default the
    bits' own period continued backwards, so the line enters bit 0 in the pattern's periodic
    steady state; n_rest_ui = 504 UI, 252 ns, is 6.5 or more time constants of the line's slow
    pole RL x Cwire, at most 38.5 ns at the trained codes: docs/model.md), and the aggressor's
    bits a_k from k = 0 (before them its first bit, as the lane's PWL holds it: the crosstalk has
    no DC part, so its history moves only the first few bits)."""
    g = ps.grid
    step = N_PER_UI
    d = 2.0 * np.asarray(bits, dtype=float) - 1.0
    a = 2.0 * np.asarray(agg_bits, dtype=float) - 1.0
    pre_a = a[0] if agg_first is None else 2.0 * agg_first - 1.0
    dd = np.concatenate([history_symbols(bits, n_rest_ui, history), d])
    aa = np.concatenate([np.full(n_rest_ui, pre_a), a])
    n_out = max(dd.size, aa.size) * step + g.n_t
    imp_d = np.zeros(n_out)
    imp_a = np.zeros(n_out)
    imp_d[: dd.size * step: step] = dd
    imp_a[: aa.size * step: step] = aa
    from scipy.signal import fftconvolve
    v = fftconvolve(imp_d, ps.p_v)[:n_out] + fftconvolve(imp_a, ps.x_v)[:n_out]
    t_grid = (np.arange(n_out) - n_rest_ui * step) * g.dt_s
    return np.interp(t_s, t_grid, v)


# ---------------------------------------------------------------------------------------------
# the model's eye (the lane's patterns and eye code)

class EyeFigures(NamedTuple):
    """model_eye's result: unpacks as (height_mv, width_ui)."""
    height_mv: float
    width_ui: float


@dataclass(frozen=True)
class ModelEye:
    """The model's noise-free slicer-input eye (gapcap.eye over the lane's PRBS7), and the vertical
    opening at each slicer's sampling instant for clkbuf's fine code dly and clkpi's shared phase code
    cdly."""
    height_mv: float
    width_ui: float
    t0_s: float
    n_bits: int
    dly: int = codes_mod.DLY_RESET
    cdly: int = codes_mod.CDLY_RESET
    instant_e_ui: float = math.nan   # the even slicer's instant after the pulse centre t_mid (UI), reduced to within half a UI of the eye's centre
    instant_o_ui: float = math.nan
    height_e_mv: float = math.nan    # the vertical opening at that instant (lowest 1 minus highest 0)
    height_o_mv: float = math.nan
    eye_centre_ui: float = math.nan  # the centre of the eye's open interval at 0 V, after t_mid (UI)
    history: str = "periodic"        # the line's bits before bit 0 (waveform_v)


def model_eye(params: ModelParams, route, codes: tuple[int, int, int], n_words: int = 36,
              skip_words: int = 3, aggressor: bool = True, dly: int = codes_mod.DLY_RESET,
              cdly: int = codes_mod.CDLY_RESET, history: str = "periodic") -> EyeFigures:
    """Eye height (mV) and width (UI) of the noise-free slicer-input waveform for the lane's PRBS7
    words (prbs7(8 n_words, seed 0x7F), d0 first) and its PRBS9 aggressor; t0 and the eye by
    gapcap.eye.find_t0 (t0 in 0 .. 12 ns, 5 ps steps) and gapcap.eye.eye (skip 8 skip_words bits).
    Before bit 0 the line carries history (waveform_v; by default the pattern's own period, so the
    line enters bit 0 in its periodic steady state, as a bench whose line starts at its operating
    point and has run the data for a long time; "zeros" mirrors a bench that holds a 0 first).
    aggressor=False: the neighbour quiet (as a driver-and-channel bench with a quiet neighbour).
    The height and width are the eye's own (best phase), as the lane bench measures them; dly (the
    fine delay code) and cdly (the shared one) set the slicers' instants, whose openings
    model_eye_full gives."""
    e = model_eye_full(params, route, codes, n_words, skip_words, aggressor, dly, cdly, history)
    return EyeFigures(e.height_mv, e.width_ui)


def model_eye_full(params: ModelParams, route, codes: tuple[int, int, int], n_words: int = 36,
                   skip_words: int = 3, aggressor: bool = True,
                   dly: int = codes_mod.DLY_RESET, cdly: int = codes_mod.CDLY_RESET,
                   history: str = "periodic") -> ModelEye:
    """model_eye with t0, the count of bits, and the opening at each slicer's instant for delay
    codes (cdly, dly). Each instant tau_s of pulse_set (after its bit's launch) is reduced by
    whole UIs to within half a UI of the centre of the eye's open interval at 0 V (t0 + the
    centre of gapcap.eye's width run; the best phase if the eye is closed), so it decides the bit
    whose eye it lies in; then with bit n's sample at n T + tau_s, over the bits the eye counts
    (every bit, both slicers' instants each: the parity a slicer takes is the bench's pipeline,
    not the waveform's)
        height_s = min over ones of v(n T + tau_s) - max over zeros of v(n T + tau_s)."""
    params.check()
    cs, gm, rl = codes
    ps = pulse_set(params, route, cs, gm, rl, dly=dly, cdly=cdly)
    n_bits = 8 * n_words
    sent = prbs.prbs7(n_bits, seed=DATA_SEED)
    t_stop = n_bits * T_UI_S + 16e-9
    agg = prbs.prbs(int(t_stop / T_UI_S) + 2, AGG_ORDER, AGG_SEED)
    t = np.arange(0.0, t_stop, T_UI_S / 64)
    if not aggressor:
        ps = dataclasses.replace(ps, x_v=np.zeros_like(ps.x_v))
    v = waveform_v(ps, sent, agg, t, history=history)
    t0 = eye_mod.find_t0(t, v, T_UI_S, sent, 0.0, 12e-9, 5e-12)
    e = eye_mod.eye(t, v, T_UI_S, sent, t0, skip_bits=8 * skip_words)
    centre_s = t0 + (e.centre_ui if math.isfinite(e.centre_ui) else e.best_phase_ui) * T_UI_S
    n = np.arange(8 * skip_words, n_bits)
    out = []
    for tau in (ps.tau_e_s, ps.tau_o_s):
        tau = reduce_to_ui(tau, centre_s)
        s_n = np.interp(n * T_UI_S + tau, t, v)
        b = sent[n]
        out += [(tau - ps.t_mid_s) / T_UI_S, float(s_n[b == 1].min() - s_n[b == 0].max()) * 1e3]
    return ModelEye(e.height_v * 1e3, e.width_ui, t0, e.n_bits, dly=int(dly), cdly=int(cdly),
                    instant_e_ui=out[0], instant_o_ui=out[2], height_e_mv=out[1], height_o_mv=out[3],
                    eye_centre_ui=(centre_s - ps.t_mid_s) / T_UI_S, history=history)


# ---------------------------------------------------------------------------------------------
# the bit-by-bit model

class LinkModel:
    """One data bit, bit by bit (equation 8): 8 serial bits in, one 4-ns receive word out.

        m = LinkModel(params, route, seed=1, offset_mv=(0.0, 0.0), dead=False, latency_bits=21)
        m.set_tx_codes(cs, gm, idle)
        m.set_rx_codes(rl, trim_e, trim_o, dly=codes.DLY_RESET, cdly=codes.CDLY_RESET)
        m.set_clock_delay(t_s)      # optional: an extra delay of both slicers' clock (default 0)
        even, odd = m.run(tx_bits)

    run() takes the next 8 serial bits (d0 first) and returns the 4 even and 4 odd decisions
    (np.uint8, time order) of receive word w: even[i] decides stream bit 8 w + 2 i - latency_bits,
    odd[i] stream bit 8 w + 2 i + 1 - latency_bits (an odd latency swaps which slicer sees stream
    bit 0; bits before the stream are zeros, the line at rest before that), at both delay codes
    0. The codes (cdly shared, dly fine) move the even slicer's instant by t_cdly_e_s[cdly] +
    t_dly_e_s[dly] and the odd one's by t_cdly_o_s[cdly] + t_dly_o_s[dly] (plus
    set_clock_delay's extra): past half a UI a slicer decides the next bit.
    Codes take effect at the next call (on the whole bit history: the model keeps no state of the
    line but the bits). Pulses are computed once per (cs, gm, rl) and kept in this object.
    """

    def __init__(self, params: ModelParams, route, seed: int = 1, offset_mv=(0.0, 0.0),
                 dead: bool = False, latency_bits: int = 21):
        params.check()
        self.params = params
        self.route = route_of(route)
        self.rng = np.random.default_rng(seed)
        self.offset_mv = (float(offset_mv[0]), float(offset_mv[1]))
        self.dead = bool(dead)
        if int(latency_bits) != latency_bits or latency_bits < 0:
            raise ValueError(f"latency_bits = {latency_bits!r} must be a whole number >= 0")
        self.latency_bits = int(latency_bits)
        self.sigma_v = math.hypot(params.v_noise_rms_v, params.v_noise_slicer_rms_v)
        self._agg = 2.0 * prbs.prbs((1 << AGG_ORDER) - 1, AGG_ORDER, AGG_SEED) - 1.0
        self._sets: dict[tuple, dict] = {}
        self._pulses: dict[tuple[int, int, int], PulseSet] = {}
        self.clock_delay_s = 0.0
        self._cap = 1 << 14
        # index of stream bit 0 in _sym: room for a window of one period, the latency, a word and
        # the largest clock delay before it
        self._n0 = N_PERIOD_UI + self.latency_bits + 8 + MAX_CLOCK_DELAY_UI
        self._sym = np.zeros(self._cap)
        self._sym[: self._n0] = -1.0         # zeros before the stream
        self._n_sent = 0
        self._words = 0
        self._last_q = [0, 0]                # last decision of each slicer (hysteresis)
        self.cs = self.gm = self.rl = None
        self.idle = False
        self.trim = [codes_mod.TRIM_MID, codes_mod.TRIM_MID]
        self.dly = codes_mod.DLY_RESET
        self.cdly = codes_mod.CDLY_RESET
        pre = codes_mod.PRESETS.get(self.route.name)
        if pre is not None:
            self.set_tx_codes(pre.cs_code, pre.gm_code, 0)
            self.set_rx_codes(pre.rl_code, codes_mod.TRIM_MID, codes_mod.TRIM_MID)

    # --- codes
    def set_tx_codes(self, cs: int, gm: int, idle: int) -> None:
        """Driver codes (cs 0..15, gm 0..7) and idle (0/1) from the next call on."""
        self.cs = _check_code("cs", cs, N_CS)
        self.gm = _check_code("gm", gm, N_GM)
        self.idle = bool(_check_code("idle", idle, 2))

    def set_rx_codes(self, rl: int, trim_e: int, trim_o: int, dly: int = codes_mod.DLY_RESET,
                     cdly: int = codes_mod.CDLY_RESET) -> None:
        """Receiver load code (0..7), the two slicers' 6-bit trim registers, clkbuf's fine deskew
        code (0..20) and the shared phase code (clkpi's, 0..63: the transmit die's, which the logic
        sends over the sideband; the caller applies that latency), defaults the registers' reset
        values, from the next call on."""
        rl = _check_code("rl", rl, N_RL)
        trim = [_check_code("trim_e", trim_e, N_TRIM), _check_code("trim_o", trim_o, N_TRIM)]
        d = _check_code("dly", dly, N_DLY)
        c = _check_code("cdly", cdly, N_CDLY)
        self._slicer_delays_s(d, c, self.clock_delay_s)       # in range, or nothing is changed
        self.rl, self.trim, self.dly, self.cdly = rl, trim, d, c

    # --- the code set's precomputed taps
    def set_clock_delay(self, t_s: float) -> None:
        """An extra delay of both slicers' clock (s), from the next call on, on top of the delay
        code's: the instants move by t_s; past half a UI from the pulse centre a slicer decides
        the next (or previous) bit, as a delayed clock would. 0 is the parameters' own clock path
        (t_rxclk_rise/fall and the delay code's table)."""
        if not (math.isfinite(t_s) and abs(t_s) <= MAX_CLOCK_DELAY_UI * T_UI_S):
            raise ValueError(f"clock delay {t_s!r} s is not a finite time within +-{MAX_CLOCK_DELAY_UI} UI")
        self._slicer_delays_s(self.dly, self.cdly, float(t_s))
        self.clock_delay_s = float(t_s)

    def _slicer_delays_s(self, dly: int, cdly: int, extra_s: float) -> tuple[float, float]:
        """(even, odd): each slicer's clock delay against both codes 0, t_cdly_s[cdly] +
        t_dly_s[dly] + extra_s; ValueError if one is beyond +-MAX_CLOCK_DELAY_UI UI (the bit
        history's room)."""
        d = tuple(t + extra_s for t in dly_delays_s(self.params, dly, cdly))
        for name, t in zip(("even", "odd"), d):
            if not abs(t) <= MAX_CLOCK_DELAY_UI * T_UI_S:
                raise ValueError(f"the {name} slicer's clock delay at delay codes {cdly}/{dly} ({t!r} s with "
                                 f"{extra_s!r} s extra) is beyond +-{MAX_CLOCK_DELAY_UI} UI")
        return d

    def code_set(self, cs: int, gm: int, rl: int) -> dict:
        """Per slicer: cursors of the victim (reversed for a correlation), n_pre, the aggressor's
        contribution for each stream index mod 511, the bit shift of the slicer's clock delay and
        its instant; the pulses of (cs, gm, rl) are computed once (instants at delay code 0), the
        taps once per (delay code, extra clock delay)."""
        key = (cs, gm, rl, self.dly, self.cdly, self.clock_delay_s)
        if key not in self._sets:
            pkey = (cs, gm, rl)
            if pkey not in self._pulses:
                try:
                    self._pulses[pkey] = pulse_set(self.params, self.route, cs, gm, rl,
                                                   t_mid_ref_s=self._t_mid_ref(), dly=0, cdly=0)
                except NoSignal as err:
                    # e.g. cs = gm = 0: nothing reaches the slicers; they decide on noise alone
                    self._pulses[pkey] = err
            ps = self._pulses[pkey]
            if isinstance(ps, NoSignal):
                self._sets[key] = {"pulses": None, "silent": str(ps)}
                return self._sets[key]
            entry = {"pulses": ps, "silent": ""}
            n_agg = self._agg.size
            delays = self._slicer_delays_s(self.dly, self.cdly, self.clock_delay_s)
            m_o = odd_numbering_shift(self.params, ps)
            for name, tau0, delay, m in (("e", ps.tau_e_s, delays[0], 0), ("o", ps.tau_o_s, delays[1], m_o)):
                # tau0 (code 0) + delay = tau + k T, |tau - t_mid| <= T/2: the slicer decides bit n + k
                # (+ m: the odd slicer's code-0 instant numbered against the even's, see
                # odd_numbering_shift)
                tau = reduce_to_ui(tau0 + delay, ps.t_mid_s)
                k = int(round((tau0 + delay - tau) / T_UI_S)) + m
                c, n_pre = ps.taps(tau)
                if n_pre + k > self.latency_bits:
                    raise ValueError(f"latency_bits = {self.latency_bits} is shorter than the {n_pre + k} "
                                     f"bits sent after a bit before it is sampled")
                xc, xn_pre = ps.xtaps(tau)
                # x_s[r] = sum_j a_{(r - j) mod 511} x(tau + j T): circular convolution
                folded = np.zeros(n_agg)
                np.add.at(folded, (np.arange(xc.size) - xn_pre) % n_agg, xc)
                xr = np.real(np.fft.ifft(np.fft.fft(self._agg) * np.fft.fft(folded)))
                entry[name] = (c[::-1].copy(), n_pre, xr, k, tau)
            self._sets[key] = entry
        return self._sets[key]

    def _t_mid_ref(self) -> float:
        """The main-lobe centre of the route's preset codes (gapcap.codes), or of the strongest
        code set (cs 15, gm 7, rl 4) for a route with no preset: it numbers the bits for every
        code set (see pulse_set)."""
        if getattr(self, "_t_ref", None) is None:
            pre = codes_mod.PRESETS.get(self.route.name)
            c = (pre.cs_code, pre.gm_code, pre.rl_code) if pre is not None else (N_CS - 1, N_GM - 1, 4)
            self._t_ref = pulse_set(self.params, self.route, *c, dly=0, cdly=0).t_mid_s
        return self._t_ref

    def _grow(self, n: int) -> None:
        while self._n0 + n > self._cap:
            self._sym = np.concatenate([self._sym, np.zeros(self._cap)])
            self._cap *= 2

    def run(self, tx_bits) -> tuple[np.ndarray, np.ndarray]:
        """Send the next 8 serial bits (d0 first); return (even, odd) decisions of the next word."""
        b = np.asarray(tx_bits)
        if b.shape != (8,) or not np.all((b == 0) | (b == 1)):
            raise ValueError(f"run() takes 8 bits of 0 and 1, got {tx_bits!r}")
        n = self._n_sent
        self._grow(n + 8)
        active = not (self.idle or self.dead)
        # d_k = 2 b_k - 1 while data runs; 0 (no injection, the line at rest) when idle or dead
        self._sym[self._n0 + n: self._n0 + n + 8] = (2.0 * b - 1.0) if active else 0.0
        self._n_sent = n + 8
        w = self._words
        self._words += 1
        n_first = 8 * w - self.latency_bits            # stream bit of even[0]
        table = self.params.trim_idle_mv if not active else self.params.trim_data_mv
        h_v = 0.5 * self.params.hysteresis_mv * 1e-3
        noise = self.rng.standard_normal(8) * self.sigma_v
        out = np.zeros((2, 4), dtype=np.uint8)
        if active:
            if None in (self.cs, self.gm, self.rl):
                raise ValueError("set_tx_codes and set_rx_codes first: this route has no preset codes")
            cset = self.code_set(self.cs, self.gm, self.rl)
        for s, name in enumerate(("e", "o")):
            th_v = (table[self.trim[s]] + self.offset_mv[s]) * 1e-3
            v = self._levels(cset[name], n_first + s) if active and not cset["silent"] else np.zeros(4)
            q = self._last_q[s]
            for i in range(4):
                # th = trim + offset + hyst/2 after a 0, - hyst/2 after a 1
                q = 1 if v[i] + noise[2 * i + s] > th_v + (h_v if q == 0 else -h_v) else 0
                out[s, i] = q
            self._last_q[s] = q
        return out[0], out[1]

    def _levels(self, entry: tuple, first: int) -> np.ndarray:
        """Noise-free slicer-input levels of stream bits first, first + 2, first + 4, first + 6:
        v(n) = sum_j d_{n-j} c_j + x_s[n mod 511] (c_j = p(tau_s + j T), x_s the aggressor's part)."""
        g, n_pre, xr, k, _ = entry
        first += k                                   # the bit the (delayed) clock samples
        n_post = g.size - 1 - n_pre
        lo = self._n0 + first - n_post
        block = self._sym[lo: lo + 6 + g.size]
        v = np.correlate(block, g, mode="valid")[0::2]
        return v + xr[(first + 2 * np.arange(4)) % xr.size]

    def pulses(self, cs: int, gm: int, rl: int) -> PulseSet:
        """The pulse set of a code set (for benches that report the model's timing)."""
        return self.code_set(cs, gm, rl)["pulses"]


# ---------------------------------------------------------------------------------------------
# command line

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the link model's eye at a route's codes")
    ap.add_argument("--params", required=True, help="a ModelParams JSON file")
    ap.add_argument("--route", default="long", choices=sorted(codes_mod.PRESETS))
    ap.add_argument("--cs", type=int, default=None)
    ap.add_argument("--gm", type=int, default=None)
    ap.add_argument("--rl", type=int, default=None)
    ap.add_argument("--dly", type=int, default=codes_mod.DLY_RESET, help="clkbuf's fine deskew code (0..20)")
    ap.add_argument("--cdly", type=int, default=codes_mod.CDLY_RESET, help="clkpi's shared phase code (0..63)")
    ap.add_argument("--history", default="periodic", choices=HISTORIES,
                    help="the line's bits before bit 0 (waveform_v): the pattern's period (default), zeros, or at rest")
    ap.add_argument("--runtime", type=int, default=0, help="also time this many LinkModel.run calls")
    a = ap.parse_args(argv)
    try:
        p = ModelParams.from_json(Path(a.params))
    except ValueError as err:
        print(f"model: {err}", file=sys.stderr)
        return 2
    pre = codes_mod.PRESETS[a.route]
    c = (pre.cs_code if a.cs is None else a.cs, pre.gm_code if a.gm is None else a.gm,
         pre.rl_code if a.rl is None else a.rl)
    e = model_eye_full(p, a.route, c, dly=a.dly, cdly=a.cdly, history=a.history)
    print(f"eye_mv = {e.height_mv:.6g}")
    print(f"eye_ui = {e.width_ui:.6g}")
    print(f"eye_at_instant_mv_e = {e.height_e_mv:.6g}")
    print(f"eye_at_instant_mv_o = {e.height_o_mv:.6g}")
    print(f"eye_centre_ui = {e.eye_centre_ui:.6g}")
    print(f"tau_e_ui = {e.instant_e_ui:.6g}")
    print(f"tau_o_ui = {e.instant_o_ui:.6g}")
    if a.runtime:
        m = LinkModel(p, a.route)
        m.set_tx_codes(c[0], c[1], 0)
        m.set_rx_codes(c[2], codes_mod.TRIM_MID, codes_mod.TRIM_MID, a.dly, a.cdly)
        bits = prbs.prbs7(8 * a.runtime).reshape(-1, 8)
        m.run(bits[0])
        t0 = time.perf_counter()
        for w in bits[1:]:
            m.run(w)
        dt = (time.perf_counter() - t0) / max(1, a.runtime - 1)
        print(f"run_us_per_call = {dt * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
