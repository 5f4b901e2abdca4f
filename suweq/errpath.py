"""Error path of the lane"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import lane, measure, prbs
from .spice import Corner, SpiceError

ROOT = Path(__file__).resolve().parent.parent

# Serial bit (8m + P) whose error sign err0 and err1 carry, d0..d7 carrying 8m..8m+7
# The error path has one word less latency than the 1:4 demultiplexers, so the error bits of a word
# belong to bits 0 and 1 of the next word. The logic takes these positions as parameters.
ERROR_POSITIONS = {"err0": 8, "err1": 9}
HALF_PARITY = {"err0": 0, "err1": 1}
SEARCH = range(-24, 32)

BOOST = 2
CODES = {half: {"hp": 0, "hn": 0, "dl": 0} for half in ("even", "odd")}
TX_START = 0.2e-9
# Capture from 3 ns, 2 ns later than the first clean word at tt, because the bench has no channel
# to settle and its whole run is 16 words
CAPTURE_START = 3.0e-9
STOP = CAPTURE_START + 16.5 * lane.WORD_PERIOD
CLOCK_DELAY = 50e-12
OUTPUTS = [*(f"d{k}" for k in range(8)), "err0", "err1", "ck2g"]


class ErrorPathError(RuntimeError):
    pass


def data_bit(sent, lag, position):
    """Bit sent at serial index `position`, with the data outputs' lag to the bits sent."""
    return np.asarray(sent)[(np.asarray(position) + lag) % len(sent)]


def mismatches(errors, sent, lag, position):
    """Error bits of words m that differ from the data bit at serial 8m + position."""
    errors = np.asarray(errors)
    if errors.size == 0:
        raise ErrorPathError("no error bits to compare")
    if not np.all((errors == 0) | (errors == 1)):
        raise ErrorPathError("error bits must be 0 or 1")
    expected = data_bit(sent, lag, 8 * np.arange(errors.size) + position)
    return int(np.count_nonzero(errors != expected))


def find_position(errors, sent, lag, parity, search=SEARCH):
    """Position of that half's parity whose data bits the error bits match best, and its mismatch count.

    The position is None where two positions tie for the best, since the record cannot tell them apart.
    """
    counts = {position: mismatches(errors, sent, lag, position)
              for position in search if position % 2 == parity}
    if not counts:
        raise ErrorPathError("no candidate position")
    ranked = sorted(counts.items(), key=lambda item: item[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        return None, ranked[0][1]
    return ranked[0]


def stream_margin(data, name, times, vdd):
    """Least distance from the capture instants to a transition of one converter output."""
    t = data["time"]
    late = t >= CAPTURE_START
    stream = measure.digitize_stream(t[late], data[f"v({name})"][late], lane.WORD_PERIOD, vdd / 2)
    transition = (stream.phase - lane.WORD_PERIOD / 2) % lane.WORD_PERIOD
    offset = np.mod(np.asarray(times) - transition + lane.WORD_PERIOD / 2, lane.WORD_PERIOD) - lane.WORD_PERIOD / 2
    return float(np.min(np.abs(offset)))


def deck(bits, step=lane.TIME_STEP, solver=lane.SOLVERS[0]):
    saved = [f"v({net})" for net in OUTPUTS]
    return "\n".join([
        *lane.pad_drive(bits, TX_START, CODES, BOOST, CLOCK_DELAY),
        # The lane's operating point fails its gmin and source stepping at some corners (errpath at
        # ss_cold, op at ff and 105 C). 1 Tohm from every node to ground lets it converge and
        # draws at most a few pA.
        ".option rshunt=1e12",
        *lane.transient(STOP, saved, step, solver),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata errpath.txt {' '.join(saved)}",
        "quit",
        ".endc",
    ])


def run(corner, bits, step):
    """The errpath deck with KLU, and with Sparse 1.3 where its operating point fails."""
    for solver in lane.SOLVERS:
        try:
            return corner.run("errpath", deck(bits, step, solver), minutes=30)
        except SpiceError:
            if not lane.op_failed(corner.folder, "errpath"):
                raise
            print(f"errpath: operating point failed under {solver}", flush=True)
    raise SpiceError("errpath: the operating point failed with both solvers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.errpath")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parents = [ROOT / "blocks" / f"{name}.sp" for name in ("dfe_half", "demux_1to4", "lane")]
    corner = Corner(folder=folder, includes=parents)
    vdd = float(os.environ.get("SIGNOFF_VDD") or _missing("SIGNOFF_VDD"))

    # Run the lane with every threshold at zero
    sent = prbs.prbs7(127)
    bits = np.resize(sent, int(STOP / lane.UI) + 1)
    lane.stepped(lambda step: run(corner, bits, step))
    names = [f"v({net})" for net in OUTPUTS]
    data = measure.read_wrdata(folder / "errpath.txt", names)
    late = {key: values[data["time"] >= CAPTURE_START] for key, values in data.items()}

    # Capture the data outputs and their lag to the bits sent
    times, edge, margin = lane.capture_times(late, vdd, CAPTURE_START)
    times = times[times < data["time"][-1] - 10e-12]
    streams = [(np.interp(times, data["time"], data[f"v(d{k})"]) > vdd / 2).astype(np.uint8) for k in range(8)]
    result = measure.compare_serial(streams, sent, lane.SERIAL_ORDER)
    print(f"capture edge of the 2 GHz clock: {edge}, data margin {margin * 1e12:.1f} ps")
    print(f"data bits compared {result.bits_compared}, errors {result.bit_errors}, lag {result.lag}")
    if result.bit_errors:
        raise ErrorPathError(f"{result.bit_errors} data bit errors, so the data bits give no reference")

    # Error bits against the data bit at the stated and the best position
    total, compared = 0, 0
    for name, stated in ERROR_POSITIONS.items():
        errors = (np.interp(times, data["time"], data[f"v({name})"]) > vdd / 2).astype(np.uint8)
        found, least = find_position(errors, sent, result.lag, HALF_PARITY[name])
        missed = mismatches(errors, sent, result.lag, stated)
        spacing = stream_margin(late, name, times, vdd)
        best = "none (tie)" if found is None else f"8m{found:+d}"
        print(f"{name}: best position {best} with {least} mismatches, stated 8m{stated:+d}, "
              f"capture margin {spacing * 1e12:.1f} ps")
        if found is not None:
            print(f"position_{name} = {found}")
        print(f"margin_{name}_ps = {spacing * 1e12:.1f}")
        total += missed
        compared += errors.size
    print(f"bits = {compared}")
    print(f"mismatches = {total}")
    return 0


def _missing(name):
    raise SpiceError(f"{name} is not set")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ErrorPathError, measure.MeasureError, OSError, ValueError) as error:
        print(f"errpath: {error}", file=sys.stderr)
        sys.exit(1)
