"""Tests of the supply-noise generator (gapcap/supply_noise.py)."""
from pathlib import Path

import numpy as np
import pytest

from gapcap import supply_noise as sn


def test_rms_and_band():
    """A stream is exactly 10 mV rms and holds no power outside 10 MHz .. 1 GHz."""
    v = sn.band_noise(7)
    assert abs(np.sqrt(np.mean(v ** 2)) - 10e-3) < 1e-9, "rms is not 10 mV"
    f = np.fft.rfftfreq(len(v), sn.DT_S)
    p = np.abs(np.fft.rfft(v)) ** 2
    out = p[(f < sn.F_LO_HZ) | (f > sn.F_HI_HZ)].sum()
    assert out < 1e-20 * p.sum(), "power outside the band"
    # the band is really used: over half the power above 100 MHz (white inside the band)
    assert p[f > 100e6].sum() > 0.5 * p.sum(), "the band's top is missing"


def test_half_rms_is_half():
    """rms_v scales the stream: 5 mV asked gives half the 10 mV stream, sample for sample."""
    a = sn.band_noise(3)
    b = sn.band_noise(3, rms_v=5e-3)
    assert np.allclose(b, a / 2, atol=1e-12), "rms_v does not scale the stream"


def test_seeds():
    """The same seed repeats the stream; another seed gives an uncorrelated one."""
    a, b, c = sn.band_noise(1), sn.band_noise(1), sn.band_noise(2)
    assert np.array_equal(a, b), "a seed does not repeat"
    r = np.corrcoef(a, c)[0, 1]
    assert abs(r) < 0.1, f"two seeds correlate ({r:.2f})"


def test_bad_band_fails():
    """A band the record can't hold, or a bad record, fails with a clear error."""
    with pytest.raises(ValueError, match="band"):
        sn.band_noise(1, f_hi_hz=5e9)
    with pytest.raises(ValueError, match="band"):
        sn.band_noise(1, f_lo_hz=1e3)
    with pytest.raises(ValueError, match="cannot be made"):
        sn.band_noise(1, rms_v=0)


def test_pwl_text_values():
    """The PWL subcircuit holds each sample at n*dt in mV, in order, and rejects a NaN."""
    txt = sn.pwl_subckt("noise9", np.array([0.001, -0.002, 0.0]), dt_s=1e-9)
    assert txt.startswith(".subckt noise9 p n"), "subcircuit header"
    assert "0n 1.0000m 1n -2.0000m 2n 0.0000m" in txt, "samples not at n*dt in mV"
    assert txt.rstrip().endswith(".ends noise9"), "subcircuit end"
    with pytest.raises(ValueError, match="not finite"):
        sn.pwl_subckt("bad", np.array([0.0, np.nan]))


def test_committed_include_is_current():
    """benches/supply_noise.inc is what the generator writes now."""
    p = Path(__file__).resolve().parents[1] / "benches" / "supply_noise.inc"
    assert p.read_text() == sn.include_text(), "benches/supply_noise.inc is stale: run python -m gapcap.supply_noise"
