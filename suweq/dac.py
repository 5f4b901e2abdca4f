"""Slicer DAC linearity"""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from suweq.measure import MeasureError, read_wrdata

CODES = 256
BITS = [f"v(c{bit})" for bit in range(7, -1, -1)]
MIN_GAIN = 0.3
RAIL_TOLERANCE = 0.01


class Linearity(NamedTuple):
    lsb: float
    dnl: float
    worst_code: int
    monotonic: bool


def decode(levels, supply):
    """Two's complement codes of bit levels given from c7 down to c0, in volts."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != 8:
        raise MeasureError("decode: eight bit levels a row are expected")
    supply = np.asarray(supply, dtype=float)
    if np.any(supply <= 0):
        raise MeasureError("decode: supply must be positive")
    fractions = levels / supply.reshape(-1, 1)
    bits = np.rint(fractions)
    off_rail = np.any((np.abs(fractions - bits) > RAIL_TOLERANCE) | (bits < 0) | (bits > 1), axis=1)
    if np.any(off_rail):
        raise MeasureError(f"decode: bit levels of row {int(np.argmax(off_rail))} are not at the rails")
    weights = 2 ** np.arange(7, -1, -1)
    unsigned = bits @ weights
    return (unsigned - 256 * bits[:, 0]).astype(int)


def linearity(thresholds):
    """Endpoint LSB, worst step error against it and monotonicity of thresholds for codes -128 to 127."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES,):
        raise MeasureError(f"linearity: {CODES} thresholds are expected, got {thresholds.size}")
    if not np.all(np.isfinite(thresholds)):
        raise MeasureError("linearity: non-finite threshold")
    lsb = (thresholds[-1] - thresholds[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("linearity: both end codes give the same threshold")

    # Step errors, the code named by the upper end of its step
    steps = np.diff(thresholds)
    errors = steps / lsb - 1
    worst = int(np.argmax(np.abs(errors)))
    return Linearity(lsb=float(lsb), dnl=float(errors[worst]), worst_code=worst + 1 - CODES // 2,
                     monotonic=bool(np.all(steps > 0)))


def summer_gain(path):
    """Differential gain of the summer from a DC sweep of the input, end to end."""
    data = read_wrdata(path, ["vout"])
    sweep = data[next(name for name in data if name != "vout")]
    gain = (data["vout"][-1] - data["vout"][0]) / (sweep[-1] - sweep[0])
    if not gain >= MIN_GAIN:
        raise MeasureError(f"{path}: summer gain {gain:.4g} is below {MIN_GAIN}, too small to refer the DAC to the input")
    return float(gain)


def code_outputs(path):
    """Summer output at zero input for codes -128 to 127 from the code sweep."""
    data = read_wrdata(path, BITS + ["v(vdd)", "vout"])
    index = data[next(name for name in data if name not in BITS + ["v(vdd)", "vout"])]

    # Keep the integer steps of the sweep
    whole = np.abs(index - np.rint(index)) < 1e-6
    found = np.rint(index[whole]).astype(int)
    if not np.array_equal(found, np.arange(CODES)):
        missing = sorted(set(range(CODES)) - set(found.tolist()))
        detail = f"missing {missing[:5]}" if missing else "out of order or repeated"
        raise MeasureError(f"{path}: the sweep must hold every index 0 to {CODES - 1} once ({detail})")

    # Check the code that the bits carry
    levels = np.column_stack([data[name][whole] for name in BITS])
    codes = decode(levels, data["v(vdd)"][whole])
    expected = np.arange(CODES) - CODES // 2
    if not np.array_equal(codes, expected):
        row = int(np.argmax(codes != expected))
        raise MeasureError(f"{path}: index {row} carries code {codes[row]}, not {expected[row]}")
    return data["vout"][whole]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.dac", description=__doc__)
    parser.add_argument("codes", type=Path, help="code sweep: bits c7 to c0, v(vdd) and vout")
    parser.add_argument("gain", type=Path, help="input sweep at code 0: vout")
    parser.add_argument("--table", type=Path, help="CSV of the threshold of every code")
    arguments = parser.parse_args(argv)

    # Refer each code to the input
    try:
        gain = summer_gain(arguments.gain)
        outputs = code_outputs(arguments.codes)
        thresholds = -outputs / gain
        result = linearity(thresholds)
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    # Print the figures
    print(f"dac_summer_gain = {gain:.6g}")
    print(f"dac_lsb_endpoint_mv = {result.lsb * 1e3:.6g}")
    print(f"dac_dnl_signed_lsb = {result.dnl:.6g}")
    print(f"dac_dnl_lsb = {abs(result.dnl):.6g}")
    print(f"dac_dnl_worst_code = {result.worst_code}")
    print(f"dac_monotonic = {int(result.monotonic)}")
    print(f"dac_full_scale_neg_mv = {thresholds[0] * 1e3:.6g}")
    print(f"dac_full_scale_pos_mv = {thresholds[-1] * 1e3:.6g}")

    # Write the thresholds
    if arguments.table:
        rows = [f"{code},{value * 1e3:.6f}" for code, value in zip(range(-128, 128), thresholds)]
        arguments.table.write_text("code,threshold_mv\n" + "\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
