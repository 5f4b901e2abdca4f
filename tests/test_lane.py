"""Known-answer tests of the lane bench's measurements"""

import re
import shutil
import subprocess
import types

import numpy as np
import pytest

from suweq import lane, measure, prbs

UI = lane.UI
STEP = 1e-12


def square(t, period, phase, low=0.0, high=1.2, edge=30e-12):
    """CMOS clock with finite edges, rising at phase + k * period."""
    where = np.mod(t - phase, period)
    rise = np.clip(where / edge, 0, 1)
    fall = np.clip((where - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def cmos_stream(t, bits, period, phase, high=1.2, edge=30e-12):
    """CMOS bit stream whose bit m occupies [phase + m * period, phase + (m + 1) * period)."""
    index = np.floor((t - phase) / period).astype(int)
    level = bits[np.clip(index, 0, len(bits) - 1)].astype(float)
    previous = bits[np.clip(index - 1, 0, len(bits) - 1)].astype(float)
    ramp = np.clip((t - phase - index * period) / edge, 0, 1)
    return high * (previous + (level - previous) * ramp)


def converter_outputs(serial, data_phase, clock_phase, words=40):
    """Eight converter outputs and the converted 2 GHz clock for a serial stream."""
    period = lane.WORD_PERIOD
    t = np.arange(0, words * period, STEP)
    data = {"time": t, "v(ck2g)": square(t, period, clock_phase)}
    for k in range(8):
        data[f"v(d{k})"] = cmos_stream(t, serial[k::8][:words], period, data_phase)
    return data


def test_capture_on_the_edge_away_from_the_data():
    serial = np.resize(prbs.prbs7(127), 8 * 40)
    data = converter_outputs(serial, data_phase=100e-12, clock_phase=0.0)
    times, edge, margin = lane.capture_times(data, 1.2)
    assert edge == "falling"
    assert margin == pytest.approx(150e-12, abs=3e-12)   # crossings at 265 ps (clock) and 115 ps (data)
    assert np.allclose(np.mod(times, lane.WORD_PERIOD), 265e-12, atol=3e-12)


def test_capture_picks_rising_in_the_other_order():
    serial = np.resize(prbs.prbs7(127), 8 * 40)
    data = converter_outputs(serial, data_phase=330e-12, clock_phase=0.0)
    _, edge, margin = lane.capture_times(data, 1.2)
    assert edge == "rising"
    assert margin == pytest.approx(170e-12, abs=3e-12)   # 515 ps against 345 ps


def test_compare_bits_clean_and_with_a_flip():
    sent = prbs.prbs7(127)
    serial = np.resize(np.roll(sent, -11), 8 * 40)
    data = converter_outputs(serial, data_phase=100e-12, clock_phase=0.0)
    result, edge, _ = lane.compare_bits(data, sent, 1.2)
    assert edge == "falling"
    assert result.bit_errors == 0
    assert result.bits_compared >= 127

    # Flip one bit of stream 3 in word 20
    flipped = serial.copy()
    flipped[8 * 20 + 3] ^= 1
    data = converter_outputs(flipped, data_phase=100e-12, clock_phase=0.0)
    result, _, _ = lane.compare_bits(data, sent, 1.2)
    assert result.bit_errors == 1


def test_compare_bits_catches_swapped_outputs():
    sent = prbs.prbs7(127)
    serial = np.resize(sent, 8 * 40)
    data = converter_outputs(serial, data_phase=100e-12, clock_phase=0.0)
    data["v(d1)"], data["v(d2)"] = data["v(d2)"], data["v(d1)"]
    result, _, _ = lane.compare_bits(data, sent, 1.2)
    assert result.bit_errors > 20


def test_stuck_output_fails():
    serial = np.resize(prbs.prbs7(127), 8 * 40)
    data = converter_outputs(serial, data_phase=100e-12, clock_phase=0.0)
    data["v(d4)"] = np.full_like(data["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        lane.capture_times(data, 1.2)


def latch_inputs(amplitude, h1, lag, samples=200, swap=False):
    """Both halves' +h1 and -h1 latch inputs for y[n] = A d[n] + h1 d[n-1], referred to +-h1."""
    sent = prbs.prbs7(127)
    bits = np.resize(np.roll(sent, -lag), 2 * samples + 4)
    d = 2.0 * bits - 1
    y = amplitude * d + h1 * np.concatenate(([d[0]], d[:-1]))
    t = np.arange(-UI, (2 * samples + 2) * UI, 0.5e-12)

    # Raised-cosine transitions between bit centres at n * UI
    position = t / UI
    index = np.clip(np.floor(position).astype(int), 0, len(y) - 2)
    fraction = np.clip(position - index, 0, 1)
    weight = 0.5 - 0.5 * np.cos(np.pi * fraction)
    wave = y[index] + (y[index + 1] - y[index]) * weight
    plus, minus = wave - h1, wave + h1
    if swap:
        plus, minus = minus, plus
    clock = np.sin(2 * np.pi * t / lane.CLOCK_PERIOD)
    return sent, {"time": t, "cke": clock, "cko": -clock, "even_hp": plus, "even_hn": minus,
                  "odd_hp": plus, "odd_hn": minus}


def test_half_eye_known_height():
    sent, data = latch_inputs(0.1, 0.06, lag=5)
    eye = lane.half_eye(data, "even", sent, start=2 * UI)
    assert eye.height == pytest.approx(0.2, rel=0.02)
    assert abs(eye.centre_offset) < 0.05 * UI
    odd = lane.half_eye(data, "odd", sent, start=2 * UI)
    assert odd.height == pytest.approx(0.2, rel=0.02)


def test_half_eye_scales_with_the_signal():
    sent, data = latch_inputs(0.2, 0.12, lag=9)
    eye = lane.half_eye(data, "even", sent, start=2 * UI)
    assert eye.height == pytest.approx(0.4, rel=0.02)


def test_half_eye_with_swapped_latches_is_closed():
    sent, data = latch_inputs(0.1, 0.06, lag=5, swap=True)
    eye = lane.half_eye(data, "even", sent, start=2 * UI)
    assert eye.height < 0


def test_tied_codes():
    assert lane.tied("", -14) == "vdd vdd vdd vdd vss vss vdd vss"
    assert lane.tied("", 63) == "vss vss vdd vdd vdd vdd vdd vdd"
    assert lane.tied("b", 15, 4) == "vdd vdd vdd vdd"
    assert lane.tied("b", 2, 4) == "vss vss vdd vss"


def test_trained_codes_follow_the_slicer_order():
    codes = lane.trained_codes([-14, 15, 63, -12, 13, 60])
    assert codes["even"] == {"hp": -14, "hn": 15, "dl": 63}
    assert codes["odd"] == {"hp": -12, "hn": 13, "dl": 60}
    with pytest.raises(ValueError):
        lane.trained_codes([1, 2, 3])


def test_clock_delay_lines_up_with_the_crossing():
    crossing, clk_delay = 1.2345e-9, 11e-12
    delay = lane.clock_delay_for(crossing, clk_delay, lane.LANE_START)
    assert 0 <= delay < lane.CLOCK_PERIOD
    edge_at_pins = delay + 7.5e-12 + clk_delay
    wanted = crossing + lane.LANE_START
    assert np.mod(edge_at_pins - wanted + 1e-15, lane.CLOCK_PERIOD) == pytest.approx(0, abs=1e-14)

    # A later crossing moves the source later by the same time
    later = lane.clock_delay_for(crossing + 20e-12, clk_delay, lane.LANE_START)
    assert np.mod(later - delay, lane.CLOCK_PERIOD) == pytest.approx(20e-12, abs=1e-15)


def pwl_points(text, name):
    """Times and values of one behavioural PWL source in a deck."""
    found = re.search(rf"^{name} \S+ 0 v = pwl\(time, ([^)]*)\)$", text, re.M)
    assert found, f"no source {name}"
    points = [float(word) for word in found[1].split(",")]
    return np.array(points[0::2]), np.array(points[1::2])


def test_transmitter_rests_at_the_midpoint():
    text = lane.transmitter("tx", [1, 1, 0, 1], start=0.2e-9)
    times, volts = pwl_points(text, "btxp")
    assert volts[0] == 0.0
    assert max(volts) == pytest.approx(0.4) and min(volts) == pytest.approx(-0.4)
    assert times[1] == pytest.approx(0.2e-9) and times[2] == pytest.approx(0.2e-9 + lane.TX_EDGE)
    _, negative = pwl_points(text, "btxn")
    assert list(negative) == [-v for v in volts]


def test_transmitter_edges_follow_the_bits():
    times, volts = pwl_points(lane.transmitter("tx", [1, 1, 0, 1], start=0.2e-9), "btxp")
    assert np.all(np.diff(times) > 0)
    assert times[3] == pytest.approx(0.2e-9 + 2 * UI) and volts[4] == pytest.approx(-0.4)
    assert times[5] == pytest.approx(0.2e-9 + 3 * UI) and volts[6] == pytest.approx(0.4)


def test_pwl_source_holds_its_last_level():
    times, volts = pwl_points(lane.transmitter("tx", [1, 1, 0, 1, 0], start=0.2e-9), "btxp")
    assert volts[-1] == volts[-2] == pytest.approx(-0.4)
    assert times[-1] > times[-2] > 0.2e-9 + 4 * UI
    times, volts = pwl_points(lane.clock_source(0.15, 30e-12, 1e-9), "bckn")
    assert volts[-1] == volts[-2]
    assert np.all(np.diff(times) > 0)


def test_transmitter_in_ngspice_stays_at_its_last_bit(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join(["* transmitter past its last edge", lane.transmitter("tx", [1, 0, 1, 0], start=0.1e-9),
                      "rloadp txp 0 1meg", "rloadn txn 0 1meg", ".control", "tran 2p 2e-9",
                      "meas tran held find v(txp) at=2e-9", "meas tran lowest min v(txp)", ".endc", ".end"])
    (tmp_path / "tx.sp").write_text(deck)
    print("ngspice: running tx.sp")
    found = subprocess.run(["ngspice", "-b", "tx.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    held = float(re.search(r"^held\s*=\s*(\S+)", found.stdout, re.M)[1])
    lowest = float(re.search(r"^lowest\s*=\s*(\S+)", found.stdout, re.M)[1])
    assert held == pytest.approx(-0.4, abs=1e-3)
    assert lowest == pytest.approx(-0.4, abs=1e-3)


def test_clock_source_matches_the_pulse():
    delay = 30e-12
    times, volts = pwl_points(lane.clock_source(0.15, delay, 1e-9), "bckp")
    assert np.all(np.diff(times) > 0)
    assert times[-1] >= 1e-9
    t = np.linspace(0, 1e-9, 4001)
    wave = np.interp(t, times, volts)
    where = np.mod(t - delay, lane.CLOCK_PERIOD)
    rise = np.clip(where / 15e-12, 0, 1)
    fall = np.clip((where - lane.CLOCK_PERIOD / 2) / 15e-12, 0, 1)
    expected = np.where(t < delay, -0.15, -0.15 + 0.3 * (rise - fall))
    assert np.max(np.abs(wave - expected)) < 1e-6
    _, negative = pwl_points(lane.clock_source(0.15, delay, 1e-9), "bckn")
    assert np.array_equal(negative, -volts)


def test_clock_source_at_45_percent_duty():
    delay = 30e-12
    times, volts = pwl_points(lane.clock_source(0.15, delay, 1e-9, duty=0.45), "bckp")
    t = np.linspace(0, 1e-9, 40001)
    wave = np.interp(t, times, volts)
    rising = t[1:][(wave[:-1] < 0) & (wave[1:] >= 0)]
    falling = t[1:][(wave[:-1] >= 0) & (wave[1:] < 0)]
    count = min(rising.size, falling.size)
    assert rising[0] == pytest.approx(delay + 7.5e-12, abs=0.1e-12)
    assert np.allclose(falling[:count] - rising[:count], 0.45 * lane.CLOCK_PERIOD, atol=0.1e-12)
    assert np.allclose(np.diff(rising), lane.CLOCK_PERIOD, atol=0.1e-12)


def test_clock_source_refuses_a_duty_without_a_flat_top():
    for duty in (0.1, 0.9, 0.0):
        with pytest.raises(ValueError, match="duty"):
            lane.clock_source(0.15, 30e-12, 1e-9, duty=duty)


def test_clock_source_from_time_zero():
    times, volts = pwl_points(lane.clock_source(0.15, 0.0, 0.5e-9), "bckp")
    assert times[0] == 0.0 and volts[0] == -0.15
    assert np.all(np.diff(times) > 0)
    assert times[1] == pytest.approx(15e-12) and volts[1] == pytest.approx(0.15)


def test_transient_saves_every_vector_named():
    lines = lane.transient(2e-9, [f"v(n{k})" for k in range(11)] + ["i(vcc)"])
    saved = " ".join(line[len(".save "):] for line in lines if line.startswith(".save "))
    assert saved.split() == [f"v(n{k})" for k in range(11)] + ["i(vcc)"]
    assert lines[-1].startswith(".tran ") and lines[-1].endswith("2.0000e-09")


def test_energy_counts_ten_branches():
    assert lane.energy_per_bit(0.28, 0.0007) == pytest.approx((0.28 + 0.007) / 16e9)
    assert lane.energy_per_bit(0.28, 0.0007) * 1e12 == pytest.approx(17.94, abs=0.01)


def test_lane_power_averages_after_capture_start():
    t = np.linspace(0, 10e-9, 10001)
    icc = np.where(t < lane.CAPTURE_START, 1.0, 0.1)
    data = {"time": t, "icc": icc, "idd": np.full_like(t, 0.01)}
    watts = lane.lane_power(data, 2.5, 1.2)
    assert watts == pytest.approx(2.5 * 0.1 + 1.2 * 0.01 + 2.5 * 250e-6, rel=1e-3)


def test_branch_power_takes_a_tenth_of_the_divider():
    t = np.linspace(0, 20e-9, 20001)
    data = {"time": t, "iddb": np.where(t < 3e-9, 1.0, 500e-6), "iddd": np.full_like(t, 2e-3)}
    assert lane.branch_power(data, 1.2) == pytest.approx(1.2 * (500e-6 + 2e-4), rel=1e-3)
    swapped = {"time": t, "iddb": data["iddd"], "iddd": data["iddb"]}
    assert lane.branch_power(swapped, 1.2) > 2 * lane.branch_power(data, 1.2)


def test_branch_power_needs_whole_periods():
    t = np.linspace(0, 10e-9, 1001)
    data = {"time": t, "iddb": np.ones_like(t), "iddd": np.ones_like(t)}
    with pytest.raises(measure.MeasureError):
        lane.branch_power(data, 1.2)


def branch_outputs(sent, position, lag, reads=4, vdd=1.2, phase=0.3e-9):
    """Branch bytes q0..q7 that change 2 ns before each rising clk250 edge."""
    period = 4e-9
    t = np.arange(0, (reads + 1) * period, 5e-12)
    data = {"time": t, "v(clk250)": square(t, period, phase + period / 2)}
    stream = np.asarray(sent)[(8 * np.arange(8 * (reads + 1)) + position + lag) % len(sent)]
    for j in range(8):
        data[f"v(q{j})"] = cmos_stream(t, stream[j::8], period, phase, high=vdd)
    return data


def test_branch_stream_reads_bytes_oldest_first():
    sent = prbs.prbs7(127)
    data = branch_outputs(sent, position=0, lag=17)
    stream, reads = lane.branch_stream(data, 1.2, start=0.0)
    assert reads.size == 5
    assert np.allclose(np.mod(reads, 4e-9), 2.315e-9, atol=2e-12)   # mid-edge of a 30 ps rise
    errors, lag = lane.compare_branch(stream, sent)
    assert (errors, lag) == (0, 17)


def test_branch_compare_counts_a_flip_and_a_swap():
    sent = prbs.prbs7(127)
    data = branch_outputs(sent, position=0, lag=40)
    data["v(q5)"] = 1.2 - data["v(q5)"]
    stream, _ = lane.branch_stream(data, 1.2, start=4e-9)
    errors, _ = lane.compare_branch(stream, sent)
    assert errors == 4

    data = branch_outputs(sent, position=0, lag=40)
    data["v(q0)"], data["v(q7)"] = data["v(q7)"], data["v(q0)"]
    stream, _ = lane.branch_stream(data, 1.2, start=0.0)
    assert lane.compare_branch(stream, sent)[0] > 3


def test_branch_level_between_rails_is_an_error():
    sent = prbs.prbs7(127)
    data = branch_outputs(sent, position=0, lag=3)
    data["v(q2)"] = np.full_like(data["time"], 0.6)
    stream, _ = lane.branch_stream(data, 1.2, start=0.0)
    assert lane.compare_branch(stream, sent)[0] == 5


def test_branch_without_clock_edges_fails():
    sent = prbs.prbs7(127)
    data = branch_outputs(sent, position=0, lag=3)
    data["v(clk250)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        lane.branch_stream(data, 1.2, start=0.0)


def held(t, times, levels):
    """Levels that each take over at their time and hold until the next."""
    index = np.searchsorted(times, t, side="right") - 1
    return levels[np.clip(index, 0, len(levels) - 1)]


def decision_record(lag, count=200, amplitude=0.1, h1=0.06, fault=None):
    """Slicer, mux and select outputs of both halves for y[n] = A d[n] + h1 d[n-1], bit n decided at n UI.

    fault "select" inverts the select lines, "inputs" swaps the mux inputs behind a good select.
    """
    sent = prbs.prbs7(127)
    bits = np.resize(np.roll(sent, -lag), count)
    d = 2.0 * bits - 1
    previous = np.concatenate(([bits[0]], bits[:-1]))
    y = amplitude * d + h1 * (2.0 * previous - 1)
    plus = np.where(y - h1 > 0, 0.3, -0.3)
    minus = np.where(y + h1 > 0, 0.3, -0.3)
    select = (previous == 0) if fault == "select" else (previous == 1)
    mux = np.where(select != (fault == "inputs"), plus, minus)

    # Slicers settle 10 ps after their edge, the mux 5 ps later, the select 20 ps after the other half's
    t = np.arange(0, count * UI, 0.5e-12)
    clock = np.sin(2 * np.pi * t / lane.CLOCK_PERIOD)
    data = {"time": t, "cke": clock, "cko": -clock}
    for half, first in (("even", 0), ("odd", 1)):
        n = np.arange(first, count, 2)
        for kind, levels, delay in (("plus", plus, 10e-12), ("minus", minus, 10e-12), ("mux", mux, 15e-12),
                                    ("sel", np.where(select, 0.3, -0.3), 20e-12 - UI)):
            data[f"{half}_{kind}"] = held(t, n * UI + delay, levels[n])
    return sent, data


def test_mux_selects_clean():
    sent, data = decision_record(lag=23)
    checks = lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)
    for half, first in (("even", 6), ("odd", 5)):
        check = checks[half]
        assert check.wrong == 0 and check.select_wrong == 0
        assert check.decisions >= 95
        assert 20 < check.split < check.decisions
        assert check.lag == first + 23


def test_mux_selects_catch_a_swapped_select():
    sent, data = decision_record(lag=23, fault="select")
    checks = lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)
    for check in checks.values():
        assert check.wrong == check.split > 20
        assert check.select_wrong == check.decisions


def test_mux_selects_catch_swapped_mux_inputs():
    sent, data = decision_record(lag=40, fault="inputs")
    checks = lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)
    for check in checks.values():
        assert check.wrong == check.split > 20
        assert check.select_wrong == 0


def test_mux_selects_count_one_wrong_decision():
    sent, data = decision_record(lag=7)
    t = data["time"]
    late = (t > 101 * UI) & (t < 103 * UI)
    data["odd_mux"] = np.where(late, -data["odd_mux"], data["odd_mux"])
    checks = lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)
    assert checks["even"].wrong == 0
    assert checks["odd"].wrong == 1


def test_mux_selects_without_h1_never_split():
    sent, data = decision_record(lag=3, h1=0.0)
    checks = lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)
    for check in checks.values():
        assert check.split == 0 and check.wrong == 0 and check.select_wrong == 0


def test_select_line_is_caught_even_without_h1():
    sent, data = decision_record(lag=3, h1=0.0, fault="select")
    checks = lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)
    for check in checks.values():
        assert check.wrong == 0
        assert check.select_wrong == check.decisions


@pytest.mark.parametrize("vector", ["odd_mux", "even_plus", "even_sel", "cko"])
def test_mux_selects_missing_vector_fails(vector):
    sent, data = decision_record(lag=23)
    del data[vector]
    with pytest.raises(measure.MeasureError, match=vector):
        lane.mux_selects(data, sent, start=4.5 * UI, offset=-19e-12)


def test_mux_selects_without_decisions_fail():
    sent, data = decision_record(lag=23)
    with pytest.raises(measure.MeasureError):
        lane.mux_selects(data, sent, start=data["time"][-1], offset=-19e-12)


def test_no_h1_keeps_the_data_level():
    codes = lane.without_h1(lane.trained_codes([-14, 15, 63, -12, 13, 60]))
    assert codes["even"] == {"hp": 0, "hn": 0, "dl": 63}
    assert codes["odd"] == {"hp": 0, "hn": 0, "dl": 60}


def test_resampled_reads_a_peak_between_time_points():
    t = np.arange(0, 1e-9, 4e-12) + 1.3e-12
    wave = 0.3 * np.cos(2 * np.pi * 8e9 * t)
    grid, fine = lane.resampled(t, wave, 0.2e-9, 0.8e-9)
    peaks = 0.2e-9 < np.arange(0, 1e-9, 125e-12)
    assert np.max(np.abs(fine - 0.3 * np.cos(2 * np.pi * 8e9 * grid))) < 0.3e-3
    at_peaks = np.interp(np.arange(0, 1e-9, 125e-12)[peaks][:-1], grid, fine)
    assert np.all(at_peaks == pytest.approx(0.3, abs=0.3e-3))
    straight = np.interp(np.arange(0, 1e-9, 125e-12)[peaks][:-1], t, wave)
    assert np.min(straight) < 0.3 - 1e-3


def test_resampled_refuses_a_garbled_waveform():
    t = np.arange(0, 1e-9, 4e-12)
    with pytest.raises(measure.MeasureError):
        lane.resampled(t[::-1], np.zeros_like(t), 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        lane.resampled(t, np.full_like(t, np.nan), 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        lane.resampled(t, np.zeros(5), 0, 1e-9)


def test_stepped_runs_again_at_the_fallback_step():
    steps = []

    def run(step):
        steps.append(step)
        if len(steps) == 1:
            raise lane.SpiceError("lane_long_tran: ngspice failed (Timestep too small); see lane.log")
        return "done"

    assert lane.stepped(run) == "done"
    assert steps == [lane.TIME_STEP, lane.FALLBACK_STEP]


def test_stepped_passes_other_failures_and_a_second_one():
    def other(step):
        raise lane.SpiceError("lane_long_tran: ngspice failed (exit code 1)")

    with pytest.raises(lane.SpiceError, match="exit code"):
        lane.stepped(other)

    def always(step):
        raise lane.SpiceError(f"ngspice failed (Timestep too small) at {step}")

    with pytest.raises(lane.SpiceError, match=f"{lane.FALLBACK_STEP}"):
        lane.stepped(always)


def corner_in(folder, name):
    """A stand-in for the sign-off corner: its run folder and name."""
    return types.SimpleNamespace(folder=folder, name=name)


def op_failures(folder, failures, result, log_text="done\n"):
    """A stand-in for lane_run whose first `failures` tries fail their operating point, and its tries."""
    tried = []

    def run(corner, form, codes, boost, delay, bits, start, step, solver, analysis, duty=0.5):
        tried.append((solver, start, step, analysis))
        name = f"lane_{form}" if analysis == "tran" else f"lane_{form}_op"
        log = folder / f"{name}.log"
        if len(tried) <= failures:
            log.write_text("Error: The operating point could not be simulated successfully.\n")
            raise lane.SpiceError(f"{name}: ngspice failed (Error)")
        log.write_text(log_text)
        return result

    return run, tried


def test_lane_deck_tries_both_solvers_after_a_failed_operating_point(tmp_path, monkeypatch):
    fake_run, tried = op_failures(tmp_path, 3, "data")
    monkeypatch.setattr(lane, "lane_run", fake_run)
    monkeypatch.setattr(lane, "START_TABLE", tmp_path / "none.txt")
    assert lane.lane_deck(corner_in(tmp_path, "tt"), "long_tran", {}, 15, 0.0, []) == "data"
    assert tried == [("klu", None, lane.TIME_STEP, "tran"), ("klu", {}, lane.TIME_STEP, "tran"),
                     ("sparse", None, lane.TIME_STEP, "tran"), ("sparse", {}, lane.TIME_STEP, "tran")]


def test_lane_deck_tries_the_stored_starts_first(tmp_path, monkeypatch):
    table = tmp_path / "start.txt"
    lane.write_table(table, {"tt": {"v(a)": 1.0}, "ss_cold": {"v(a)": 1.5, "v(b)": 0.25}}, ["test table"])
    fake_run, tried = op_failures(tmp_path, 2, {"v(a)": 1.5},
                                  "Warning : Nodeset on non-existent node - b, ignored\n")
    monkeypatch.setattr(lane, "lane_run", fake_run)
    monkeypatch.setattr(lane, "START_TABLE", table)
    found = lane.lane_deck(corner_in(tmp_path, "ss_cold"), "long_tran", {}, 15, 0.0, [], analysis="op")
    assert found == ({"v(a)": 1.5}, "klu")
    assert tried == [("klu", {"v(a)": 1.5, "v(b)": 0.25}, lane.TIME_STEP, "op"),
                     ("klu", {"v(a)": 1.0}, lane.TIME_STEP, "op"), ("klu", None, lane.TIME_STEP, "op")]


def test_lane_deck_passes_a_failure_after_the_operating_point(tmp_path, monkeypatch):
    def fake_run(corner, form, codes, boost, delay, bits, start, step, solver, analysis, duty=0.5):
        (tmp_path / f"lane_{form}.log").write_text("doAnalyses: TRAN: stopped\n")
        raise lane.SpiceError(f"lane_{form}: ngspice failed (exit code 1)")

    monkeypatch.setattr(lane, "lane_run", fake_run)
    monkeypatch.setattr(lane, "START_TABLE", tmp_path / "none.txt")
    with pytest.raises(lane.SpiceError, match="exit code"):
        lane.lane_deck(corner_in(tmp_path, "tt"), "long_tran", {}, 15, 0.0, [])


def test_start_table_round_trip_rounds_to_three_digits(tmp_path):
    table = tmp_path / "start.txt"
    lane.write_table(table, {"tt": {"v(x.a)": 1.23456, "v(x.b)": -0.0}, "ff": {"v(x.a)": 0.98765}}, ["test"])
    text = table.read_text()
    assert "v(x.a) 1.23 0.988" in text and "v(x.b) 0 -" in text
    assert lane.read_table(table) == {"tt": {"v(x.a)": 1.23, "v(x.b)": 0.0}, "ff": {"v(x.a)": 0.988}}


@pytest.mark.parametrize("text", ["", "node\n", "corner tt\nv(a) 1\n", "node tt ff\nv(a) 1\n",
                                  "node tt\nv(a) one\n", "node tt\na 1\n"])
def test_garbled_start_table_fails(tmp_path, text):
    table = tmp_path / "start.txt"
    table.write_text(text)
    with pytest.raises(lane.SpiceError):
        lane.read_table(table)


def test_missing_start_table_fails_but_gives_no_stored_start(tmp_path):
    with pytest.raises(lane.SpiceError):
        lane.read_table(tmp_path / "none.txt")
    assert lane.stored_starts("tt", tmp_path / "none.txt") == []


def test_typical_start_only_where_asked(tmp_path):
    table = tmp_path / "start.txt"
    lane.write_table(table, {"tt": {"v(a)": 1.0}}, ["test table"])
    assert lane.stored_starts("ff", table) == []
    assert lane.stored_starts("ff", table, typical=True) == [("tt", {"v(a)": 1.0})]
    assert lane.stored_starts("tt", table, typical=True) == [("tt", {"v(a)": 1.0})]


def test_operating_point_leaves_out_code_bits_thermal_and_channel_nodes(tmp_path):
    nodes = tmp_path / "op.txt"
    nodes.write_text("* Intermediate Transient Solution\n"
                     ".ic v(xlane.vtt) = 1.5\n"
                     ".ic v(xlane.xeven.xdp.cb0) = 1.14\n"
                     ".ic v(xlane.xeven.xdp.cb10x) = 0.5\n"
                     ".ic v(xlane.xterm.xqr.t) = 2.2\n"
                     ".ic v(xchp.n3) = 0\n"
                     ".ic v(xlane.xck.tail) = 0.4\n")
    assert lane.read_operating_point(nodes) == {"v(xlane.vtt)": 1.5, "v(xlane.xeven.xdp.cb10x)": 0.5,
                                                "v(xlane.xck.tail)": 0.4}


def test_operating_point_with_nan_or_nothing_fails(tmp_path):
    nodes = tmp_path / "op.txt"
    nodes.write_text(".ic v(a) = 1\n.ic v(b) = nan\n")
    with pytest.raises(lane.SpiceError, match="v\\(b\\)"):
        lane.read_operating_point(nodes)
    nodes.write_text("* nothing\n")
    with pytest.raises(lane.SpiceError):
        lane.read_operating_point(nodes)
