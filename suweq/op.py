"""Operating point and device ratings of the lane"""

import argparse
import os
import sys
from itertools import combinations
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import lane, prbs
from .spice import Corner, SpiceError

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("dfe_half", "demux_1to4")

# Kit devices: ports in order, and the rating class of each
KIT_DEVICES = {
    "npn13g2": (("c", "b", "e", "sub"), "npn"),
    "sg13_lv_nmos": (("d", "g", "s", "b"), "lv"),
    "sg13_lv_pmos": (("d", "g", "s", "b"), "lv"),
    "sg13_hv_nmos": (("d", "g", "s", "b"), "hv"),
    "sg13_hv_pmos": (("d", "g", "s", "b"), "hv"),
    "rppd": (("p", "n", "bn"), None),
    "rhigh": (("p", "n", "bn"), None),
    "rsil": (("p", "n", "bn"), None),
    "cap_cmim": (("p", "n"), None),
    "dantenna": (("a", "c"), None),
    "dpantenna": (("a", "c"), None),
    "diodevdd_2kv": (("vdd", "pad", "vss"), None),
    "diodevss_2kv": (("vdd", "pad", "vss"), None),
    "diodevdd_4kv": (("vdd", "pad", "vss"), None),
    "diodevss_4kv": (("vdd", "pad", "vss"), None),
}
RATINGS = {"npn": 1.6, "lv": 1.32, "hv": 3.63}

# Codes of the run: even half at zero, odd half at full scale
# Zero leaves the summer loads highest (largest VCE), full scale pulls one side lowest (largest VBC).
CODES = {"even": {"hp": 0, "hn": 0, "dl": 0}, "odd": {"hp": 127, "hn": -127, "dl": 127}}
BOOST = 15
TX_START = 0.2e-9
STOP = 3.0e-9
STEP = 2e-12    # a 3 ps limit ended in "timestep too small" at 105 C
AVERAGE_FROM = 1.0e-9
CLOCK_DELAY = 50e-12
INSTANCE = "xlane"


class OpError(RuntimeError):
    pass


class Device(NamedTuple):
    name: str       # hierarchical instance name, as ngspice prints it
    model: str      # kit subcircuit
    nets: dict      # port name -> flattened net


class Subckt(NamedTuple):
    ports: list
    lines: list     # element lines, continuations joined


class Margin(NamedTuple):
    device: str
    model: str
    what: str       # terminals of the worst voltage
    volts: float    # worst voltage seen
    margin: float   # rating minus that voltage


# SPICE text

def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OpError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Every .subckt of a netlist: its ports and element lines."""
    found, current = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise OpError(f"subckt {current} has no .ends")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            found[current] = Subckt(ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise OpError(f"stray .ends: {line!r}")
            current = None
        elif current is not None:
            found[current].lines.append(line)
    if current is not None:
        raise OpError(f"subckt {current} has no .ends")
    return found


def is_open_tie(line):
    """An extraction's resistor that only gives a floating net a path to ground."""
    tokens = line.split()
    if len(tokens) != 4:
        return False
    try:
        return float(tokens[3]) >= 1e12
    except ValueError:
        return False


def instance_parts(line):
    """Name, nets and subcircuit of an x line."""
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 3:
        raise OpError(f"instance line too short: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def flatten(subckts, name, nets, path=""):
    """Kit devices under one instance, with every terminal on its flattened net."""
    if name not in subckts:
        raise OpError(f"no subcircuit {name}")
    ports = subckts[name].ports
    if len(ports) != len(nets):
        raise OpError(f"{path or name}: {len(nets)} nets for {len(ports)} ports of {name}")
    local = dict(zip(ports, nets))

    def net(node):
        if node in local:
            return local[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}" if path else node

    devices = []
    for line in subckts[name].lines:
        kind = line[0]
        if kind == "c":
            continue
        if kind == "d":
            continue
        if kind == "r" and is_open_tie(line):
            continue
        if kind != "x":
            raise OpError(f"{name}: element {line.split()[0]} is neither an instance nor a wire load")
        instance, pins, child = instance_parts(line)
        full = f"{path}.{instance}" if path else instance
        mapped = [net(pin) for pin in pins]
        if child in subckts:
            devices += flatten(subckts, child, mapped, full)
        elif child in KIT_DEVICES:
            names, _ = KIT_DEVICES[child]
            if len(names) != len(mapped):
                raise OpError(f"{full}: {len(mapped)} nets for the {len(names)} ports of {child}")
            devices.append(Device(full, child, dict(zip(names, mapped))))
        else:
            raise OpError(f"{full}: {child} is neither a block nor a known kit device")
    return devices


# ngspice binary raw files

def read_raw(path):
    """Vectors of a real ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise OpError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields, names, reading = {}, [], False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise OpError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            reading = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise OpError(f"{path}: complex data, a transient is expected")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise OpError(f"{path}: no variable or point count") from None
    if count != len(names) or count == 0:
        raise OpError(f"{path}: {len(names)} variables listed for a count of {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise OpError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise OpError(f"{path}: non-finite values")
    return {name: values[:, index] for index, name in enumerate(names)}


def voltage(waves, net):
    if net == "0":
        return 0.0
    for key in (net, f"v({net})"):
        if key in waves:
            return waves[key]
    raise OpError(f"no voltage saved for net {net}")


# Ratings

def device_margins(devices, waves):
    """Least margin of each rated device over every saved point."""
    margins = []
    for device in devices:
        kind = KIT_DEVICES[device.model][1]
        if kind is None:
            continue
        rating = RATINGS[kind]
        if kind == "npn":
            pairs = [("c", "e")]
        else:
            pairs = list(combinations(("d", "g", "s", "b"), 2))
        worst = None
        for first, second in pairs:
            across = np.abs(np.asarray(voltage(waves, device.nets[first]) - voltage(waves, device.nets[second])))
            peak = float(np.max(across))
            if worst is None or peak > worst[1]:
                worst = (f"{first}{second}", peak)
        margins.append(Margin(device.name, device.model, worst[0], worst[1], rating - worst[1]))
    if not margins:
        raise OpError("no rated device found")
    return margins


def worst_margin(margins):
    return min(margins, key=lambda margin: margin.margin)


def forward_vbc(devices, waves):
    """Highest base-collector forward voltage of any npn13G2, and where."""
    worst = None
    for device in devices:
        if KIT_DEVICES[device.model][1] != "npn":
            continue
        vbc = np.asarray(voltage(waves, device.nets["b"]) - voltage(waves, device.nets["c"]))
        peak = float(np.max(vbc))
        if worst is None or peak > worst[1]:
            worst = (device.name, peak)
    if worst is None:
        raise OpError("no npn13G2 found")
    return worst


def mean_current(waves, name, start):
    """Mean of a branch current from start to the end of the run."""
    key = name.lower()
    if key not in waves:
        raise OpError(f"no current saved for {name}")
    t = waves["time"]
    late = t >= start
    if np.count_nonzero(late) < 2:
        raise OpError(f"fewer than two points after {start:g} s")
    return float(np.trapezoid(waves[key][late], t[late]) / (t[late][-1] - t[late][0]))


# Deck

def probed_lane(text):
    """The lane subcircuit with each instance's supplies through its own 0 V ammeter.

    Returns the new subcircuit text and the ammeter names by instance and supply. The ammeters
    are the bench's probes and are written only into the run folder's copy.
    """
    lines = logical_lines(text)
    body, meters = [], {}
    for line in lines:
        if not line.startswith("x"):
            body.append(line)
            continue
        tokens = line.split()
        instance, pins, _ = instance_parts(line)
        for supply in ("vcc", "vdd"):
            if supply in pins:
                meter = f"vi_{instance}_{supply}"
                meters.setdefault(instance, {})[supply] = meter
                body.append(f"{meter} {supply} {supply}_{instance} 0")
        pin_count = len(pins)
        for index in range(1, 1 + pin_count):
            if tokens[index] in ("vcc", "vdd"):
                tokens[index] = f"{tokens[index]}_{instance}"
        body.append(" ".join(tokens))
    if not meters:
        raise OpError("the lane has no instance on vcc or vdd")
    return "\n".join(body) + "\n", meters


def stimulus_bits():
    """48 bits of PRBS7 from its run of seven ones, so every stage sees its longest run and toggles."""
    bits = prbs.prbs7(254)
    text = "".join(map(str, bits[:127]))
    start = text.find("1111111")
    if start < 0:
        raise OpError("PRBS7 has no run of seven ones")
    return np.resize(bits[start:start + 127], int((STOP - TX_START) / lane.UI) + 2)


def op_deck(devices, meters, solver="klu"):
    nets = sorted({net for device in devices for net in device.nets.values() if net != "0"})
    saves = [f"v({net})" for net in nets]
    saves += [f"i(v.{INSTANCE}.{meter})" for supplies in meters.values() for meter in supplies.values()]
    saves += ["i(vcc)", "i(vdd)"]
    save_lines = [".save " + " ".join(saves[k:k + 8]) for k in range(0, len(saves), 8)]
    return "\n".join([
        *lane.pad_drive(stimulus_bits(), TX_START, CODES, BOOST, CLOCK_DELAY),
        *save_lines,
        # The lane's operating point fails its gmin and source stepping at some corners (errpath at
        # ss_cold, op at ff and 105 C). 1 Tohm from every node to ground lets it converge and
        # draws at most a few pA.
        ".option rshunt=1e12",
        f".option {solver}",
        ".control",
        "set filetype=binary",
        f"tran {STEP:.4g} {STOP:.4e}",
        "write op_tran.raw",
        "quit",
        ".endc",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.op")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    # Probed copy of the lane
    lane_text, meters = probed_lane((ROOT / "blocks/lane.sp").read_text())
    probed = folder / "lane_probed.sp"
    probed.write_text("* Lane with supply ammeters, generated by suweq.op\n" + lane_text)
    parents = [ROOT / "blocks" / f"{name}.sp" for name in PARENTS]
    corner = Corner(folder=folder, includes=[*parents, probed])

    # Flatten the unprobed lane to kit devices
    blocks = [*parents, ROOT / "blocks/lane.sp"]
    text = corner.netlist.read_text() + "".join(path.read_text() for path in blocks)
    subckts = parse_subckts(text)
    top = lane.lane_instance(CODES, BOOST)
    name, pins, child = instance_parts(top)
    if name != INSTANCE:
        raise OpError(f"the lane instance is {name}, not {INSTANCE}")
    devices = flatten(subckts, child, pins, name)
    counts = {}
    for device in devices:
        counts[device.model] = counts.get(device.model, 0) + 1
    print("devices: " + ", ".join(f"{count} {model}" for model, count in sorted(counts.items())))

    # Operating point and transient
    # Run with KLU, which an operating point with HBTs can fail, and with Sparse 1.3 where it does
    try:
        corner.run("op_tran", op_deck(devices, meters), minutes=30)
    except SpiceError as error:
        print(f"{error}; running op_tran again with Sparse 1.3", flush=True)
        corner.run("op_tran", op_deck(devices, meters, solver="sparse"), minutes=30)
    waves = read_raw(folder / "op_tran.raw")
    t = waves["time"]
    if t[-1] < 0.99 * STOP:
        raise OpError(f"the transient stopped at {t[-1]:g} s")

    # Ratings
    margins = device_margins(devices, waves)
    worst = worst_margin(margins)
    at_op = worst_margin(device_margins(devices, {name: values[:1] for name, values in waves.items()}))
    for margin in sorted(margins, key=lambda margin: margin.margin)[:5]:
        print(f"least margins: {margin.device} ({margin.model}) v{margin.what} {margin.volts:.3f} V, "
              f"margin {margin.margin * 1e3:.0f} mV")
    print(f"worst device: {worst.device} ({worst.model}), v{worst.what} = {worst.volts:.3f} V")
    print(f"rating_margin_mv = {worst.margin * 1e3:.1f}")
    print(f"op_rating_margin_mv = {at_op.margin * 1e3:.1f}")
    where, vbc = forward_vbc(devices, waves)
    print(f"worst forward VBC: {where}")
    print(f"forward_vbc_mv = {vbc * 1e3:.1f}")

    # Supply currents of each block
    total = {"vcc": 0.0, "vdd": 0.0}
    for instance, supplies in meters.items():
        for supply, meter in supplies.items():
            amps = mean_current(waves, f"i(v.{INSTANCE}.{meter})", AVERAGE_FROM)
            total[supply] += amps
            print(f"i_{supply}_{instance}_ma = {round(amps * 1e3, 3) + 0.0:.3f}")
    for supply in total:
        print(f"i_{supply}_lane_ma = {total[supply] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, OpError, OSError, ValueError) as error:
        print(f"op: {error}", file=sys.stderr)
        sys.exit(1)
