"""Lane and model benches"""

import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from . import channel, logic, measure, model, plots, prbs
from .decisions import SLICERS
from .spice import Corner, SpiceError

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
TX_SWING = 0.4          # per side, open circuit: 1.6 Vppd behind 50 ohm, 800 mVppd matched
TX_EDGE = 20e-12        # 0-100 % ramp of the bench transmitter
SERIAL_ORDER = list(range(8))   # d0..d7 carry serial bits 8m + k

def transmitter(name, bits, start, rest=0.0, edge=TX_EDGE, swing=TX_SWING):
    """Differential PWL transmitter with 50 ohm and 150 fF of pad per side.

    The source sits at `rest` until `start`, which is what the 100 nF coupling capacitors charge to.
    A balanced pattern must rest at the midpoint, or the capacitors keep the first bit's level as an
    offset for the whole run.
    """
    levels = np.where(np.asarray(bits) > 0, swing, -swing)
    times, volts = [0.0], [rest]
    for k, level in enumerate(levels):
        edge_at = start + k * UI
        if level != volts[-1]:
            times += [edge_at, edge_at + edge]
            volts += [volts[-1], level]
    return "\n".join([
        pwl_source(f"b{name}p", f"{name}sp", times, volts),
        pwl_source(f"b{name}n", f"{name}sn", times, [-v for v in volts]),
        f"r{name}p {name}sp {name}p 50",
        f"r{name}n {name}sn {name}n 50",
        f"c{name}p {name}p 0 150f",
        f"c{name}n {name}n 0 150f",
    ])


def pwl_source(name, node, times, volts):
    """Behavioural PWL source from node to ground.

    A V source with pulse or pwl sets a breakpoint at every corner, and ngspice restarts at a tenth
    of its step after each one. The transmitter and the clock have three corners a UI, which cost
    the lane a fifth of its time points at a 2 ps step and two fifths at 4 ps, and a B source with
    the same points sets no breakpoint.

    The B source's pwl carries its last segment on past the last point, where a V source holds
    its last value. A flat point 1 ns after the last one holds the level instead, because a
    deck that runs on after its last edge otherwise ramps its pads far above the supply.
    """
    times, volts = [*times, times[-1] + 1e-9], [*volts, volts[-1]]
    points = ", ".join(f"{t:.6e}, {v:.4f}" for t, v in zip(times, volts))
    return f"{name} {node} 0 v = pwl(time, {points})"


def channel_pair(form, tx, pad):
    """Both sides of a channel, AC-coupled at the board."""
    return "\n".join([
        f"xchp {tx}p chp 0 chan_{form}",
        f"xchn {tx}n chn 0 chan_{form}",
        f"cacp chp {pad}p 100n",
        f"cacn chn {pad}n 100n",
    ])


def tied(prefix, code, bits=8):
    """Nets of a DAC or boost code, tied to the rails."""
    value = int(code) & ((1 << bits) - 1)
    return " ".join("vdd" if value >> (bits - 1 - k) & 1 else "vss" for k in range(bits))


def nodesets(halves):
    """Start the DAC cascode emitters near their bias, where the operating point search finds them."""
    return "\n".join(f".nodeset v({half}.{dac}.casp)=1 v({half}.{dac}.casn)=1 v({half}.{dac}.dump)=1"
                     for half in halves for dac in ("xdp", "xdn", "xdl"))


def supplies():
    return "\n".join([
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "* reference current through its source impedance",
        "iref 0 iref 250u",
        "rref iref 0 1meg",
        "cref iref 0 1p",
    ])


def clock_source(amplitude, delay, stop, duty=0.5):
    """8 GHz differential clock, 50 ohm a side, 15 ps edges, AC-coupled into the clock buffer.

    duty is the share of the period from a rising to a falling start of clkp.
    """
    edge = 15e-12
    if not edge < duty * CLOCK_PERIOD < CLOCK_PERIOD - edge:
        raise ValueError(f"a duty of {duty:g} leaves no flat top between the 15 ps edges")
    times, volts = [0.0], [-amplitude]
    for rise in np.arange(delay, stop + CLOCK_PERIOD, CLOCK_PERIOD):
        fall = rise + duty * CLOCK_PERIOD
        times += [rise, rise + edge, fall, fall + edge]
        volts += [-amplitude, amplitude, amplitude, -amplitude]
    if times[1] <= 0:
        times, volts = times[1:], volts[1:]
    return "\n".join([
        pwl_source("bckp", "cksp", times, volts),
        pwl_source("bckn", "cksn", times, [-v for v in volts]),
        "rckp cksp ckap 50",
        "rckn cksn ckan 50",
        "cckp ckap clkinp 10p",
        "cckn ckan clkinn 10p",
    ])


def lane_instance(codes, boost, cal_short=0):
    """The lane with its codes tied to the rails."""
    even, odd = codes["even"], codes["odd"]
    nets = ["padp padn clkinp clkinn iref", "vdd" if cal_short else "vss", tied("b", boost, 4)]
    nets += [tied("", even["hp"]), tied("", even["hn"]), tied("", even["dl"])]
    nets += [tied("", odd["hp"]), tied("", odd["hn"]), tied("", odd["dl"])]
    nets += [" ".join(f"d{k}" for k in range(8)), "err0 err1 ck2g vcc vdd vss lane"]
    return "xlane " + " ".join(nets)


BRANCH_INPUT = 0          # converter output whose stream the real 1:8 branch takes
BRANCH_RESET = 3.4e-9
BRANCH_OUTPUTS = [f"q{j}" for j in range(8)]


def output_loads():
    """The real 1:8 branch and the shared divider on supplies of their own, the other branches as load."""
    others = [*(f"d{k}" for k in range(8) if k != BRANCH_INPUT), "err0", "err1"]
    return "\n".join([
        *(f"cl{net} {net} 0 25f" for net in others),
        "vddb vddb 0 {vdd}",
        "vddd vddd 0 {vdd}",
        f"vrst rst_n 0 pwl(0 0 {BRANCH_RESET:.4e} 0 {BRANCH_RESET + 0.1e-9:.4e} {{vdd}})",
        "xdiv ck2g rst_n ld clk250 clk125 vddd vss cmos_div8",
        f"xbranch d{BRANCH_INPUT} ck2g ld {' '.join(reversed(BRANCH_OUTPUTS))} vddb vss cmos_1to8",
        "* nine more branches on clk2g and ld, and the routes across ten",
        "clck2g ck2g 0 86f",
        "clld ld 0 82f",
        *(f"cl{net} {net} 0 5f" for net in BRANCH_OUTPUTS),
        "clclk250 clk250 0 50f",
        "clclk125 clk125 0 50f",
    ])


def pad_drive(bits, start, codes, boost, clock_delay, form=None):
    """The lane with the transmitter straight into its pads, or behind channel `form`, converter outputs loaded."""
    coupling = ["cacp txp padp 100n", "cacn txn padn 100n"] if form is None else [channel_pair(form, "tx", "pad")]
    return [
        supplies(),
        transmitter("tx", bits, start),
        *coupling,
        clock_source(0.15, clock_delay, start + len(bits) * UI),
        lane_instance(codes, boost),
        nodesets(HALVES.values()),
        *(f"cl{net} {net} 0 25f" for net in [*(f"d{k}" for k in range(8)), "err0", "err1"]),
        "clck2g ck2g 0 120f",
    ]


HALVES = {"even": "xlane.xeven", "odd": "xlane.xodd"}
LATCH_INPUTS = {"hp": "sum_plus", "hn": "sum_minus", "dl": "sum_level"}
DECISIONS = ("plus", "minus", "mux")
SELECT_LINES = {"even": "xlane.slo", "odd": "xlane.sle"}    # the other half's follower


def latch_input(half, slicer):
    net = f"{HALVES[half]}.{LATCH_INPUTS[slicer]}"
    return f"v({net}_p)-v({net}_n)"


def decision_output(half, kind):
    """Differential output of the +h1 slicer, the -h1 slicer or the CML mux of one half."""
    net = f"{HALVES[half]}.{kind}"
    return f"v({net}_p)-v({net}_n)"


def clock_delay_for(crossing, clk_delay, lane_start):
    """Source delay that puts the clock crossing at the slicer pins where the model samples.

    crossing is the model's time from a bit's launch to the clock crossing that samples it. The
    source's own crossing comes half its 15 ps edge after its delay.
    """
    return (crossing + lane_start - clk_delay - 7.5e-12) % CLOCK_PERIOD


def trained_codes(codes):
    """The logic's six codes, in the order of decisions.SLICERS, as the halves' tie-offs."""
    if len(codes) != len(SLICERS):
        raise ValueError(f"the logic gave {len(codes)} codes, not {len(SLICERS)}")
    named = dict(zip(SLICERS, (int(code) for code in codes)))
    return {half: {slicer: named[f"{half}_{slicer}"] for slicer in ("hp", "hn", "dl")} for half in HALVES}


LANE_START = 0.2e-9
# The branch's reads lie between BRANCH_START + BYTE_SPAN and LANE_STOP. The divider's reset sets
# their phase, and with its release at 3.0 ns the first read came 50 to 320 ps after the window
# opened at the four corners, so a read could slip out of it. Released 0.4 ns later, the three reads
# sat 0.2 ns or more inside a 9.5 ns window at the four corners (first read 9.70 ns at ff).
LANE_STOP = 19.0e-9
CAPTURE_START = 5.0e-9
BRANCH_START = 3.5e-9    # the branch's first byte starts earlier so that three bytes fit in the run
WORD_PERIOD = 8 * UI
BYTE_SPAN = 12 * WORD_PERIOD   # a byte read at a rising clk250 edge holds bits from 12 to 4 words earlier
CONVERTER_OUTPUTS = [*(f"d{k}" for k in range(8)), "err0", "err1", "ck2g", *BRANCH_OUTPUTS, "clk250"]


# Transient settings of every lane deck
# The time step is limited to 3 ps, five points on each 15 ps clock edge; at 4 ps the latch
# inputs moved by 1 mV. KLU factors the lane's 11000 equations three times as fast as Sparse 1.3,
# but its operating point fails at ss_cold, where the run is repeated with Sparse 1.3.
TIME_STEP = 3e-12
SOLVERS = ("klu", "sparse")

# Longer steps can drive an npn13G2's self-heating node to NaN, after which every step fails and
# ngspice stops with "timestep too small" (a 3 ps op bench at 105 C, 5 ps lanes at tt). Such a run
# is repeated at 2 ps, the step of the earlier lane, errpath and op benches at every corner.
FALLBACK_STEP = 2e-12


def transient(stop, saved, step=TIME_STEP, solver=SOLVERS[0]):
    """Solver option, saved vectors and the .tran line."""
    if solver not in SOLVERS:
        raise ValueError(f"no solver {solver}")
    saves = [".save " + " ".join(saved[k:k + 8]) for k in range(0, len(saved), 8)]
    return [f".option {solver}", *saves, f".tran {step:.4g} {stop:.4e}"]


def op_failed(folder, name):
    """Whether the log of run `name` shows a failed operating point."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "operating point could not be simulated" in log.read_text()


def stepped(run):
    """run(step) at TIME_STEP, and once more at FALLBACK_STEP where ngspice found the step too small."""
    try:
        return run(TIME_STEP)
    except SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # Keep ngspice's own words out of the line, since signoff voids a run that prints them
        print(f"the time step fell below its minimum at {TIME_STEP * 1e12:g} ps; running again with a "
              f"{FALLBACK_STEP * 1e12:g} ps step", flush=True)
        return run(FALLBACK_STEP)


# Stored operating points of the lane deck at each corner, the first start of its search
START_TABLE = ROOT / "benches" / "lane_start.txt"
START_DIGITS = 3
# The stored start leaves out the code-bit inverters, whose outputs follow the tied codes and
# stop the search where a code differs, and the HBTs' thermal nodes and the channel's ladders,
# which the search finds from the rest.
START_SKIP = re.compile(r"\.cb\d+\)$|\.t\)$|^v\(xch[pn]\.")
START_MISSING = "Nodeset on non-existent node"


def read_table(path):
    """Node voltages of a start table, {corner: {node: volts}}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no start table {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0][0] != "node" or len(rows[0]) < 2:
        raise SpiceError(f"{path}: no header line 'node CORNER ...'")
    corners = rows[0][1:]
    table = {corner: {} for corner in corners}
    for row in rows[1:]:
        if len(row) != len(corners) + 1 or not re.fullmatch(r"v\([^)\s]+\)", row[0]):
            raise SpiceError(f"{path}: unreadable line '{' '.join(row)}'")
        for corner, text in zip(corners, row[1:]):
            if text != "-":
                try:
                    table[corner][row[0]] = float(text)
                except ValueError:
                    raise SpiceError(f"{path}: no voltage in '{' '.join(row)}'") from None
    return table


def write_table(path, table, header):
    """Start table with the corners as columns, "-" where a corner lacks a node."""
    corners = list(table)
    nodes = sorted(set().union(*(set(found) for found in table.values())))
    lines = [*(f"# {line}" for line in header), "node " + " ".join(corners)]
    for node in nodes:
        lines.append(node + " " + " ".join(f"{table[corner][node] + 0.0:.{START_DIGITS}g}" if node in table[corner]
                                           else "-" for corner in corners))
    Path(path).write_text("\n".join(lines) + "\n")


def read_operating_point(path):
    """Node voltages that ngspice's wrnodev wrote, less the nodes that the start leaves out."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(".ic"):
            continue
        node, _, text = line[3:].partition("=")
        node, volts = node.strip(), float(text)
        if not np.isfinite(volts):
            raise SpiceError(f"{path}: {node} is {text.strip()}")
        if not START_SKIP.search(node):
            found[node] = volts
    if not found:
        raise SpiceError(f"{path}: no node voltages")
    return found


def stored_starts(corner_name, table=None, typical=False):
    """The stored start of this corner, and then that of tt where asked, as far as the table holds them."""
    table = Path(table or START_TABLE)
    if not table.is_file():
        return []
    found = read_table(table)
    names = [corner_name, "tt"] if typical else [corner_name]
    return [(name, found[name]) for name in dict.fromkeys(names) if found.get(name)]


def start_nodesets(start):
    return "\n".join(f".nodeset {node}={volts:.{START_DIGITS}g}" for node, volts in start.items())


def attempts(corner_name, typical=False):
    """Solver and start of every try at the lane's operating point, in order.

    A stored start lets KLU converge by plain Newton iteration in about 20 s, where gmin and
    source stepping fail on some code sets at ss and ss_cold. The DAC nodesets that most corners
    once needed stopped the search at ss and ss_cold once the front end was extracted, so each
    solver is tried with them and without.
    """
    tries = [(SOLVERS[0], f"the stored start of {name}", start)
             for name, start in stored_starts(corner_name, typical=typical)]
    for solver in SOLVERS:
        tries += [(solver, "the DAC nodesets", None), (solver, "no nodesets", {})]
    return tries


def lane_deck(corner, form, codes, boost, delay, bits, analysis="tran", duty=0.5):
    """The lane's figures, or for analysis "op" its operating point and the solver that found it."""
    name = f"lane_{form}" if analysis == "tran" else f"lane_{form}_op"

    def run(step):
        for solver, label, start in attempts(corner.name, typical=analysis == "op"):
            try:
                found = lane_run(corner, form, codes, boost, delay, bits, start, step, solver, analysis,
                                 duty=duty)
            except SpiceError:
                if not op_failed(corner.folder, name):
                    raise
                print(f"{name}: operating point failed under {solver} from {label}", flush=True)
                continue
            log = (corner.folder / f"{name}.log").read_text()
            missing = log.count(START_MISSING)
            print(f"{name}: operating point found under {solver} from {label}", flush=True)
            if missing:
                print(f"{name}: {missing} nodes of the stored start are not in the deck; "
                      "run make lane-start", flush=True)
            return (found, solver) if analysis == "op" else found
        raise SpiceError(f"{name}: the operating point failed with every start and solver")

    return run(TIME_STEP) if analysis == "op" else stepped(run)


def lane_run(corner, form, codes, boost, delay, bits, start=None, step=TIME_STEP,
             solver=SOLVERS[0], analysis="tran", duty=0.5):
    """One lane deck from `start` (None for the DAC nodesets), its figures or its operating point."""
    probes = {f"{half}_{slicer}": latch_input(half, slicer) for half in HALVES for slicer in LATCH_INPUTS}
    probes.update({f"{half}_{kind}": decision_output(half, kind) for half in HALVES for kind in DECISIONS})
    probes.update({f"{half}_sel": f"v({net}p)-v({net}n)" for half, net in SELECT_LINES.items()})
    probes.update({"cke": "v(xlane.ckep)-v(xlane.cken)", "cko": "v(xlane.ckop)-v(xlane.ckon)"})
    currents = {"icc": "vcc", "idd": "vdd", "iddb": "vddb", "iddd": "vddd"}
    saved = [f"v({net})" for net in CONVERTER_OUTPUTS]
    saved += [node for expression in probes.values() for node in re.findall(r"v\([^)]+\)", expression)]
    saved += [f"i({source})" for source in currents.values()]
    circuit = [
        supplies(),
        transmitter("tx", bits, LANE_START),
        channel_pair(form, "tx", "pad"),
        clock_source(0.15, delay, LANE_STOP, duty),
        lane_instance(codes, boost),
        nodesets(HALVES.values()) if start is None else start_nodesets(start),
        output_loads(),
    ]
    if analysis == "op":
        body = "\n".join([*circuit, f".option {solver}", ".control", "op", "wrnodev lane_op.txt", "quit", ".endc"])
        corner.run(f"lane_{form}_op", body, minutes=30)
        return read_operating_point(corner.folder / "lane_op.txt")

    body = "\n".join([
        *circuit,
        *transient(LANE_STOP, saved, step, solver),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        *(f"let {name} = {expression}" for name, expression in probes.items()),
        *(f"let {name} = -i({source})" for name, source in currents.items()),
        f"wrdata lane.txt {' '.join(saved[:len(CONVERTER_OUTPUTS)])} {' '.join(probes)} {' '.join(currents)}",
        "quit",
        ".endc",
    ])
    corner.run(f"lane_{form}", body, minutes=120)
    names = [*(f"v({net})" for net in CONVERTER_OUTPUTS), *probes, *currents]
    return measure.read_wrdata(corner.folder / "lane.txt", names)


def capture_times(data, vdd, start=CAPTURE_START):
    """Edges of the converted 2 GHz clock after start that lie farthest from every data transition."""
    t = data["time"]
    late = t >= start
    transitions = []
    for k in range(8):
        stream = measure.digitize_stream(t[late], data[f"v(d{k})"][late], WORD_PERIOD, vdd / 2)
        transitions.append((stream.phase - WORD_PERIOD / 2) % WORD_PERIOD)
    clock = data["v(ck2g)"][late]
    edges = {"rising": [], "falling": []}
    for when in measure._crossings(t[late], clock, vdd / 2):
        after = np.interp(when + 20e-12, t, data["v(ck2g)"])
        edges["rising" if after > vdd / 2 else "falling"].append(when)
    margins = {}
    for kind, times in edges.items():
        if len(times) < 2:
            raise measure.MeasureError(f"the converted clock has fewer than two {kind} edges")
        phase = np.mod(times, WORD_PERIOD)
        distance = np.abs(np.mod(phase[:, None] - np.array(transitions)[None, :] + WORD_PERIOD / 2,
                                 WORD_PERIOD) - WORD_PERIOD / 2)
        margins[kind] = float(distance.min())
    kind = max(margins, key=margins.get)
    return np.array(edges[kind]), kind, margins[kind]


def compare_bits(data, sent, vdd):
    """Bits at the eight converter outputs, captured on one clock edge, against the bits sent."""
    times, edge, margin = capture_times(data, vdd)
    times = times[times < data["time"][-1] - 10e-12]
    streams = [(np.interp(times, data["time"], data[f"v(d{k})"]) > vdd / 2).astype(np.uint8)
               for k in range(8)]
    result = measure.compare_serial(streams, sent, SERIAL_ORDER)
    return result, edge, margin


def branch_stream(data, vdd, start):
    """Bytes of the real 1:8 branch read at rising clk250 edges, oldest bit first.

    Each byte is loaded half a clk250 period before the rising edge that reads it. A level outside
    the outer 20 % of either rail is returned as 2, which matches no bit.
    """
    t = data["time"]
    clock = data["v(clk250)"]
    edges = measure._crossings(t, clock, vdd / 2)
    rising = edges[np.interp(edges + 20e-12, t, clock) > vdd / 2]
    rising = rising[(rising >= start) & (rising < t[-1] - 20e-12)]
    if rising.size == 0:
        raise measure.MeasureError(f"no rising clk250 edge after {start * 1e9:.1f} ns")
    levels = np.array([[np.interp(when, t, data[f"v({net})"]) for net in BRANCH_OUTPUTS] for when in rising])
    bits = np.full(levels.shape, 2, dtype=np.uint8)
    bits[levels > 0.8 * vdd] = 1
    bits[levels < 0.2 * vdd] = 0
    return bits.reshape(-1), rising


def compare_branch(stream, sent, position=BRANCH_INPUT):
    """Branch bits against every eighth bit sent, from serial position `position`, at the best lag."""
    stream = np.asarray(stream)
    if stream.size == 0:
        raise measure.MeasureError("the branch gave no bits")
    period = len(sent)
    best = None
    for lag in range(period):
        expected = np.asarray(sent)[(8 * np.arange(stream.size) + position + lag) % period]
        errors = int(np.count_nonzero(stream != expected))
        if best is None or errors < best[0]:
            best = (errors, lag)
    return best


def resampled(t, wave, start, stop, step=0.25e-12):
    """A waveform between start and stop on a uniform grid, through a cubic spline of its points.

    Straight lines between time points 4 ps apart read the peaks of the latch inputs about 1 mV
    low, which is a third of a per cent of the eye. The spline reads them within 0.1 mV.
    """
    t, wave = np.asarray(t, dtype=float), np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 4:
        raise measure.MeasureError("resample: time and waveform must be 1-D, of one length, 4 points or more")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(wave)):
        raise measure.MeasureError("resample: time must rise strictly and the waveform be finite")
    keep = (t >= start - 20e-12) & (t <= stop + 20e-12)
    if np.count_nonzero(keep) < 4:
        raise measure.MeasureError("resample: fewer than 4 points in the window")
    grid = np.arange(max(start, t[0]), min(stop, t[-1]), step)
    return grid, CubicSpline(t[keep], wave[keep])(grid)


def half_windows(data, half, sent, start):
    """Selected latch input of one half around each sampling edge, with the bit sent at each."""
    t = data["time"]
    clock = data["cke" if half == "even" else "cko"]
    closing = measure._crossings(t, clock, 0.0)
    rising = closing[np.interp(closing + 5e-12, t, clock) > 0]
    times = rising[(rising > start) & (rising < t[-1] - UI)]
    if times.size == 0:
        raise measure.MeasureError(f"the {half} half has no sampling edge after {start * 1e9:.1f} ns")
    fine, plus = resampled(t, data[f"{half}_hp"], times[0] - UI, times[-1] + UI)
    _, minus = resampled(t, data[f"{half}_hn"], times[0] - UI, times[-1] + UI)
    plus = measure.sample_windows(fine, plus, times, UI)
    minus = measure.sample_windows(fine, minus, times, UI)
    middle = plus.shape[1] // 2

    # Line the samples up with the bits sent: bit n at sample j, n = 2j + lag
    period = len(sent)
    best = None
    for lag in range(period):
        index = (2 * np.arange(len(times)) + lag) % period
        previous = sent[(index - 1) % period]
        chosen = np.where(previous == 1, plus[:, middle], minus[:, middle])
        agree = np.mean((chosen > 0) == (sent[index] == 1))
        if best is None or agree > best[0]:
            best = (agree, index, previous)
    _, index, previous = best
    return measure.select_by_previous(plus, minus, previous), sent[index], times


class SelectCheck(NamedTuple):
    decisions: int
    wrong: int
    split: int
    select_wrong: int
    lag: int


def _vector(data, name):
    if name not in data:
        raise measure.MeasureError(f"the lane record holds no vector {name}")
    return np.asarray(data[name], dtype=float)


def read_decisions(data, half, start, offset):
    """Slicer, mux and select outputs of one half at the instant its hold latch takes the mux output.

    The hold latch closes at the clock crossing one UI after the decision edge and samples
    `offset` from that crossing, which is the latch's decision offset (negative when early).
    """
    t = _vector(data, "time")
    clock = _vector(data, "cke" if half == "even" else "cko")
    outputs = {kind: _vector(data, f"{half}_{kind}") for kind in (*DECISIONS, "sel")}
    crossings = measure._crossings(t, clock, 0.0)
    rising = np.interp(crossings + 5e-12, t, clock) > 0
    edges, closing = crossings[rising], crossings[~rising]
    edges = edges[edges > start]

    # Pair every decision edge with the closing crossing after it
    following = np.searchsorted(closing, edges, side="right")
    paired = following < closing.size
    reads = closing[following[paired]] + offset
    reads = reads[(reads > edges[paired]) & (reads < t[-1])]
    if reads.size == 0:
        raise measure.MeasureError(f"the {half} half has no decision after {start * 1e9:.1f} ns")
    return {kind: np.interp(reads, t, wave) > 0 for kind, wave in outputs.items()}


def check_selects(decisions, sent):
    """Mux outputs of one half against the slicer that the previous bit sent should select.

    Decision j is lined up with bit 2j + lag, the lag at which the slicer chosen by the
    previous bit sent best agrees with the bits sent, so the mux output plays no part in it.
    A split decision is one where the +h1 and -h1 slicers disagree. Only there does a wrong
    select reach the mux output, so the select line itself is also held to the previous bit.
    """
    sent = np.asarray(sent)
    plus, minus, mux, select = (np.asarray(decisions[kind]) for kind in (*DECISIONS, "sel"))
    if not plus.size == minus.size == mux.size == select.size:
        raise measure.MeasureError("the slicer, mux and select outputs differ in length")
    period = len(sent)
    best = None
    for lag in range(period):
        index = (2 * np.arange(plus.size) + lag) % period
        previous = sent[(index - 1) % period] == 1
        chosen = np.where(previous, plus, minus)
        agree = int(np.count_nonzero(chosen == (sent[index] == 1)))
        if best is None or agree > best[0]:
            best = (agree, lag, chosen, previous)
    _, lag, chosen, previous = best
    return SelectCheck(int(mux.size), int(np.count_nonzero(mux != chosen)), int(np.count_nonzero(plus != minus)),
                       int(np.count_nonzero(select != previous)), lag)


def mux_selects(data, sent, start, offset):
    """Select check of each half."""
    return {half: check_selects(read_decisions(data, half, start, offset), sent) for half in HALVES}


def window_eye(windows, bits, times):
    """Eye of selected latch-input windows, referred to the threshold."""
    return measure.eye_at_latch(None, windows, times, bits, UI)


def half_eye(data, half, sent, start):
    """Eye at the selected latch input of one half, referred to its threshold."""
    return window_eye(*half_windows(data, half, sent, start))


def lane_power(data, vcc, vdd):
    """Mean power from both supplies after the capture starts, plus the bias reference from vcc."""
    t = data["time"]
    late = t >= CAPTURE_START
    power = vcc * data["icc"][late] + vdd * data["idd"][late]
    return float(np.trapezoid(power, t[late]) / (t[late][-1] - t[late][0])) + vcc * 250e-6


def branch_power(data, vdd, periods=3):
    """One 1:8 branch with a tenth of the shared divider, over whole clk250 periods that end the run."""
    t = data["time"]
    late = t >= t[-1] - periods * 8 * WORD_PERIOD
    if np.count_nonzero(late) < 2 or t[0] > t[-1] - periods * 8 * WORD_PERIOD:
        raise measure.MeasureError(f"the run is shorter than {periods} clk250 periods")
    watts = vdd * (data["iddb"][late] + data["iddd"][late] / 10)
    return float(np.trapezoid(watts, t[late]) / (t[late][-1] - t[late][0]))


def energy_per_bit(lane_watts, branch_watts, branches=10):
    """Lane run plus every 1:8 branch, over 16 Gb/s."""
    return (lane_watts + branches * branch_watts) / 16e9


def lane_timing(found, name, code):
    """Clock crossing and latch-input pulse of a channel's transient form at one boost code.

    The clock crossing at the slicer pins sits decision_offset after the instant at the slicer
    input that the latch samples, as in the model's own timing of the long channel.
    """
    t, at_latch = model.pulse(name, found["front"], code, "latch", form="tran")
    _, at_slicer = model.pulse(name, found["front"], code, "slicer", form="tran")
    instant = model.best_instant(t, at_slicer, model.peak_distortion(t, at_slicer))
    return {"crossing": instant - found["timing"]["decision_offset"],
            "eye_data": {"latch_pulse": (t, at_latch), "latch_step": found["lane_eye_data"]["latch_step"]}}


def train_lane(params, folder, mode, boost=None):
    """The logic trained on one mode's model, at the mode's own boost code or at `boost`."""
    if boost is None:
        return logic.train(params, folder, channel_mode=mode)

    # Write the code into both mode fields of the BOOST register before training starts
    case = logic.train_case("train", mode, seed=1, error_positions=list(params.error_positions),
                            registers={"BOOST": boost << 4 | boost})
    result = logic.run_bench([case], {mode: params}, folder)[0]
    return {"codes": result["codes"], "boost": result["boost"], "status": result["status_name"],
            "training_us": result["trained_us"]}


def without_h1(codes):
    """The halves' codes with both h1 slicers at code 0 and the data level kept."""
    return {half: {**slicers, "hp": 0, "hn": 0} for half, slicers in codes.items()}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.lane")
    parser.add_argument("--channel", choices=("long", "short"), default="long",
                        help="channel and the logic's mode for it")
    parser.add_argument("--no-h1", action="store_true",
                        help="tie the +h1 and -h1 codes of both halves to 0, data level as trained")
    parser.add_argument("--boost", type=int, choices=range(16), metavar="0..15",
                        help="boost code that the logic trains at and the lane runs at, in place of the mode's")
    parser.add_argument("--duty", type=float, default=0.5, metavar="SHARE",
                        help="share of the 8 GHz clock period that clkp spends high, 0.5 unless given")
    parser.add_argument("--start", action="store_true",
                        help="find the deck's operating point only and write it as this corner's start")
    parser.add_argument("--merge-start", nargs="+", metavar="TABLE",
                        help=f"copy the corners of these start tables into {START_TABLE.relative_to(ROOT)}")
    return parser.parse_args(argv)


START_HEADER = [
    "Operating points of the lane deck, the stored start of its operating-point search",
    "Generated by `make lane-start` (python3 -m suweq.lane --start at each corner, then --merge-start)",
]


def merge_starts(paths, table=None, header=START_HEADER):
    """Put the corners of the start tables at `paths` into the stored table, keeping its others."""
    table = Path(table or START_TABLE)
    merged = read_table(table) if table.is_file() else {}
    for path in paths:
        for corner, found in read_table(path).items():
            merged[corner] = found
            print(f"start of {corner}: {len(found)} nodes from {path}")
    order = ["tt", "ss", "ss_cold", "ff"]
    ranked = sorted(merged, key=lambda corner: (order.index(corner) if corner in order else len(order), corner))
    write_table(table, {corner: merged[corner] for corner in ranked}, header)


def main(argv=None):
    options = arguments(argv)
    if options.merge_start:
        merge_starts(options.merge_start)
        return 0
    name = options.channel
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    channel.write_netlists(folder)
    parents = [ROOT / "blocks" / f"{block}.sp" for block in ("dfe_half", "demux_1to4", "lane")]
    channels = [folder / f"chan_{other}_tran.sp" for other in ("long", "short")]
    corner = Corner(folder=folder, includes=[*parents, *channels])
    vcc, vdd = float(_parameter("vcc")), float(_parameter("vdd"))

    # Model of this corner from block runs, with the model bench's includes so that both share it
    model_corner = Corner(folder=folder, includes=[ROOT / "blocks" / "dfe_half.sp"])
    found = model.shared_corner_model(model_corner)
    model.report(found)

    # Train the logic on the model
    print(f"lane over the {name} channel in the {name} mode"
          + ("" if options.boost is None else f", boost code forced to {options.boost}")
          + ("" if options.duty == 0.5 else f", clock source at {options.duty * 100:g} % duty"))
    trained = train_lane(found["params"][name], folder / "logic", name, options.boost)
    print(f"training status: {trained['status']}")
    if trained["status"] != "trained":
        raise SpiceError(f"the logic ended training with '{trained['status']}', so the lane has no codes")
    codes = trained_codes(trained["codes"])
    boost = int(trained["boost"])
    print(f"training_us = {trained['training_us']:.2f}")
    for half in HALVES:
        print(f"codes {half}: +h1 {codes[half]['hp']}, -h1 {codes[half]['hn']}, dLev {codes[half]['dl']}")
    print(f"boost_code = {boost}")
    if options.no_h1:
        codes = without_h1(codes)
        print("h1 slicers tied to code 0 on both halves, data level as trained")
    timing = lane_timing(found, name, boost)
    delay = clock_delay_for(timing["crossing"], found["clk_delay"], LANE_START)
    print(f"clock_phase_ps = {delay * 1e12:.2f}")

    # Transistor lane on the logic's codes
    sent = prbs.prbs7(127)
    bits = np.resize(sent, int(LANE_STOP / UI) + 1)
    if options.start:
        # Store only what KLU converges from, since the lane tries the stored start under KLU alone
        found, solver = lane_deck(corner, f"{name}_tran", codes, boost, delay, bits, analysis="op")

        # Try KLU from the point that Sparse 1.3 found, which plain Newton iteration may reach
        if solver != SOLVERS[0]:
            print(f"the operating point at {corner.name} needed {solver}; trying {SOLVERS[0]} from it", flush=True)
            try:
                found = lane_run(corner, f"{name}_tran", codes, boost, delay, bits, found, TIME_STEP,
                                 SOLVERS[0], "op")
            except SpiceError:
                if not op_failed(corner.folder, f"lane_{name}_tran_op"):
                    raise
                print(f"{SOLVERS[0]} failed from it too, so no start is stored")
                return 0
            print(f"{SOLVERS[0]} converged from the point that {solver} found")
        write_table(folder / "lane_start.txt", {corner.name: found}, START_HEADER[:1])
        print(f"start_nodes = {len(found)}")
        return 0
    lane = lane_deck(corner, f"{name}_tran", codes, boost, delay, bits, duty=options.duty)
    result, edge, margin = compare_bits(lane, sent, vdd)
    print(f"capture edge of the 2 GHz clock: {edge}")
    print(f"capture_margin_ps = {margin * 1e12:.1f}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"bit_errors = {result.bit_errors}")
    stream, reads = branch_stream(lane, vdd, BRANCH_START + BYTE_SPAN)
    branch_errors, branch_lag = compare_branch(stream, sent)
    print(f"branch bytes read at {', '.join(f'{when * 1e9:.2f}' for when in reads)} ns, lag {branch_lag}")
    print(f"branch_bits_compared = {stream.size}")
    print(f"branch_bit_errors = {branch_errors}")

    # Mux selects against the previous bit sent
    offset = found["timing"]["decision_offset"]
    selects = mux_selects(lane, sent, CAPTURE_START, offset)
    for half, check in selects.items():
        print(f"{half} mux read {offset * 1e12:.1f} ps from its hold latch's closing edge: {check.decisions} "
              f"decisions, {check.split} with the h1 slicers split, {check.wrong} wrong, "
              f"{check.select_wrong} selects against the previous bit, lag {check.lag}")
    print(f"mux_decisions = {sum(check.decisions for check in selects.values())}")
    print(f"mux_split_decisions = {sum(check.split for check in selects.values())}")
    print(f"mux_wrong_selects = {sum(check.wrong for check in selects.values())}")
    print(f"select_line_errors = {sum(check.select_wrong for check in selects.values())}")

    # Eye at the selected latch input against the model's
    windows = {half: half_windows(lane, half, sent, CAPTURE_START) for half in HALVES}
    eyes = [window_eye(*found_windows) for found_windows in windows.values()]
    plots.eye_plot(corner.folder / "eye.png", {half: w[:2] for half, w in windows.items()}, UI,
                   corner.name if name == "long" else f"{corner.name}, {name} channel")
    worst = measure.worst_eye(eyes)
    print(f"eye_height_mv = {worst.height * 1e3:.2f}")
    print(f"eye_width_ui = {worst.width_ui:.3f}")
    for half, eye in zip(HALVES, eyes):
        print(f"eye_centre_{half}_ps = {eye.centre_offset * 1e12:.2f}")
    predicted = min(model.model_eye(timing["eye_data"], sent, (codes[half]["hp"], codes[half]["hn"]))
                    for half in HALVES)
    print(f"model_eye_mv = {predicted * 1e3:.2f}")
    print(f"model_agreement_pct = {100 * abs(predicted - worst.height) / abs(worst.height):.2f}")

    # Power with ten branches
    branch = branch_power(lane, vdd)
    watts = lane_power(lane, vcc, vdd)
    print(f"lane_power_mw = {watts * 1e3:.1f}")
    print(f"branch_power_uw = {branch * 1e6:.1f}")
    print(f"energy_pj_per_bit = {energy_per_bit(watts, branch) * 1e12:.2f}")
    return 0


def _parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SpiceError(f"SIGNOFF_{name.upper()} is not set")
    return value


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError, logic.LogicError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
