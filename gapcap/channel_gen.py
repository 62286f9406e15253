"""Generator of spice/channel.spice: the interposer route as a coupled RLGC ladder (bench model).

    python -m gapcap.channel_gen                       # fit, then write spice/channel.spice (N = 16)
    python -m gapcap.channel_gen --sections 32 --out build/channel_2n.spice
    python -m gapcap.channel_gen --fit                 # print the fit, write nothing
    python -m gapcap.channel_gen --plot docs/channel_loss.png   # run benches/channel_ac.sp, plot

Per conductor and per mm (all values are per side, to the ground return `gnd`):

    Z'(f) = R_dc + sum_i (R_i || j w L_i) + j w L_ext          skin: R rises as sqrt(f)
    Y'(f) = j w C_inf + sum_j j w C_j / (1 + j w R_j C_j)        dielectric: G rises as f

The skin branches are fitted (non-negative least squares, branch corners f_i = R_i / (2 pi L_i)
fixed) to R(f) = sqrt(R_dc^2 + R_s^2 f/1GHz) over 0.1-10 GHz; the dielectric branches (poles
f_j = 1 / (2 pi R_j C_j) fixed) to G(f) = w C' tan(delta) over the same band. L' and C' are the
totals at 1 GHz: L_ext = L' - L_int(1 GHz), C_inf = C' - sum_j Re C_j / (1 + j w tau_j).

A fixed resistance R_end (the via stack and landing from the microbump down to the routing layer)
sits at each end of each conductor. R_s and R_end are solved so that the bare route's SDD21 at
1 GHz, 100-ohm differential reference, is -1.0 dB at 2 mm and -3.0 dB at 8 mm.

Coupling: the cross-section is a_p, a_n | agg_p, agg_n; the aggressor's p conductor runs next to
the victim's n conductor with a mutual capacitance Cm = (Cm/C) C' and a mutual inductance
Lm = (Lm/L) L' (K elements on the external inductors). The pairs' own sides are not coupled, so the
100-ohm differential reference is 50 ohm per side.

The ladder has N pi-sections: series Z' len/N between N+1 nodes, shunt Y' len/N at inner nodes
and half of it at the two end nodes. The same ladder is cascaded here (gapcap.sparams) for the fit.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, nnls

from . import corners, spice
from . import sparams as sp

CHANNEL_FILE = spice.ROOT / "spice" / "channel.spice"
AC_BENCH = spice.ROOT / "benches" / "channel_ac.sp"
PULSE_BENCH = spice.ROOT / "benches" / "channel_pulse.sp"
CONDUCTORS = ("vic_p", "vic_n", "agg_p", "agg_n")  # cross-section order; vic_n is next to agg_p
PORTS_A = ("a_p", "a_n", "agg_a_p", "agg_a_n")
PORTS_B = ("b_p", "b_n", "agg_b_p", "agg_b_n")
FIT_BAND_GHZ = (0.1, 10.0)
TARGETS_DB = {2.0: -1.0, 8.0: -3.0}  # SDD21 at 1 GHz, bare route, 100-ohm differential reference
Z_REF_OHM = 50.0


@dataclass(frozen=True)
class ChannelParams:
    """Per-mm values of one conductor of the route, and the coupling; see the module docstring."""
    r_dc_ohm_per_mm: float = 4.4          # e.g. 2.5 um x 2 um copper at 2.2e-8 ohm m, with the return
    r_s_ohm_per_mm: float = 1.9           # skin coefficient at 1 GHz (fitted)
    r_end_ohm: float = 1.25               # each end, via stack and landing (fitted)
    l_nh_per_mm: float = 0.45             # total series inductance at 1 GHz
    c_pf_per_mm: float = 0.19             # total capacitance to ground at 1 GHz
    tan_delta: float = 0.01               # inter-metal oxide and polymer, lumped
    cm_over_c: float = 0.10               # vic_n to agg_p
    lm_over_l: float = 0.10               # vic_n to agg_p
    n_sections: int = 16
    skin_corner_ghz: tuple = (0.5, 3.0, 15.0)
    diel_pole_ghz: tuple = (0.1, 1.0, 10.0)


@dataclass
class Elements:
    """Element values per mm (SI units) made from ChannelParams."""
    r_dc: float
    r_skin: np.ndarray
    l_skin: np.ndarray
    l_ext: float
    c_inf: float
    c_diel: np.ndarray
    tau_diel: np.ndarray
    c_m: float
    k_m: float
    skin_fit_err: float
    diel_fit_err: float
    l_int_dc: float = field(default=0.0)
    l_int_1g: float = field(default=0.0)
    c_dc: float = field(default=0.0)


def _band(n: int = 60) -> np.ndarray:
    return np.logspace(math.log10(FIT_BAND_GHZ[0]), math.log10(FIT_BAND_GHZ[1]), n) * 1e9


def r_target(p: ChannelParams, f_hz: np.ndarray) -> np.ndarray:
    """R(f) = sqrt(R_dc^2 + R_s^2 f/1GHz), ohm/mm: the skin target the branches fit."""
    return np.sqrt(p.r_dc_ohm_per_mm ** 2 + p.r_s_ohm_per_mm ** 2 * f_hz / 1e9)


def elements(p: ChannelParams) -> Elements:
    """Fit the skin and dielectric branches and derive every element value per mm."""
    f = _band()
    # skin: Re(R_i || jwL_i) = R_i x^2/(1+x^2), x = f/f_i; linear in R_i
    fc = np.array(p.skin_corner_ghz) * 1e9
    x = f[:, None] / fc[None, :]
    a = x ** 2 / (1 + x ** 2)
    tgt = r_target(p, f)
    w = 1.0 / tgt
    r_sk, _ = nnls(a * w[:, None], (tgt - p.r_dc_ohm_per_mm) * w)
    skin_err = float(np.max(np.abs((p.r_dc_ohm_per_mm + a @ r_sk) / tgt - 1)))
    l_sk = r_sk / (2 * np.pi * fc)
    x1 = 1e9 / fc
    l_int_1g = float(np.sum(l_sk / (1 + x1 ** 2)))
    l_tot = p.l_nh_per_mm * 1e-9
    l_ext = l_tot - l_int_1g
    if l_ext <= 0:
        raise ValueError("the skin branches' internal inductance exceeds L' at 1 GHz")
    # dielectric: Re(jwC_j/(1+jw tau_j)) = (C_j/tau_j) y^2/(1+y^2), y = f/f_j; linear in C_j
    c_tot = p.c_pf_per_mm * 1e-12
    fp = np.array(p.diel_pole_ghz) * 1e9
    tau = 1.0 / (2 * np.pi * fp)
    y = f[:, None] / fp[None, :]
    ad = (1.0 / tau)[None, :] * y ** 2 / (1 + y ** 2)
    g_tgt = 2 * np.pi * f * c_tot * p.tan_delta
    wd = 1.0 / g_tgt
    c_d, _ = nnls(ad * wd[:, None], g_tgt * wd)
    diel_err = float(np.max(np.abs((ad @ c_d) / g_tgt - 1)))
    y1 = 1e9 / fp
    c_inf = c_tot - float(np.sum(c_d / (1 + y1 ** 2)))
    keep = c_d > 0
    e = Elements(r_dc=p.r_dc_ohm_per_mm * 1e3, r_skin=r_sk * 1e3, l_skin=l_sk * 1e3, l_ext=l_ext * 1e3,
                 c_inf=c_inf * 1e3, c_diel=c_d[keep] * 1e3, tau_diel=tau[keep],
                 c_m=p.cm_over_c * c_tot * 1e3, k_m=p.lm_over_l * l_tot / l_ext,
                 skin_fit_err=skin_err, diel_fit_err=diel_err)
    e.l_int_dc = float(np.sum(l_sk)) * 1e3
    e.l_int_1g = l_int_1g * 1e3
    e.c_dc = (c_inf + float(np.sum(c_d))) * 1e3
    return e  # per metre internally; see per_mm() for the stated values


def z_per_m(e: Elements, f_hz: np.ndarray) -> np.ndarray:
    """Series impedance per metre of one conductor (self), complex (nf,)."""
    jw = 2j * np.pi * f_hz
    z = e.r_dc + jw * e.l_ext
    for r, l in zip(e.r_skin, e.l_skin):
        if r > 0:
            z = z + r * jw * l / (r + jw * l)
    return z


def y_per_m(e: Elements, f_hz: np.ndarray) -> np.ndarray:
    """Shunt admittance per metre of one conductor to ground, complex (nf,)."""
    jw = 2j * np.pi * f_hz
    y = jw * e.c_inf
    for c, t in zip(e.c_diel, e.tau_diel):
        y = y + jw * c / (1 + jw * t)
    return y


def model_transfer(p: ChannelParams, len_mm: float, f_hz: np.ndarray, n_sections: int | None = None):
    """Cascade of the generated ladder (same elements), terminated 50 ohm on all 8 ports.

    Returns (h_far, h_near), voltage per source volt, (nf, 4, 4), order CONDUCTORS.
    """
    n = n_sections or p.n_sections
    e = elements(p)
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    nf = f_hz.size
    dl = len_mm * 1e-3 / n
    zs = z_per_m(e, f_hz) * dl
    ys = y_per_m(e, f_hz) * dl
    jw = 2j * np.pi * f_hz
    z = np.zeros((nf, 4, 4), dtype=complex)
    y = np.zeros((nf, 4, 4), dtype=complex)
    for i in range(4):
        z[:, i, i] = zs
        y[:, i, i] = ys
    zm = jw * e.k_m * e.l_ext * dl       # mutual inductance on the external inductors
    ym = jw * e.c_m * dl
    z[:, 1, 2] = z[:, 2, 1] = zm
    y[:, 1, 1] += ym
    y[:, 2, 2] += ym
    y[:, 1, 2] = y[:, 2, 1] = -ym
    rend = np.broadcast_to(np.eye(4) * p.r_end_ohm, (nf, 4, 4)).astype(complex)
    t_end = sp.abcd_series(rend)
    t_half = sp.abcd_shunt(y / 2)
    t_sec = sp.cascade(sp.abcd_series(z), sp.abcd_shunt(y))
    t = sp.cascade(t_end, t_half, sp.matrix_power(t_sec, n - 1), sp.abcd_series(z), t_half, t_end)
    zr = np.full(4, Z_REF_OHM)
    return sp.terminated_transfer(t, zr, zr)


def sdd21(p: ChannelParams, len_mm: float, f_hz, n_sections: int | None = None) -> np.ndarray:
    """Mixed-mode SDD21 of the victim pair (aggressor ports terminated), 100-ohm reference."""
    h_far, _ = model_transfer(p, len_mm, f_hz, n_sections)
    return sp.diff_transfer(h_far, (0, 1), (0, 1))


def xtalk(p: ChannelParams, len_mm: float, f_hz, n_sections: int | None = None):
    """(FEXT, NEXT): victim differential out (far, near end) per incident aggressor diff volt."""
    h_far, h_near = model_transfer(p, len_mm, f_hz, n_sections)
    return sp.diff_transfer(h_far, (0, 1), (2, 3)), sp.diff_transfer(h_near, (0, 1), (2, 3))


def fit(p: ChannelParams = ChannelParams()) -> ChannelParams:
    """Solve R_s and R_end for the two loss targets, then round them to 3 significant digits."""
    (l1, t1), (l2, t2) = sorted(TARGETS_DB.items())

    def resid(v):
        q = replace(p, r_s_ohm_per_mm=float(v[0]), r_end_ohm=float(v[1]))
        return [sp.db(sdd21(q, l1, [1e9]))[0] - t1, sp.db(sdd21(q, l2, [1e9]))[0] - t2]

    sol, info, ier, msg = fsolve(resid, [p.r_s_ohm_per_mm, p.r_end_ohm], full_output=True)
    if ier != 1 or sol[0] <= 0 or sol[1] <= 0:
        raise RuntimeError(f"channel fit did not converge to positive values: {msg} {sol}")
    return replace(p, r_s_ohm_per_mm=float(f"{sol[0]:.3g}"), r_end_ohm=float(f"{sol[1]:.3g}"))


# ----------------------------------------------------------------------------------------------
# netlist

def _g(x: float) -> str:
    return f"{x:.6g}"


def netlist(p: ChannelParams, n_sections: int | None = None, command: str = "python -m gapcap.channel_gen") -> str:
    """The text of spice/channel.spice for p, with N sections (default p.n_sections)."""
    n = n_sections or p.n_sections
    e = elements(p)
    f1 = np.array([1e9])
    loss = {k: float(sp.db(sdd21(p, k, f1, n))[0]) for k in sorted(TARGETS_DB)}
    fx, nx = xtalk(p, 8.0, f1, n)
    fx2, nx2 = xtalk(p, 2.0, f1, n)
    r1g = float(np.real(z_per_m(e, f1))[0]) * 1e-3
    r10g = float(np.real(z_per_m(e, np.array([1e10])))[0]) * 1e-3
    g1g = float(np.real(y_per_m(e, f1))[0]) * 1e-3
    v_ps_per_mm = math.sqrt(p.l_nh_per_mm * 1e-9 * p.c_pf_per_mm * 1e-12) * 1e12
    z0 = math.sqrt(p.l_nh_per_mm * 1e-9 / (p.c_pf_per_mm * 1e-12))
    skin = ", ".join(f"{r * 1e-3:.4g} ohm || {l * 1e-3 * 1e9:.4g} nH ({fc:g} GHz)"
                     for r, l, fc in zip(e.r_skin, e.l_skin, p.skin_corner_ghz) if r > 0)
    diel = ", ".join(f"{c * 1e-3 * 1e15:.4g} fF + {t / (c * 1e-3) * 1e-3:.4g} kOhm ({1 / (2 * np.pi * t) / 1e9:.3g} GHz)"
                     for c, t in zip(e.c_diel, e.tau_diel))
    h = []
    h.append("* channel -- interposer route, victim pair a->b beside an aggressor pair, coupled RLGC ladder")
    h.append(f"* GENERATED by `{command}` (gapcap/channel_gen.py); do not edit, regenerate.")
    h.append("* Bench model, not IP: ideal R, L, C and K elements (no LTRA/TXL/CPL).")
    h.append("* Per mm, each conductor to the ground return gnd:")
    h.append(f"*   R_dc = {p.r_dc_ohm_per_mm:g} ohm/mm; skin R(f) = sqrt(R_dc^2 + R_s^2 f/1GHz), "
             f"R_s = {p.r_s_ohm_per_mm:g} ohm/mm (skin term at 1 GHz, fitted)")
    h.append(f"*     -> R = {r1g:.3f} ohm/mm at 1 GHz, {r10g:.2f} ohm/mm at 10 GHz; skin branches in series with R_dc")
    h.append(f"*     (per mm): {skin};")
    h.append(f"*     fit error {100 * e.skin_fit_err:.1f}% max over 0.1-10 GHz")
    h.append(f"*   L' = {p.l_nh_per_mm:g} nH/mm at 1 GHz (external {e.l_ext * 1e6:.4g} nH/mm + internal "
             f"{e.l_int_1g * 1e6:.3g} nH/mm from the skin branches; {e.l_int_dc * 1e6:.3g} nH/mm internal at DC)")
    h.append(f"*   C' = {p.c_pf_per_mm:g} pF/mm at 1 GHz ({e.c_dc * 1e9:.4g} pF/mm at DC, "
             f"{e.c_inf * 1e9:.4g} pF/mm plain C + dielectric branches)")
    h.append(f"*   tan(delta) = {p.tan_delta:g}: G = w C' tan(delta) = {g1g * 1e3:.3g} mS/mm at 1 GHz; "
             "dielectric branches in parallel with C")
    h.append(f"*     (per mm): {diel};")
    h.append(f"*     fit error {100 * e.diel_fit_err:.1f}% max over 0.1-10 GHz")
    h.append(f"*   sqrt(L'C') = {v_ps_per_mm:.2f} ps/mm, sqrt(L'/C') = {z0:.1f} ohm")
    h.append(f"* End resistance R_end = {p.r_end_ohm:g} ohm at each end of each conductor (via stack and landing,")
    h.append("*   microbump to routing layer), fitted with R_s to the two loss targets.")
    h.append(f"* Coupling: cross-section a_p a_n | agg_p agg_n; agg_p runs next to a_n (vic_n): Cm/C = "
             f"{p.cm_over_c:g} (Cm = {e.c_m * 1e9:.4g} pF/mm),")
    h.append(f"*   Lm/L = {p.lm_over_l:g} at 1 GHz (K = {e.k_m:.4g} on the external inductors); "
             "pair sides not coupled to each other.")
    h.append(f"* Ladder: N = {n} pi-sections of len_mm/{n}; section delay {v_ps_per_mm * 8 / n:.2f} ps at 8 mm "
             f"({v_ps_per_mm * 2 / n:.2f} ps at 2 mm), against 30 ps edges.")
    h.append("* Cascade of this ladder (gapcap.channel_gen), bare route, 100-ohm differential reference, 1 GHz:")
    h.append(f"*   SDD21 = {loss[2.0]:.3f} dB at 2 mm, {loss[8.0]:.3f} dB at 8 mm (targets -1.0 and -3.0 dB)")
    h.append(f"*   FEXT = {float(sp.db(fx)[0]):.1f} dB, NEXT = {float(sp.db(nx)[0]):.1f} dB at 8 mm; "
             f"FEXT = {float(sp.db(fx2)[0]):.1f} dB, NEXT = {float(sp.db(nx2)[0]):.1f} dB at 2 mm")
    h.append("*   (differential aggressor into the differential victim; ngspice: benches/channel_ac.sp)")
    h.append(f"* Cwire per side (line C' only, 1 GHz): {2 * p.c_pf_per_mm:.2f} pF at 2 mm, "
             f"{8 * p.c_pf_per_mm:.2f} pF at 8 mm (plus Cm {8 * e.c_m * 1e9:.3f} pF on a_n at 8 mm).")
    h.append("* Ports: a_p a_n (victim, near end) b_p b_n (victim, far end) agg_a_p agg_a_n agg_b_p agg_b_n")
    h.append("*   (aggressor pair, same direction) gnd (ground return). Parameter len_mm (2 short, 8 long).")
    h.append("* Known limits: Cm has no dielectric loss; the pair's sides are uncoupled; R_end has no skin")
    h.append("*   or via inductance; a lumped ladder, valid well below its Bragg frequency "
             f"(1/(pi x section delay) = {1e3 / (math.pi * v_ps_per_mm * 8 / n):.0f} GHz at 8 mm).")
    b = []
    b.append(f".subckt channel {' '.join(PORTS_A[:2])} {' '.join(PORTS_B[:2])} "
             f"{' '.join(PORTS_A[2:])} {' '.join(PORTS_B[2:])} gnd params: len_mm=8")
    b.append(f".param n_sec={n}")
    b.append(".param dl_m={len_mm*1e-3/n_sec}")
    b.append(f".param r_end_ohm={_g(p.r_end_ohm)}")
    b.append(f".param rdc_sec={{{_g(e.r_dc)}*dl_m}}")
    sk = [(i, r, l) for i, (r, l) in enumerate(zip(e.r_skin, e.l_skin), 1) if r > 0]
    for i, r, l in sk:
        b.append(f".param rsk{i}_sec={{{_g(r)}*dl_m}} lsk{i}_sec={{{_g(l)}*dl_m}}")
    b.append(f".param lext_sec={{{_g(e.l_ext)}*dl_m}}")
    b.append(f".param c_sec={{{_g(e.c_inf)}*dl_m}}")
    for j, (c, t) in enumerate(zip(e.c_diel, e.tau_diel), 1):
        b.append(f".param cd{j}_sec={{{_g(c)}*dl_m}} rd{j}_sec={{{_g(t)}/cd{j}_sec}}")
    b.append(f".param cm_sec={{{_g(e.c_m)}*dl_m}}")
    b.append(f".param k_m={_g(e.k_m)}")
    ports = dict(zip(CONDUCTORS, zip(PORTS_A, PORTS_B)))
    for cnd in CONDUCTORS:
        pa, pb = ports[cnd]
        b.append(f"* --- conductor {cnd}: {pa} -> {pb}")
        b.append(f"r_{cnd}_end_a {pa} {cnd}_0 {{r_end_ohm}}")
        b.append(f"r_{cnd}_end_b {cnd}_{n} {pb} {{r_end_ohm}}")
        for k in range(1, n + 1):
            prev = f"{cnd}_{k - 1}"
            node = f"{cnd}_{k}_sk1"
            b.append(f"r_{cnd}_{k} {prev} {node} {{rdc_sec}}")
            for idx, (i, _, _) in enumerate(sk):
                nxt = f"{cnd}_{k}_sk{idx + 2}" if idx + 1 < len(sk) else f"{cnd}_{k}_ext"
                b.append(f"r_{cnd}_{k}_sk{i} {node} {nxt} {{rsk{i}_sec}}")
                b.append(f"l_{cnd}_{k}_sk{i} {node} {nxt} {{lsk{i}_sec}}")
                node = nxt
            b.append(f"l_{cnd}_{k} {node} {cnd}_{k} {{lext_sec}}")
        for k in range(n + 1):
            half = k in (0, n)
            cs = "{c_sec/2}" if half else "{c_sec}"
            b.append(f"c_{cnd}_{k} {cnd}_{k} gnd {cs}")
            for j in range(1, len(e.c_diel) + 1):
                cd = f"{{cd{j}_sec/2}}" if half else f"{{cd{j}_sec}}"
                rd = f"{{2*rd{j}_sec}}" if half else f"{{rd{j}_sec}}"
                b.append(f"r_{cnd}_{k}_dk{j} {cnd}_{k} {cnd}_{k}_dk{j} {rd}")
                b.append(f"c_{cnd}_{k}_dk{j} {cnd}_{k}_dk{j} gnd {cd}")
    b.append("* --- coupling: vic_n (a_n -> b_n) beside agg_p (agg_a_p -> agg_b_p)")
    for k in range(n + 1):
        cs = "{cm_sec/2}" if k in (0, n) else "{cm_sec}"
        b.append(f"c_m_{k} vic_n_{k} agg_p_{k} {cs}")
    for k in range(1, n + 1):
        b.append(f"k_m_{k} l_vic_n_{k} l_agg_p_{k} {{k_m}}")
    b.append(".ends channel")
    return "\n".join(h + b) + "\n"


def write(path: Path = CHANNEL_FILE, n_sections: int | None = None, p: ChannelParams | None = None) -> Path:
    """Fit (unless p is given) and write the netlist; returns the path."""
    p = p or fit()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cmd = "python -m gapcap.channel_gen" + (f" --sections {n_sections}" if n_sections else "")
    path.write_text(netlist(p, n_sections, command=cmd))
    return path


# ----------------------------------------------------------------------------------------------
# running the benches

def run_bench(deck: Path, run_dir: Path, channel: Path | None = None, corner: str | None = None) -> str:
    """Run a channel bench in run_dir; channel replaces spice/channel.spice; corner adds the kit header.

    Returns the log text (gapcap.spice.run_deck raises on a failed run).
    """
    lines = Path(deck).read_text().splitlines()
    body = spice.absolute_includes("\n".join(lines[1:]))
    if channel is not None:
        body = body.replace(str(CHANNEL_FILE), str(Path(channel).resolve()))
    head = corners.header(corner) if corner else ""
    return spice.run_deck(lines[0] + "\n" + head + body, Path(run_dir), name=Path(deck).stem)


# the pulse of benches/channel_pulse.sp: 0 -> 1 V differential, 30 ps edges, 470 ps top, from 100 ps
PULSE_WIDTH_S = 500e-12          # between the 50% points: top + one edge
PULSE_EDGE_S = 30e-12
PULSE_CENTRE_S = 100e-12 + 30e-12 + 470e-12 / 2
PULSE_COLUMNS = ["pulse_short", "pulse_long"]
PULSE_AC_COLUMNS = ["h_re_short", "h_im_short", "h_re_long", "h_im_long"]


def fourier_check(run_dir: Path) -> dict[str, dict[str, np.ndarray]]:
    """Transient pulse of benches/channel_pulse.sp against the Fourier sum of its own .ac transfer.

    Reads channel_pulse_tran.dat and channel_pulse_ac.dat from run_dir; returns, per route
    ("short", "long"), {"t": time, "tran": transient pulse, "fourier": S21 x P(f) summed to time}.
    """
    run_dir = Path(run_dir)
    tr = spice.read_wrdata(run_dir / "channel_pulse_tran.dat", PULSE_COLUMNS)
    ac = spice.read_wrdata(run_dir / "channel_pulse_ac.dat", PULSE_AC_COLUMNS)
    out = {}
    for route in ("short", "long"):
        h = ac[f"h_re_{route}"] + 1j * ac[f"h_im_{route}"]
        y = sp.pulse_from_transfer(ac["time"], h, tr["time"], PULSE_WIDTH_S, PULSE_EDGE_S, PULSE_CENTRE_S)
        out[route] = {"t": tr["time"], "tran": tr[f"pulse_{route}"], "fourier": y}
    return out


AC_COLUMNS = ["sdd21_db_short", "sdd21_db_long", "fext_db_short", "fext_db_long",
              "next_db_short", "next_db_long"]


def plot(png: Path, run_dir: Path | None = None) -> Path:
    """Run benches/channel_ac.sp at typical and plot SDD21, FEXT and NEXT (6 x 4 in, dpi 100)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run_dir = Path(run_dir or spice.ROOT / "build" / "bench" / "channel_ac" / "typical")
    run_bench(AC_BENCH, run_dir, corner="typical")
    d = spice.read_wrdata(run_dir / "channel_ac.dat", AC_COLUMNS)
    f = d["time"] / 1e9
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(f, d["sdd21_db_short"], "C0-", label="SDD21, 2 mm")
    ax.semilogx(f, d["sdd21_db_long"], "C1-", label="SDD21, 8 mm")
    ax.semilogx(f, d["fext_db_long"], "C2-", label="FEXT, 8 mm")
    ax.semilogx(f, d["next_db_long"], "C3-", label="NEXT, 8 mm")
    ax.semilogx(f, d["fext_db_short"], "C2:", label="FEXT, 2 mm")
    ax.semilogx(f, d["next_db_short"], "C3:", label="NEXT, 2 mm")
    ax.axvline(1.0, color="0.6", lw=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB (100-ohm differential reference)")
    ax.set_title("channel: bare route, benches/channel_ac.sp, ngspice .ac, typical", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.set_xlim(0.1, 10)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, 0.93), ncol=3)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sections", type=int, default=None, help="section count (default 16)")
    ap.add_argument("--out", default=str(CHANNEL_FILE), help="netlist to write")
    ap.add_argument("--fit", action="store_true", help="print the fit and write nothing")
    ap.add_argument("--plot", default=None, help="run benches/channel_ac.sp and write this PNG")
    a = ap.parse_args(argv)
    if a.plot:
        print(plot(Path(a.plot)))
        return 0
    p = fit()
    if a.fit:
        e = elements(p)
        print(p)
        for k in sorted(TARGETS_DB):
            print(f"sdd21_db_1g_{k:g}mm = {sp.db(sdd21(p, k, [1e9], a.sections))[0]:.4f}")
        print(f"r_1g_ohm_per_mm = {np.real(z_per_m(e, np.array([1e9])))[0] * 1e-3:.4f}")
        return 0
    print(write(Path(a.out), a.sections, p))
    return 0


if __name__ == "__main__":
    sys.exit(main())
