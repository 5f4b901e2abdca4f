"""Lane model from small-signal and block data"""

import argparse
import json
import os
import pickle
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, ndtri

from . import channel, logic, measure, pda, plots, prbs
from .keyed import file_digest, held
from .decisions import SLICERS, LaneParams, ModelError, params_from_json, params_to_dict
from .spice import Corner, SpiceError, values

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
TX_SWING = 0.4              # V per side, open circuit
TX_EDGE = 20e-12            # 0-100 % ramp
TX_PAD = 150e-15            # F per side
SOURCE_IMPEDANCE = 50.0     # ohm per side
COUPLING = 100e-9           # F per side, between channel and pad
CODES = range(16)
# Mode codes from the mode table, held once in the logic bench's table
# The long mode runs at code 12, the best worst-corner margin in voltage and time together. The
# short mode runs at code 3, because dLev + |h1| at code 4 leaves the trim no room in the error
# slicer's DAC range at ss_cold.
BOOST = logic.BOOST

# AC and noise sweeps
SWEEP_START = 1e6
SWEEP_STOP = 50e9
POINTS_PER_DECADE = 40

# Pulse record and the cursors that the eyes count
# The equaliser and the AC coupling leave a tail of many hundred UI. Every eye, budget and bathtub
# sums the cursors up to POSTCURSORS, where doubling the count moves the long channel's eye at ss by
# 0.4 %. The record holds twice that after the long channel's 21 ns, so the tail that wraps round
# the periodic record stays small.
TIME_STEP = UI / 64
DURATION = 4096 * UI
PRECURSORS = 3
POSTCURSORS = 1024
DECISION_POSTCURSORS = 40   # cursors of the latch-decision model that the logic trains on
BATHTUB_SPAN = 40           # grid steps past each end of the bathtub, room for the jitter's spread

# Budget terms
TARGET_BER = 1e-12
RESIDUAL_OFFSET = 8e-3      # the specification's limit on the trimmed offset, V
CLOCK_JITTER = 0.5e-12      # random clock jitter at the slicers, rms, assumed
TX_SNR_DB = 27.0            # transmitter signal to noise, the usual reference transmitter
TX_DETERMINISTIC_JITTER = 0.05 * UI   # dual-Dirac, peak to peak
TX_RANDOM_JITTER = 0.01 * UI          # rms
# Output duties of clk_buf for 45 % and 55 % at its input (benches/char/clk_duty.sp)
DUTY_FIGURES = ("duty_out_45_pct", "duty_out_55_pct")

# Slicer timing bench
SENSITIVITY_LEVELS = (1e-3, 2e-3, 4e-3, 6e-3, 8e-3, 10e-3, 12e-3, 14e-3, 16e-3, 24e-3)
PREPARE_LEVEL = 64e-3       # previous decision of the sensitivity cases, opposite sign
APERTURE_STEP = 25e-3       # per half eye at the eye limit of the dfe bench
APERTURE_DELAYS = np.arange(-30, -7, 2) * 1e-12
FIRST_EDGE = 20e-12
CLOCK_PERIOD = 2 * UI

HALF_NETS = {"even": "xeven", "odd": "xodd"}
LATCH_INPUT = "xeven.sum_plus"


# Two-port blocks for the transmitter side of the chain

class Series:
    """Series impedance z(frequency)."""

    def __init__(self, impedance):
        self.impedance = impedance

    def abcd(self, frequency):
        z = np.broadcast_to(np.asarray(self.impedance(frequency), dtype=complex), frequency.shape)
        one, zero = np.ones_like(z), np.zeros_like(z)
        return np.array([[one, z], [zero, one]])


class Shunt:
    """Shunt admittance y(frequency) to ground."""

    def __init__(self, admittance):
        self.admittance = admittance

    def abcd(self, frequency):
        y = np.broadcast_to(np.asarray(self.admittance(frequency), dtype=complex), frequency.shape)
        one, zero = np.ones_like(y), np.zeros_like(y)
        return np.array([[one, zero], [y, one]])


def resistor(value):
    return lambda frequency: np.full(frequency.shape, value, dtype=complex)


def capacitor_impedance(value):
    return lambda frequency: 1 / (2j * np.pi * frequency * value)


def capacitor_admittance(value):
    return lambda frequency: 2j * np.pi * frequency * value


def load_voltage(blocks, frequency, load):
    """V_load / V_source for a chain whose first block holds the source impedance."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    (a, b), (_, _) = channel.cascade(blocks, frequency)
    load = np.broadcast_to(np.asarray(load, dtype=complex), frequency.shape)
    return load / (a * load + b)


def transmitter_chain(name, form="full"):
    """Half circuit of the odd mode: source resistor, TX pad, channel, coupling capacitor."""
    return ([Series(resistor(SOURCE_IMPEDANCE)), Shunt(capacitor_admittance(TX_PAD))]
            + channel.channel(name).blocks(form) + [Series(capacitor_impedance(COUPLING))])


# Front-end data from the AC and noise runs

class FrontEnd:
    """Measured front end at one corner: input impedance and transfers per boost code."""

    def __init__(self, frequency, impedance, slicer, latch, short_impedance, short_slicer,
                 short_latch):
        self.frequency = np.asarray(frequency, dtype=float)
        self.impedance = impedance
        self.slicer = slicer
        self.latch = latch
        self.short_impedance = short_impedance
        self.short_slicer = short_slicer
        self.short_latch = short_latch
        if self.frequency.size < 10 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("the front-end sweep must rise and hold at least 10 points")
        for table in (impedance, slicer, latch, short_impedance, short_slicer, short_latch):
            for code, response in table.items():
                if np.shape(response) != self.frequency.shape or not np.all(np.isfinite(response)):
                    raise ModelError(f"front-end response of code {code} is garbled")

    def codes(self):
        return sorted(self.slicer)

    def responses(self, code, shorted=False):
        """Input impedance, pad-to-slicer and pad-to-latch transfers of one code."""
        if shorted:
            tables = (self.short_impedance, self.short_slicer, self.short_latch)
        else:
            tables = (self.impedance, self.slicer, self.latch)
        if code not in tables[0]:
            raise ModelError(f"no front-end data for boost code {code}"
                             f"{' with cal_short asserted' if shorted else ''}")
        return tuple(table[code] for table in tables)


def interpolate(frequency, measured_frequency, response):
    """Complex response between sweep points, from log magnitude and unwrapped phase.

    Below the sweep the first point is held, and above it the response is zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    low, high = measured_frequency[0], measured_frequency[-1]
    where = np.log(np.clip(frequency, low, high))
    axis = np.log(measured_frequency)
    magnitude = np.exp(np.interp(where, axis, np.log(np.abs(response))))
    phase = np.interp(where, axis, np.unwrap(np.angle(response)))
    result = magnitude * np.exp(1j * phase)
    result[frequency > high * (1 + 1e-9)] = 0
    return result


def system_response(name, front, code, frequency, node="slicer", form="full", shorted=False):
    """Differential source EMF to the slicer or latch input, channel and front end included.

    Hold every term at the sweep's first frequency below it. The coupling capacitors' corner
    near 16 kHz would otherwise null the DC bin and spread the pulse's area over the periodic
    record as a baseline error, which peak distortion would count as ISI.
    """
    frequency = np.asarray(frequency, dtype=float)
    evaluated = np.maximum(frequency, front.frequency[0])
    impedance, slicer, latch = front.responses(code, shorted)
    transfer = {"slicer": slicer, "latch": latch}[node]
    load = interpolate(evaluated, front.frequency, impedance) / 2
    pad = load_voltage(transmitter_chain(name, form), evaluated, load)
    return pad * interpolate(evaluated, front.frequency, transfer)


def pulse(name, front, code, node="slicer", form="full", shorted=False):
    """One bit of the bench transmitter (differential EMF 2 * TX_SWING) at the chosen node."""
    response = lambda frequency: system_response(name, front, code, frequency, node, form, shorted)
    return pda.pulse_response(response, UI, rise_time=TX_EDGE, amplitude=2 * TX_SWING,
                              time_step=TIME_STEP, duration=DURATION)


def peak_distortion(t, waveform):
    """Peak-distortion eye with h1 cancelled, over the stated cursors."""
    return pda.pda(t, waveform, UI, dfe_taps=1, span=(PRECURSORS, POSTCURSORS))


def sampled_cursors(t, waveform, instant, before=PRECURSORS, after=DECISION_POSTCURSORS):
    """h[-before..after] sampled at instant + k * UI."""
    times = instant + np.arange(-before, after + 1) * UI
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ModelError("the cursors fall outside the pulse record")
    return np.interp(times, t, waveform)


def best_instant(t, waveform, result):
    """Absolute time of the best peak-distortion sampling phase."""
    return float(t[int(np.argmax(waveform))] + result.phase)


# Noise

def integrated_noise(frequency, density):
    """rms of a one-sided density in V/sqrt(Hz), trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("noise density and frequency must be equal-length arrays of 2 or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise density is garbled")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


# Statistical eye and budgets

def q_factor(ber):
    """Gaussian Q for a one-sided tail probability."""
    return float(-ndtri(ber))


def isi_distribution(cursors, resolution=2e-5):
    """Probability on a voltage grid of sum(h[k] * a[k]) with independent equiprobable a = +-1."""
    cursors = np.asarray(cursors, dtype=float)
    span = float(np.sum(np.abs(cursors)))
    bins = int(np.ceil(span / resolution)) + 1
    grid = (np.arange(2 * bins + 1) - bins) * resolution
    probability = np.zeros(grid.size)
    probability[bins] = 1.0
    for h in cursors:
        shift = int(round(abs(h) / resolution))
        if shift == 0:
            continue
        moved = np.zeros_like(probability)
        moved[shift:] += 0.5 * probability[:-shift]
        moved[:-shift] += 0.5 * probability[shift:]
        probability = moved
    return grid, probability


def log10_ber(main, others, noise_rms, threshold_error=0.0, sensitivity=0.0):
    """log10 of the bit-error rate at one sampling phase.

    A one fails when h0 + ISI + noise stays below threshold_error + sensitivity / 2, and a zero
    when it lies above threshold_error - sensitivity / 2. ISI is symmetric, so both reduce to
    the same tail with the threshold error taken with either sign.
    """
    if noise_rms <= 0:
        raise ModelError("the statistical eye needs a positive noise")
    grid, probability = isi_distribution(others)
    keep = probability > 0
    grid, weights = grid[keep], np.log(probability[keep])
    terms = []
    for error in (threshold_error, -threshold_error):
        limit = error + sensitivity / 2 - main
        terms.append(_logsumexp(weights + log_ndtr((limit - grid) / noise_rms)))
    return float((_logsumexp(np.array(terms)) - np.log(2)) / np.log(10))


def _logsumexp(values):
    top = np.max(values)
    if not np.isfinite(top):
        return top
    return top + np.log(np.sum(np.exp(values - top)))


def phase_rates(t, waveform, centre, noise_rms, threshold_error=0.0, sensitivity=0.0, dfe_taps=1,
                points=128, span=40):
    """Natural log of the BER at each phase of a grid that reaches span steps past one UI around centre.

    The DFE subtracts h1..h[dfe_taps] as sampled at centre, so away from centre the change in
    those cursors is left as ISI.
    """
    step = UI / points
    wide = (np.arange(points + 1 + 2 * span) - points // 2 - span) * step
    index = np.arange(-PRECURSORS, POSTCURSORS + 1)
    cancelled = (index >= 1) & (index <= dfe_taps)
    weights = np.interp(centre + index * UI, t, waveform)[cancelled]
    rates = np.empty(wide.size)
    for n, phase in enumerate(wide):
        taps = np.interp(centre + phase + index * UI, t, waveform)
        main = taps[index == 0][0]
        others = np.concatenate([taps[(index != 0) & ~cancelled], taps[cancelled] - weights])
        rates[n] = log10_ber(main, others, noise_rms, threshold_error, sensitivity) * np.log(10) \
            if main > 0 else np.log(0.5)
    return wide, rates


def jittered(wide, rates, random_rms=0.0, deterministic=0.0, duty=0.0, points=128, span=40):
    """log10 BER over one UI from phase_rates, averaged over the sampling instant's spread.

    The deterministic jitter is a dual Dirac of the given peak-to-peak spread. The two halves
    sample duty apart, each duty / 2 from the clock's phase. Random jitter is a Gaussian of
    random_rms. Every average is taken in the log domain, so that rates far below double
    precision keep their value.
    """
    if min(random_rms, deterministic, duty) < 0:
        raise ModelError("jitter and duty error must not be negative")
    step = UI / points

    def spread(values, shift):
        moved = [np.interp(wide + sign * shift / 2, wide, values) for sign in (-1, 1)]
        return np.logaddexp(*moved) - np.log(2)

    rates = spread(spread(rates, deterministic), duty)
    if random_rms > 0:
        offsets = (np.arange(2 * span + 1) - span) * step
        kernel = -0.5 * (offsets / random_rms) ** 2
        kernel -= _logsumexp(kernel)
        rates = np.array([_logsumexp(rates[n - span:n + span + 1] + kernel)
                          for n in range(span, span + points + 1)])
    else:
        rates = rates[span:span + points + 1]
    return np.minimum(rates, np.log(0.5)) / np.log(10)


def bathtub(t, waveform, centre, noise_rms, jitter_rms, threshold_error=0.0, sensitivity=0.0,
            dfe_taps=1, points=128, span=40, deterministic=0.0, duty=0.0):
    """log10 BER against sampling phase over one UI around centre, jitter and duty error included."""
    wide, rates = phase_rates(t, waveform, centre, noise_rms, threshold_error, sensitivity, dfe_taps,
                              points, span)
    phases = wide[span:span + points + 1]
    return phases, jittered(wide, rates, jitter_rms, deterministic, duty, points, span)


def bathtub_width(phases, log_rates, target=TARGET_BER):
    """Span of phase with the rate below target, edges interpolated; zero if it never is."""
    level = np.log10(target)
    below = log_rates < level
    if not np.any(below):
        return 0.0
    best = int(np.argmin(log_rates))
    low = high = best
    while low > 0 and below[low - 1]:
        low -= 1
    while high < len(phases) - 1 and below[high + 1]:
        high += 1
    left, right = phases[low], phases[high]
    if low > 0:
        left = np.interp(level, [log_rates[low], log_rates[low - 1]], [phases[low], phases[low - 1]])
    if high < len(phases) - 1:
        right = np.interp(level, [log_rates[high], log_rates[high + 1]],
                          [phases[high], phases[high + 1]])
    return float(right - left)


def random_jitter(clock=CLOCK_JITTER, transmitter=TX_RANDOM_JITTER):
    """rms of the clock's and the transmitter's random jitter together, s."""
    return float(np.hypot(clock, transmitter))


def transmitter_noise(cursors, snr_db=TX_SNR_DB):
    """rms at the slicer of the transmitter's noise, V.

    The noise is white from symbol to symbol, 10^(-SNR/20) of the symbol's amplitude, so each
    symbol's noise reaches the slicer through the whole pulse. Its rms there is that share of the
    root-sum-square of the cursors.
    """
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or cursors.size == 0 or not np.all(np.isfinite(cursors)):
        raise ModelError("the cursors must be a non-empty row of finite values")
    if not np.isfinite(snr_db):
        raise ModelError(f"the transmitter's SNR must be finite, not {snr_db}")
    return float(10 ** (-snr_db / 20) * np.sqrt(np.sum(cursors ** 2)))


def jitter_window(deterministic=TX_DETERMINISTIC_JITTER, duty=0.0):
    """Bounded reach of the sampling instant either side of the clock's phase, s.

    The dual Dirac sits deterministic / 2 either side, and each half decides duty / 2 from the
    clock's phase.
    """
    return deterministic / 2 + duty / 2


def jitter_terms(result, window, random_rms):
    """Half eye lost at the worse end of the window, V, and the random jitter's rms in volts there.

    The peak-distortion eye against phase carries the pulse's slope, which turns the timing terms
    into volts.
    """
    if window < 0 or random_rms < 0:
        raise ModelError("the jitter window and the random jitter must not be negative")
    half = result.eyes / 2
    best = result.phase
    ends = np.array([best - window, best + window])
    inside = (result.phases > ends[0]) & (result.phases < ends[1])
    at_ends = np.interp(ends, result.phases, half)
    worst = min(np.min(half[inside], initial=np.inf), *at_ends)
    slope = np.interp(ends[int(np.argmin(at_ends))], result.phases, np.gradient(half, result.phases))
    return float(max(result.eye / 2 - worst, 0.0)), float(abs(slope) * random_rms)


def voltage_budget(noise_rms, lsb, sensitivity, ber=TARGET_BER, tx_noise_rms=0.0, jitter_rms=0.0,
                   jitter=0.0):
    """Terms that one half eye must cover at the slicer input, V.

    The front end's noise, the transmitter's noise and the random jitter in volts are independent
    Gaussians, so they add in power before the Q factor. The bounded jitter adds as it is.
    """
    terms = {
        "noise": q_factor(ber) * float(np.sqrt(noise_rms ** 2 + tx_noise_rms ** 2 + jitter_rms ** 2)),
        "residual_offset": RESIDUAL_OFFSET,
        "dac_quantisation": lsb / 2,
        "sensitivity": sensitivity / 2,
        "jitter": jitter,
    }
    terms["total"] = sum(terms.values())
    return terms


def timing_budget(aperture, jitter_rms=CLOCK_JITTER, ber=TARGET_BER, deterministic=0.0, duty=0.0):
    """Sampling window that the eye must hold open, s."""
    terms = {"aperture": aperture, "deterministic_jitter": deterministic, "duty_cycle": duty,
             "random_jitter": 2 * q_factor(ber) * jitter_rms}
    terms["total"] = sum(terms.values())
    return terms


# Eye for a given pattern

def model_eye(data, sent, codes, phases=65):
    """Eye height at the selected latch input for a repeated pattern and +h1/-h1 DAC codes.

    data holds the latch-input pulse ("latch_pulse", time and volts) and the DAC step at the
    latch input ("latch_step", LSB times summer gain). The pulse is superposed with the bits
    sent (+-1), and the latch that the previous bit selects subtracts its threshold (codes[0]
    after a one, codes[1] after a zero). The height is the best over one UI of phase.
    """
    t, waveform = data["latch_pulse"]
    step = data["latch_step"]
    sent = np.asarray(sent)
    if sent.size < 2 or not np.all((sent == 0) | (sent == 1)):
        raise ModelError("the pattern must hold at least two bits of 0 and 1")
    symbols = 2.0 * sent - 1
    previous = np.roll(sent, 1)
    thresholds = np.where(previous == 1, codes[0] * step, codes[1] * step)
    best = -np.inf
    for phase in np.linspace(-UI / 2, UI / 2, phases):
        index, taps = pda.cursors(t, waveform, UI, phase)
        level = sum(value * np.roll(symbols, k) for k, value in zip(index, taps))
        selected = level - thresholds
        best = max(best, selected[sent == 1].min() - selected[sent == 0].max())
    return float(best)


def threshold_codes(h1, lsb):
    """DAC codes of the +h1 and -h1 slicers, rounded and clipped to the 8-bit range."""
    code = int(np.clip(round(h1 / lsb), -128, 127))
    return code, int(np.clip(-code, -128, 127))


# Decks

def _boost_sources():
    return "\n".join([
        "vb3 b3 0 {vdd*floor(code/8)}",
        "vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}",
        "vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}",
        "vb0 b0 0 {vdd*(code-2*floor(code/2))}",
    ])


def front_end_netlist(code, port=True):
    """Pads, termination, equaliser and both DFE halves with clocks held and DAC codes at 0.

    Without the port, padp and padn are left for the caller to drive.
    """
    zeros = " ".join(["vss"] * 24)
    lines = [
        f".param code={code}",
        ".param shorted=0",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref 0 iref 250u",
        "rref iref 0 1meg",
        "cref iref 0 1p",
        "xbias iref vbn vss bias",
    ]
    if port:
        lines += [
            "* 100 ohm differential port, AC-coupled as on the board",
            "vport srcp srcn dc 0 ac 1",
            "rportp srcp acp 50",
            "rportn srcn acn 50",
            "ccp acp padp 100n",
            "ccn acn padn 100n",
            "rfloat srcn 0 1g",
        ]
    return "\n".join(lines + [
        "xpadp padp vcc vss esd_pad",
        "xpadn padn vcc vss esd_pad",
        "vcal cal 0 {vdd*shorted}",
        "xterm padp padn vtt cal vcc vdd vss rx_term",
        "xctle padp padn ctlep ctlen b3 b2 b1 b0 vbn vcc vdd vss ctle",
        "cwctlep ctlep vss 30f",
        "cwctlen ctlen vss 30f",
        _boost_sources(),
        "* clocks held with the slicers tracking",
        "vckh ckh 0 {vcc-1.0}",
        "vckl ckl 0 {vcc-0.75}",
        f"xeven ctlep ctlen ckh ckl slop slon dep den slep slen erep eren {zeros} vbn vcc vdd vss dfe_half",
        f"xodd ctlep ctlen ckh ckl slep slen dop don slop slon erop eron {zeros} vbn vcc vdd vss dfe_half",
    ])


def _dac_nodesets(prefixes):
    return "\n".join(f".nodeset v({prefix}.{dac}.casp)=1 v({prefix}.{dac}.casn)=1 v({prefix}.{dac}.dump)=1"
                     for prefix in prefixes for dac in ("xdp", "xdn", "xdl"))


PRINTED = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.M)


def operating_point(corner):
    """Nodesets for the AC and noise runs, from the front end's operating point at code 15.

    Where dynamic gmin stepping fails on this point and true gmin stepping is needed (tt,
    about 7 s for each point), every node voltage becomes a nodeset and the later points take
    under a second. Where dynamic stepping succeeds (ss, about 2 s), the DAC nodesets alone are
    kept, because there the full set slows every later point to 13 s.
    """
    body = "\n".join([
        front_end_netlist(BOOST["long"]),
        _dac_nodesets(HALF_NETS.values()),
        ".control",
        "op",
        "set width=300",
        "print all > front_op.txt",
        "quit",
        ".endc",
    ])
    log = corner.run("front_op", body)
    path = corner.folder / "front_op.txt"
    if not path.is_file():
        raise SpiceError("front_op: the operating point was not written")
    nodes = {name: float(value) for name, value in PRINTED.findall(path.read_text())
             if "#" not in name and not name.startswith(("n.", "@")) and not name.endswith("branch")}
    if len(nodes) < 100 or "ctlep" not in nodes:
        raise SpiceError(f"front_op: only {len(nodes)} node voltages read from {path}")
    if re.search(r"dynamic gmin stepping failed", log, re.I):
        print("front_op needed true gmin stepping: every node voltage is a nodeset of the later runs")
        return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in nodes.items())
    print("front_op converged without true gmin stepping: the later runs keep the DAC nodesets alone")
    return _dac_nodesets(HALF_NETS.values())


def front_ac(corner, nodesets):
    """Every boost code, then the mode codes with cal_short asserted, in one AC run."""
    sweep = f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
    latch = f"v({LATCH_INPUT}_p)-v({LATCH_INPUT}_n)"
    lines = [front_end_netlist(BOOST["long"]), nodesets, ".control", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=12"]
    passes = [(code, 0) for code in CODES] + [(code, 1) for code in sorted(set(BOOST.values()))]
    for code, shorted in passes:
        lines += [f"* boost code {code}{', cal_short asserted' if shorted else ''}",
                  *_code_alters(corner, code), f"alter vcal dc = {shorted * _supply(corner, 'vdd')}",
                  sweep,
                  "let zin = (v(padp)-v(padn))/(-i(vport))",
                  "let slicer = (v(ctlep)-v(ctlen))/(v(padp)-v(padn))",
                  f"let latch = ({latch})/(v(padp)-v(padn))",
                  f"wrdata {_ac_file(code, shorted)} zin slicer latch"]
    lines += ["quit", ".endc"]
    run_with_klu(corner, "front_ac", "\n".join(lines))
    return read_front_end(corner.folder, CODES, sorted(set(BOOST.values())))


def run_with_klu(corner, name, body):
    """Run a deck with the KLU solver, and again with Sparse 1.3 where that fails.

    KLU gives the AC responses and the timing bench's outputs of Sparse 1.3 to 1e-8, in half and
    three quarters of the time, but an operating point with HBTs can fail under it.
    """
    try:
        return corner.run(name, ".option klu\n" + body)
    except SpiceError:
        # Keep ngspice's own words out of the line, since signoff voids a run that prints them
        print(f"{name} failed under KLU; running it again with Sparse 1.3", flush=True)
        return corner.run(name, body)


def _supply(corner, name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SpiceError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def _code_alters(corner, code):
    """Boost bits set by alter on their sources.

    alterparam with reset parses the deck again at every pass and took 2.5 times as long.
    """
    high = _supply(corner, "vdd")
    return [f"alter vb{bit} dc = {high if code >> bit & 1 else 0:g}" for bit in range(4)]


def _ac_file(code, shorted):
    return f"front_{'short_' if shorted else ''}{code}.data"


def read_front_end(folder, codes, short_codes):
    """FrontEnd from the AC run's files; a missing or garbled file raises."""
    tables = {key: {} for key in ("impedance", "slicer", "latch", "short_impedance",
                                  "short_slicer", "short_latch")}
    frequency = None
    for shorted, group in ((0, codes), (1, short_codes)):
        prefix = "short_" if shorted else ""
        for code in group:
            data = measure.read_wrdata(Path(folder) / _ac_file(code, shorted), ["zin", "slicer", "latch"])
            if "frequency" not in data:
                raise ModelError(f"{_ac_file(code, shorted)} holds no AC sweep")
            if frequency is None:
                frequency = data["frequency"]
            elif not np.array_equal(frequency, data["frequency"]):
                raise ModelError(f"{_ac_file(code, shorted)} was swept on other frequencies")
            for name, key in (("zin", "impedance"), ("slicer", "slicer"), ("latch", "latch")):
                if not np.iscomplexobj(data[name]):
                    raise ModelError(f"{_ac_file(code, shorted)}: {name} is not complex")
                tables[prefix + key][code] = data[name]
    return FrontEnd(frequency, **tables)


def front_noise(corner, nodesets, codes):
    """Noise density at the slicer input from the pads' 50 ohm source, per boost code.

    Sparse 1.3 must be the solver because KLU gives wrong .noise results in ngspice.
    """
    if re.search(r"^\s*\.option.*\bklu\b", corner.header.read_text(), re.I | re.M):
        raise SpiceError("the corner header selects KLU, which breaks .noise")
    sweep = f"noise v(ctlep,ctlen) vport dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
    lines = [front_end_netlist(BOOST["long"]), nodesets, ".control", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=12"]
    for run, code in enumerate(codes):
        lines += [*_code_alters(corner, code), sweep, f"setplot noise{2 * run + 1}",
                  f"wrdata noise_{code}.data onoise_spectrum"]
    lines += ["quit", ".endc"]
    log = corner.run("front_noise", "\n".join(lines))
    if not re.search(r"Using SPARSE", log, re.I):
        raise SpiceError("front_noise: the log does not show the Sparse 1.3 solver")
    result = {}
    for code in codes:
        data = measure.read_wrdata(corner.folder / f"noise_{code}.data", ["onoise_spectrum"])
        if "frequency" not in data:
            raise ModelError(f"noise_{code}.data holds no noise sweep")
        result[code] = integrated_noise(data["frequency"], np.abs(data["onoise_spectrum"]))
    return result


def _edge(number):
    return FIRST_EDGE + number * CLOCK_PERIOD


def timing_cases():
    """(kind, level, delay) of each case: sensitivity levels of both signs, then step delays."""
    cases = [("sense", sign * level, None) for level in SENSITIVITY_LEVELS for sign in (1, -1)]
    return cases + [("aperture", APERTURE_STEP, delay) for delay in APERTURE_DELAYS]


def slicer_timing_deck(centre, cases):
    """One slicer that meets every case in turn, two clock periods a case.

    The slicer has its DAC at code 0 and a hold latch as its load, and is clocked at 8 GHz
    with 15 ps edges. It holds while clkp is high, so it decides at each rising clkp crossing.
    Case c prepares at edge 2c + 1 with a decision of the other sign (PREPARE_LEVEL, or the
    aperture step's starting level) and is read one UI after edge 2c + 2. Inputs are referred
    to the slicer's systematic threshold (centre).
    """
    points = [(0.0, -cases[0][1] if cases[0][2] is not None else -np.sign(cases[0][1]) * PREPARE_LEVEL)]

    def move(at, level):
        points.extend([(at - 2.5e-12, points[-1][1]), (at + 2.5e-12, level)])

    for number, (_, level, delay) in enumerate(cases):
        prepare, test = _edge(2 * number + 1), _edge(2 * number + 2)
        start = -level if delay is not None else -np.sign(level) * PREPARE_LEVEL
        move(prepare - UI + 5e-12, start)
        move(prepare + 30e-12 if delay is None else test + delay, level)
    end = _edge(2 * len(cases)) + UI + 5e-12
    wave = lambda sign: " ".join(f"{t:.5e} {sign * (centre + v) / 2:.6e}" for t, v in points)
    first = FIRST_EDGE - 7.5e-12
    lines = [
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "ir vcc iref 250u",
        "xb iref vbn 0 bias",
        "vcm cm 0 {vcc-0.42}",
        f"vckp clkp 0 pulse({{vcc-1.0}} {{vcc-0.75}} {first:.4e} 15p 15p 47.5p 125p)",
        f"vckn clkn 0 pulse({{vcc-0.75}} {{vcc-1.0}} {first:.4e} 15p 15p 47.5p 125p)",
        f"vip ip cm pwl({wave(1)})",
        f"vin in cm pwl({wave(-1)})",
        "xs ip in clkp clkn qp qn tp tn vbn vcc 0 slicer",
        "xd 0 0 0 0 0 0 0 0 tp tn vbn vcc vdd 0 slicer_dac",
        "xh qp qn clkp clkn hp hn vbn vcc 0 cml_latch units=8",
        ".nodeset v(xd.casp)=1 v(xd.casn)=1 v(xd.dump)=1",
        f".tran 0.5p {end:.4e}",
        ".control",
        "run",
        "let out = v(qp)-v(qn)",
    ]
    for number in range(len(cases)):
        lines += [f"meas tran p{number} find out at={_edge(2 * number + 1) + UI:.5e}",
                  f"meas tran q{number} find out at={_edge(2 * number + 2) + UI:.5e}"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def slicer_timing(corner, centre):
    """Latch sensitivity and aperture.

    The sensitivity is the least input, either sign, past the slicer's threshold that the
    latch resolves to half its swing one UI after the decision edge, after a decision of the
    other sign at 64 mV. The aperture is the span of input step times, around the decision
    edge, over which a step from -25 mV to +25 mV leaves the output short of half swing at
    that instant. Its middle is the decision offset, the instant the latch samples relative
    to its clock crossing.
    """
    cases = timing_cases()
    log = run_with_klu(corner, "slicer_timing", slicer_timing_deck(centre, cases))
    prepared = np.array([values(log, f"p{n}")[f"p{n}"] for n in range(len(cases))])
    outputs = np.array([values(log, f"q{n}")[f"q{n}"] for n in range(len(cases))])
    signs = np.array([np.sign(level) for _, level, _ in cases])
    if np.any(prepared * signs >= 0):
        bad = [n for n in range(len(cases)) if prepared[n] * signs[n] >= 0]
        raise ModelError(f"slicer_timing: the preparing decision of cases {bad} did not take the other sign")
    return timing_figures(cases, outputs)


def timing_figures(cases, outputs):
    """Sensitivity, aperture and decision offset from the timing bench's outputs."""
    kinds = np.array([kind for kind, _, _ in cases])
    levels = np.array([level for _, level, _ in cases])
    delays = np.array([np.nan if delay is None else delay for _, _, delay in cases])
    sense = kinds == "sense"
    largest = np.abs(levels[sense]).max()
    swing = float(np.min(np.abs(outputs[sense][np.abs(levels[sense]) == largest])))
    if swing <= 0:
        raise ModelError("the slicer did not resolve its largest input")
    half = swing / 2

    # Take the least level resolved, each sign, on the grid itself, because the outputs
    # either side of it are saturated and give nothing to interpolate.
    worst = 0.0
    for sign in (1, -1):
        pick = sense & (np.sign(levels) == sign)
        order = np.argsort(np.abs(levels[pick]))
        magnitude = np.abs(levels[pick])[order]
        resolved = (sign * outputs[pick][order]) >= half
        if not resolved[-1]:
            raise ModelError(f"the slicer does not resolve {sign * magnitude[-1] * 1e3:g} mV")
        first = int(np.argmax(resolved))
        if np.any(~resolved[first:]):
            raise ModelError("the slicer resolves a small input but not a larger one")
        worst = max(worst, float(magnitude[first]))

    # Find the aperture window
    pick = kinds == "aperture"
    order = np.argsort(delays[pick])
    delay, output = delays[pick][order], outputs[pick][order]
    if not (output[0] >= half and output[-1] <= -half):
        raise ModelError("the aperture sweep does not span both decisions")
    # Bound the window by whole grid steps, because a regenerating latch flips between two
    # neighbouring delays and interpolating there would report a fraction of the grid.
    early = float(delay[np.nonzero(output >= half)[0][-1]])
    late = float(delay[np.nonzero(output <= -half)[0][0]])
    middle = _first_crossing(delay, output, 0.0)
    return {"sensitivity": worst, "aperture": late - early, "decision_offset": middle,
            "swing": swing}


def _first_crossing(x, y, level):
    below = np.nonzero(y <= level)[0]
    k = int(below[0])
    if k == 0:
        return float(x[0])
    return float(np.interp(level, [y[k], y[k - 1]], [x[k], x[k - 1]]))


# Corner model

def block_figures(corner):
    """DAC, summer and clock-path data of the corner."""
    dac = values(corner.run_deck(ROOT / "benches/char/slicer_dac.sp"), "dac_lsb_mv", "summer_gain",
                 "offset_mv")
    clock = values(corner.run_deck(ROOT / "benches/char/clk_delay.sp"), "clk_delay_ps")
    duty = values(corner.run_deck(ROOT / "benches/char/clk_duty.sp"), *DUTY_FIGURES)
    return {"lsb": dac["dac_lsb_mv"] * 1e-3, "summer_gain": dac["summer_gain"],
            "threshold": dac["offset_mv"] * 1e-3, "clk_delay": clock["clk_delay_ps"] * 1e-12,
            "duty_error": duty_error(duty)}


def duty_error(figures):
    """Shift of the odd half's decision from half a clock period after the even half's, s.

    The worse of the two input duties counts. The budgets place the clock's phase midway, so each
    half decides half this shift from it.
    """
    for name, sign in zip(DUTY_FIGURES, (-1, 1)):
        if name not in figures:
            raise ModelError(f"clk_duty: no {name}")
        value = figures[name]
        if not np.isfinite(value) or not 0 < value < 100:
            raise ModelError(f"clk_duty: {name} = {value} is not a duty")
        if sign * (value - 50) <= 0:
            raise ModelError(f"clk_duty: {name} = {value:.2f} % lies on the wrong side of 50 %")
    return max(abs(figures[name] - 50) for name in DUTY_FIGURES) / 100 * CLOCK_PERIOD


def code_eye(name, front, code, blocks, timing, noise_rms):
    """Slicer pulse, peak distortion, both budgets and bathtub of one channel at one boost code."""
    t, at_slicer = pulse(name, front, code, "slicer")
    result = peak_distortion(t, at_slicer)
    instant = best_instant(t, at_slicer, result)
    tx_noise = transmitter_noise(sampled_cursors(t, at_slicer, instant, after=POSTCURSORS))
    duty, rms = blocks["duty_error"], random_jitter()

    # Budgets in volts and in time
    loss, jitter_volts = jitter_terms(result, jitter_window(duty=duty), rms)
    budget = voltage_budget(noise_rms, blocks["lsb"], timing["sensitivity"], tx_noise_rms=tx_noise,
                            jitter_rms=jitter_volts, jitter=loss)
    window = timing_budget(timing["aperture"], rms, deterministic=TX_DETERMINISTIC_JITTER, duty=duty)

    # Bathtub with and without the jitter
    # The timing margin is the jittered bathtub's width less the aperture. Adding 2 Q sigma of the
    # random jitter to a width already read at the noise's own Q would count the BER twice.
    threshold_error = RESIDUAL_OFFSET + blocks["lsb"] / 2
    wide, rates = phase_rates(t, at_slicer, instant, float(np.hypot(noise_rms, tx_noise)),
                              threshold_error, timing["sensitivity"], span=BATHTUB_SPAN)
    phases = wide[BATHTUB_SPAN:-BATHTUB_SPAN]
    log_rates = jittered(wide, rates, rms, TX_DETERMINISTIC_JITTER, duty, span=BATHTUB_SPAN)
    open_width = bathtub_width(phases, jittered(wide, rates, span=BATHTUB_SPAN))
    width = bathtub_width(phases, log_rates)
    centre = int(np.argmin(np.abs(phases)))
    return {"pulse": (t, at_slicer), "pda": result, "instant": instant, "budget": budget,
            "margin": result.eye / 2 - budget["total"], "tx_noise_rms": tx_noise,
            "jitter_volts_rms": jitter_volts, "timing_budget": window, "open_width": open_width,
            "timing_margin": width - timing["aperture"], "bathtub": (phases, log_rates),
            "ber_log10": float(log_rates[centre]), "eye_width_ber": width}


def channel_model(name, front, blocks, timing, noise_rms):
    """Pulses, peak distortion, budgets and latch-decision parameters of one channel."""
    code = BOOST[name]
    eye = code_eye(name, front, code, blocks, timing, noise_rms)
    t, at_slicer = eye["pulse"]
    result, instant = eye["pda"], eye["instant"]
    _, at_latch = pulse(name, front, code, "latch")
    latch_result = peak_distortion(t, at_latch)
    latch_instant = best_instant(t, at_latch, latch_result)

    # Sample every code at the mode's phase
    cursors = {}
    for other in front.codes():
        _, waveform = pulse(name, front, other, "slicer")
        cursors[other] = sampled_cursors(t, waveform, instant).tolist()
    _, shorted = pulse(name, front, code, "slicer", shorted=True)
    short_cursors = sampled_cursors(t, shorted, instant).tolist()

    params = LaneParams(
        corner=blocks["corner"], channel=name, ui=UI, main=PRECURSORS, cursors=cursors,
        short_cursors=short_cursors, lsb=blocks["lsb"], offsets=[-blocks["threshold"]] * len(SLICERS),
        noise_rms=noise_rms, sensitivity=timing["sensitivity"],
        notes={
            "generated": "python3 -m suweq.model (model from block runs of this corner, drawn cells extracted)",
            "cursors": f"front_ac AC run (pads, rx_term, ctle, both dfe_half loads, clocks held) "
                       f"times the {name} channel's full-length ABCD chain with the bench transmitter, "
                       f"sampled at the best peak-distortion phase of code {code}",
            "short_cursors": f"front_ac pass with cal_short asserted at code {code}, same phase",
            "lsb": "slicer_dac bench (dac_lsb_mv)",
            "offsets": "slicer_dac bench (offset_mv), the systematic threshold at code 0, same for all six",
            "noise_rms": f"front_noise .noise run at code {code}, slicer input, "
                         f"{SWEEP_START:g} to {SWEEP_STOP:g} Hz",
            "sensitivity": "slicer_timing bench, half swing one UI after the decision edge",
            "error_positions": "decisions.ERROR_POSITIONS, the lane's stated constant (errpath bench)",
        })
    return {
        "params": params, "pda": result, "latch_pda": latch_result, "instant": instant,
        "latch_instant": latch_instant, "pulse": (t, at_slicer), "latch_pulse": (t, at_latch),
        "latch_step": blocks["lsb"] * blocks["summer_gain"], "budget": eye["budget"],
        "timing_budget": eye["timing_budget"], "timing_margin": eye["timing_margin"],
        "open_width": eye["open_width"], "tx_noise_rms": eye["tx_noise_rms"],
        "jitter_volts_rms": eye["jitter_volts_rms"], "bathtub": eye["bathtub"],
        "ber_log10": eye["ber_log10"], "eye_width_ber": eye["eye_width_ber"], "margin": eye["margin"],
    }


def corner_model(corner):
    """Everything the lane bench needs from the model at one corner."""
    nodesets = operating_point(corner)
    front = front_ac(corner, nodesets)
    noise = front_noise(corner, nodesets, sorted(set(BOOST.values())))
    blocks = block_figures(corner)
    blocks["corner"] = corner.name
    timing = slicer_timing(corner, blocks["threshold"])
    channels = {name: channel_model(name, front, blocks, timing, noise[BOOST[name]])
                for name in BOOST}

    # Time the long channel's transient form for the lane
    # The clock crossing at the slicer pins sits decision_offset after the instant at the
    # slicer input that the latch samples.
    t, at_latch = pulse("long", front, BOOST["long"], "latch", form="tran")
    tran = peak_distortion(t, at_latch)
    _, at_slicer = pulse("long", front, BOOST["long"], "slicer", form="tran")
    tran_slicer = peak_distortion(t, at_slicer)
    crossing = best_instant(t, at_slicer, tran_slicer) - timing["decision_offset"]
    return {
        "corner": corner.name, "front": front, "noise": noise, "blocks": blocks, "timing": timing,
        "channels": channels,
        "params": {name: data["params"] for name, data in channels.items()},
        "clk_delay": blocks["clk_delay"],
        "sample_time_tran": best_instant(t, at_latch, tran),
        "clock_crossing_tran": crossing,
        "lane_eye_data": {"latch_pulse": (t, at_latch),
                          "latch_step": blocks["lsb"] * blocks["summer_gain"]},
        "pda_long_tran": tran_slicer,
    }


# Corner models shared by the benches of one build
# The lane, lane_short and model benches each need the model of their corner, built from the same
# block runs. The first bench of a corner builds it and stores it under a key of every input that
# the block runs and the model code read, and a later bench with the same inputs reads it back.
CACHE = ROOT / "build" / "model_cache"
KEYED_FILES = [ROOT / "suweq" / f"{name}.py" for name in
               ("model", "pda", "channel", "decisions", "spice", "measure", "logic", "prbs")] \
    + sorted((ROOT / "benches" / "char").glob("*.sp"))
KEYED_ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
                     "SIGNOFF_VCC")


def model_key(corner):
    """Digest of the corner's header, cells, includes, model code and block decks, comments left out."""
    seed = corner.name + "".join(f"\n{name}={os.environ.get(name, '')}" for name in KEYED_ENVIRONMENT)
    return file_digest([corner.header, corner.netlist, *corner.includes, *KEYED_FILES], seed, comments="*",
                       length=32)


def shared_corner_model(corner, cache=CACHE):
    """corner_model(corner), built once for each set of inputs and read back by later benches."""
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = model_key(corner)
    stored = cache / f"{key}.pickle"

    # Hold the key's lock while building, so that a bench of the same corner waits and reads
    with held(cache / f"{key}.lock"):
        if stored.is_file():
            found = pickle.loads(stored.read_bytes())
            print(f"model of {corner.name} read from {stored}, built by the block runs in {found['built_in']}",
                  flush=True)
            return found
        found = corner_model(corner)
        found["built_in"] = str(corner.folder)
        partial = stored.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(found))
        partial.replace(stored)
        print(f"model of {corner.name} stored as {stored}", flush=True)
        return found


# JSON snapshot

def to_json(params_by_channel, command):
    corners = sorted({params.corner for params in params_by_channel.values()})
    document = {"generated": f"generated by `{command}` through signoff at corner "
                             f"{', '.join(corners)}, model from block runs, drawn cells extracted; do not edit"}
    document.update({name: params_to_dict(params) for name, params in params_by_channel.items()})
    return json.dumps(document, indent=1) + "\n"


def write_params(path, params_by_channel, command):
    Path(path).write_text(to_json(params_by_channel, command))
    return path


# Bench

def report(model):
    """The model bench's figures."""
    blocks, timing = model["blocks"], model["timing"]
    print(f"dac_lsb_mv = {blocks['lsb'] * 1e3:.3f}")
    print(f"summer_gain = {blocks['summer_gain']:.4f}")
    print(f"slicer_threshold_mv = {blocks['threshold'] * 1e3:.3f}")
    print(f"clk_delay_ps = {blocks['clk_delay'] * 1e12:.2f}")
    print(f"clk_duty_error_ps = {blocks['duty_error'] * 1e12:.2f}")
    print(f"latch_sensitivity_mv = {timing['sensitivity'] * 1e3:.3f}")
    print(f"latch_aperture_ps = {timing['aperture'] * 1e12:.2f}")
    print(f"decision_offset_ps = {timing['decision_offset'] * 1e12:.2f}")
    for name, data in model["channels"].items():
        result = data["pda"]
        budget = data["budget"]
        print(f"{name} channel at boost code {BOOST[name]}:")
        print(f"h0_{name}_mv = {result.h0 * 1e3:.2f}")
        print(f"h1_{name}_mv = {result.h1 * 1e3:.2f}")
        print(f"residual_isi_{name}_mv = {result.residual_isi * 1e3:.2f}")
        print(f"pda_eye_{name}_mv = {result.eye * 1e3:.2f}")
        print(f"pda_width_{name}_ui = {result.eye_width:.3f}")
        print(f"latch_h0_{name}_mv = {data['latch_pda'].h0 * 1e3:.2f}")
        print(f"noise_rms_{name}_mv = {data['params'].noise_rms * 1e3:.3f}")
        print(f"tx_noise_rms_{name}_mv = {data['tx_noise_rms'] * 1e3:.3f}")
        print(f"jitter_rms_{name}_mv = {data['jitter_volts_rms'] * 1e3:.3f}")
        for term in ("noise", "residual_offset", "dac_quantisation", "sensitivity", "jitter"):
            print(f"budget_{term}_{name}_mv = {budget[term] * 1e3:.2f}")
        print(f"budget_{name}_mv = {budget['total'] * 1e3:.2f}")
        print(f"half_eye_margin_{name}_mv = {data['margin'] * 1e3:.2f}")
        for term in ("aperture", "deterministic_jitter", "duty_cycle", "random_jitter"):
            print(f"timing_{term}_{name}_ps = {data['timing_budget'][term] * 1e12:.2f}")
        print(f"timing_budget_{name}_ps = {data['timing_budget']['total'] * 1e12:.2f}")
        print(f"open_width_{name}_ui = {data['open_width'] / UI:.3f}")
        print(f"timing_margin_{name}_ui = {data['timing_margin'] / UI:.3f}")
        print(f"ber_width_{name}_ui = {data['eye_width_ber'] / UI:.3f}")
        print(f"ber_estimate_{name}_log10 = {data['ber_log10']:.1f}")
        print(f"sample_time_{name}_ps = {data['latch_instant'] * 1e12:.2f}")
    long_eye = model["channels"]["long"]["pda"].eye
    tran_eye = model["pda_long_tran"].eye
    print(f"pda_eye_long_tran_mv = {tran_eye * 1e3:.2f}")
    print(f"channel_forms_pct = {100 * abs(tran_eye - long_eye) / long_eye:.2f}")
    print(f"sample_time_tran_ps = {model['sample_time_tran'] * 1e12:.2f}")
    print(f"clock_crossing_tran_ps = {model['clock_crossing_tran'] * 1e12:.2f}")
    codes = threshold_codes(model["channels"]["long"]["pda"].h1, blocks["lsb"])
    eye = model_eye(model["lane_eye_data"], prbs.prbs7(127), codes)
    print(f"codes +h1 {codes[0]}, -h1 {codes[1]} for the PRBS7 eye")
    print(f"model_eye_prbs7_mv = {eye * 1e3:.2f}")
    print(f"assumed: transmitter SNR {TX_SNR_DB:g} dB, deterministic jitter "
          f"{TX_DETERMINISTIC_JITTER / UI:g} UI peak to peak (dual Dirac), random jitter "
          f"{TX_RANDOM_JITTER / UI:g} UI rms from the transmitter and {CLOCK_JITTER * 1e12:g} ps rms "
          f"from the clock, Gaussian front-end noise at the slicer input as above (summer and latch "
          f"noise not included), residual offset {RESIDUAL_OFFSET * 1e3:g} mV, cursors "
          f"-{PRECURSORS} to {POSTCURSORS}, BER target {TARGET_BER:g} (Q = {q_factor(TARGET_BER):.3f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.model")
    parser.add_argument("--export", metavar="PATH", help="write both channels' LaneParams as JSON")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parents = [ROOT / "blocks" / f"{name}.sp" for name in ("dfe_half",)]
    corner = Corner(folder=folder, includes=parents)

    model = shared_corner_model(corner)
    report(model)
    for name, data in model["channels"].items():
        phases, log_rates = data["bathtub"]
        path = plots.bathtub_plot(corner.folder / f"bathtub_{name}.png", phases, log_rates, UI,
                                  f"{name} channel, code {BOOST[name]}, {corner.name}, budget's noise and jitter")
        print(f"wrote {path}")

    # Train the logic on each mode's model
    # The row holds the long mode, which the lane runs. The short mode's result is printed beside it.
    times = {}
    for name, params in model["params"].items():
        trained = logic.train(params, corner.folder / f"logic_{name}", channel_mode=name)
        print(f"{name} channel training: {trained['status']}, boost {trained['boost']}, "
              f"h1 {trained['h1']}, dLev {trained['dlev']}, codes {trained['codes']}")
        if trained["status"] == "trained" and trained["training_us"] is not None:
            times[name] = trained["training_us"]
            print(f"training_{name}_us = {times[name]:.2f}")
    if "long" not in times:
        raise ModelError("the logic did not train on the long channel's model")
    print(f"training_us = {times['long']:.2f}")

    if arguments.export:
        command = f"python3 -m suweq.model --export {arguments.export}"
        path = write_params(ROOT / arguments.export if not Path(arguments.export).is_absolute()
                            else arguments.export, model["params"], command)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    # Run the module under its own name, so that a stored model names its classes by it and the
    # lane bench can read it back
    from suweq import model as named
    try:
        sys.exit(named.main())
    except (SpiceError, measure.MeasureError, logic.LogicError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
