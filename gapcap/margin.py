"""Timing margin from the link model: BER against sampling phase (a bathtub), and its 1e-12 opening.

    python -m gapcap.margin --params FILE --route long --png docs/bathtub_long.png
    python -m gapcap.margin --params FILE --route short --cs 6 --gm 5 --rl 3

A rate from the model is an estimate under the assumptions below; nothing here proves a low error
rate (no bit is simulated at 1e-12: the rate is computed from the noise and jitter it assumes).

Definitions (phase phi in UI, relative to the centre t_mid of the data pulse's main lobe, see
gapcap.model; the sampling instant of stream bit n is n T + t_mid + phi T):

    levels    v_n(phi) = sum_j d_{n-j} p(t_mid + (phi + j) T) + sum_j a_{n-j} x(t_mid + (phi + j) T)
              over one joint period of the victim's PRBS7 (127, seed 0x7F) and the aggressor's PRBS9
              (511, seed 0x1AB): 127 x 511 = 64897 bits, every pair (n mod 127, n mod 511) once, so
              v_n = V[n mod 127] + X[n mod 511] (circular convolutions of the folded cursors);
              this is the deterministic jitter and noise of the pattern itself (ISI, crosstalk)
    no jitter BER_0(phi) = mean_n Q( s_n (v_n(phi) - th) / sigma_v ),   s_n = 2 b_n - 1,
              Q(x) = erfc(x / sqrt 2) / 2,  sigma_v^2 = v_noise_rms^2 + v_noise_slicer_rms^2,
              th = trim_data_mv[trim code] + offset_mv  (per slicer)
    jitter    BER(phi) = integral BER_0(phi + delta) N(delta; 0, sigma_t) d delta,
              sigma_t^2 = t_rj_rms^2 + t_sj_rms^2 + t_pn_tx_rms^2 + t_pn_rx_rms^2 (the clock path's
              random jitter at clkrx's first stage, its jitter from supply noise, and the device noise
              of clkpi and of the receive path's later stages, taken as Gaussian and independent:
              clock_jitter_rms_s)
              (Gaussian jitter of the sampling instant, independent of bits and noise, so
              the average over bits and noise commutes with the one over delta: a convolution;
              done on log BER_0 interpolated to steps of sigma_t/8 or finer, kernel to +-10 sigma)
    opening   the run of phases where BER <= 1e-12 around the lowest BER of the central UI
              (|phi| <= 1/2; the bathtub repeats every UI, since phase phi + 1 samples every bit
              of the joint period as phi samples the next); its edges interpolated in log10 BER
              between grid phases; width = right - left (UI)
    margin    the distance from the slicer's effective sampling instant (tau_e or tau_o of
              gapcap.model at clkpi's shared phase code cdly and clkbuf's fine code dly: the forwarded
              clock's crossing + t_rxclk_rise/fall + t_cdly_e/o[cdly] + t_dly_e/o[dly] +
              t_sample_offset, so the skew of the slicers' clock edges at their pins is in it),
              reduced by whole UIs to within half a UI of the opening's centre (left + right) / 2
              (the instant decides the bit whose opening it lies in), to the nearer edge (UI;
              negative outside the opening). The even and odd slicers have their own thresholds
              and instants.

Assumptions: the model's (linear, time-invariant link; noise Gaussian, white from bit to bit);
random jitter Gaussian on the sampling instant only (no transmit jitter, no clock ISI); the
slicer's hysteresis is left out of the bathtub; the pattern's deterministic part is PRBS7 with the
lane's aggressor, so longer runs (PRBS15, 32 equal bits) are not in it; the trim's threshold is
taken at the data's common mode. A closed opening (no phase at or below 1e-12) gives width 0
and margins NaN, flagged by `closed`.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import erfc

from . import codes as codes_mod
from . import model as mdl
from . import prbs
from .params import ModelParams

BER_TARGET = 1e-12
N_PHASES_PER_UI = 256
SPAN_UI = 1.0               # phases from -SPAN to +SPAN UI about t_mid
KERNEL_SIGMAS = 10.0
LOG_FLOOR = 1e-300


def clock_jitter_rms_s(params) -> float:
    """The sampling clock's jitter (s rms) that the bathtub convolves: the path's random jitter at
    clkrx's first stage, its supply-induced jitter, and the device noise of clkpi (transmit die) and
    of the receive path beyond clkrx's first stage, independent:
        sigma_t = sqrt(t_rj^2 + t_sj^2 + t_pn_tx^2 + t_pn_rx^2).
    A field that is not set (NaN) or negative is a ValueError naming it."""
    names = ("t_rj_rms_s", "t_sj_rms_s", "t_pn_tx_rms_s", "t_pn_rx_rms_s")
    vals = [getattr(params, n) for n in names]
    bad = [f"{n} = {v!r}" for n, v in zip(names, vals) if not (math.isfinite(v) and v >= 0)]
    if bad:
        raise ValueError(f"clock jitter fields {', '.join(bad)}: each must be set, >= 0")
    return math.sqrt(sum(v * v for v in vals))


def q_of(x: np.ndarray) -> np.ndarray:
    """Q(x) = erfc(x / sqrt 2) / 2, the Gaussian tail."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


def ber_no_jitter(v_vic: np.ndarray, bits: np.ndarray, x_agg: np.ndarray, threshold_v: float,
                  sigma_v: float) -> np.ndarray:
    """BER_0(phi) = mean over (r, r') of Q(s_r (V[phi, r] + X[phi, r'] - th) / sigma_v).

    v_vic (n_phi, n_r): the victim's level for bit r (its bit bits[r] decides s_r); x_agg
    (n_phi, n_r'): the crosstalk, every pair (r, r') equally likely (one column of zeros: none).
    """
    v = np.asarray(v_vic, dtype=float)
    x = np.asarray(x_agg, dtype=float)
    b = np.asarray(bits)
    if v.ndim != 2 or x.ndim != 2 or v.shape[0] != x.shape[0]:
        raise ValueError(f"levels {v.shape} and crosstalk {x.shape} must be 2-D with one row a phase")
    if b.shape != (v.shape[1],) or not np.all((b == 0) | (b == 1)):
        raise ValueError(f"bits must be {v.shape[1]} values of 0 and 1")
    if not (np.isfinite(sigma_v) and sigma_v > 0):
        raise ValueError(f"sigma_v = {sigma_v} must be a positive voltage")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(x))):
        raise ValueError("levels hold NaN or infinite values")
    s = (2.0 * b - 1.0)[:, None]
    out = np.empty(v.shape[0])
    for i in range(v.shape[0]):
        m = s * (v[i][:, None] + x[i][None, :] - threshold_v)      # margin of each (r, r') pair
        out[i] = q_of(m / sigma_v).mean()
    return out


def rj_convolve(phases_ui: np.ndarray, ber0: np.ndarray, sigma_t_s: float,
                t_ui_s: float = mdl.T_UI_S) -> np.ndarray:
    """BER(phi) = integral BER_0(phi + delta) N(delta; 0, sigma_t) d delta on a uniform phase grid."""
    ph = np.asarray(phases_ui, dtype=float)
    b0 = np.asarray(ber0, dtype=float)
    if ph.shape != b0.shape or ph.ndim != 1 or ph.size < 3:
        raise ValueError("phases and BER must be 1-D of equal length (3 or more)")
    h = ph[1] - ph[0]
    if h <= 0 or np.max(np.abs(np.diff(ph) - h)) > 1e-9 * abs(h):
        raise ValueError("the phase grid must be uniform and increasing")
    if not (np.isfinite(sigma_t_s) and sigma_t_s >= 0):
        raise ValueError(f"sigma_t = {sigma_t_s} must be a time >= 0")
    if sigma_t_s == 0:
        return b0.copy()
    sig_ui = sigma_t_s / t_ui_s
    k = max(1, int(math.ceil(8 * h / sig_ui)))       # fine steps of at most sigma/8
    hf = h / k
    n_k = int(math.ceil(KERNEL_SIGMAS * sig_ui / hf))
    fine = ph[0] + hf * np.arange((ph.size - 1) * k + 1)
    lb = np.interp(fine, ph, np.log(np.clip(b0, LOG_FLOOR, None)))
    padded = np.pad(np.exp(lb), n_k, mode="edge")
    u = np.arange(-n_k, n_k + 1) * hf
    w = np.exp(-0.5 * (u / sig_ui) ** 2)
    w /= w.sum()
    conv = np.convolve(padded, w, mode="valid")      # length = fine.size
    return conv[::k].copy()


@dataclass(frozen=True)
class Opening:
    """The 1e-12 opening of one slicer's bathtub (UI, the bathtub's phase axis)."""
    left_ui: float
    right_ui: float
    width_ui: float
    instant_ui: float        # the slicer's effective sampling instant
    margin_ui: float         # to the nearer edge (negative outside; NaN if closed)
    closed: bool


def reduce_ui(instant_ui: float, centre_ui: float) -> float:
    """instant_ui moved by whole UIs to centre - 1/2 <= instant < centre + 1/2."""
    return float(centre_ui + ((instant_ui - centre_ui + 0.5) % 1.0) - 0.5)


def opening(phases_ui: np.ndarray, ber: np.ndarray, instant_ui: float,
            target: float = BER_TARGET, periodic: bool = False) -> Opening:
    """The run of phases around the lowest BER where BER <= target, edges in log10 BER.

    periodic=True, for a bathtub that repeats every UI (the model's: the phase phi + 1 samples
    every bit of the joint period as phi samples the next one): the lowest BER is sought in the
    central UI (|phi| <= 1/2), and the instant is reduced by whole UIs to within half a UI of the
    opening's centre, (left + right) / 2: a sampling instant decides the bit whose opening it
    lies in, so one inside the opening reads a positive margin and one outside at most half the
    closed part of the UI below zero. Without it the instant is taken as given."""
    ph = np.asarray(phases_ui, dtype=float)
    b = np.asarray(ber, dtype=float)
    if ph.shape != b.shape or ph.ndim != 1 or ph.size < 2:
        raise ValueError("phases and BER must be 1-D of equal length")
    if not np.all(np.isfinite(b)):
        raise ValueError("the BER holds NaN or infinite values")
    if not math.isfinite(instant_ui):
        raise ValueError(f"the sampling instant {instant_ui!r} is not a finite phase")
    if periodic:
        central = np.flatnonzero(np.abs(ph) <= 0.5 + 1e-12)
        if central.size == 0 or ph[0] > -0.5 or ph[-1] < 0.5:
            raise ValueError("a periodic bathtub needs phases over at least -1/2 .. +1/2 UI")
        j = int(central[np.argmin(b[central])])
    else:
        j = int(np.argmin(b))
    if b[j] > target:
        return Opening(math.nan, math.nan, 0.0, instant_ui, math.nan, True)
    lb = np.log10(np.clip(b, LOG_FLOOR, None))
    lt = math.log10(target)
    a = j
    while a > 0 and b[a - 1] <= target:
        a -= 1
    z = j
    while z < b.size - 1 and b[z + 1] <= target:
        z += 1
    if a == 0 or z == b.size - 1:
        raise ValueError("the opening reaches the end of the phase range: widen the bathtub's span")
    # b[a-1] > target >= b[a]: the edge where log10 BER = log10 target
    left = ph[a - 1] + (ph[a] - ph[a - 1]) * (lb[a - 1] - lt) / (lb[a - 1] - lb[a])
    right = ph[z] + (ph[z + 1] - ph[z]) * (lt - lb[z]) / (lb[z + 1] - lb[z])
    if periodic:
        instant_ui = reduce_ui(instant_ui, 0.5 * (left + right))
    margin = min(instant_ui - left, right - instant_ui)
    return Opening(float(left), float(right), float(right - left), float(instant_ui), float(margin), False)


@dataclass
class Bathtub:
    """BER against sampling phase for both slicers, with their 1e-12 openings."""
    phases_ui: np.ndarray
    ber_e: np.ndarray
    ber_o: np.ndarray
    open_e: Opening
    open_o: Opening
    codes: tuple
    route: str
    sigma_v: float
    sigma_t_s: float
    threshold_v: tuple
    n_bits: int
    notes: dict = field(default_factory=dict)


def pattern_levels(grid: mdl.Grid, y: np.ndarray, t_mid_s: float, phases_ui: np.ndarray,
                   symbols: np.ndarray) -> np.ndarray:
    """L[phi, r] = sum_j d_{(r - j) mod N} y(t_mid + (phi + j) T) for a pattern d of period N:
    per phase the cursors from the launch of bit 0 on (t >= 0, n_pre of them before the main one)
    over one Fourier period, folded mod N, then a circular convolution (FFT)."""
    n = symbols.size
    ph = np.asarray(phases_ui, dtype=float)
    tau = t_mid_s + ph * mdl.T_UI_S
    n_pre = np.floor(tau / mdl.T_UI_S).astype(int)
    j = np.arange(mdl.N_PERIOD_UI - 1)[None, :] - n_pre[:, None]     # t = tau + j T in [0, period)
    c = mdl.periodic_at(grid, y, tau[:, None] + j * mdl.T_UI_S)
    folded = np.stack([np.bincount(j[i] % n, weights=c[i], minlength=n) for i in range(ph.size)])
    return np.real(np.fft.ifft(np.fft.fft(folded, axis=1) * np.fft.fft(symbols)[None, :], axis=1))


def bathtub(params: ModelParams, route, codes: tuple[int, int, int],
            trim: tuple[int, int] = (codes_mod.TRIM_MID, codes_mod.TRIM_MID),
            offset_mv: tuple[float, float] = (0.0, 0.0), n_per_ui: int = N_PHASES_PER_UI,
            span_ui: float = SPAN_UI, dly: int = codes_mod.DLY_RESET,
            cdly: int = codes_mod.CDLY_RESET) -> Bathtub:
    """The model's bathtub over one joint period of PRBS7 and the aggressor's PRBS9 (see the module
    docstring); codes = (cs, gm, rl); trim = the two slicers' 6-bit registers; dly = clkbuf's fine
    delay code and cdly = clkpi's shared phase code, which set the slicers' instants (the bathtub itself
    does not depend on them)."""
    params.check()
    r = mdl.route_of(route)
    ps = mdl.pulse_set(params, r, *codes, dly=dly, cdly=cdly)
    ph = np.arange(-int(span_ui * n_per_ui), int(span_ui * n_per_ui) + 1) / n_per_ui
    bits = prbs.prbs7(127, seed=mdl.DATA_SEED)
    agg = prbs.prbs((1 << mdl.AGG_ORDER) - 1, mdl.AGG_ORDER, mdl.AGG_SEED)
    v = pattern_levels(ps.grid, ps.p_v, ps.t_mid_s, ph, 2.0 * bits - 1.0)
    x = pattern_levels(ps.grid, ps.x_v, ps.t_mid_s, ph, 2.0 * agg - 1.0)
    sigma_v = math.hypot(params.v_noise_rms_v, params.v_noise_slicer_rms_v)
    ths = tuple((params.trim_data_mv[mdl._check_code("trim", t, 64)] + o) * 1e-3
                for t, o in zip(trim, offset_mv))
    bers, opens = [], []
    for th, tau in zip(ths, (ps.tau_e_s, ps.tau_o_s)):
        b = rj_convolve(ph, ber_no_jitter(v, bits, x, th, sigma_v), clock_jitter_rms_s(params))
        bers.append(b)
        # the instant after the pulse centre, reduced about the opening's centre (opening, periodic)
        opens.append(opening(ph, b, (tau - ps.t_mid_s) / mdl.T_UI_S, periodic=True))
    return Bathtub(ph, bers[0], bers[1], opens[0], opens[1], tuple(codes), r.name, sigma_v,
                   clock_jitter_rms_s(params), ths, bits.size * agg.size,
                   {"corner": params.corner, "t_mid_s": ps.t_mid_s, "dly": ps.dly, "cdly": ps.cdly})


def margin_ui(bt: Bathtub) -> dict:
    """The figures of a bathtub: opening width and margin per slicer, and the worse of the two."""
    out = {}
    for name, o in (("e", bt.open_e), ("o", bt.open_o)):
        out[f"width_ui_{name}"] = o.width_ui
        out[f"margin_ui_{name}"] = o.margin_ui
    out["width_ui"] = min(bt.open_e.width_ui, bt.open_o.width_ui)
    closed = bt.open_e.closed or bt.open_o.closed
    out["margin_ui"] = math.nan if closed else min(bt.open_e.margin_ui, bt.open_o.margin_ui)
    return out


@dataclass(frozen=True)
class MarginEstimate:
    """The margin figures of one bathtub, with what they assume: margin_ui = the timing margin,
    the distance from the slicers' effective sampling instants to the nearer 1e-12 edge (the
    worse slicer; NaN when closed), as margin_ui() gives it; width_ui = the 1e-12 opening's
    width (the worse slicer)."""
    width_ui: float
    margin_ui: float
    bathtub: Bathtub

    def describe(self) -> str:
        """The figures and the assumptions, as text (an estimate, not a measured error rate)."""
        bt = self.bathtub
        cs, gm, rl = bt.codes
        lines = [f"model estimate (gapcap.margin), corner {bt.notes.get('corner', '?')}, {bt.route} route, "
                 f"cs {cs} gm {gm} rl {rl}, delay code {bt.notes.get('dly', '?')} (clkbuf's fine code), "
                 f"shared code {bt.notes.get('cdly', '?')} (clkpi's)",
                 f"timing margin {self.margin_ui:.6g} UI (slicer instant to the nearer 1e-12 edge, worse slicer)",
                 f"1e-12 opening {self.width_ui:.6g} UI wide (worse slicer)"]
        for name, o in (("even", bt.open_e), ("odd", bt.open_o)):
            lines.append(f"{name}: opening {o.left_ui:.4f} .. {o.right_ui:.4f} UI (width {o.width_ui:.4f}), "
                         f"instant {o.instant_ui:.4f} UI, margin {o.margin_ui:.4f} UI"
                         + (" (closed)" if o.closed else ""))
        lines += [f"assumed: Gaussian voltage noise {bt.sigma_v * 1e3:.3f} mV rms (the two noise fields), "
                  f"Gaussian random jitter {bt.sigma_t_s * 1e12:.3f} ps rms on the sampling instant,",
                  f"thresholds {bt.threshold_v[0] * 1e3:.3f} / {bt.threshold_v[1] * 1e3:.3f} mV, "
                  f"pattern PRBS7 with the PRBS9 aggressor ({bt.n_bits} bits, one joint period),",
                  "a linear link model; a rate from the model is an estimate, nothing here proves a low error rate."]
        return "\n".join(lines)


def margin_estimate(params: ModelParams, route, codes: tuple[int, int, int],
                    trim: tuple[int, int] = (codes_mod.TRIM_MID, codes_mod.TRIM_MID),
                    offset_mv: tuple[float, float] = (0.0, 0.0),
                    dly: int = codes_mod.DLY_RESET, cdly: int = codes_mod.CDLY_RESET) -> MarginEstimate:
    """bathtub() and margin_ui() in one: the figures the model bench prints; dly = clkbuf's fine
    delay code and cdly = clkpi's shared phase code (the trained ones; defaults the registers' reset
    values)."""
    bt = bathtub(params, route, codes, trim, offset_mv, dly=dly, cdly=cdly)
    f = margin_ui(bt)
    return MarginEstimate(f["width_ui"], f["margin_ui"], bt)


def plot(bt: Bathtub, png: Path, run: str) -> Path:
    """The bathtub of both slicers on a log scale with the 1e-12 line and their sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b, o, c, name in ((bt.ber_e, bt.open_e, "C0", "even"), (bt.ber_o, bt.open_o, "C1", "odd")):
        ax.semilogy(bt.phases_ui, np.clip(b, 1e-30, None), c + "-", lw=1.2,
                    label=f"{name}: width {o.width_ui:.3f} UI, margin {o.margin_ui:.3f} UI")
        ax.axvline(o.instant_ui, color=c, ls=":", lw=1)
    ax.axhline(BER_TARGET, color="0.4", lw=0.8, ls="--")
    ax.set_ylim(1e-30, 1)
    ax.set_xlim(bt.phases_ui[0], bt.phases_ui[-1])
    ax.set_xlabel("sampling phase from the pulse centre (UI)")
    ax.set_ylabel("BER (model estimate)")
    cs, gm, rl = bt.codes
    ax.set_title(f"{run}\n{bt.route} route, cs {cs} gm {gm} rl {rl} cdly {bt.notes.get('cdly', '?')} dly {bt.notes.get('dly', '?')}, sigma_v {bt.sigma_v * 1e3:.2f} mV, "
                 f"RJ {bt.sigma_t_s * 1e12:.2f} ps rms, PRBS7 + PRBS9 aggressor", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower center")
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the link model's bathtub and 1e-12 timing margin")
    ap.add_argument("--params", required=True, help="a ModelParams JSON file")
    ap.add_argument("--route", default="long", choices=sorted(codes_mod.PRESETS))
    ap.add_argument("--cs", type=int, default=None)
    ap.add_argument("--gm", type=int, default=None)
    ap.add_argument("--rl", type=int, default=None)
    ap.add_argument("--dly", type=int, default=codes_mod.DLY_RESET, help="clkbuf's fine deskew code (0..20)")
    ap.add_argument("--cdly", type=int, default=codes_mod.CDLY_RESET, help="clkpi's shared phase code (0..63)")
    ap.add_argument("--png", default=None, help="write the bathtub plot here")
    a = ap.parse_args(argv)
    try:
        p = ModelParams.from_json(Path(a.params))
    except ValueError as err:
        print(f"margin: {err}", file=sys.stderr)
        return 2
    pre = codes_mod.PRESETS[a.route]
    c = (pre.cs_code if a.cs is None else a.cs, pre.gm_code if a.gm is None else a.gm,
         pre.rl_code if a.rl is None else a.rl)
    est = margin_estimate(p, a.route, c, dly=a.dly, cdly=a.cdly)
    bt = est.bathtub
    for k, v in margin_ui(bt).items():
        print(f"{k} = {v:.6g}")
    print(f"instant_ui_e = {bt.open_e.instant_ui:.6g}")
    print(f"instant_ui_o = {bt.open_o.instant_ui:.6g}")
    if a.png:
        run = f"model: python -m gapcap.margin --params {Path(a.params).name} ({p.corner[:40]})"
        print(plot(bt, Path(a.png), run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
