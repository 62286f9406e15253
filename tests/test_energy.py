"""Known-answer tests for gapcap.energy: constant, triangle, cut windows, sign check, inputs."""
import numpy as np
import pytest

from gapcap.energy import energy_j, energy_pj_per_bit, sourced_current_a

NS = 1e-9


def test_constant_current():
    """1 mA at 1.8 V over 10 ns is 18 pJ, on a non-uniform grid, with v as a number or an array."""
    t = np.sort(np.concatenate([[0, 10 * NS], np.random.default_rng(5).uniform(0, 10 * NS, 300)]))
    i = np.full_like(t, 1e-3)
    e = energy_j(t, 1.8, i, 0, 10 * NS)
    assert abs(e - 18e-12) < 1e-18, f"energy {e:.6g} J, expected 18 pJ"
    e2 = energy_j(t, np.full_like(t, 1.8), i, 0, 10 * NS)
    assert abs(e2 - 18e-12) < 1e-18, f"energy {e2:.6g} J with v as an array, expected 18 pJ"


def test_triangle_is_half_the_rectangle():
    """A triangle of 2 mA peak over 10 ns at 1.8 V is 18 pJ: half of the 36 pJ rectangle (the factor 2)."""
    t = np.linspace(0, 10 * NS, 101)
    tri = 2e-3 * (1 - np.abs(t - 5 * NS) / (5 * NS))
    e = energy_j(t, 1.8, tri, 0, 10 * NS)
    assert abs(e - 18e-12) < 1e-17, f"triangle energy {e:.6g} J, expected 18 pJ"
    rect = energy_j(t, 1.8, np.full_like(t, 2e-3), 0, 10 * NS)
    assert abs(rect / e - 2) < 1e-9, f"rectangle / triangle = {rect / e:.4f}, expected 2"


def test_window_cuts_mid_step():
    """Current 0 up to 4 ns, 1 mA from 5 ns (linear between): the window 4.5 .. 10 ns holds
    (0.9 + 1.8) mW / 2 * 0.5 ns + 1.8 mW * 5 ns = 9.675 pJ (ends interpolated, not snapped)."""
    t = np.arange(11) * NS
    i = np.where(t >= 5 * NS, 1e-3, 0.0)
    e = energy_j(t, 1.8, i, 4.5 * NS, 10 * NS)
    assert abs(e - 9.675e-12) < 1e-18, f"energy {e:.6g} J, expected 9.675 pJ"
    e2 = energy_j(t, 1.8, i, 4.25 * NS, 4.75 * NS)
    assert abs(e2 - 1.8 * 0.5e-3 * 0.5 * NS) < 1e-20, f"window inside one step: {e2:.6g} J, expected 0.45 pJ"


def test_varying_supply_voltage():
    """v and i both vary: p = v*i per sample. 1.8 V then 0.9 V (a step at 5 ns) at 1 mA."""
    t = np.array([0, 5, 5, 10]) * NS
    v = np.array([1.8, 1.8, 0.9, 0.9])
    e = energy_j(t, v, np.full(4, 1e-3), 0, 10 * NS)
    assert abs(e - 13.5e-12) < 1e-18, f"energy {e:.6g} J, expected 9 + 4.5 = 13.5 pJ"


def test_swapped_sign_raises():
    """i(vsrc) passed as read from ngspice (negative when sourcing) raises; -i(vsrc) is accepted."""
    t = np.linspace(0, 10 * NS, 11)
    i_vsrc = np.full_like(t, -1e-3)  # ngspice: current into the + terminal of a sourcing supply
    with pytest.raises(ValueError, match="sign is swapped"):
        energy_j(t, 1.8, i_vsrc, 0, 10 * NS)
    e = energy_j(t, 1.8, sourced_current_a(i_vsrc), 0, 10 * NS)
    assert abs(e - 18e-12) < 1e-18, f"energy {e:.6g} J from -i(vsrc), expected 18 pJ"


def test_small_negative_excursion_is_accepted():
    """A brief return of charge (net still positive) is not flagged as a swapped sign."""
    t = np.linspace(0, 10 * NS, 101)
    i = np.where(t < 1 * NS, -0.5e-3, 1e-3)
    e = energy_j(t, 1.8, i, 0, 10 * NS)
    assert e > 0, f"net energy {e:.4g} J should be positive"


def test_energy_per_bit():
    """18 pJ over 10 ns at 2 Gb/s (20 bits) is 0.9 pJ/bit; zero or fractional bit counts raise."""
    t = np.linspace(0, 10 * NS, 11)
    i = np.full_like(t, 1e-3)
    epb = energy_pj_per_bit(t, 1.8, i, 0, 10 * NS, 20)
    assert abs(epb - 0.9) < 1e-9, f"{epb} pJ/bit, expected 0.9"
    with pytest.raises(ValueError, match="positive whole number"):
        energy_pj_per_bit(t, 1.8, i, 0, 10 * NS, 0)
    with pytest.raises(ValueError, match="positive whole number"):
        energy_pj_per_bit(t, 1.8, i, 0, 10 * NS, 2.5)


def test_bad_inputs_raise():
    """Mismatched lengths, NaN, non-monotonic time and windows outside the record raise ValueError."""
    t = np.linspace(0, 10 * NS, 11)
    i = np.full_like(t, 1e-3)
    with pytest.raises(ValueError, match="samples but i_supply_a has"):
        energy_j(t, 1.8, i[:-1], 0, 10 * NS)
    with pytest.raises(ValueError, match="samples but v_supply_v has"):
        energy_j(t, np.full(5, 1.8), i, 0, 10 * NS)
    bad = i.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        energy_j(t, 1.8, bad, 0, 10 * NS)
    with pytest.raises(ValueError, match="not monotonic"):
        energy_j(t[::-1], 1.8, i, 0, 10 * NS)
    with pytest.raises(ValueError, match="inside the record"):
        energy_j(t, 1.8, i, 0, 11 * NS)
    with pytest.raises(ValueError, match="increasing"):
        energy_j(t, 1.8, i, 5 * NS, 5 * NS)
