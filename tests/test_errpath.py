"""Known-answer tests of the error-path bench's comparison"""

import numpy as np
import pytest

from suweq import errpath, lane, prbs

SENT = prbs.prbs7(127)
LAG = 37
WORDS = 16


def error_bits(position, lag=LAG, words=WORDS):
    """Error bits that carry serial bit 8m + position of a data stream with the given lag."""
    return SENT[(8 * np.arange(words) + position + lag) % len(SENT)].astype(np.uint8)


@pytest.mark.parametrize("position, parity", [(4, 0), (-6, 0), (1, 1), (11, 1)])
def test_finds_the_position(position, parity):
    found, least = errpath.find_position(error_bits(position), SENT, LAG, parity)
    assert (found, least) == (position, 0)


def test_stated_position_counts_mismatches():
    bits = error_bits(2)
    assert errpath.mismatches(bits, SENT, LAG, 2) == 0
    assert errpath.mismatches(bits, SENT, LAG, 4) > 3
    assert errpath.mismatches(bits, SENT, LAG + 1, 2) > 3


def test_one_flipped_bit_is_one_mismatch():
    bits = error_bits(6)
    bits[5] ^= 1
    assert errpath.mismatches(bits, SENT, LAG, 6) == 1
    assert errpath.find_position(bits, SENT, LAG, 0) == (6, 1)


def test_inverted_error_bits_match_nowhere():
    bits = 1 - error_bits(0)
    found, least = errpath.find_position(bits, SENT, LAG, 0)
    assert found != 0
    assert least > 3
    assert errpath.mismatches(bits, SENT, LAG, 0) == WORDS


def test_other_parity_is_not_taken():
    found, least = errpath.find_position(error_bits(3), SENT, LAG, 0)
    assert found != 3
    assert least > 0


@pytest.mark.parametrize("bits, message", [
    (np.array([], dtype=np.uint8), "no error bits"),
    (np.array([0, 1, 2, 1]), "0 or 1"),
])
def test_garbled_error_bits_fail(bits, message):
    with pytest.raises(errpath.ErrorPathError, match=message):
        errpath.mismatches(bits, SENT, LAG, 0)


def test_a_tie_names_no_position():
    found, least = errpath.find_position(error_bits(0, words=1), SENT, LAG, 0)
    assert found is None
    assert least == 0


def cmos_stream(t, bits, period, phase, high=1.2, edge=30e-12):
    index = np.floor((t - phase) / period).astype(int)
    level = bits[np.clip(index, 0, len(bits) - 1)].astype(float)
    previous = bits[np.clip(index - 1, 0, len(bits) - 1)].astype(float)
    ramp = np.clip((t - phase - index * period) / edge, 0, 1)
    return high * (previous + (level - previous) * ramp)


@pytest.mark.parametrize("offset", [100e-12, 200e-12, -150e-12])
def test_stream_margin(offset):
    period = lane.WORD_PERIOD
    t = np.arange(0, 30 * period, 1e-12)
    transition = 130e-12
    data = {"time": t, "v(err0)": cmos_stream(t, error_bits(0, words=30), period, transition)}
    ramp_middle = transition + 15e-12
    times = errpath.CAPTURE_START + ramp_middle + offset + period * np.arange(10)
    margin = errpath.stream_margin(data, "err0", times, 1.2)
    assert margin == pytest.approx(abs(offset), abs=2e-12)


def test_stream_margin_refuses_a_stuck_stream():
    t = np.arange(0, 30 * lane.WORD_PERIOD, 1e-12)
    data = {"time": t, "v(err0)": np.full(t.size, 1.2)}
    with pytest.raises(ValueError):
        errpath.stream_margin(data, "err0", np.array([6e-9]), 1.2)
