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
    """A brief return of charge (net still positive) is not flagged as a swapped sign, and it is
    counted with its sign: -0.5 mA for the first 0.9 ns, a linear step to 1 mA over 0.9 .. 1.0 ns,
    then 1 mA to 10 ns, at 1.8 V: -0.81 + 0.045 + 16.2 = 15.435 pJ (16.245 pJ if the return were
    counted as drawn, 16.2 pJ if it were dropped)."""
    t = np.linspace(0, 10 * NS, 101)
    i = np.where(t < 1 * NS - 1e-15, -0.5e-3, 1e-3)
    e = energy_j(t, 1.8, i, 0, 10 * NS)
    assert abs(e - 15.435e-12) < 1e-18, f"net energy {e:.6g} J, expected 15.435 pJ"
    # the return reversed in time (at the end of the window) gives the same net energy
    e_rev = energy_j(t, 1.8, i[::-1], 0, 10 * NS)
    assert abs(e_rev - 15.435e-12) < 1e-18, f"net energy {e_rev:.6g} J with the return last, expected 15.435 pJ"


def test_return_beyond_the_tolerance_raises():
    """A supply that gives back more than NEG_TOL of what it exchanges over the window raises: 1 mA
    for 1 ns then -1 mA for 9 ns nets -14.4 pJ against 18 pJ exchanged."""
    t = np.linspace(0, 10 * NS, 101)
    i = np.where(t < 1 * NS - 1e-15, 1e-3, -1e-3)
    with pytest.raises(ValueError, match="sign is swapped"):
        energy_j(t, 1.8, i, 0, 10 * NS)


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


# --- a pin driven through a resistor: what a CMOS buffer on vdd would spend (drive_energy_j) ---

from gapcap.energy import drive_energy_j, pin_energy_j  # noqa: E402

C_PIN = 10e-15
VDD = 1.8
T_CLK = 1 * NS


def _rc_square(r_ohm: float, n_periods: int, steps_per_tau: int = 50):
    """A 0..VDD square wave (ideal steps, period T_CLK, rising at k T_CLK) through r_ohm into C_PIN,
    in its periodic steady state: exact exponentials on a grid dense after each step.
    Returns t, v_src, v_pin, i_pin (into the pin)."""
    tau = r_ohm * C_PIN
    x_dense = min(12 * tau, 0.4 * T_CLK)
    x = np.concatenate([np.linspace(0, x_dense, int(x_dense / tau * steps_per_tau) + 1),
                        np.linspace(x_dense, T_CLK / 2, 200)[1:]])
    t, vs, vp = [], [], []
    for k in range(n_periods):
        for half, (lvl, start) in enumerate(((VDD, 0.0), (0.0, VDD))):
            t0 = k * T_CLK + half * T_CLK / 2
            t.append(t0 + x)
            vs.append(np.full_like(x, lvl))
            vp.append(lvl + (start - lvl) * np.exp(-x / tau))
    t, vs, vp = (np.concatenate(a) for a in (t, vs, vp))
    t = np.maximum.accumulate(t)  # the two samples at each step: equal times, not one ulp back
    return t, vs, vp, (vs - vp) / r_ohm


def test_drive_energy_square_wave_is_c_v2_f():
    """10 fF driven by a 1-GHz 0..1.8 V square wave through 50 ohm over 10 periods: C V^2 f x 10 ns
    = 10 x 32.4 fJ = 324 fJ (not half of it: the buffer's pull-up loss is counted with the stored energy)."""
    t, vs, vp, i = _rc_square(50.0, 10)
    e = drive_energy_j(t, vp, i, VDD, 0.0, t[-1])
    want = C_PIN * VDD ** 2 * 10
    assert abs(e / want - 1) < 2e-3, f"drive energy {e:.5g} J, expected C V^2 f t = {want:.5g} J"


def test_drive_energy_does_not_depend_on_the_source():
    """The same pin behind 2 kOhm (tau 20 ps) costs the same C V^2 a cycle; the pin's net v_pin i is
    ~0 (stored and given back), so it is not what a buffer spends."""
    t, vs, vp, i = _rc_square(2e3, 6)
    e = drive_energy_j(t, vp, i, VDD, 0.0, t[-1])
    want = C_PIN * VDD ** 2 * 6
    assert abs(e / want - 1) < 2e-3, f"drive energy behind 2 kOhm {e:.5g} J, expected {want:.5g} J"
    e_pin = pin_energy_j(t, vp, i, 0.0, t[-1])
    assert abs(e_pin) < 1e-3 * want, f"net energy into the pin {e_pin:.3g} J should be ~0 over whole periods"


def test_drive_energy_slow_ramp():
    """A pin that follows 100-ps ramps (i = C dv/dt, an adiabatic charge, where a source would spend
    almost nothing) still costs a buffer C V^2 a cycle: 5 periods, 162 fJ."""
    tr = 100e-12
    t, v = [], []
    for k in range(5):
        t0 = k * T_CLK
        t += [t0, t0 + tr, t0 + T_CLK / 2, t0 + T_CLK / 2 + tr]
        v += [0.0, VDD, VDD, 0.0]
    t.append(5 * T_CLK)
    v.append(0.0)
    t, v = np.array(t), np.array(v)
    # current per segment, sampled at both ends of each segment (duplicate times at the corners)
    ts, vs, i_s = [], [], []
    for a in range(len(t) - 1):
        slope = (v[a + 1] - v[a]) / (t[a + 1] - t[a])
        ts += [t[a], t[a + 1]]
        vs += [v[a], v[a + 1]]
        i_s += [C_PIN * slope, C_PIN * slope]
    e = drive_energy_j(ts, vs, i_s, VDD, 0.0, 5 * T_CLK)
    want = C_PIN * VDD ** 2 * 5
    assert abs(e / want - 1) < 1e-9, f"drive energy {e:.6g} J, expected {want:.6g} J"


def test_drive_energy_window_and_supply():
    """Half the window holds half the cycles (5 of 10), and the count scales with the buffer's
    supply (vdd 0.9 V halves it: the charge is the pin's, the voltage the buffer's)."""
    t, vs, vp, i = _rc_square(50.0, 10)
    e_half = drive_energy_j(t, vp, i, VDD, 0.0, 5 * T_CLK)
    e_all = drive_energy_j(t, vp, i, VDD, 0.0, t[-1])
    assert abs(e_half / e_all - 0.5) < 2e-3, f"5 of 10 periods gave {e_half / e_all:.4f} of the energy"
    e_low = drive_energy_j(t, vp, i, VDD / 2, 0.0, t[-1])
    assert abs(e_low / e_all - 0.5) < 1e-12, f"half the buffer supply gave {e_low / e_all:.4f}"


def test_drive_energy_swapped_sign_raises():
    """The current out of the pin (charge taken while the pin falls) is refused, not counted."""
    t, vs, vp, i = _rc_square(50.0, 4)
    with pytest.raises(ValueError, match="sign is swapped"):
        drive_energy_j(t, vp, -i, VDD, 0.0, t[-1])


def test_drive_energy_bad_inputs_raise():
    """Mismatched lengths, NaN, a window outside the record and a non-positive supply raise."""
    t, vs, vp, i = _rc_square(50.0, 2)
    with pytest.raises(ValueError, match="samples but"):
        drive_energy_j(t, vp[:-1], i, VDD, 0.0, t[-1])
    bad = i.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        drive_energy_j(t, vp, bad, VDD, 0.0, t[-1])
    with pytest.raises(ValueError, match="inside the record"):
        drive_energy_j(t, vp, i, VDD, 0.0, 2 * t[-1])
    with pytest.raises(ValueError, match="positive voltage"):
        drive_energy_j(t, vp, i, 0.0, 0.0, t[-1])
    with pytest.raises(ValueError, match="samples but"):
        pin_energy_j(t, vp, i[:-3], 0.0, t[-1])


def test_drive_energy_ringing_on_the_levels_adds_nothing():
    """The 50-ohm square wave with a current that rings in sign on both levels (+-200 uA at 40 GHz,
    16 whole cycles after each edge, as a stiff pin under trapezoidal integration gives without a
    breakpoint at the edge):
    still C V^2 a cycle; the positive part of the current would read far more."""
    t, vs, vp, i = _rc_square(50.0, 10)
    ph = np.mod(t, T_CLK / 2)
    ring = 200e-6 * np.sin(2 * np.pi * 40e9 * (ph - 20e-12)) * ((ph > 20e-12) & (ph < 420e-12))
    e = drive_energy_j(t, vp, i + ring, VDD, 0.0, t[-1])
    want = C_PIN * VDD ** 2 * 10
    assert abs(e / want - 1) < 5e-3, f"drive energy with ringing {e:.5g} J, expected {want:.5g} J"
    pos = VDD * np.trapezoid(np.maximum(i + ring, 0), t)
    assert pos > 1.2 * want, "the test's ringing must be one the positive part would miscount"


def test_drive_energy_counts_charge_given_back_while_high():
    """A pin that gives 2 fC back to the buffer while high and takes it again later in the same high
    level (a load's kick-back through its gate) costs the pull-up nothing net: C V^2 a cycle."""
    t, vs, vp, i = _rc_square(50.0, 4)
    ph = np.mod(t, T_CLK)
    pulse = 2e-15 / 20e-12  # 2 fC in 20 ps
    kick = np.where((ph > 200e-12) & (ph < 220e-12), -pulse, 0.0) + np.where((ph > 300e-12) & (ph < 320e-12), pulse, 0.0)
    e = drive_energy_j(t, vp, i + kick, VDD, 0.0, t[-1])
    want = C_PIN * VDD ** 2 * 4
    assert abs(e / want - 1) < 1e-2, f"drive energy with kick-back {e:.5g} J, expected {want:.5g} J"


def test_drive_energy_pull_up_intervals_from_the_pin():
    """The intervals run from an eighth of each low level before its rising crossing to an eighth
    of the high level before the falling one: a 1-GHz clock rising at k ns (crossings at k and
    k + 0.5 ns) gives (k - 0.0625, k + 0.4375) ns, the first one opened at the record's start; a
    flat pin raises."""
    from gapcap.energy import pull_up_intervals

    t = np.array([0.0, 0.2, 0.3, 0.7, 0.8, 1.2, 1.3, 1.7, 1.8, 2.0]) * NS
    v = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0])
    got = pull_up_intervals(t, v, VDD / 2)
    assert len(got) == 2
    assert got[0][0] == 0.0 and got[0][1] == pytest.approx(0.6875 * NS)
    assert got[1][0] == pytest.approx(1.1875 * NS) and got[1][1] == pytest.approx(1.6875 * NS)
    with pytest.raises(ValueError, match="never rises"):
        pull_up_intervals(t, np.full_like(t, VDD), VDD / 2)
    with pytest.raises(ValueError, match="never rises"):
        drive_energy_j(t, np.zeros_like(t), np.zeros_like(t), VDD, 0.0, t[-1])
