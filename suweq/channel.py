"""RLGC channel models"""

import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

IMPEDANCE = 50.0
REFERENCE_FREQUENCY = 8e9
TRANSIENT_DELAY = 1e-9
SECTION_LOSS_LIMIT_DB = 1.0

# Pole frequencies of the R-L and G-C branches, shared by both loss laws
POLES = np.logspace(7, 11, 6)


def _branch_shape(frequency, poles):
    """Response (jf/fk)/(1 + jf/fk) of each R||L or G-C branch, 1 at high frequency."""
    ratio = 1j * np.asarray(frequency, dtype=float)[..., None] / poles
    return ratio / (1 + ratio)


def _unit_fit(low, high, law):
    """Branch weights whose real part follows law(f) from low to high, exact at 8 GHz."""
    frequency = np.logspace(np.log10(low), np.log10(high), 400)
    target = law(frequency)
    basis = _branch_shape(frequency, POLES).real
    weights, _ = nnls(basis / target[:, None], np.ones_like(target))
    at_reference = _branch_shape(REFERENCE_FREQUENCY, POLES).real @ weights
    return weights * law(REFERENCE_FREQUENCY) / at_reference


# Branch weights for loss ~ sqrt(f) (skin) and ~ f (dielectric), each 1 at 8 GHz
SKIN_WEIGHTS = _unit_fit(1e7, 3e10, lambda f: np.sqrt(np.asarray(f) / REFERENCE_FREQUENCY))
DIELECTRIC_WEIGHTS = _unit_fit(1e8, 3e10, lambda f: np.asarray(f) / REFERENCE_FREQUENCY)


# Two-port blocks with ABCD matrices and SPICE lines

@dataclass
class SeriesArm:
    resistance: float
    inductance: float
    branches: list = field(default_factory=list)   # (R, L) pairs in parallel, in series

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        z = self.resistance + 1j * omega * self.inductance
        for r, l in self.branches:
            z = z + 1j * omega * l * r / (r + 1j * omega * l)
        return z

    def abcd(self, frequency):
        z = self.impedance(frequency)
        one, zero = np.ones_like(z), np.zeros_like(z)
        return np.array([[one, z], [zero, one]])

    def netlist(self, name, node_in, node_out):
        elements = []
        if self.resistance > 0:
            elements.append(("r", self.resistance))
        elements.append(("l", self.inductance))
        elements += [("b", branch) for branch in self.branches]
        lines, node = [], node_in
        for index, (kind, value) in enumerate(elements):
            end = node_out if index == len(elements) - 1 else f"{name}_{index}"
            if kind == "r":
                lines.append(f"r{name}_{index} {node} {end} {value:.6g}")
            elif kind == "l":
                lines.append(f"l{name}_{index} {node} {end} {value:.6g}")
            else:
                lines.append(f"r{name}_{index} {node} {end} {value[0]:.6g}")
                lines.append(f"l{name}_{index} {node} {end} {value[1]:.6g}")
            node = end
        return lines


@dataclass
class ShuntArm:
    capacitance: float
    branches: list = field(default_factory=list)   # (G, C) pairs in series, to ground

    def admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        y = 1j * omega * self.capacitance
        for g, c in self.branches:
            y = y + 1j * omega * c * g / (g + 1j * omega * c)
        return y

    def abcd(self, frequency):
        y = self.admittance(frequency)
        one, zero = np.ones_like(y), np.zeros_like(y)
        return np.array([[one, zero], [y, one]])

    def netlist(self, name, node, ground):
        lines = [f"c{name} {node} {ground} {self.capacitance:.6g}"]
        for index, (g, c) in enumerate(self.branches):
            lines.append(f"r{name}_{index} {node} {name}_{index} {1 / g:.6g}")
            lines.append(f"c{name}_{index} {name}_{index} {ground} {c:.6g}")
        return lines


@dataclass
class LosslessLine:
    delay: float
    impedance: float = IMPEDANCE

    def abcd(self, frequency):
        theta = 2 * np.pi * np.asarray(frequency, dtype=float) * self.delay
        cos, sin = np.cos(theta) + 0j, np.sin(theta) + 0j
        return np.array([[cos, 1j * self.impedance * sin], [1j * sin / self.impedance, cos]])

    def netlist(self, name, node_in, node_out, ground):
        # rel=10 thins the line's breakpoints to keep long lane runs fast
        return [f"t{name} {node_in} {ground} {node_out} {ground} z0={self.impedance:.6g} "
                f"td={self.delay:.6g} rel=10"]


@dataclass
class OpenStub:
    """Open via stub as a lumped L-C ladder, since ngspice's T element stalls on an 11 ps open line."""

    delay: float
    impedance: float
    resistance: float
    sections: int = 8

    def _section(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        inductance = self.impedance * self.delay / self.sections
        capacitance = self.delay / self.impedance / self.sections
        series = 1j * omega * inductance
        shunt = 1j * omega * capacitance
        one, zero = np.ones_like(series), np.zeros_like(series)
        return np.einsum("ijf,jkf->ikf", np.array([[one, series], [zero, one]]),
                         np.array([[one, zero], [shunt, one]]))

    def admittance(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        chain = np.broadcast_to(np.eye(2, dtype=complex)[:, :, None], (2, 2, frequency.size)).copy()
        section = self._section(frequency)
        for _ in range(self.sections):
            chain = np.einsum("ijf,jkf->ikf", chain, section)
        # Open end: the input admittance of the ladder is C/A, seen through the series resistance
        ladder = chain[1, 0] / chain[0, 0]
        return ladder / (1 + self.resistance * ladder)

    def abcd(self, frequency):
        y = self.admittance(frequency)
        one, zero = np.ones_like(y), np.zeros_like(y)
        return np.array([[one, zero], [y, one]])

    def netlist(self, name, node, ground):
        lines, tap = [], node
        if self.resistance > 0:
            tap = f"{name}_tap"
            lines.append(f"r{name} {node} {tap} {self.resistance:.6g}")
        inductance = self.impedance * self.delay / self.sections
        capacitance = self.delay / self.impedance / self.sections
        for k in range(self.sections):
            lines.append(f"l{name}_{k} {tap if k == 0 else f'{name}_{k}'} {name}_{k + 1} {inductance:.6g}")
            lines.append(f"c{name}_{k} {name}_{k + 1} {ground} {capacitance:.6g}")
        return lines


def cascade(blocks, frequency):
    """ABCD product of two-port blocks, first block at the input."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    total = np.broadcast_to(np.eye(2, dtype=complex)[:, :, None], (2, 2, frequency.size)).copy()
    for block in blocks:
        m = block.abcd(frequency)
        total = np.einsum("ijf,jkf->ikf", total, m)
    return total


def s21_of(blocks, frequency, impedance=IMPEDANCE):
    """S21 between matched source and load of the given impedance."""
    (a, b), (c, d) = cascade(blocks, frequency)
    return 2 / (a + b / impedance + c * impedance + d)


@dataclass
class Ladder:
    """Symmetric T sections: half arm, shunt, full arm, ..., shunt, half arm."""

    sections: int
    series: SeriesArm
    shunt: ShuntArm

    def blocks(self):
        half = SeriesArm(self.series.resistance / 2, self.series.inductance / 2,
                         [(r / 2, l / 2) for r, l in self.series.branches])
        arms = [half]
        for index in range(self.sections):
            arms.append(self.shunt)
            arms.append(half if index == self.sections - 1 else self.series)
        return arms

    def s21(self, frequency):
        return s21_of(self.blocks(), frequency)


@dataclass(frozen=True)
class ChannelSpec:
    """One side of a differential channel in the odd mode, with its loss target."""

    name: str
    length: float                        # m
    delay_per_length: float              # s/m
    dc_resistance: float                 # ohm/m
    loss_db: float                       # insertion loss at 8 GHz
    dielectric_share: float              # part of the line's loss at 8 GHz due to the dielectric
    sections: int = 20
    section_delay: float = 5e-12
    connector_inductance: float = 0.0
    connector_capacitance: float = 0.0   # split in two halves around the inductance
    stub_delay: float = 0.0              # open via stub, quarter-wave notch at 1/(4 delay)
    stub_impedance: float = IMPEDANCE
    stub_resistance: float = 0.0

    def check(self):
        finite = [self.length, self.delay_per_length, self.dc_resistance, self.loss_db,
                  self.dielectric_share, self.section_delay, self.connector_inductance,
                  self.connector_capacitance, self.stub_delay, self.stub_impedance,
                  self.stub_resistance]
        if not all(np.isfinite(finite)):
            raise ValueError(f"channel {self.name}: every value must be finite")
        if self.length <= 0:
            raise ValueError(f"channel {self.name}: length must be positive, not {self.length} m")
        if self.delay_per_length <= 0 or self.section_delay <= 0:
            raise ValueError(f"channel {self.name}: delays must be positive")
        if self.dc_resistance < 0:
            raise ValueError(f"channel {self.name}: negative DC resistance")
        if self.loss_db <= 0:
            raise ValueError(f"channel {self.name}: the loss target must be positive, "
                             f"not {self.loss_db} dB")
        if not 0 <= self.dielectric_share <= 1:
            raise ValueError(f"channel {self.name}: dielectric share {self.dielectric_share} "
                             "is outside 0 to 1")
        if not isinstance(self.sections, (int, np.integer)) or self.sections < 1:
            raise ValueError(f"channel {self.name}: sections must be a positive integer")
        if self.connector_inductance < 0 or self.connector_capacitance < 0:
            raise ValueError(f"channel {self.name}: negative connector L or C")
        if self.stub_delay < 0 or self.stub_resistance < 0 or self.stub_impedance <= 0:
            raise ValueError(f"channel {self.name}: negative stub delay or resistance, "
                             "or a stub impedance that is not positive")
        if self.sections * self.section_delay >= self.length * self.delay_per_length:
            raise ValueError(f"channel {self.name}: the ladder's delay "
                             f"{self.sections * self.section_delay * 1e12:.0f} ps is not below "
                             f"the line's {self.length * self.delay_per_length * 1e12:.0f} ps")


@dataclass
class Channel:
    spec: ChannelSpec
    skin: float          # ohm/m at 8 GHz
    conductance: float   # S/m at 8 GHz
    ladder: Ladder

    @property
    def name(self):
        return self.spec.name

    @property
    def delay(self):
        return self.spec.length * self.spec.delay_per_length

    @property
    def ladder_delay(self):
        return self.spec.sections * self.spec.section_delay

    @property
    def loss_tangent(self):
        capacitance = self.spec.delay_per_length / IMPEDANCE
        return self.conductance / (2 * np.pi * REFERENCE_FREQUENCY * capacitance)

    @property
    def notch_frequency(self):
        """Deepest local minimum of |S21| from 10 to 40 GHz, near 1/(4 td) of the stub."""
        if self.spec.stub_delay <= 0:
            return None
        frequency = np.linspace(10e9, 40e9, 3001)
        magnitude = np.abs(self.s21(frequency, "full"))
        inner = np.nonzero((magnitude[1:-1] < magnitude[:-2]) & (magnitude[1:-1] < magnitude[2:]))[0] + 1
        return float(frequency[inner[np.argmin(magnitude[inner])]]) if inner.size else None

    def line_delay(self, form):
        if form == "full":
            return self.delay - self.ladder_delay
        if form == "tran":
            return TRANSIENT_DELAY
        raise ValueError(f"unknown channel form {form!r}: use 'full' or 'tran'")

    def groups(self, form="full"):
        spec = self.spec
        groups = [("bulk delay", [LosslessLine(self.line_delay(form))]),
                  ("loss ladder", self.ladder.blocks())]
        if spec.connector_inductance > 0:
            connector = [SeriesArm(0.0, spec.connector_inductance)]
            if spec.connector_capacitance > 0:
                half = ShuntArm(spec.connector_capacitance / 2)
                connector = [half] + connector + [half]
            groups.append(("connector", connector))
        elif spec.connector_capacitance > 0:
            groups.append(("connector", [ShuntArm(spec.connector_capacitance)]))
        if spec.stub_delay > 0:
            groups.append(("via stub", [OpenStub(spec.stub_delay, spec.stub_impedance,
                                                 spec.stub_resistance)]))
        return groups

    def blocks(self, form="full"):
        return [block for _, group in self.groups(form) for block in group]

    def s21(self, frequency, form="full"):
        return s21_of(self.blocks(form), frequency)

    def loss_db(self, frequency=None, form="full"):
        frequency = REFERENCE_FREQUENCY if frequency is None else frequency
        loss = -20 * np.log10(np.abs(self.s21(frequency, form)))
        return float(loss[0]) if np.ndim(frequency) == 0 else loss

    def netlist(self, form="full"):
        spec = self.spec
        title = f"chan_{spec.name}_{form}"
        lines = [f"* {spec.name} channel, {form} length, one side in the odd mode",
                 f"* {spec.length:g} m, {spec.loss_db:g} dB at "
                 f"{REFERENCE_FREQUENCY / 1e9:g} GHz, "
                 f"lossless line {self.line_delay(form) * 1e9:.4g} ns",
                 f".subckt {title} in out gnd"]
        groups = self.groups(form)
        blocks = [block for _, group in groups for block in group]
        last = max(index for index, block in enumerate(blocks)
                   if isinstance(block, (SeriesArm, LosslessLine)))
        node, index = "in", 0
        for label, group in groups:
            lines.append(f"* {label}")
            for block in group:
                if isinstance(block, SeriesArm):
                    end = "out" if index == last else f"n{index}"
                    lines += block.netlist(f"s{index}", node, end)
                    node = end
                elif isinstance(block, LosslessLine):
                    end = "out" if index == last else f"n{index}"
                    lines += block.netlist(f"{index}", node, end, "gnd")
                    node = end
                else:
                    lines += block.netlist(f"p{index}", node, "gnd")
                index += 1
        lines.append(f".ends {title}")
        return "\n".join(lines) + "\n"


def _ladder(spec, skin, conductance):
    """Balanced ladder for per-length skin resistance and conductance at 8 GHz.

    With the bulk delay taken out, the line's own R would dwarf each section's jwL and leave the
    ladder mismatched by 15 to 20 %, so reflections would move with the lossless line's delay.
    Each section therefore splits the line's loss evenly between its series R-L branches and
    its shunt G-C branches, every series branch being Z0^2 times its shunt twin. The ladder stays
    matched to 50 ohm while its loss follows the skin (sqrt f) and dielectric (f) laws with
    their causal phase.
    """
    section_length = spec.length / spec.sections
    inductance = IMPEDANCE * spec.section_delay
    capacitance = spec.section_delay / IMPEDANCE

    # Split one section's loss at 8 GHz by law, in neper
    skin_loss = skin / (2 * IMPEDANCE) * section_length
    dielectric_loss = conductance * IMPEDANCE / 2 * section_length
    neper = skin_loss * SKIN_WEIGHTS + dielectric_loss * DIELECTRIC_WEIGHTS

    # Build twin branches, half the loss in each arm
    series_branches, shunt_branches = [], []
    for weight, pole in zip(neper, POLES):
        if weight > 0:
            resistance = IMPEDANCE * weight
            series_branches.append((resistance, resistance / (2 * np.pi * pole)))
            shunt_branches.append((weight / IMPEDANCE, weight / IMPEDANCE / (2 * np.pi * pole)))
    series = SeriesArm(spec.dc_resistance * section_length, inductance, series_branches)
    return Ladder(spec.sections, series, ShuntArm(capacitance, shunt_branches))


def build(spec):
    """Fit the per-length loss terms so that the full channel meets its loss target at 8 GHz."""
    spec.check()
    frequency = REFERENCE_FREQUENCY

    def channel_for(level):
        # level is the matched line's loss in neper at 8 GHz
        skin = 2 * IMPEDANCE * level * (1 - spec.dielectric_share) / spec.length
        conductance = 2 * level * spec.dielectric_share / (IMPEDANCE * spec.length)
        return Channel(spec, skin, conductance, _ladder(spec, skin, conductance))

    def excess_loss(level):
        return channel_for(level).loss_db(frequency) - spec.loss_db

    # Check the target against the fixed parts and the section limit
    floor = channel_for(0.0).loss_db(frequency)
    if floor >= spec.loss_db:
        raise ValueError(f"channel {spec.name}: DC resistance, connector and stub already lose "
                         f"{floor:.2f} dB at {frequency / 1e9:g} GHz, above the "
                         f"{spec.loss_db:g} dB target")
    ceiling_db = SECTION_LOSS_LIMIT_DB * spec.sections
    if spec.loss_db - floor > ceiling_db:
        raise ValueError(f"channel {spec.name}: {spec.loss_db:g} dB needs more than "
                         f"{SECTION_LOSS_LIMIT_DB:g} dB a section from {spec.sections} sections, "
                         "so the ladder cannot make it")

    # Bracket and solve for the line loss
    top = (spec.loss_db - floor) / 8.686
    while excess_loss(top) < 0:
        top *= 1.25
        if top > 2 * ceiling_db / 8.686:
            raise ValueError(f"channel {spec.name}: the ladder cannot reach {spec.loss_db:g} dB "
                             f"at {frequency / 1e9:g} GHz")
    return channel_for(brentq(excess_loss, 0.0, top, xtol=1e-12))


# The two channels of the lane: 0.15 m of stripline on a mid-loss laminate, and 5 m of
# 30 AWG twinax with foamed dielectric, a connector and a via stub at the receiving end
SHORT = ChannelSpec(
    name="short", length=0.15, delay_per_length=6.4e-9, dc_resistance=8.0,
    loss_db=4.0, dielectric_share=0.5, sections=8)

LONG = ChannelSpec(
    name="long", length=5.0, delay_per_length=4.2e-9, dc_resistance=0.35,
    loss_db=16.0, dielectric_share=0.15, sections=16,
    connector_inductance=0.3e-9, connector_capacitance=0.1e-12,
    stub_delay=11e-12, stub_impedance=45.0, stub_resistance=3.0)

SPECS = {"short": SHORT, "long": LONG}
FORMS = ("full", "tran")


@lru_cache(maxsize=None)
def channel(name):
    if name not in SPECS:
        raise ValueError(f"unknown channel {name!r}: use one of {sorted(SPECS)}")
    return build(SPECS[name])


def s21(name, frequency, form="full"):
    """Analytic S21 of a named channel between 50 ohm ends."""
    return channel(name).s21(frequency, form)


def write_netlists(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in SPECS:
        model = channel(name)
        for form in FORMS:
            path = folder / f"chan_{name}_{form}.sp"
            path.write_text(model.netlist(form))
            paths.append(path)
    return paths


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m suweq.channel OUTDIR", file=sys.stderr)
        return 2
    for path in write_netlists(argv[0]):
        print(f"wrote {path}")
    for name in SPECS:
        model = channel(name)
        for form in FORMS:
            print(f"{name} {form}: {model.loss_db(form=form):.2f} dB at "
                  f"{REFERENCE_FREQUENCY / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
