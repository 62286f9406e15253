"""Network helpers for the channel: multiconductor ABCD cascades, terminated transfers, pulses.

A multiconductor section with n conductors is a 2n x 2n ABCD (chain) matrix T, one per frequency,
relating the near end to the far end with the current flowing on towards the far end:

    [V1; I1] = T [V2; I2],   series Z (n x n):  T = [[I, Z], [0, I]]
                             shunt  Y (n x n):  T = [[I, 0], [Y, I]]

Terminated transfer: every near-end port is driven by a source vector Vs behind Zs, every far-end
port is loaded by ZL (diagonal matrices). With V2 = ZL I2 and Vs = V1 + Zs I1:

    M = (A + Zs C) ZL + B + Zs D,   I2 = M^-1 Vs,   V2 = ZL M^-1 Vs,   V1 = (A ZL + B) M^-1 Vs

Mixed-mode: with 50-ohm single-ended ports on every conductor (the 100-ohm differential reference)
and a pure differential source (+Vd/2, -Vd/2), the incident differential voltage is Vd/2, so

    SDD21 = (V2p - V2n) / (Vd / 2)

which is the mixed-mode SDD21 whether or not the pair's conductors couple to each other.

Pulse synthesis from a one-sided transfer H(f_k) on a uniform grid f_k = k df (k = 0..K):

    y(t) = df [ H_0 P_0 + 2 sum_k Re( H_k P_k exp(j 2 pi f_k t) ) ]

with P(f) the spectrum of a trapezoidal pulse of 50%-width T and linear edges t_r:

    P(f) = A T sinc(f T) sinc(f t_r) exp(-j 2 pi f t_c),   t_c = pulse centre
"""
from __future__ import annotations

import numpy as np


def abcd_series(z: np.ndarray) -> np.ndarray:
    """ABCD of a series impedance matrix z (nf, n, n): [[I, Z], [0, I]]."""
    nf, n, _ = z.shape
    t = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    eye = np.eye(n)
    t[:, :n, :n] = eye
    t[:, n:, n:] = eye
    t[:, :n, n:] = z
    return t


def abcd_shunt(y: np.ndarray) -> np.ndarray:
    """ABCD of a shunt admittance matrix y (nf, n, n): [[I, 0], [Y, I]]."""
    nf, n, _ = y.shape
    t = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    eye = np.eye(n)
    t[:, :n, :n] = eye
    t[:, n:, n:] = eye
    t[:, n:, :n] = y
    return t


def cascade(*mats: np.ndarray) -> np.ndarray:
    """Chain ABCD matrices near end first."""
    out = mats[0]
    for m in mats[1:]:
        out = out @ m
    return out


def matrix_power(t: np.ndarray, k: int) -> np.ndarray:
    """t^k for a stack of square matrices (k >= 0), by repeated squaring."""
    nf, m, _ = t.shape
    out = np.broadcast_to(np.eye(m, dtype=complex), (nf, m, m)).copy()
    base = t.copy()
    while k:
        if k & 1:
            out = out @ base
        base = base @ base
        k >>= 1
    return out


def terminated_transfer(t: np.ndarray, z_src: np.ndarray, z_load: np.ndarray):
    """Far- and near-end voltages per unit source for a 2n-port ABCD t (nf, 2n, 2n).

    z_src, z_load: per-port resistances (n,). Returns (h_far, h_near), each (nf, n, n):
    h_far[:, i, j] = V2_i for a 1-V source on near-end port j (others 0, all behind z_src).
    """
    n = t.shape[1] // 2
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    zs = np.diag(np.asarray(z_src, dtype=float))
    zl = np.diag(np.asarray(z_load, dtype=float))
    m = (a + zs @ c) @ zl + b + zs @ d
    minv = np.linalg.inv(m)
    h_far = zl @ minv
    h_near = (a @ zl + b) @ minv
    return h_far, h_near


def diff_transfer(h: np.ndarray, out_pair: tuple[int, int], in_pair: tuple[int, int]) -> np.ndarray:
    """Differential output per incident differential volt (SDD-style) from a voltage transfer h.

    The source is +1/2 on in_pair[0] and -1/2 on in_pair[1] (Vd = 1); the incident differential
    voltage is Vd/2 = 1/2, so the result is 2 (V_out_p - V_out_n).
    """
    p, q = out_pair
    i, j = in_pair
    vout = 0.5 * (h[:, p, i] - h[:, p, j]) - 0.5 * (h[:, q, i] - h[:, q, j])
    return 2.0 * vout


def db(x: np.ndarray) -> np.ndarray:
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def trapezoid_spectrum(f: np.ndarray, width_s: float, rise_s: float, centre_s: float,
                       amplitude: float = 1.0) -> np.ndarray:
    """P(f) = A T sinc(f T) sinc(f t_r) exp(-j 2 pi f t_c): a pulse of 50%-width T, linear edges t_r."""
    return (amplitude * width_s * np.sinc(f * width_s) * np.sinc(f * rise_s)
            * np.exp(-2j * np.pi * f * centre_s))


def pulse_from_transfer(f: np.ndarray, h: np.ndarray, t: np.ndarray, width_s: float,
                        rise_s: float, centre_s: float, amplitude: float = 1.0) -> np.ndarray:
    """Response to a trapezoidal pulse by Fourier synthesis of a one-sided transfer.

    f must be uniform from 0 (f[0] = 0, H[0] the DC transfer); y(t) is periodic in 1/df, so the
    response must settle within that period. Raises ValueError on a non-uniform grid.
    """
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if abs(f[0]) > 1e-9 * df or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise ValueError("pulse_from_transfer needs a uniform frequency grid starting at 0 Hz")
    hp = np.asarray(h) * trapezoid_spectrum(f, width_s, rise_s, centre_s, amplitude)
    w = np.full(f.shape, 2.0)
    w[0] = 1.0
    ph = np.exp(2j * np.pi * np.outer(np.asarray(t, dtype=float), f))
    return df * np.real(ph @ (w * hp))
