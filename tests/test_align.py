"""Known-answer tests for gapcap.align: lag search, error counting, half-rate merging."""
import numpy as np
import pytest

from gapcap.align import align, align_halves, compare, interleave
from gapcap.prbs import prbs7

SENT = prbs7(300)
LAG = 13


def delayed(sent, lag, n_rx=None):
    """received[j] = sent[j - lag]; the first lag bits are pre-data (random, fixed seed)."""
    pre = np.random.default_rng(1).integers(0, 2, lag).astype(np.uint8)
    rx = np.concatenate([pre, sent])
    return rx if n_rx is None else rx[:n_rx]


def test_known_lag_no_errors():
    """A 13-bit delay is found with 0 errors over the full overlap."""
    a = align(SENT, delayed(SENT, LAG), max_lag=32)
    assert a.lag == LAG, f"lag {a.lag}, expected {LAG}"
    assert a.errors == 0, f"{a.errors} errors on a clean copy"
    assert a.compared == SENT.size, f"compared {a.compared} bits, expected all {SENT.size}"
    assert a.first_error_index is None, "a clean copy reports a first error"


def test_received_shorter_than_sent():
    """A received record cut short compares only the overlap: n_rx - lag bits."""
    a = align(SENT, delayed(SENT, LAG, n_rx=200), max_lag=32)
    assert (a.lag, a.errors, a.compared) == (LAG, 0, 200 - LAG), f"got {a}"


@pytest.mark.parametrize("where", ["start", "middle", "end"])
def test_one_flip_counted_once(where):
    """One flipped bit at the start, middle or end of the overlap counts once, at its index."""
    rx = delayed(SENT, LAG)
    j = {"start": LAG, "middle": LAG + 150, "end": rx.size - 1}[where]
    rx[j] ^= 1
    a = align(SENT, rx, max_lag=32)
    assert a.lag == LAG, f"{where}: lag {a.lag}, expected {LAG}"
    assert a.errors == 1, f"{where}: {a.errors} errors, expected 1"
    assert a.first_error_index == j, f"{where}: first error at {a.first_error_index}, expected {j}"


def test_two_flips_count_two():
    """Two flipped bits count 2 and the first one is reported."""
    rx = delayed(SENT, LAG)
    rx[[LAG + 40, LAG + 41]] ^= 1
    a = align(SENT, rx, max_lag=32)
    assert (a.lag, a.errors, a.first_error_index) == (LAG, 2, LAG + 40), f"got {a}"


def decoy_pattern():
    """0011 repeated with four flips: a shift by 4 matches all but a few bits."""
    s = np.tile(np.array([0, 0, 1, 1], dtype=np.uint8), 100)
    s[[50, 120, 200, 290]] ^= 1
    return s


@pytest.mark.parametrize("true_lag, max_lag, decoys", [(3, 7, [7]), (7, 7, [3]), (7, 11, [3, 11])])
def test_true_lag_beats_near_candidates(true_lag, max_lag, decoys):
    """The true lag (1 error) wins over near candidates (a few errors) after it, before it, or both."""
    s = decoy_pattern()
    rx = np.concatenate([np.zeros(true_lag, dtype=np.uint8), s])
    rx[true_lag + 77] ^= 1
    for d in decoys:
        e = compare(s, rx, d).errors
        assert 1 < e < 20, f"lag {d} should be a near candidate (a few errors), has {e}"
    a = align(s, rx, max_lag)
    assert a.lag == true_lag, f"picked lag {a.lag}, expected {true_lag} (decoys {decoys})"
    assert a.errors == 1, f"{a.errors} errors at the true lag, expected 1"


def test_ties_pick_smallest_lag():
    """A periodic pattern matches at several lags equally; the smallest wins."""
    s = np.tile(np.array([0, 1, 1, 0], dtype=np.uint8), 30)
    a = align(s, np.concatenate([[1, 1, 0, 1, 1, 0], s]).astype(np.uint8), max_lag=12)
    assert a.lag == 2, f"lag {a.lag}, expected the smallest matching lag 2"


def test_inverted_stream_reports_many_errors():
    """An inverted (all wrong) stream is reported with many errors, never as clean."""
    rx = 1 - delayed(SENT, LAG)
    a = align(SENT, rx, max_lag=32)
    assert a.errors > a.compared / 4, f"inverted stream gave {a.errors}/{a.compared} errors"
    assert a.error_fraction > 0.25, f"error fraction {a.error_fraction:.2f} on an inverted stream"


def test_short_or_bad_inputs_raise():
    """Empty, too short, non-binary or 2-D inputs raise ValueError with a clear message."""
    with pytest.raises(ValueError, match="too short to align"):
        align(np.array([], dtype=np.uint8), SENT, 4)
    with pytest.raises(ValueError, match="too short to align"):
        align(SENT, np.array([], dtype=np.uint8), 4)
    with pytest.raises(ValueError, match="too short to align"):
        align(SENT, SENT[:20], max_lag=16)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        align(SENT, SENT * 2, 4)
    with pytest.raises(ValueError, match="1-D"):
        align(SENT.reshape(-1, 2), SENT, 4)
    with pytest.raises(ValueError, match="no overlap"):
        compare(SENT, SENT[:10], 12)


def test_interleave():
    """interleave puts even[k] at 2k and odd[k] at 2k+1, allows one extra even bit only."""
    out = interleave(np.array([1, 1, 0]), np.array([0, 0]))
    assert list(out) == [1, 0, 1, 0, 0], f"interleave gave {out}"
    with pytest.raises(ValueError, match="do not interleave"):
        interleave(np.array([1]), np.array([0, 0]))


@pytest.mark.parametrize("lag", [12, 13])
def test_align_halves_both_assignments(lag):
    """Half-rate streams align at an even or odd lag, with the slicers in either order."""
    rx = delayed(SENT, lag)
    ev, od = rx[0::2], rx[1::2]
    a = align_halves(SENT, ev, od, max_lag=32)
    assert (a.lag, a.errors, a.even_first) == (lag, 0, True), f"even/odd: got {a}"
    b = align_halves(SENT, od, ev, max_lag=32)
    assert (b.lag, b.errors, b.even_first) == (lag, 0, False), f"swapped: got {b}"


def test_align_halves_counts_a_flip():
    """A flip in the odd slicer's stream counts once, at its full-rate index."""
    rx = delayed(SENT, LAG)
    ev, od = rx[0::2].copy(), rx[1::2].copy()
    od[60] ^= 1
    a = align_halves(SENT, od, ev, max_lag=32)
    assert (a.lag, a.errors, a.first_error_index) == (LAG, 1, 121), f"got {a}"
