"""Peak-distortion known-answer tests"""

import numpy as np
import pytest

from suweq import pda

UI = 62.5e-12
STEP = UI / 64


def sampled_pulse(cursors, main_index, before=4, after=8):
    """Piecewise-linear pulse through the given cursors, one UI apart, zero outside."""
    points = np.arange(-before, len(cursors) + after) - main_index
    values = np.zeros(points.size)
    values[before:before + len(cursors)] = cursors
    t = np.arange(points[0] * 64, points[-1] * 64 + 1) * STEP
    return t, np.interp(t, points * UI, values)


KNOWN = [0.05, 0.4, 0.15, 0.03]   # precursor, main, post 1, post 2


def test_known_eye():
    t, pulse = sampled_pulse(KNOWN, 1)
    result = pda.pda(t, pulse, UI)
    print(f"eye {result.eye:.4f} V at {result.phase * 1e12:.2f} ps, h0 {result.h0}, "
          f"h1 {result.h1}, residual {result.residual_isi}, width {result.eye_width:.3f} UI")
    assert result.eye == pytest.approx(2 * (0.4 - 0.05 - 0.03), abs=1e-12)
    assert result.phase == pytest.approx(0.0, abs=1e-15)
    assert result.h0 == pytest.approx(0.4)
    assert result.h1 == pytest.approx(0.15)
    assert result.data_level == pytest.approx(0.4)
    assert result.residual_isi == pytest.approx(0.08)
    assert result.eye == pytest.approx(np.max(result.eyes))


def test_cursors_at_phase():
    t, pulse = sampled_pulse(KNOWN, 1)
    index, values = pda.cursors(t, pulse, UI, 0.0)
    assert values[index == -1][0] == pytest.approx(0.05)
    assert values[index == 0][0] == pytest.approx(0.4)
    assert values[index == 1][0] == pytest.approx(0.15)
    assert values[index == 2][0] == pytest.approx(0.03)

    # A quarter UI late, halfway down the linear edges
    index, values = pda.cursors(t, pulse, UI, UI / 4)
    assert values[index == 0][0] == pytest.approx(0.4 - 0.25 * 0.25)
    assert values[index == -1][0] == pytest.approx(0.05 + 0.25 * 0.35)


def test_sign_of_post_cursor():
    t, pulse = sampled_pulse([0.05, 0.4, 0.15, -0.03], 1)
    assert pda.pda(t, pulse, UI).eye == pytest.approx(0.64, abs=1e-12)


def test_precursor_and_post_cursor_in_both_orders():
    for cursors in ([0.05, 0.4, 0.15, 0.02], [0.02, 0.4, 0.15, 0.05]):
        t, pulse = sampled_pulse(cursors, 1)
        assert pda.pda(t, pulse, UI).eye == pytest.approx(2 * (0.4 - 0.07), abs=1e-12)


def test_h1_is_cancelled():
    for h1 in (0.15, 0.25, -0.1):
        t, pulse = sampled_pulse([0.05, 0.4, h1, 0.03], 1)
        result = pda.pda(t, pulse, UI)
        assert result.eye == pytest.approx(0.64, abs=1e-12)
        assert result.h1 == pytest.approx(h1)


def test_without_dfe_h1_counts():
    t, pulse = sampled_pulse(KNOWN, 1)
    assert pda.pda(t, pulse, UI, dfe_taps=0).eye == pytest.approx(2 * (0.4 - 0.23), abs=1e-12)


def test_scaling_doubles_eye():
    t, pulse = sampled_pulse(KNOWN, 1)
    single, double = pda.pda(t, pulse, UI), pda.pda(t, 2 * pulse, UI)
    assert double.eye == pytest.approx(2 * single.eye, abs=1e-12)
    assert double.h0 == pytest.approx(2 * single.h0)


def triangle(t):
    """1 V at t = 0, falling linearly to zero one UI either side."""
    return np.interp(t, np.array([-1, 0, 1]) * UI, [0, 1, 0], left=0, right=0)


def test_eye_width():
    # Add 0.4 V flat over k = 3 for every phase, stepping on grid points only
    t = np.arange(-4 * 64, 8 * 64 + 1) * STEP
    bump = np.array([159, 160, 223, 224]) / 64 * UI
    pulse = triangle(t) + np.interp(t, bump, [0, 0.4, 0.4, 0], left=0, right=0)
    result = pda.pda(t, pulse, UI)

    # Early phases meet h1 (cancelled), late ones h-1 (residual), so only late phases close
    assert result.phase == pytest.approx(0.0, abs=1e-15)
    assert result.eye == pytest.approx(2 * (1 - 0.4), abs=1e-12)
    assert result.eye_width == pytest.approx(0.5 + 0.3, abs=1e-9)
    assert np.all(result.eyes[result.phases < 0.3 * UI] > 0)
    assert np.all(result.eyes[result.phases > 0.3 * UI] < 0)


@pytest.mark.parametrize("start,end,phase,eye", [
    (0.0, 0.8, -0.5 * UI, 2 * 0.25),
    (0.8, 0.0, 0.0, 2 * 0.1),
])
def test_best_phase_follows_isi_slope(start, end, phase, eye):
    # Spread the main lobe 2 UI either side, so h-1 and h2 ride on its slopes
    t = np.arange(-4 * 64, 8 * 64 + 1) * STEP
    pulse = np.interp(t, np.array([-2, 0, 2]) * UI, [0, 1, 0], left=0, right=0)

    # Ramp the ISI at k = 3 across the UI, steeply enough to move the best phase
    ramp = np.array([159, 160, 223, 224]) / 64 * UI
    last = start + (end - start) * 63 / 64
    pulse += np.interp(t, ramp, [0, start, last, 0], left=0, right=0)
    result = pda.pda(t, pulse, UI)
    assert result.phase == pytest.approx(phase, abs=1e-15)
    assert result.eye == pytest.approx(eye, abs=1e-12)
    assert result.eye == pytest.approx(np.max(result.eyes))


def test_closed_eye_has_no_width():
    t, pulse = sampled_pulse([0.3, 0.4, 0.1, 0.3], 1)
    result = pda.pda(t, pulse, UI)
    assert result.eye < 0
    assert result.eye_width == 0.0


def test_dfe_thresholds():
    levels = pda.dfe_thresholds(0.4, 0.15)
    assert levels.positive == pytest.approx(0.15)
    assert levels.negative == pytest.approx(-0.15)
    assert levels.data_level == pytest.approx(0.4)
    assert levels.error_level(1) == pytest.approx(0.55)
    assert levels.error_level(0) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        pda.dfe_thresholds(0.0, 0.1)
    with pytest.raises(ValueError):
        pda.dfe_thresholds(0.4, float("nan"))
    with pytest.raises(ValueError):
        levels.error_level(2)


def test_pulse_response_of_flat_channel():
    # A lossless delay returns the trapezoid itself
    delay = 10 * UI
    t, pulse = pda.pulse_response(lambda f: np.exp(-2j * np.pi * f * delay), UI,
                                  rise_time=UI / 4, amplitude=0.4, time_step=UI / 64)
    expected = 0.4 * np.interp(t - delay, np.array([0, 0.25, 1, 1.25]) * UI, [0, 1, 1, 0],
                               left=0, right=0)
    assert np.max(np.abs(pulse - expected)) < 0.01 * 0.4
    assert t[np.argmax(pulse)] == pytest.approx(delay + 0.625 * UI, abs=0.4 * UI)
    assert np.sum(pulse) * (t[1] - t[0]) == pytest.approx(0.4 * UI, rel=1e-6)


def test_pulse_response_of_single_pole():
    # RC low pass of 20 ps on a near-rectangular bit, half height at 0.5 ps and UI + 0.5 ps
    tau, rise = 20e-12, 1e-12
    t, pulse = pda.pulse_response(lambda f: 1 / (1 + 2j * np.pi * f * tau), UI,
                                  rise_time=rise, time_step=0.25e-12)
    shifted = np.clip(t - rise / 2, 0, None)
    expected = np.where(shifted < UI, 1 - np.exp(-shifted / tau),
                        (np.exp(UI / tau) - 1) * np.exp(-shifted / tau))
    assert np.max(np.abs(pulse - expected)) < 0.01
    assert pulse.max() == pytest.approx(1 - np.exp(-UI / tau), abs=0.005)


BAD = [
    (np.array([0.0, 1.0, np.nan]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.arange(10) * STEP, np.ones(9)),
    (np.array([]), np.array([])),
    (np.array([0.0, 2.0, 1.0]) * UI, np.array([0.0, 1.0, 0.0])),
    (np.arange(200) * STEP, -np.ones(200)),
]


@pytest.mark.parametrize("t,pulse", BAD)
def test_garbled_input(t, pulse):
    with pytest.raises(ValueError):
        pda.pda(t, pulse, UI)
    with pytest.raises(ValueError):
        pda.cursors(t, pulse, UI, 0.0)


def test_garbled_arguments():
    t, pulse = sampled_pulse(KNOWN, 1)
    for ui in (0.0, -UI, float("nan")):
        with pytest.raises(ValueError):
            pda.pda(t, pulse, ui)
    with pytest.raises(ValueError):
        pda.pda(t, pulse, UI, dfe_taps=-1)
    with pytest.raises(ValueError):
        pda.cursors(t, pulse, UI, 1.0)
    with pytest.raises(ValueError):
        pda.pulse_response(lambda f: np.ones_like(f), UI, rise_time=2 * UI)
    with pytest.raises(ValueError):
        pda.pulse_response(lambda f: np.full(f.shape, np.nan), UI)
    with pytest.raises(ValueError):
        pda.pulse_response(lambda f: np.ones(3), UI)
    with pytest.raises(ValueError):
        pda.pulse_response(lambda f: np.exp(-2j * np.pi * f * 30e-9), UI, duration=32e-9)


def test_span_keeps_the_stated_cursors():
    cursors = [0.05, 0.4, 0.15, 0.03, 0.02, 0.01]
    t, pulse = sampled_pulse(cursors, 1)
    index, values = pda.cursors(t, pulse, UI, 0.0, span=(1, 3))
    assert index.tolist() == [-1, 0, 1, 2, 3]
    assert values == pytest.approx([0.05, 0.4, 0.15, 0.03, 0.02])

    # The tail past the span no longer counts, in either order of the last two
    assert pda.pda(t, pulse, UI, span=(1, 3)).eye == pytest.approx(2 * (0.4 - 0.05 - 0.05), abs=1e-12)
    assert pda.pda(t, pulse, UI).eye == pytest.approx(2 * (0.4 - 0.05 - 0.06), abs=1e-12)
    t, pulse = sampled_pulse([0.05, 0.4, 0.15, 0.03, 0.01, 0.02], 1)
    assert pda.pda(t, pulse, UI, span=(1, 3)).eye == pytest.approx(2 * (0.4 - 0.05 - 0.04), abs=1e-12)


def test_span_outside_the_record_fails():
    t, pulse = sampled_pulse(KNOWN, 1, before=1, after=2)
    with pytest.raises(ValueError, match="inside the record"):
        pda.cursors(t, pulse, UI, 0.0, span=(3, 2))
    with pytest.raises(ValueError, match="inside the record"):
        pda.pda(t, pulse, UI, span=(1, 40))
