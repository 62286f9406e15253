"""Pseudo-random bit sequences (PRBS) and their packing into parallel words.

Definitions
-----------
A PRBS of order n with polynomial x^n + x^m + 1 is the output of an n-stage Fibonacci
linear-feedback shift register with taps at stages m and n:

    b[k] = b[k - m] XOR b[k - n]        for k >= n

    PRBS7:  x^7  + x^6  + 1   ->  b[k] = b[k - 6]  XOR b[k - 7]    period 127
    PRBS9:  x^9  + x^5  + 1   ->  b[k] = b[k - 5]  XOR b[k - 9]    period 511
    PRBS15: x^15 + x^14 + 1   ->  b[k] = b[k - 14] XOR b[k - 15]   period 32767

Each polynomial is primitive, so the period is 2^n - 1, a period holds 2^(n-1) ones and
2^(n-1) - 1 zeros, and every non-zero n-bit window appears exactly once per period.

Seed and bit order: the seed is the register's n-bit state, and the register shifts its
most significant bit out first. So the first n bits sent are the seed's bits, MSB first,

    b[i] = (seed >> (n - 1 - i)) & 1      for 0 <= i < n,

and every later bit follows the recurrence. b[0] is the first bit sent. The default seed
(all ones) starts PRBS7 with seven ones: 1111111 0000001 0000011 ...
A seed of 0 would lock the register at zero and raises ValueError.

Words: the 8-bit word sampled at a ck250 rising edge goes out as d0, d1, ..., d7, so in a
word bit i is the i-th sent:  word[k, i] = bits[k * width + i].
"""
from __future__ import annotations

import numpy as np

# order n -> tap m of the polynomial x^n + x^m + 1
TAPS = {7: 6, 9: 5, 15: 14}


def prbs(n_bits: int, order: int = 7, seed: int | None = None) -> np.ndarray:
    """The first n_bits of the PRBS of this order (7, 9 or 15) from seed; uint8 0/1 array.

    seed is the n-bit register state (default all ones); its MSB is the first bit sent.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} is not one of {sorted(TAPS)}")
    if seed is None:
        seed = (1 << order) - 1
    seed = int(seed)
    if not 0 < seed < (1 << order):
        raise ValueError(f"PRBS{order} seed {seed:#x} must be a non-zero {order}-bit state")
    n_bits = int(n_bits)
    if n_bits < 0:
        raise ValueError(f"n_bits = {n_bits} must not be negative")
    m = TAPS[order]
    b = np.zeros(max(n_bits, order), dtype=np.uint8)
    # the seed's bits, MSB first
    b[:order] = [(seed >> (order - 1 - i)) & 1 for i in range(order)]
    # b[k] = b[k - m] XOR b[k - n]
    for k in range(order, n_bits):
        b[k] = b[k - m] ^ b[k - order]
    return b[:n_bits].copy()


def prbs7(n_bits: int, seed: int = 0x7F) -> np.ndarray:
    """The first n_bits of PRBS7 (x^7 + x^6 + 1, b[k] = b[k-6] XOR b[k-7]) from a 7-bit seed."""
    return prbs(n_bits, 7, seed)


def to_words(bits: np.ndarray, width: int = 8) -> np.ndarray:
    """Pack a serial stream into words, shape (n_words, width): word[k, i] = bits[k*width + i].

    The length of bits must be a whole number of words.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.ndim != 1:
        raise ValueError(f"bits must be 1-D, got shape {bits.shape}")
    if width < 1 or bits.size % width:
        raise ValueError(f"{bits.size} bits are not a whole number of {width}-bit words")
    return bits.reshape(-1, width).copy()


def from_words(words: np.ndarray) -> np.ndarray:
    """Unpack words (n_words, width) into the serial stream: bits[k*width + i] = word[k, i]."""
    words = np.asarray(words, dtype=np.uint8)
    if words.ndim != 2:
        raise ValueError(f"words must be 2-D (n_words, width), got shape {words.shape}")
    return words.reshape(-1).copy()
