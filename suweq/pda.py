"""Pulse response and peak-distortion analysis"""

from dataclasses import dataclass

import numpy as np


def _finite_array(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _positive(name, value):
    if not np.isscalar(value) or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _waveform(t, pulse, ui):
    ui = _positive("ui", ui)
    t = _finite_array("t", t)
    pulse = _finite_array("pulse", pulse)
    if t.size != pulse.size:
        raise ValueError(f"t has {t.size} samples but pulse has {pulse.size}")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly and hold at least two samples")
    if t[-1] - t[0] < ui:
        raise ValueError("the record is shorter than one UI")
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError("the pulse has no positive main cursor")
    return t, pulse, ui, t[peak]


def pulse_response(s21_func, ui, rise_time=None, amplitude=1.0, time_step=None, duration=None):
    """Response to one UI of +amplitude through s21_func, by FFT.

    The bit is a trapezoid that starts at t = 0, with linear 0-100 % edges of rise_time (a quarter
    UI unless given) and a width of exactly one UI at half height. The source and load are the
    reference impedance of s21_func, so the result is the load voltage for an incident wave of
    the given amplitude. The record is periodic over duration (512 UI unless given) and must
    hold the channel's whole delay and tail.
    """
    ui = _positive("ui", ui)
    rise_time = _positive("rise_time", 0.25 * ui if rise_time is None else rise_time)
    if rise_time >= ui:
        raise ValueError(f"rise time {rise_time:g} s leaves no flat top in a UI of {ui:g} s")
    if not np.isscalar(amplitude) or not np.isfinite(amplitude) or amplitude == 0:
        raise ValueError(f"amplitude must be finite and non-zero, not {amplitude!r}")
    time_step = _positive("time_step", ui / 64 if time_step is None else time_step)
    duration = _positive("duration", 512 * ui if duration is None else duration)
    if duration < 8 * ui:
        raise ValueError("duration must cover at least 8 UI")

    # Build the trapezoid's spectrum
    count = int(np.ceil(duration / time_step / 2)) * 2
    frequency = np.fft.rfftfreq(count, time_step)
    spectrum = (amplitude * ui * np.sinc(frequency * ui) * np.sinc(frequency * rise_time)
                * np.exp(-1j * np.pi * frequency * (ui + rise_time)))

    # Apply the channel
    response = np.asarray(s21_func(frequency), dtype=complex)
    if response.shape != frequency.shape:
        raise ValueError(f"s21_func returned shape {response.shape} for {frequency.shape} "
                         "frequencies")
    if not np.all(np.isfinite(response)):
        raise ValueError("s21_func returned NaN or infinite values")

    pulse = np.fft.irfft(spectrum * response, count) / time_step
    t = np.arange(count) * time_step
    if t[np.argmax(np.abs(pulse))] > 0.75 * t[-1]:
        raise ValueError("the pulse peaks in the last quarter of the record: lengthen duration")
    return t, pulse


def cursors(t, pulse, ui, phase=0.0, span=None):
    """Samples h[k] at the main cursor's time + phase + k*ui, for every k inside the record.

    The main cursor is the pulse's largest sample. span = (before, after) keeps k from -before
    to after. Returns the integer k and the values.
    """
    t, pulse, ui, main = _waveform(t, pulse, ui)
    if not np.isscalar(phase) or not np.isfinite(phase):
        raise ValueError(f"phase must be a finite number, not {phase!r}")
    centre = main + phase
    if not t[0] <= centre <= t[-1]:
        raise ValueError("phase puts the main cursor outside the record")
    first = int(np.ceil((t[0] - centre) / ui - 1e-9))
    last = int(np.floor((t[-1] - centre) / ui + 1e-9))
    if span is not None:
        before, after = span
        if min(before, after) < 0 or -before < first or after > last:
            raise ValueError(f"cursors {-before} to {after} do not lie inside the record")
        first, last = -before, after
    index = np.arange(first, last + 1)
    return index, np.interp(centre + index * ui, t, pulse)


@dataclass
class PeakDistortion:
    phase: float            # best sampling phase, s from the pulse peak
    eye: float              # worst-case full eye there, V
    h0: float               # main cursor
    h1: float               # first post-cursor, cancelled by the DFE
    data_level: float       # dLev, the error slicer's level, equal to h0
    residual_isi: float     # sum of |h[k]| left after the DFE, precursors included
    eye_width: float        # UI of phase over which the eye stays open
    phases: np.ndarray      # sampling phases searched, s
    eyes: np.ndarray        # eye at each phase, V
    index: np.ndarray       # k of the cursors at the best phase
    values: np.ndarray      # h[k] at the best phase


def _eye(index, values, dfe_taps):
    main = values[index == 0][0]
    cancelled = (index >= 1) & (index <= dfe_taps)
    residual = np.sum(np.abs(values[(index != 0) & ~cancelled]))
    return 2 * (main - residual), main, residual


def pda(t, pulse, ui, dfe_taps=1, phases=64, span=None):
    """Worst-case peak-distortion eye over one UI of sampling phase, with h1..h[dfe_taps] cancelled.

    eye(phase) = 2 * (h0 - sum of |h[k]| over k != 0 and k not in 1..dfe_taps), the full eye
    between the worst one and the worst zero for data of +-1 times the pulse. Precursors and
    every post-cursor past the DFE count as residual ISI, those of the whole record unless
    span = (before, after) limits them. The data level the error slicer compares with is
    dLev = h0 (see dfe_thresholds).
    """
    t, pulse, ui, _ = _waveform(t, pulse, ui)
    if isinstance(dfe_taps, bool) or not isinstance(dfe_taps, (int, np.integer)) or dfe_taps < 0:
        raise ValueError(f"dfe_taps must be a non-negative integer, not {dfe_taps!r}")
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 4:
        raise ValueError(f"phases must be an integer of at least 4, not {phases!r}")

    # Sweep the phase over one UI around the peak
    grid = (np.arange(phases) - phases // 2) * ui / phases
    eyes = np.empty(phases)
    for n, phase in enumerate(grid):
        index, values = cursors(t, pulse, ui, phase, span)
        eyes[n] = _eye(index, values, dfe_taps)[0]

    # Keep the best phase
    best = int(np.argmax(eyes))
    index, values = cursors(t, pulse, ui, grid[best], span)
    eye, main, residual = _eye(index, values, dfe_taps)
    post = values[index == 1]
    h1 = float(post[0]) if post.size else 0.0
    return PeakDistortion(phase=float(grid[best]), eye=float(eye), h0=float(main), h1=h1,
                          data_level=float(main), residual_isi=float(residual),
                          eye_width=_width(grid, eyes, best) / ui, phases=grid, eyes=eyes,
                          index=index, values=values)


def _width(grid, eyes, best):
    """Phase span around the best phase with the eye open, edges found by linear interpolation.

    The grid covers one UI from -UI/2 in equal steps, so an eye still open at the last phase
    is taken as open to +UI/2.
    """
    if eyes[best] <= 0:
        return 0.0
    step = grid[1] - grid[0]
    low = best
    while low > 0 and eyes[low - 1] > 0:
        low -= 1
    high = best
    while high < len(eyes) - 1 and eyes[high + 1] > 0:
        high += 1
    left = grid[low]
    if low > 0:
        left -= step * eyes[low] / (eyes[low] - eyes[low - 1])
    right = grid[high] + step
    if high < len(eyes) - 1:
        right = grid[high] + step * eyes[high] / (eyes[high] - eyes[high + 1])
    return right - left


@dataclass
class Thresholds:
    positive: float      # slicer threshold used after a one, +h1
    negative: float      # slicer threshold used after a zero, -h1
    data_level: float    # dLev = h0

    def error_level(self, previous):
        """Error-slicer threshold dLev + s*h1 for a one that follows the bit `previous`."""
        if previous not in (0, 1):
            raise ValueError(f"previous bit must be 0 or 1, not {previous!r}")
        return self.data_level + (self.positive if previous else self.negative)


def dfe_thresholds(h0, h1):
    """Loop-unrolled slicer thresholds +h1 and -h1 and the error slicer's data level dLev = h0."""
    h0 = _positive("h0", h0)
    if not np.isscalar(h1) or not np.isfinite(h1):
        raise ValueError(f"h1 must be a finite number, not {h1!r}")
    return Thresholds(positive=float(h1), negative=-float(h1), data_level=h0)
