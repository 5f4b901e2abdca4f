"""Touchstone files of the channel models"""

import sys
from pathlib import Path

import numpy as np

from . import channel

# Frequency grid of the files, Hz
START = 10e6
STOP = 50e9
STEP = 10e6


def two_port(blocks, frequency, impedance=channel.IMPEDANCE):
    """S parameters of a cascade of ABCD blocks between ports of the given impedance, shape (f, 2, 2)."""
    (a, b), (c, d) = channel.cascade(blocks, frequency)
    b, c = b / impedance, c * impedance
    delta = a + b + c + d
    s = np.empty((np.size(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b - c - d) / delta
    s[:, 0, 1] = 2 * (a * d - b * c) / delta
    s[:, 1, 0] = 2 / delta
    s[:, 1, 1] = (-a + b - c + d) / delta
    return s


def four_port(s):
    """Two uncoupled copies of a two-port, ports 1 to 2 the positive side and 3 to 4 the negative side."""
    out = np.zeros((s.shape[0], 4, 4), dtype=complex)
    out[:, 0:2, 0:2] = s
    out[:, 2:4, 2:4] = s
    return out


def grid():
    return START + STEP * np.arange(int(round((STOP - START) / STEP)) + 1)


def network(name, form="full"):
    """The channel as a four-port scikit-rf network in 50 ohm."""
    import skrf

    frequency = grid()
    s = four_port(two_port(channel.channel(name).blocks(form), frequency))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=channel.IMPEDANCE,
                        name=f"chan_{name}_{form}")


def write(folder):
    """chan_NAME.s4p of every channel in folder, full length."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in channel.SPECS:
        found = network(name)
        found.write_touchstone(str(folder / f"chan_{name}"), form="ri")
        path = folder / f"chan_{name}.s4p"
        if not path.is_file():
            raise OSError(f"scikit-rf wrote no {path}")
        paths.append(path)
    return paths


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m suweq.touchstone OUTDIR", file=sys.stderr)
        return 2
    for path in write(argv[0]):
        print(f"wrote {path}")
    for name in channel.SPECS:
        found = network(name)
        at = int(np.argmin(np.abs(found.f - channel.REFERENCE_FREQUENCY)))
        print(f"{name}: S21 {20 * np.log10(abs(found.s[at, 1, 0])):.2f} dB at "
              f"{channel.REFERENCE_FREQUENCY / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
