"""PRBS generator tests."""

import numpy as np
import pytest

from suweq.prbs import prbs7, prbs31


def shift_register(n, seed, degree, tap):
    """Bit-by-bit Fibonacci register, newest bit in bit 0."""
    state = seed
    mask = (1 << degree) - 1
    bits = []
    for _ in range(n):
        new = ((state >> (degree - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return np.array(bits, dtype=np.uint8)


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    print("prbs7: checking period 127 and 64 ones")
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shorter in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shorter:shorter + 127]), shorter
    assert int(bits[:127].sum()) == 64


def test_prbs7_known_start():
    # Typed in from the recurrence x[k] = x[k-6] ^ x[k-7] with all ones before
    expected = [int(bit) for bit in "000000100000110000101"]
    assert prbs7(21).tolist() == expected


def test_prbs7_matches_register():
    for seed in (0x7F, 0x01, 0x5A):
        print(f"prbs7: seed {seed:#04x} against the reference register")
        assert np.array_equal(prbs7(300, seed), shift_register(300, seed, 7, 6))


def test_prbs31_matches_register():
    for seed in (0x7FFFFFFF, 0x00000001, 0x2AC0FFEE & 0x7FFFFFFF):
        print(f"prbs31: seed {seed:#010x} against the reference register")
        assert np.array_equal(prbs31(2000, seed), shift_register(2000, seed, 31, 28))


def test_prbs31_is_not_prbs7_taps():
    seed = 0x12345678
    assert not np.array_equal(prbs31(200, seed), shift_register(200, seed, 31, 30))


def test_bad_seed_and_length():
    for call in (lambda: prbs7(10, 0), lambda: prbs7(10, 0x80), lambda: prbs31(10, 0),
                 lambda: prbs31(10, 1 << 31), lambda: prbs7(-1), lambda: prbs7(2.5)):
        with pytest.raises(ValueError):
            call()
    assert prbs7(0).size == 0
