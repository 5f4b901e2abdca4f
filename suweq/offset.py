"""Slicer offset bench"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import lane, measure
from .lane import read_operating_point, read_table, start_nodesets, write_table
from .spice import Corner, Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
START_TABLE = ROOT / "benches" / "offset_start.txt"
SLICERS = 6
EVEN = (0, 1, 2)
ODD = (3, 4, 5)
CODE_BITS = 8

# Clock pins of each buffer, 150 mV differential: the slicers track at +1 and hold at -1
CLOCK_CURRENT = 1.5e-3

# Path resolution
FORCE_SPAN = 0.06
FORCE_STEP = 2e-3
FORCE_CONDUCTANCE = 0.1
INPUT_SPAN = 0.5
INPUT_STEP = 12.5e-3
MOVE_POINTS = 10

# KLU and 1 Gohm from every node to ground, then also 100 pS across every junction
# In some mismatch samples an operating point ran to NaN and failed every fallback: without the
# shunts in tt sample 2, and with them in tt sample 3 (slicer 2 alone at code +64), which
# converged with 100 pS. With 100 pS in every deck tt sample 2 failed again, so the search tries
# the second set only where the first failed. The shunts draw at most 2.5 nA a node and gmin
# 0.25 nA a junction.
SOLVERS = (".option klu rshunt=1e9", ".option klu rshunt=1e9 gmin=1e-10")
OPTIONS = SOLVERS[0]
FAILED_OP = ("solution failed", "could not be simulated")
SETUP = ("set numdgt=12", "set wr_singlescale", "set wr_vecnames")

# Operating point steps: plain Newton, gmin stepping, source stepping, transient
# Plain Newton iteration from the stored start fails at every code but 0, so a trial at other
# codes begins with gmin stepping. Time step 0 leaves out ngspice's own transient operating
# point, which took 220 s to fail in ss_cold sample 10; the code step below stands in for it.
AT_START = "optran 1 1 1 0 10u 0"
AWAY_FROM_START = "optran 0 1 1 0 10u 0"

# Code step of a trial whose operating point fails, each a segment of one transient
# The DAC bits switch in 10 ps. Bits ramped over 1 ns stopped the transient with timestep too
# small in the equaliser's HBTs halfway up the ramp (ss sample 3), as a DC blend of the bits
# failed at mid-rail, and a code ramped through the bit functions stopped at 64 to 32.
STEP_AT = 1e-9
STEP_STOP = 100e-9
STEP_EARLY = 80e-9
STEP_LIMIT = 0.5e-9
STEP_EDGE = 10e-12
STEP_SEGMENTS = 12
SETTLED = 0.25e-3
SETTLED_SHARE = 0.05

# Densities of the trim rule, as rtl/rx_train.sv compares its counts
ABOVE_HIGH = 0.75
ABOVE_LOW = 0.25
MOSTLY_ZERO = 0.05
MOSTLY_ONE = 0.95
QUIET_STEP = 4


# Bit sources of the codes, and the same bits driven by a level source each for the code steps
BIT_SOURCE = re.compile(r"^bc(\d)(\d) c\1\2 0 v=\{vdd\}\*bitof\(v\(code\1\), \2\)$", re.M)

# Nodes that the path's sources set, which KLU refuses as nodesets
DRIVEN = re.compile(r"v\((path|clock|force|vf|vin|srcp|srcn|code\d|c\d\d)\)")


class OffsetError(RuntimeError):
    pass


# Trim rule of the training logic

def to_code(offset_binary):
    """Two's complement DAC code of an 8-bit offset-binary value."""
    return int(offset_binary) - 128


def trim_search(density):
    """The trim code that rx_train picks, from density(code), the ones density at a code.

    Two successive approximations run in offset binary, one for the highest code whose density
    lies above 3/4 and one for the highest above 1/4; the trim is their mean rounded up. The
    code must then give mostly zeros 4 codes higher and mostly ones 4 codes lower. A failed range
    or quiet check raises, as the logic stops training there.
    """
    found = {}
    for name, target in (("three_quarter", ABOVE_HIGH), ("quarter", ABOVE_LOW)):
        result = 0
        for step in range(CODE_BITS):
            trial = result | (0x80 >> step)
            if density(to_code(trial)) > target:
                result = trial
        found[name] = result
    center = (found["three_quarter"] + found["quarter"] + 1) >> 1
    if center < QUIET_STEP or center > 255 - QUIET_STEP:
        raise OffsetError(f"trim code {to_code(center)} leaves no room for the quiet checks (range fault)")
    if density(to_code(center + QUIET_STEP)) > MOSTLY_ZERO:
        raise OffsetError(f"not quiet: code {to_code(center + QUIET_STEP)} gives ones")
    if density(to_code(center - QUIET_STEP)) < MOSTLY_ONE:
        raise OffsetError(f"not quiet: code {to_code(center - QUIET_STEP)} gives zeros")
    return to_code(center)


# Static decision of a latch

def crossing(x, y, level=0.0, rising=True):
    """The one x where y passes level in the given direction, by linear interpolation.

    No crossing, more than one, or one in the other direction only raises.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float) - level
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(y)):
        raise OffsetError("no curve to search")
    if np.any(np.diff(x) <= 0):
        raise OffsetError("the swept variable does not rise")
    above = y > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    wanted = [k for k in changes if above[k + 1] == rising]
    if not wanted:
        raise OffsetError("no crossing " + ("upwards" if rising else "downwards") + " in the sweep")
    if len(changes) > 1:
        raise OffsetError(f"{len(changes)} crossings in the sweep")
    k = wanted[0]
    return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def metastable_point(force, out):
    """Forced output difference of a holding latch at which it draws no current.

    Above that point the latch pulls its output further up, so out - force rises through zero.
    """
    return crossing(force, np.asarray(out) - np.asarray(force), rising=True)


def trip(inputs, out, meta):
    """Input at which the tracking latch's output passes the holding latch's metastable point."""
    return crossing(inputs, out, level=meta, rising=True)


def trial_density(trials, meta):
    """density(code) from the trials that the deck ran, 1 where the output lay above meta."""
    table = {}
    for code, out in trials:
        decision = 1.0 if out > meta else 0.0
        if table.setdefault(code, decision) != decision:
            raise OffsetError(f"two trials at code {code} disagree")

    def density(code):
        if code not in table:
            raise OffsetError(f"the deck ran no trial at code {code}")
        return table[code]
    return density


# Path of the DC sweeps

class Sweep:
    """Waypoints of every driven variable along the sweep's index, one point at a time."""

    NAMES = ("clock", "force", "vf", "vin")

    def __init__(self):
        self.points = [dict(clock=1.0, force=0.0, vf=0.0, vin=0.0)]
        self.marks = {}

    def move(self, points, **targets):
        """Move the named variables linearly to their targets over this many points."""
        start = dict(self.points[-1])
        for step in range(1, points + 1):
            point = dict(start)
            for name, target in targets.items():
                point[name] = start[name] + (target - start[name]) * step / points
            self.points.append(point)

    def mark(self, name):
        """Start a segment that a measurement reads."""
        self.marks[name] = [len(self.points) - 1, None]

    def end(self, name):
        self.marks[name][1] = len(self.points) - 1

    def segment(self, name):
        if name not in self.marks or self.marks[name][1] is None:
            raise OffsetError(f"the path has no segment {name}")
        first, last = self.marks[name]
        return slice(first, last + 1)

    def breakpoints(self, name):
        """Index and value where the variable's slope changes, the pwl of its source."""
        values = [point[name] for point in self.points]
        if len(values) == 1:
            return [(0, values[0]), (1, values[0])]
        kept = [0]
        for k in range(1, len(values) - 1):
            if abs((values[k + 1] - values[k]) - (values[k] - values[k - 1])) > 1e-12:
                kept.append(k)
        kept.append(len(values) - 1)
        return [(k, values[k]) for k in kept]


def bench_path():
    """One path for both decks, so that their circuits and mismatch are the same.

    It starts with the latches tracking at zero input, where the trim deck's trials sit. The
    input sweep finds the untrimmed trips, and then the latches hold with their outputs forced
    for the metastable points.
    """
    path = Sweep()
    steps = int(round(2 * INPUT_SPAN / INPUT_STEP))
    path.move(steps // 2, vin=-INPUT_SPAN)
    path.mark("input")
    path.move(steps, vin=INPUT_SPAN)
    path.end("input")
    path.move(steps // 2, vin=0.0)
    path.move(MOVE_POINTS, force=1.0)
    path.move(MOVE_POINTS, clock=-1.0)
    path.move(MOVE_POINTS, vf=-FORCE_SPAN)
    path.mark("force")
    path.move(int(round(2 * FORCE_SPAN / FORCE_STEP)), vf=FORCE_SPAN)
    path.end("force")
    return path


# Deck

def pwl(path, name):
    points = ", ".join(f"{index}, {value:.9g}" for index, value in path.breakpoints(name))
    return f"pwl(v(path), {points})"


def circuit(path):
    """Front end with the calibration short, clock buffers, six slicers and their DACs."""
    lines = [
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "iref 0 iref 250u",
        "rref iref 0 1meg",
        "xbias iref vbn 0 bias",
        "",
        "* far end, calibration short on, lowest boost code as in training",
        "* The far end is a floating differential source behind its 50 ohm resistors, DC-coupled",
        "* to the pads, so that the sweep reaches the pads with no common-mode current.",
        "bsrcp srcp srcm v=0.5*v(vin)",
        "bsrcn srcm srcn v=0.5*v(vin)",
        "rsp srcp padp 50",
        "rsn srcn padn 50",
        "xpadp padp vcc 0 esd_pad",
        "xpadn padn vcc 0 esd_pad",
        "xterm padp padn vtt vdd vcc vdd 0 rx_term",
        "xctle padp padn outp outn 0 0 0 0 vbn vcc vdd 0 ctle",
        "cwctlep outp 0 30f",
        "cwctlen outn 0 30f",
        "",
        "* a clock buffer for each half, held by a current across its terminated pins",
        "* One buffer gives the two halves opposite phases, so each half gets its own and both",
        "* halves track or hold together.",
        "xcke clkinpe clkinne ckep cken ckxep ckxen ckdep ckden vbn vcc 0 clk_buf",
        "xcko clkinpo clkinno ckxop ckxon ckop ckon ckdop ckdon vbn vcc 0 clk_buf",
        f"bclke clkinpe clkinne i={CLOCK_CURRENT:g}*v(clock)",
        f"bclko clkinno clkinpo i={CLOCK_CURRENT:g}*v(clock)",
        "",
        "* path of the sweeps",
        "vpath path 0 0",
    ]
    for name in Sweep.NAMES:
        lines.append(f"bpath_{name} {name} 0 v={pwl(path, name)}")

    lines += ["", "* codes, two's complement bits",
              ".func bitof(n, k) {floor((n + 256)/2^k) - 2*floor((n + 256)/2^(k + 1))}"]
    for k in range(SLICERS):
        lines.append(f"vcode{k} code{k} 0 0")
        for bit in range(CODE_BITS):
            lines.append(f"bc{k}{bit} c{k}{bit} 0 v={{vdd}}*bitof(v(code{k}), {bit})")

    lines += ["", "* slicers on the equaliser outputs, DACs, output loads and output forcing"]
    for k in range(SLICERS):
        clock = "ckep cken" if k in EVEN else "ckop ckon"
        bits = " ".join(f"c{k}{bit}" for bit in reversed(range(CODE_BITS)))
        lines += [
            f"xs{k} outp outn {clock} qp{k} qn{k} thp{k} thn{k} vbn vcc 0 slicer",
            f"xd{k} {bits} thp{k} thn{k} vbn vcc vdd 0 slicer_dac",
            f"clp{k} qp{k} 0 8f",
            f"cln{k} qn{k} 0 8f",
            f"bf{k} qp{k} qn{k} i={FORCE_CONDUCTANCE:g}*v(force)*(v(qp{k}) - v(qn{k}) - v(vf))",
        ]
    return "\n".join(lines)


def outputs():
    return [f"out{k}" for k in range(SLICERS)]


def write_outputs(name):
    return [*(f"let out{k} = v(qp{k}) - v(qn{k})" for k in range(SLICERS)),
            "let slicer_in = v(outp) - v(outn)",
            f"wrdata {name}.txt {' '.join(outputs())} slicer_in v(vin) v(vf)"]


def session_body(path, nodesets, options):
    """The circuit of every analysis of a sample, with its start and solver options."""
    return "\n".join(part for part in (nodesets, circuit(path), options) if part)


def search_commands(path):
    return "\n".join(["destroy all", f"dc vpath 0 {len(path.points) - 1} 1", *write_outputs("offset_search")])


def trial_commands(codes):
    """Operating point of all six slicers at their codes, at the first point of the path."""
    lines = ["destroy all", "alter vpath dc = 0", *(f"alter vcode{k} dc = {codes[k]}" for k in range(SLICERS))]
    lines += [AWAY_FROM_START if any(codes.values()) else AT_START, "op"]
    return "\n".join(lines)


def trial_readout():
    lines = [*(f"let trial{k} = v(qp{k}) - v(qn{k})" for k in range(SLICERS)),
             *(f"let code{k} = v(code{k})" for k in range(SLICERS))]
    lines += [f"print trial{k} code{k}" for k in range(SLICERS)]
    return "\n".join(lines)


def stepping_circuit(path):
    """The circuit with each DAC bit at vdd times a level source, which the code steps switch."""
    def level_source(found):
        slicer, bit = found[1], found[2]
        return f"vf{slicer}{bit} f{slicer}{bit} 0 0\nbc{slicer}{bit} c{slicer}{bit} 0 v={{vdd}}*v(f{slicer}{bit})"

    text, count = BIT_SOURCE.subn(level_source, circuit(path))
    if count != SLICERS * CODE_BITS:
        raise OffsetError(f"the circuit has {count} bit sources, not {SLICERS * CODE_BITS}")
    return text


def stepping_body(path, nodesets):
    return "\n".join(part for part in (nodesets, stepping_circuit(path), SOLVERS[0]) if part)


def bits_of(code):
    """The DAC's eight bits of a two's complement code, lowest first."""
    return [((code + 256) >> bit) & 1 for bit in range(CODE_BITS)]


def step_readout(start):
    """Outputs and codes at the end of the code step that began at `start`, and each output's drift.

    The code is read back from the bit nodes themselves.
    """
    lines = ["let last = length(time) - 1", "let stepped_to = time[last]"]
    for k in range(SLICERS):
        weights = " + ".join(f"{2 ** bit}*v(c{k}{bit})[last]" for bit in range(CODE_BITS - 1))
        lines += [f"let out{k} = v(qp{k}) - v(qn{k})",
                  f"meas tran early{k} find out{k} at={start + STEP_EARLY:.9g}",
                  f"let trial{k} = out{k}[last]",
                  f"let code{k} = ({weights} - {2 ** (CODE_BITS - 1)}*v(c{k}{CODE_BITS - 1})[last])/v(vdd)[last]",
                  f"let drift{k} = trial{k} - early{k}"]
    lines += ["print stepped_to", *(f"print trial{k} code{k} drift{k}" for k in range(SLICERS))]
    return "\n".join(lines)


class Chain:
    """The code steps of a sample as segments of one transient, each run on from the last.

    The transient starts from the operating point at code 0, which converges, and each segment
    switches the bits to the trial's code at STEP_AT into it and stops STEP_STOP after its start.
    A bit's source gets only its next edge, since a source holds its first level up to its first
    point. A transient that had to find that operating point again for every step spent most of
    the step's time on it (11 to 16 s at ss, against about 2 s for a segment).

    The first quiet check stopped at its bit edges with timestep too small in each of the five ss
    samples that stepped, also with the edges staggered or under Gear integration, while eleven
    segments that toggled one bit ran through. The same codes passed as the first segment of a
    new transient, so Tries.step runs such a trial again from code 0.
    """

    def __init__(self, session):
        self.session = session
        self.segments = 0
        self.levels = {(k, bit): 0 for k in range(SLICERS) for bit in range(CODE_BITS)}

    def full(self):
        return self.segments >= STEP_SEGMENTS

    def step(self, name, codes, meta):
        start = self.segments * STEP_STOP
        edge = start + STEP_AT
        lines = ["delete all"]
        for k in range(SLICERS):
            for bit, level in enumerate(bits_of(codes[k])):
                if self.levels[(k, bit)] == level:
                    continue
                lines.append(f"alter @vf{k}{bit}[pwl] = [ {edge:.9g} {self.levels[(k, bit)]} "
                             f"{edge + STEP_EDGE:.9g} {level} ]")
                self.levels[(k, bit)] = level
        lines.append(f"stop when time > {start + STEP_STOP:.9g}")
        if self.segments == 0:
            lines += [AT_START, f"tran {STEP_LIMIT / 5:g} {STEP_SEGMENTS * STEP_STOP:g} 0 {STEP_LIMIT:g}"]
        else:
            lines.append("resume")
        self.segments += 1
        self.session.send("\n".join(lines), step=f"{name}_step")

        # Check where the segment stopped, then the codes and settling
        text = self.session.send(step_readout(start))
        found = STEPPED_TO.search(text)
        end = start + STEP_STOP
        if not found or not end <= float(found[1]) <= end + 2 * STEP_LIMIT:
            raise OffsetError(f"{name}: the code step stopped at {found[1] if found else 'no time'}, "
                              f"not just after {end:g} s")
        return read_stepped(text, codes, meta)


STEPPED_TO = re.compile(r"^stepped_to = (\S+)\s*$", re.M)
DRIFT = re.compile(r"^drift(\d) = (\S+)\s*$", re.M)


def read_stepped(text, codes, meta):
    """Outputs {slicer: volts} at the end of a code step, after checking codes and settling.

    Outputs crept by up to 0.6 mV between 40 and 60 ns and by under 20 uV between 80 and 100 ns
    (ss samples 3 and 9). An output counts as settled when its drift stays within SETTLED or
    within SETTLED_SHARE of its distance from the metastable point, so that neither the decision
    nor a trip near zero can move.
    """
    outputs = read_trial(text, codes)
    drift = {}
    for slicer, value in DRIFT.findall(text):
        try:
            drift[int(slicer)] = float(value)
        except ValueError:
            raise OffsetError(f"unreadable drift of slicer {slicer}: {value}") from None
    for k in range(SLICERS):
        if k not in drift or not np.isfinite(drift[k]):
            raise OffsetError(f"the code step printed no drift of slicer {k}")
        if abs(drift[k]) > max(SETTLED, SETTLED_SHARE * abs(outputs[k] - meta[k])):
            raise OffsetError(f"slicer {k} moved {drift[k] * 1e3:.3f} mV over the last "
                              f"{(STEP_STOP - STEP_EARLY) * 1e9:g} ns of its code step")
    return outputs


def read_sweep(folder, name, path):
    """Outputs of the sweep along the path, after checking its points and driven sources."""
    names = [*outputs(), "slicer_in", "v(vin)", "v(vf)"]
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", names)
    scale = next(key for key in data if key not in names)
    points = len(path.points)
    if len(data[scale]) != points or not np.allclose(data[scale], np.arange(points)):
        raise OffsetError(f"{name}: the sweep has {len(data[scale])} points of {points}")
    for variable in ("vin", "vf"):
        expected = np.array([point[variable] for point in path.points])
        if not np.allclose(data[f"v({variable})"], expected, atol=1e-6):
            raise OffsetError(f"{name}: {variable} does not follow the path")
    return data


PRINTED = re.compile(r"^(trial|code)(\d) = (\S+)\s*$", re.M)


def read_trial(text, codes):
    """Outputs {slicer: volts} that a trial deck printed, after checking its codes."""
    found = {}
    for kind, slicer, value in PRINTED.findall(text):
        try:
            found[(kind, int(slicer))] = float(value)
        except ValueError:
            raise OffsetError(f"unreadable {kind} of slicer {slicer}: {value}") from None
    outputs = {}
    for k in range(SLICERS):
        if ("trial", k) not in found or ("code", k) not in found:
            raise OffsetError(f"the trial printed no output of slicer {k}")
        if abs(found[("code", k)] - codes[k]) > 1e-6:
            raise OffsetError(f"slicer {k} ran at code {found[('code', k)]:g}, not {codes[k]}")
        if not np.isfinite(found[("trial", k)]):
            raise OffsetError(f"slicer {k} has no output")
        outputs[k] = found[("trial", k)]
    return outputs


def successive_trials(meta, evaluate):
    """The trials that rx_train's search makes, all six slicers in step; {slicer: [(code, output)]}.

    evaluate(codes) returns every slicer's output at those codes. With the noise of a static
    deck at zero, the 3/4 and the 1/4 search make the same trials, so one search serves both,
    followed by the two quiet checks.
    """
    result = {k: 0 for k in range(SLICERS)}
    trials = {k: [] for k in range(SLICERS)}
    for step in range(CODE_BITS):
        codes = {k: to_code(result[k] | (0x80 >> step)) for k in range(SLICERS)}
        outputs = evaluate(codes)
        for k in range(SLICERS):
            trials[k].append((codes[k], outputs[k]))
            if outputs[k] > meta[k]:
                result[k] |= 0x80 >> step
    for k in range(SLICERS):
        if result[k] < QUIET_STEP or result[k] > 255 - QUIET_STEP:
            raise OffsetError(f"slicer {k}: trim code {to_code(result[k])} leaves no room for the quiet "
                              "checks (range fault)")
    for shift in (QUIET_STEP, -QUIET_STEP):
        codes = {k: to_code(result[k] + shift) for k in range(SLICERS)}
        outputs = evaluate(codes)
        for k in range(SLICERS):
            trials[k].append((codes[k], outputs[k]))
    return trials


class OperatingPointError(SpiceError):
    pass


class Tries:
    """The ngspice sessions of one sample, one for each solver set and start that it needs.

    The stored start comes first under each solver set, then no start at all: tt sample 3 failed a
    quiet-check trial from the start under both sets and converged under KLU without it. The
    search runs every try and a trial only the first. A session opens when its try is first needed
    and closes when an analysis in it fails, so that no later analysis starts from what the
    failure left. The code steps run in a session of their own.
    """

    def __init__(self, corner, path, nodesets):
        self.corner = corner
        self.bodies = [session_body(path, nodesets, options) for options in SOLVERS]
        self.bodies.append(session_body(path, "", SOLVERS[0]))
        self.names = [f"'{options}' from the stored start" for options in SOLVERS] + [f"'{SOLVERS[0]}' with no start"]
        self.stepping = stepping_body(path, nodesets)
        self.sessions = {}
        self.opened = 0
        self.chain = None

    def open(self, body, about):
        self.opened += 1
        name = f"offset_session{self.opened}"
        session = Session(self.corner, name, body)
        print(f"{name}: {about}", flush=True)
        session.send("\n".join(SETUP))
        return session

    def session(self, number):
        if number not in self.sessions:
            self.sessions[number] = self.open(self.bodies[number], f"under {self.names[number]}")
        return self.sessions[number]

    def step(self, name, codes, meta):
        """Outputs at the codes after a code step, in the sample's running transient.

        A segment that fails starts the transient again from code 0 once, as one step from there.
        """
        for attempt in range(2):
            if self.chain is None or self.chain.full():
                self.end_chain()
                self.chain = Chain(self.open(self.stepping, f"under '{SOLVERS[0]}' from the stored start, "
                                                           "code steps in one transient"))
            try:
                return self.chain.step(name, codes, meta)
            except (SpiceError, OffsetError):
                if attempt or self.chain.segments == 1:
                    raise

            # Name the failure in own words, as signoff voids a run that prints ngspice's
            print(f"{name}: the running transient stopped in this code step (see {self.chain.session.name}.log), "
                  "so it runs again from code 0", flush=True)
            self.end_chain()

    def end_chain(self):
        if self.chain:
            self.chain.session.close()
            self.chain = None

    def drop(self, number):
        session = self.sessions.pop(number, None)
        if session:
            session.close()

    def close(self):
        for number in list(self.sessions):
            self.drop(number)
        self.end_chain()

    def solve(self, name, commands, limit=None):
        """Session of the first try whose analysis converges, and that try's number.

        The first `limit` tries run, all where it is None. When the analysis fails under each,
        OperatingPointError is raised.
        """
        for attempt, number in enumerate(range(len(self.bodies))[:limit]):
            session = self.session(number)
            label = name if attempt == 0 else f"{name}_{attempt}"
            print(f"running {label} at {self.corner.name}", flush=True)
            try:
                session.send(commands, step=label)
                return session, number
            except SpiceError:
                if not any(text in session.answer for text in FAILED_OP):
                    raise
            print(f"{label}: operating point failed under {self.names[number]}", flush=True)
            self.drop(number)
        raise OperatingPointError(f"{name}: operating point failed under every try it had")


def corner_trials(tries, path, data, meta):
    """evaluate(codes) of the sample, one operating point a trial in the sessions of `tries`.

    All six slicers at code 0 sit exactly where the search starts, so that trial is read from the
    search's first point. A trial whose operating point fails under the first solver set from the
    stored start runs as a code step, and so do the later trials of the sample. At ss a failed try
    cost 12 to 15 s and a chained code step about 2 s, where an operating point that converges
    costs 4 to 9 s, and a sample whose first try failed once mostly failed it again.
    """
    if path.points[0] != dict(clock=1.0, force=0.0, vf=0.0, vin=0.0):
        raise OffsetError("the path does not start where the trials run")
    start = {k: float(data[f"out{k}"][0]) for k in range(SLICERS)}
    count = [0]
    stepping = [False]

    def evaluate(codes):
        count[0] += 1
        name = f"offset_trial{count[0]}"
        labels = " ".join(str(codes[k]) for k in range(SLICERS))
        if not any(codes.values()):
            print(f"{name}: codes all 0, read from the first point of the search", flush=True)
            return dict(start)
        try:
            if not stepping[0]:
                try:
                    session, _ = tries.solve(name, trial_commands(codes), limit=1)
                    return read_trial(session.send(trial_readout()), codes)
                except OperatingPointError:
                    print(f"{name}: no operating point at codes {labels}, so this and every later trial of the "
                          "sample run as a code step", flush=True)
                    stepping[0] = True
            print(f"running {name}_step at {tries.corner.name}", flush=True)
            return tries.step(name, codes, meta)
        except SpiceError as error:
            raise SpiceError(f"trial at codes {labels}: {error}") from None
    return evaluate


# Evaluation

def gain_at(inputs, out, where):
    """Slope of the output over the input between the two sweep points either side of `where`."""
    inputs, out = np.asarray(inputs), np.asarray(out)
    k = int(np.searchsorted(inputs, where))
    if k == 0 or k == len(inputs):
        raise OffsetError("the point lies outside the sweep")
    return (out[k] - out[k - 1]) / (inputs[k] - inputs[k - 1])


def refer(source, slicer_in, at):
    """Slicer input at source value `at` less its value at zero source input, by interpolation.

    The equaliser output must rise with the source over the whole sweep, which also holds zero.
    """
    source, slicer_in = np.asarray(source, dtype=float), np.asarray(slicer_in, dtype=float)
    if source.ndim != 1 or source.shape != slicer_in.shape or len(source) < 2 or not np.all(np.isfinite(slicer_in)):
        raise OffsetError("no equaliser output to refer to")
    if np.any(np.diff(source) <= 0):
        raise OffsetError("the source does not rise along the sweep")
    if np.any(np.diff(slicer_in) <= 0):
        raise OffsetError("the equaliser output does not rise with the source")
    for value in (at, 0.0):
        if not source[0] <= value <= source[-1]:
            raise OffsetError(f"source {value * 1e3:g} mV lies outside the sweep")
    return float(np.interp(at, source, slicer_in) - np.interp(0.0, source, slicer_in))


def evaluate_search(data, path):
    """Metastable point, untrimmed trip at the slicer input and gain at that trip of every slicer.

    Each trip is found in the source and then taken to the slicer input through the equaliser
    output of the same sweep, relative to zero source input, so that the equaliser's own offset
    counts. The gain runs from the slicer input to the latch output.
    """
    meta, untrimmed, gain = {}, {}, {}
    held, tracked = path.segment("force"), path.segment("input")
    source, slicer_in = data["v(vin)"][tracked], data["slicer_in"][tracked]
    for k in range(SLICERS):
        out = data[f"out{k}"]
        try:
            meta[k] = metastable_point(data["v(vf)"][held], out[held])
        except OffsetError as error:
            raise OffsetError(f"slicer {k}: no metastable point within {FORCE_SPAN * 1e3:g} mV ({error})") from None
        try:
            at = trip(source, out[tracked], meta[k])
        except OffsetError as error:
            raise OffsetError(f"slicer {k}: no trip at code 0 within {INPUT_SPAN * 1e3:g} mV of the source "
                              f"({error})") from None
        untrimmed[k] = refer(source, slicer_in, at)
        gain[k] = gain_at(slicer_in, out[tracked], float(np.interp(at, source, slicer_in)))
        if gain[k] <= 0:
            raise OffsetError(f"slicer {k}: the output falls with the input at its trip")
    return meta, untrimmed, gain


def evaluate_trim(trials, meta, gain):
    """Trim code by the logic's rule from the deck's trials, and the trip at that code.

    The trip at the trim code lies within one code step of zero input, where the trial ran. It is
    taken from that trial's output and the latch's gain at its untrimmed trip, the same output
    level. Against a 0.25 mV input sweep at the trim code this differed by at most 3 uV in 24
    slicers at tt.
    """
    codes, residual = {}, {}
    for k in range(SLICERS):
        try:
            codes[k] = trim_search(trial_density(trials[k], meta[k]))
        except OffsetError as error:
            raise OffsetError(f"slicer {k}: {error}") from None
        out = dict(trials[k])[codes[k]]
        residual[k] = -(out - meta[k]) / gain[k]
    return codes, residual


def report(meta, untrimmed, codes, residual):
    """Table of every slicer, then the two figures, worst of six."""
    lines = ["slicer  untrimmed/mV  trim code  residual/mV  metastable/mV"]
    for k in range(SLICERS):
        lines.append(f"{k:6d}  {untrimmed[k] * 1e3:12.3f}  {codes[k]:9d}  {residual[k] * 1e3:11.3f}  "
                     f"{meta[k] * 1e3:13.3f}")
    lines.append(f"untrimmed_mv = {max(abs(value) for value in untrimmed.values()) * 1e3:.3f}")
    lines.append(f"residual_mv = {max(abs(value) for value in residual.values()) * 1e3:.3f}")
    return "\n".join(lines)


# Runs

def stored_start(corner_name, table=None):
    table = Path(table or START_TABLE)
    if not table.is_file():
        raise SpiceError(f"no start table {table}: run make offset-start")
    found = read_table(table).get(corner_name)
    if not found:
        raise SpiceError(f"{table} holds no start for {corner_name}: run make offset-start")
    return found


def measure_sample(corner, start):
    path = bench_path()
    print(f"path of {len(path.points)} points", flush=True)
    tries = Tries(corner, path, start_nodesets(start))
    try:
        tries.solve("offset_search", search_commands(path))
        data = read_sweep(corner.folder, "offset_search", path)
        meta, untrimmed, gain = evaluate_search(data, path)
        trials = successive_trials(meta, corner_trials(tries, path, data, meta))
    finally:
        tries.close()
    codes, residual = evaluate_trim(trials, meta, gain)
    return meta, untrimmed, codes, residual


def write_start(corner):
    """Operating point at the start of every path, nominal models, as a stored start column."""
    body = "\n".join([circuit(bench_path()), OPTIONS, ".control", "op", "wrnodev offset_op.txt", "quit", ".endc"])
    corner.run("offset_start", body, minutes=20)
    found = {node: volts for node, volts in read_operating_point(corner.folder / "offset_op.txt").items()
             if not DRIVEN.fullmatch(node)}
    table = corner.folder / "offset_start.txt"
    write_table(table, {corner.name: found}, ["Operating point of the offset bench at the start of its paths"])
    print(f"wrote {table}", flush=True)
    print(f"start_nodes = {len(found)}", flush=True)


START_HEADER = [
    "Operating points of the offset bench at the start of its paths, the stored start of each sample",
    "Generated by `make offset-start` and `make offset-start-crossed` (python3 -m suweq.offset --start at each corner, then --merge-start)",
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.offset")
    parser.add_argument("--start", action="store_true", help="write this corner's nominal start")
    parser.add_argument("--merge-start", nargs="+", metavar="TABLE", help="merge start columns into the table")
    arguments = parser.parse_args(argv)
    try:
        if arguments.merge_start:
            lane.merge_starts(arguments.merge_start, START_TABLE, START_HEADER)
            return 0
        corner = Corner()
        if arguments.start:
            write_start(corner)
            return 0
        figures = measure_sample(corner, stored_start(corner.name))
    except (SpiceError, OffsetError, measure.MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr, flush=True)
        return 1
    print(report(*figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
