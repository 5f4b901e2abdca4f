"""COM of the long channel as an outside cross-check"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model

ROOT = Path(__file__).resolve().parent.parent

# COM parameters, in pychopmarg's units
# The transmitter is the model's: 0.4 V peak into the matched line, no FFE, 20 ps 0-100 % edges
# (12 ps from 20 to 80 %), 27 dB SNR and the same jitter. COM's A_DD is the half-spread of the
# dual Dirac, so 0.025 UI gives the model's 0.05 UI peak to peak. COM's own CTLE and one
# unbounded DFE tap stand in for the lane's equaliser, and the packages shrink to the 150 fF pad
# capacitance at each end with the shortest line that pychopmarg takes.
PARAMETERS = {
    "fb": 1 / model.UI / 1e9,               # GBd
    "fstep": 0.01,                          # GHz
    "L": 2,
    "M": 32,
    "DER_0": model.TARGET_BER,
    "T_r": 0.012,                           # ns, 20 to 80 %
    "RLM": 1.0,
    "A_v": 0.4,                             # V
    "A_fe": 0.4,
    "A_ne": 0.6,
    "R_0": 50.0,                            # ohm
    "A_DD": model.TX_DETERMINISTIC_JITTER / model.UI / 2,
    "SNR_TX": model.TX_SNR_DB,              # dB
    "eta_0": 5.2e-8,                        # V^2/GHz, COM's receiver noise density
    "sigma_Rj": model.TX_RANDOM_JITTER / model.UI,
    "f_z": 4.0,                             # GHz, fb / 4
    "f_p1": 4.0,
    "f_p2": 16.0,
    "f_LF": 1.0,
    "g_DC": [float(-n) for n in range(13)],   # dB
    "g_DC2": [0.0],
    # pychopmarg places the main tap ahead of the last three, so four taps are given, all held at 0
    "tx_taps_min": [0.0] * 4,
    "tx_taps_max": [0.0] * 4,
    "tx_taps_step": [0.0] * 4,
    "c0_min": 0.0,
    "f_r": 0.75,                            # fb
    "dfe_min": np.array([-1.0]),
    "dfe_max": np.array([1.0]),
    # pychopmarg's search needs a receiver FFE of four taps or more. Its bounds hold it at the main
    # tap alone, which leaves the receiver without one.
    "rx_taps_min": np.array([0.0, 1.0, 0.0, 0.0]),
    "rx_taps_max": np.array([0.0, 1.0, 0.0, 0.0]),
    "dw": 1,
    "R_d": np.array([50.0]),                # ohm
    "C_d": [model.TX_PAD * 1e9],            # nF
    "C_b": [0.0],
    "C_p": [1e-6],
    "L_s": [0.01],                          # nH
    "z_c": [50.0],                          # ohm
    "z_p": [0.001],                         # mm
    "gamma0": 5.0e-4,
    "a1": 8.9e-4,
    "a2": 2.0e-4,
    "tau": 6.141e-3,
}


def com(path, parameters=PARAMETERS):
    """COM in dB of the four-port at path, through-only, and the pychopmarg object."""
    from pychopmarg.com import COM
    from pychopmarg.common import OptMode
    from pychopmarg.config.template import COMParams

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Touchstone file {path} (make touchstone)")
    found = COM(COMParams(**parameters), {"THRU": [path], "FEXT": [], "NEXT": []})
    value = float(found(opt_mode=OptMode.PRZF))
    if not np.isfinite(value):
        raise ValueError(f"COM of {path} is not a number")
    return value, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.com")
    parser.add_argument("touchstone", help="four-port of the channel, ports 1 to 2 and 3 to 4")
    arguments = parser.parse_args(argv)
    for name, value in PARAMETERS.items():
        shown = np.asarray(value).tolist() if isinstance(value, np.ndarray) else value
        print(f"parameter {name} = {shown}")
    value, found = com(arguments.touchstone)
    results = found.com_rslts
    print(f"CTLE g_DC = {found.gDC:g} dB, DFE tap = {np.round(found.dfe_taps, 4).tolist()}")
    for key in ("As", "Ani", "sigma_G", "sigma_Tx", "sigma_J", "sigma_N", "sigma_ISI"):
        if key in results:
            print(f"{key} = {results[key]}")
    print(f"com_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, AssertionError) as error:
        print(f"com: {error}", file=sys.stderr)
        sys.exit(1)
