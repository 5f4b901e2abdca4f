"""PRBS generators."""

import numpy as np


def _lfsr(n, degree, tap, seed):
    """Bits of x[k] = x[k - tap] XOR x[k - degree] from a seed of the last `degree` bits.

    Bit 0 of the seed is the newest bit x[-1] and bit degree-1 the oldest
    x[-degree]. This is the Fibonacci register that shifts left and feeds
    state[degree-1] XOR state[tap-1] into bit 0, and it returns every new bit.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < (1 << degree):
        raise ValueError(f"seed must be a non-zero {degree}-bit value, got {seed:#x}")

    # Load the history, oldest bit first
    bits = np.empty(degree + int(n), dtype=np.uint8)
    for age in range(degree):
        bits[degree - 1 - age] = (int(seed) >> age) & 1

    # Run the recurrence in blocks of `tap` bits, each from bits already made
    for start in range(degree, degree + int(n), tap):
        stop = min(start + tap, degree + int(n))
        bits[start:stop] = bits[start - tap:stop - tap] ^ bits[start - degree:stop - degree]
    return bits[degree:].copy()


def prbs7(n, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, as uint8 bits in transmit order: x[k] = x[k-6] ^ x[k-7].

    Bit 0 of the seed is the last bit sent before the first one returned.
    From the seed 0x7F the sequence begins 0000001 0000011 0000101.
    """
    return _lfsr(n, 7, 6, seed)


def prbs31(n, seed):
    """PRBS31, x^31 + x^28 + 1, as uint8 bits in transmit order: x[k] = x[k-28] ^ x[k-31].

    Bit 0 of the seed is the last bit sent before the first one returned.
    """
    return _lfsr(n, 31, 28, seed)
