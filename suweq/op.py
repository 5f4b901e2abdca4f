"""Operating point and device ratings of the lane"""

import argparse
import os
import re
import sys
import tomllib
from itertools import combinations
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import channel, lane, model, prbs
from .spice import Corner, SpiceError, values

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
FULL_SCALE = "xlane.xodd."
TX_START = 0.2e-9
STOP = 3.0e-9
CHANNEL_STOP = 4.2e-9    # the transient form of the long channel delays by 1 ns
SWEEP_STEP = 4e-12
VTT_START = 1.8
SLICER_BASES = "50f"    # six slicer bases at about 8 fF
STEP = 2e-12    # a 3 ps limit ended in "timestep too small" at 105 C
FALLBACK_STEP = 1e-12
AVERAGE_FROM = 1.0e-9
CLOCK_DELAY = 50e-12
INSTANCE = "xlane"


# States of the pads and the boost register
# The short channel's boost code is the one of largest peak output at the equaliser over its 16
# codes, from a sweep of the short channel, termination and equaliser (design notes, "Device
# ratings in every state").
SHORT_WIDEST = 15


class State(NamedTuple):
    channel: str | None     # channel ahead of the pads, None for the transmitter straight in
    boost: int
    stop: float


STATES = {
    "pads": State(None, 15, STOP),
    "long": State("long", model.BOOST["long"], CHANNEL_STOP),
    "short": State("short", SHORT_WIDEST, CHANNEL_STOP),
}

# CI runs the pads state, which binds the ratings: in the CI run of 402145b the channel states'
# least margins lay within 0.5 mV of it at every corner and temperature. `make op-states` runs all.
CI_STATES = ("pads",)

LIMITS = ROOT / "signoff" / "suweq.limits.toml"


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


def stimulus_bits(stop=STOP):
    """PRBS7 from its run of seven ones, so every stage sees its longest run and toggles."""
    bits = prbs.prbs7(254)
    text = "".join(map(str, bits[:127]))
    start = text.find("1111111")
    if start < 0:
        raise OpError("PRBS7 has no run of seven ones")
    return np.resize(bits[start:start + 127], int((stop - TX_START) / lane.UI) + 2)


def op_deck(devices, meters, solver="klu", state=STATES["pads"], raw="op_tran.raw", start=None, step=STEP):
    nets = sorted({net for device in devices for net in device.nets.values() if net != "0"})
    saves = [f"v({net})" for net in nets]
    saves += [f"i(v.{INSTANCE}.{meter})" for supplies in meters.values() for meter in supplies.values()]
    saves += ["i(vcc)", "i(vdd)"]
    save_lines = [".save " + " ".join(saves[k:k + 8]) for k in range(0, len(saves), 8)]
    bits = stimulus_bits(state.stop)
    form = None if state.channel is None else f"{state.channel}_tran"
    drive = lane.pad_drive(bits, TX_START, CODES, state.boost, CLOCK_DELAY, form)

    # Add the start to the DAC nodesets
    dac_nodesets = lane.nodesets(lane.HALVES.values())
    if dac_nodesets not in drive:
        raise OpError("the pad drive no longer holds the DAC nodesets")
    if start:
        drive[drive.index(dac_nodesets)] = lane.start_nodesets(start) + "\n" + dac_nodesets
    return "\n".join([
        *drive,
        *save_lines,
        # Source stepping at ss_cold and -20 C ended on a false point with vtt at 0.39 V and the
        # replica off. Start vtt near its level at every corner.
        "" if start else f".nodeset v({INSTANCE}.vtt)={VTT_START}",
        # The lane's operating point fails its gmin and source stepping at some corners (errpath at
        # ss_cold, op at ff and 105 C). 1 Tohm from every node to ground lets it converge and
        # draws at most a few pA.
        ".option rshunt=1e12",
        f".option {solver}",
        ".control",
        "set filetype=binary",
        f"tran {step:.4g} {state.stop:.4e}",
        f"write {raw}",
        "quit",
        ".endc",
    ])


def start_columns(point, limits=LIMITS):
    """Corners of the stored start table whose process, passives, supplies and temperature are those of `point`.

    A start from another temperature costs a failed operating point (tt at 105 C from the 27 C
    start), so the other points start from the vtt nodeset alone.
    """
    found = []
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        settings = {key: corner[key] for key in ("process", "res", "cap", "hbt", "vdd", "temp") if key in corner}
        settings.update(corner.get("params", {}))
        if settings and all(_same(value, point.get(key)) for key, value in settings.items()):
            found.append(corner["name"])
    return found


def _same(wanted, given):
    if given is None:
        return False
    try:
        return float(wanted) == float(given)
    except (TypeError, ValueError):
        return str(wanted) == str(given)


def without_dacs(start):
    """A stored lane start less the slicer DACs' nodes, which follow the codes that the lane trained."""
    return {node: volts for node, volts in start.items()
            if not re.match(rf"v\({INSTANCE}\.x(even|odd)\.xd[pnl]\.", node)}


def first_point(waves):
    """Node voltages at the first time point of a transient, its operating point."""
    return {name: float(values[0]) for name, values in waves.items() if name.startswith("v(")}


def lane_devices(subckts, boost):
    """Kit devices of the lane with its codes and one boost code tied, as the deck ties them."""
    name, pins, child = instance_parts(lane.lane_instance(CODES, boost))
    if name != INSTANCE:
        raise OpError(f"the lane instance is {name}, not {INSTANCE}")
    devices = flatten(subckts, child, pins, name)
    counts = {}
    for device in devices:
        counts[device.model] = counts.get(device.model, 0) + 1
    print("devices: " + ", ".join(f"{count} {model}" for model, count in sorted(counts.items())))
    return devices


def searches(starts):
    """Tries at the lane's operating point: each start under KLU, then the vtt nodeset under KLU and Sparse 1.3."""
    return [*(("klu", name, start) for name, start in starts), ("klu", "the vtt nodeset", None),
            ("sparse", "the vtt nodeset", None)]


def run_state(corner, devices, meters, name, state, tries):
    """One state's transient from the first try whose operating point converges.

    Each try is a solver, the name of its start and the start (None for the vtt nodeset). Only a
    failed operating point moves on to the next try, never a run that ran out of time.
    """
    deck, raw = f"op_{name}", f"op_{name}.raw"
    for number, (solver, label, start) in enumerate(tries, 1):
        try:
            try:
                corner.run(deck, op_deck(devices, meters, solver, state, raw, start), minutes=30)
            except SpiceError as error:
                # An npn13G2 self-heating node can turn NaN mid-run at 105 C, so run once more at a finer step
                if lane.op_failed(corner.folder, deck) or "timestep too small" not in str(error).lower():
                    raise
                # Keep ngspice's own words out of the line, since signoff voids a run that prints them
                print(f"{deck}: the time step fell below its minimum at {STEP * 1e12:g} ps; running again with a "
                      f"{FALLBACK_STEP * 1e12:g} ps step", flush=True)
                corner.run(deck, op_deck(devices, meters, solver, state, raw, start, FALLBACK_STEP), minutes=60)
        except SpiceError:
            if not lane.op_failed(corner.folder, deck):
                raise
            failed = corner.folder / f"{deck}_failed{number}.log"
            (corner.folder / f"{deck}.log").replace(failed)
            print(f"{deck}: operating point failed under {solver} from {label}, log in {failed.name}", flush=True)
            continue
        print(f"{deck}: operating point found under {solver} from {label}", flush=True)
        break
    else:
        raise OpError(f"{deck}: the operating point failed with every start and solver")
    waves = read_raw(corner.folder / raw)
    if waves["time"][-1] < 0.99 * state.stop:
        raise OpError(f"the transient of {name} stopped at {waves['time'][-1]:g} s")
    return waves


def sweep_deck(corner, form):
    """One channel into the front end at every boost code, the peak differential output of each."""
    arrival = channel.channel(form).line_delay("tran") + channel.channel(form).ladder_delay
    bits = stimulus_bits()[:48]
    stop = TX_START + arrival + (len(bits) + 2) * lane.UI
    # Stand the slicer bases in for the two DFE halves, which took nine tenths of the run
    front = model.front_end_netlist(0, port=False).splitlines()
    front = front[:front.index("* clocks held with the slicers tracking")]
    lines = [
        *front,
        f"cbasep ctlep vss {SLICER_BASES}",
        f"cbasen ctlen vss {SLICER_BASES}",
        lane.transmitter("tx", bits, TX_START),
        lane.channel_pair(f"{form}_tran", "tx", "pad"),
        ".option rshunt=1e12",
        ".control",
        "save v(ctlep) v(ctlen)",
    ]
    for code in model.CODES:
        lines += [f"* boost code {code}", *model._code_alters(corner, code), f"tran {SWEEP_STEP:g} {stop:.4e}",
                  "let swing = abs(v(ctlep)-v(ctlen))",
                  f"meas tran swing_c{code:02d} max swing",
                  f"let end_c{code:02d} = time[length(time) - 1]", f"print end_c{code:02d}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc"]), stop


def widest_code(folder, form="short"):
    """The boost code of largest peak output at the equaliser behind one channel."""
    corner = Corner(folder=folder, includes=channel.write_netlists(folder))
    deck, stop = sweep_deck(corner, form)
    widest, swings = widest_from_log(corner.run(f"sweep_{form}", deck, minutes=60), stop)
    for code, volts in swings.items():
        print(f"swing_c{code:02d}_mv = {volts * 1e3:.1f}")
    print(f"widest_code_{form} = {widest}")
    return widest


def widest_from_log(log, stop):
    """The code of largest swing and every code's swing, from the sweep's printed figures."""
    ends = values(log, *(f"end_c{code:02d}" for code in model.CODES))
    short = [name for name, end in ends.items() if end < 0.99 * stop]
    if short:
        raise OpError(f"the sweep's transient stopped early at {', '.join(short)}")
    found = values(log, *(f"swing_c{code:02d}" for code in model.CODES))
    swings = {code: found[f"swing_c{code:02d}"] for code in model.CODES}
    return max(swings, key=swings.get), swings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.op")
    parser.add_argument("--sweep", action="store_true",
                        help="only find the short channel's boost code of largest output swing")
    parser.add_argument("--states", nargs="+", choices=list(STATES), default=list(CI_STATES),
                        help="states to run, in the order of STATES (default: %(default)s)")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    if options.sweep:
        widest_code(folder)
        return 0

    # Probed copy of the lane
    lane_text, meters = probed_lane((ROOT / "blocks/lane.sp").read_text())
    probed = folder / "lane_probed.sp"
    probed.write_text("* Lane with supply ammeters, generated by suweq.op\n" + lane_text)
    parents = [ROOT / "blocks" / f"{name}.sp" for name in PARENTS]
    channels = channel.write_netlists(folder)
    corner = Corner(folder=folder, includes=[*parents, probed, *channels])

    # Flatten the unprobed lane to kit devices
    blocks = [*parents, ROOT / "blocks/lane.sp"]
    subckts = parse_subckts(corner.netlist.read_text() + "".join(path.read_text() for path in blocks))

    # Stored lane starts of this point's corner settings
    point = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("process", "res", "cap", "hbt", "vdd", "temp", "vcc")
             if f"SIGNOFF_{key.upper()}" in os.environ}
    columns = start_columns(point)
    starts = [(f"the stored start of {column}", without_dacs(start))
              for name in columns for column, start in lane.stored_starts(name)]
    print(f"stored starts of this point's corner settings: {', '.join(columns) or 'none'}", flush=True)

    # Run every state
    worst_states, first_states, vbc_states, pads_waves = [], [], [], None
    for state_name, state in STATES.items():
        if state_name not in options.states:
            continue
        source = "800 mVppd straight into the pads" if state.channel is None else f"{state.channel} channel"
        print(f"state {state_name}: {source}, boost code {state.boost}", flush=True)
        devices = lane_devices(subckts, state.boost)

        # Start a channel state from the pads state's operating point where the boost codes agree
        # The channel is AC-coupled, so it leaves the lane's operating point as it is.
        first = []
        if state.channel is not None and pads_waves is not None and state.boost == STATES["pads"].boost:
            first = [("the pads state", first_point(pads_waves))]
        waves = run_state(corner, devices, meters, state_name, state, searches(first + starts))
        margins = device_margins(devices, waves)
        worst = worst_margin(margins)
        at_op = worst_margin(device_margins(devices, {key: values[:1] for key, values in waves.items()}))
        for margin in sorted(margins, key=lambda margin: margin.margin)[:5]:
            print(f"least margins {state_name}: {margin.device} ({margin.model}) v{margin.what} "
                  f"{margin.volts:.3f} V, margin {margin.margin * 1e3:.0f} mV")
        where, vbc = forward_vbc(devices, waves)
        print(f"worst device {state_name}: {worst.device} ({worst.model}), v{worst.what} = {worst.volts:.3f} V")
        print(f"rating_margin_{state_name}_mv = {worst.margin * 1e3:.1f}")
        print(f"worst forward VBC {state_name}: {where}")
        print(f"forward_vbc_{state_name}_mv = {vbc * 1e3:.1f}")

        # Leave out the odd half, whose DAC codes sit at full scale
        where, vbc_zero = forward_vbc([device for device in devices if not device.name.startswith(FULL_SCALE)], waves)
        print(f"worst forward VBC {state_name} without the full-scale half: {where}")
        print(f"forward_vbc_{state_name}_code0_mv = {vbc_zero * 1e3:.1f}")
        worst_states.append(worst)
        first_states.append(at_op)
        vbc_states.append(vbc)
        if state.channel is None:
            pads_waves = waves

    # Least of every state
    worst = worst_margin(worst_states)
    print(f"rating_margin_mv = {worst.margin * 1e3:.1f}")
    print(f"op_rating_margin_mv = {worst_margin(first_states).margin * 1e3:.1f}")
    print(f"forward_vbc_mv = {max(vbc_states) * 1e3:.1f}")
    if pads_waves is None:
        return 0
    waves = pads_waves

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
