"""Aligning a received bit stream with the one sent, and counting the errors.

Definitions
-----------
The received stream lags the sent one by L bits (the latency of the link, counted in bits):
received bit j carries sent bit j - L. For a lag L the overlap is

    j in [L, min(n_rx, n_tx + L)),    compared = min(n_rx - L, n_tx) bits,
    errors(L) = #{ j in overlap : received[j] != sent[j - L] }.

The first L received bits come before the data arrived and are not compared.

The lag is found once, by the fewest mismatches over a search window of the same length
for every candidate L in [0, max_lag]:

    n_search = min(n_rx - max_lag, n_tx),
    search(L) = #{ i in [0, n_search) : received[L + i] != sent[i] },
    lag = argmin_L search(L),  ties -> the smallest L.

(Equal windows keep a large lag from winning only because its overlap is short.) Then every
bit of that lag's overlap is compared and counted. A lag leaving more than a quarter of the
bits wrong is still returned: the caller judges. n_search must be at least MIN_SEARCH_BITS
(more than PRBS7's 7-bit register, so one window fixes the lag), else ValueError.

first_error_index is the index j in `received` of the first mismatch (the sent bit is j - lag),
or None.

Half-rate receiver: the even slicer (ck rising) and the odd slicer (ck falling) each give
every other bit. Merged in time order,

    interleave(even, odd):  out[2k] = even[k],  out[2k + 1] = odd[k].

Which sent bits the even slicer carries is not known in advance, so align_halves tries both
assignments, interleave(even, odd) and interleave(odd, even), each at every full-rate lag in
[0, max_lag] (both half-rate phases: even and odd L), and keeps the assignment with the fewer
search mismatches (ties -> even first). even and odd are first cut to the shorter length,
so both orders merge. Its Alignment refers to the merged stream it chose (even_first says
which); the lag is in full-rate bits.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

MIN_SEARCH_BITS = 8


@dataclass(frozen=True)
class Alignment:
    """Result of aligning received bits with sent bits (see the module docstring)."""
    lag: int                        # received[j] carries sent[j - lag]
    errors: int                     # mismatches over the whole overlap
    compared: int                   # bits in the overlap
    first_error_index: int | None   # index in the received (merged) stream, or None
    even_first: bool | None = None  # align_halves: True if merged = interleave(even, odd)

    @property
    def error_fraction(self) -> float:
        """errors / compared."""
        return self.errors / self.compared


def _bits(x, name: str) -> np.ndarray:
    """A 1-D 0/1 array, or ValueError naming the argument."""
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D bit array, got shape {a.shape}")
    if a.size and not np.all((a == 0) | (a == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return a.astype(np.uint8)


def _search(sent: np.ndarray, received: np.ndarray, max_lag: int) -> tuple[int, int]:
    """(lag, mismatches) of the best lag over the common search window."""
    if max_lag < 0:
        raise ValueError(f"max_lag = {max_lag} must not be negative")
    n_search = min(received.size - max_lag, sent.size)
    if n_search < MIN_SEARCH_BITS:
        raise ValueError(f"too short to align: {sent.size} sent and {received.size} received bits "
                         f"with max_lag {max_lag} leave a {n_search}-bit search window "
                         f"(need {MIN_SEARCH_BITS})")
    ref = sent[:n_search]
    # search(L) = #{i < n_search : received[L + i] != sent[i]}
    mism = [int(np.count_nonzero(received[lag:lag + n_search] != ref)) for lag in range(max_lag + 1)]
    best = int(np.argmin(mism))  # first minimum: ties -> the smallest lag
    return best, mism[best]


def compare(sent: np.ndarray, received: np.ndarray, lag: int) -> Alignment:
    """Compare every bit of the overlap at a given lag: received[j] against sent[j - lag]."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    compared = min(received.size - lag, sent.size)
    if lag < 0 or compared <= 0:
        raise ValueError(f"lag {lag} leaves no overlap between {sent.size} sent and "
                         f"{received.size} received bits")
    wrong = np.flatnonzero(received[lag:lag + compared] != sent[:compared])
    first = int(wrong[0]) + lag if wrong.size else None
    return Alignment(lag=lag, errors=int(wrong.size), compared=int(compared), first_error_index=first)


def align(sent: np.ndarray, received: np.ndarray, max_lag: int) -> Alignment:
    """Find the lag in [0, max_lag] with the fewest mismatches, then count all errors there."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    lag, _ = _search(sent, received, int(max_lag))
    return compare(sent, received, lag)


def interleave(even: np.ndarray, odd: np.ndarray) -> np.ndarray:
    """Merge two half-rate streams: out[2k] = even[k], out[2k + 1] = odd[k].

    even may be one bit longer than odd (a record that ends after an even decision).
    """
    even = _bits(even, "even")
    odd = _bits(odd, "odd")
    if even.size - odd.size not in (0, 1):
        raise ValueError(f"half-rate streams of {even.size} (first) and {odd.size} (second) bits "
                         f"do not interleave: the first must equal or exceed the second by one")
    out = np.empty(even.size + odd.size, dtype=np.uint8)
    out[0::2] = even
    out[1::2] = odd
    return out


def align_halves(sent: np.ndarray, even: np.ndarray, odd: np.ndarray, max_lag: int) -> Alignment:
    """Align the merged half-rate streams, trying the even slicer on even and on odd sent bits."""
    sent = _bits(sent, "sent")
    n = min(_bits(even, "even").size, _bits(odd, "odd").size)
    even, odd = np.asarray(even)[:n], np.asarray(odd)[:n]  # equal lengths: both orders merge
    best = None
    for even_first, merged in ((True, interleave(even, odd)), (False, interleave(odd, even))):
        lag, mism = _search(sent, merged, int(max_lag))
        if best is None or mism < best[0]:  # ties -> even first (tried first)
            best = (mism, even_first, lag, merged)
    _, even_first, lag, merged = best
    a = compare(sent, merged, lag)
    return Alignment(a.lag, a.errors, a.compared, a.first_error_index, even_first=even_first)
