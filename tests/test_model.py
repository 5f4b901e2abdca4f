"""Known-answer tests of the lane model"""

import json
import re
import types

import numpy as np
import pytest
from scipy.special import ndtr

from suweq import channel, decisions, measure, model
from suweq.decisions import SLICERS, LaneParams

UI = model.UI


def sweep():
    return np.logspace(6, np.log10(50e9), 186)


def flat_front_end(transfer):
    """FrontEnd with 100 ohm across the pads and the given pad-to-slicer transfer at every code."""
    frequency = sweep()
    impedance = np.full(frequency.shape, 100.0 + 0j)
    response = transfer(frequency)
    tables = {code: response for code in (0, 1)}
    return model.FrontEnd(frequency, {code: impedance for code in tables}, tables,
                          {code: 2 * response for code in tables}, {1: impedance / 2},
                          {1: response}, {1: response})


def ramp_through_rc(t, tau):
    return np.where(t > 0, t - tau * (1 - np.exp(-np.clip(t, 0, None) / tau)), 0.0)


def test_matched_line_into_its_impedance_halves_the_source():
    frequency = np.array([1e8, 1e9, 8e9])
    blocks = [model.Series(model.resistor(50.0)), channel.LosslessLine(1e-9)]
    ratio = model.load_voltage(blocks, frequency, 50.0)
    print(f"|V_load / V_source| = {np.abs(ratio)}")
    assert np.abs(ratio) == pytest.approx(np.full(3, 0.5), abs=1e-12)

    # Open load doubles, a short nulls
    assert np.abs(model.load_voltage(blocks[:1], frequency, 1e12)) == pytest.approx(np.ones(3), rel=1e-9)
    assert np.abs(model.load_voltage(blocks[:1], frequency, 1e-9)) == pytest.approx(np.zeros(3), abs=1e-9)


def test_coupling_capacitor_sign_and_size():
    frequency = np.array([1e3, 1e9])
    blocks = [model.Series(model.resistor(50.0)), model.Series(model.capacitor_impedance(100e-9))]
    ratio = model.load_voltage(blocks, frequency, 50.0)
    corner = 1 / (2 * np.pi * 100 * 100e-9)
    expected = 0.5 * (1j * frequency / corner) / (1 + 1j * frequency / corner)
    assert ratio == pytest.approx(expected, rel=1e-9)


def test_first_order_front_end_gives_the_known_pulse(monkeypatch):
    tau = 1 / (2 * np.pi * 10e9)
    front = flat_front_end(lambda f: 1 / (1 + 2j * np.pi * f * tau))
    source_only = [model.Series(model.resistor(50.0))]
    monkeypatch.setattr(model, "transmitter_chain", lambda name, form="full": source_only)

    print("building the pulse of a 10 GHz first-order front end")
    t, waveform = model.pulse("long", front, 0)
    amplitude, edge = 2 * model.TX_SWING, model.TX_EDGE
    expected = 0.5 * amplitude / edge * (ramp_through_rc(t, tau) - ramp_through_rc(t - edge, tau)
                                         - ramp_through_rc(t - UI, tau)
                                         + ramp_through_rc(t - UI - edge, tau))
    peak = float(np.max(expected))
    print(f"peak {np.max(waveform):.4f} V against {peak:.4f} V")
    assert np.max(np.abs(waveform - expected)[t < 2e-9]) < 0.01 * peak
    assert t[np.argmax(waveform)] == pytest.approx(t[np.argmax(expected)], abs=2e-12)

    # The latch node carries twice the transfer here
    _, latch = model.pulse("long", front, 0, node="latch")
    assert np.max(latch) == pytest.approx(2 * np.max(waveform), rel=1e-6)


def test_interpolation_holds_below_and_cuts_above_the_sweep():
    frequency = sweep()
    response = 2.0 / (1 + 1j * frequency / 1e9)
    found = model.interpolate(np.array([0.0, 1e3, 1e9, 60e9]), frequency, response)
    assert found[0] == pytest.approx(response[0])
    assert found[1] == pytest.approx(response[0])
    assert found[2] == pytest.approx(2.0 / (1 + 1j), rel=2e-3)
    assert found[3] == 0


def test_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e9, 1001)
    rms = model.integrated_noise(frequency, np.full(frequency.shape, 10e-9))
    print(f"10 nV/rtHz over 1 GHz: {rms * 1e6:.2f} uV")
    assert rms == pytest.approx(10e-9 * np.sqrt(1e9), rel=1e-9)


@pytest.mark.parametrize("density", [np.array([1e-9, np.nan, 1e-9]), np.array([1e-9, -1e-9, 1e-9])])
def test_noise_garbled_fails(density):
    with pytest.raises(model.ModelError):
        model.integrated_noise(np.array([1.0, 2.0, 3.0]), density)


def test_q_of_1e_12():
    assert model.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_ber_of_a_known_gaussian():
    sigma = 1e-3
    found = model.log10_ber(model.q_factor(1e-12) * sigma, [], sigma)
    print(f"log10 BER at Q = 7.034: {found:.4f}")
    assert found == pytest.approx(-12, abs=0.01)


def test_ber_with_one_cursor_and_a_threshold_error():
    sigma = 0.1
    found = 10 ** model.log10_ber(1.0, [0.2], sigma)
    assert found == pytest.approx(0.5 * ndtr(-8) + 0.5 * ndtr(-12), rel=1e-3)

    # A threshold error hurts one polarity more than it helps the other
    shifted = 10 ** model.log10_ber(1.0, [], sigma, threshold_error=0.1)
    assert shifted == pytest.approx(0.5 * ndtr(-9) + 0.5 * ndtr(-11), rel=1e-3)
    assert shifted > 10 ** model.log10_ber(1.0, [], sigma)

    # Sensitivity narrows the eye
    assert model.log10_ber(1.0, [], sigma, sensitivity=0.2) == pytest.approx(np.log10(ndtr(-9)), abs=1e-3)


def test_bathtub_of_a_known_pulse():
    t = np.arange(-20, 60) * UI / 4
    sigma = 1e-3
    height = model.q_factor(1e-12) * sigma
    waveform = np.interp(t, [-UI, 0, UI], [0, height, 0])
    phases, rates = model.bathtub(t, waveform, 0.0, sigma, 0.0)
    centre = int(np.argmin(np.abs(phases)))
    assert rates[centre] == pytest.approx(-12, abs=0.01)
    assert rates[0] > rates[centre] and rates[-1] > rates[centre]
    assert model.bathtub_width(phases, rates, 1e-12) < UI / 64

    # Jitter only widens the tub's walls, with the same centre
    _, jittered = model.bathtub(t, 2 * waveform, 0.0, sigma, 2e-12)
    _, clean = model.bathtub(t, 2 * waveform, 0.0, sigma, 0.0)
    assert model.bathtub_width(phases, jittered) < model.bathtub_width(phases, clean)


def test_bathtub_width_in_both_orders():
    phases = np.linspace(-0.5, 0.5, 11) * UI
    rates = np.array([0, -5, -10, -14, -16, -17, -16, -13, -10, -5, 0], dtype=float)
    width = model.bathtub_width(phases, rates, 1e-12)
    left = np.interp(-12, [-14, -10], [phases[3], phases[2]])
    right = np.interp(-12, [-13, -10], [phases[7], phases[8]])
    assert width == pytest.approx(right - left)
    assert model.bathtub_width(-phases[::-1], rates[::-1], 1e-12) == pytest.approx(width)
    assert model.bathtub_width(phases, np.full(11, -3.0)) == 0.0


def test_voltage_budget_terms():
    budget = model.voltage_budget(2e-3, 3.2e-3, 6e-3)
    assert budget["noise"] == pytest.approx(14.07e-3, abs=0.01e-3)
    assert budget["residual_offset"] == 8e-3
    assert budget["dac_quantisation"] == pytest.approx(1.6e-3)
    assert budget["sensitivity"] == pytest.approx(3e-3)
    assert budget["total"] == pytest.approx(14.068e-3 + 8e-3 + 1.6e-3 + 3e-3, abs=1e-5)


def timing_cases(plus_from, minus_from, flip_at, undecided=0.0):
    cases, outputs = [], []
    for level in model.SENSITIVITY_LEVELS:
        for sign, least in ((1, plus_from), (-1, minus_from)):
            cases.append(("sense", sign * level, None))
            outputs.append(0.24 * sign if level >= least else -0.24 * sign)
    for delay in model.APERTURE_DELAYS:
        cases.append(("aperture", model.APERTURE_STEP, delay))
        outputs.append(0.24 if delay < flip_at else (-0.24 if delay > flip_at + undecided else 0.0))
    return cases, np.array(outputs)


def test_timing_figures_pick_the_worse_sign_in_both_orders():
    for plus, minus in ((2e-3, 8e-3), (8e-3, 2e-3)):
        found = model.timing_figures(*timing_cases(plus, minus, -15e-12))
        print(f"least +{plus * 1e3:g} mV, -{minus * 1e3:g} mV: {found}")
        assert found["sensitivity"] == pytest.approx(8e-3)
        assert found["swing"] == pytest.approx(0.24)

    # The flip lies between the delays -16 and -14 ps
    found = model.timing_figures(*timing_cases(2e-3, 2e-3, -15e-12))
    assert found["aperture"] == pytest.approx(2e-12)
    assert found["decision_offset"] == pytest.approx(-15e-12)

    # An undecided output at -14 ps widens the window to the next delays
    found = model.timing_figures(*timing_cases(2e-3, 2e-3, -15e-12, undecided=1.5e-12))
    assert found["aperture"] == pytest.approx(4e-12)
    assert found["decision_offset"] == pytest.approx(-14e-12)


def test_timing_figures_fail_without_a_decision():
    cases, outputs = timing_cases(2e-3, 2e-3, -15e-12)
    with pytest.raises(model.ModelError):
        model.timing_figures(cases, np.abs(outputs))
    with pytest.raises(model.ModelError):
        model.timing_figures(cases, np.zeros_like(outputs))


def sample_params(name="long"):
    return LaneParams(corner="tt", channel=name, ui=UI, main=1,
                      cursors={15: [0.01, 0.25, -0.045, 0.005], 0: [0.0, 0.2, 0.06, 0.02]},
                      short_cursors=[0.01, 0.24, -0.04, 0.005], lsb=3.2e-3,
                      offsets=[1e-3, -2e-3, 0.0, 0.5e-3, 0.0, -1e-3], noise_rms=1.5e-3,
                      sensitivity=6e-3, notes={"lsb": "slicer_dac bench"})


def test_json_round_trip():
    params = {"long": sample_params("long"), "short": sample_params("short")}
    text = model.to_json(params, "python3 -m suweq.model --export x.json")
    assert next(iter(json.loads(text))) == "generated"
    back = decisions.params_from_json(text)
    assert back == params
    assert len(back["long"].offsets) == len(SLICERS)


def test_garbled_json_fails():
    params = {"long": sample_params("long"), "short": sample_params("short")}
    document = json.loads(model.to_json(params, "test"))
    del document["short"]["lsb"]
    with pytest.raises(model.ModelError):
        decisions.params_from_json(json.dumps(document))
    with pytest.raises(model.ModelError):
        decisions.params_from_json("{not json")
    with pytest.raises(model.ModelError):
        decisions.params_from_json(json.dumps({"long": document["long"]}))


def test_ac_files_read_and_missing_or_garbled_fail(tmp_path):
    header = "frequency zin zin slicer slicer latch latch\n"
    frequency = np.logspace(6, 10, 12)
    rows = "".join(f"{f:.6e} 100 0 {0.6 + k * 0.01} 0.1 0.5 0.05\n" for k, f in enumerate(frequency))
    for code in (0, 2):
        (tmp_path / model._ac_file(code, 0)).write_text(header + rows)
    (tmp_path / model._ac_file(2, 1)).write_text(header + rows)
    front = model.read_front_end(tmp_path, [0, 2], [2])
    assert front.slicer[2][0] == pytest.approx(0.6 + 0.1j)

    # Missing code
    with pytest.raises(measure.MeasureError):
        model.read_front_end(tmp_path, [0, 1, 2], [2])

    # Garbled line
    (tmp_path / model._ac_file(0, 0)).write_text(header + rows.replace("100 0", "100 x", 1))
    with pytest.raises(measure.MeasureError):
        model.read_front_end(tmp_path, [0, 2], [2])

    # Missing column
    (tmp_path / model._ac_file(0, 0)).write_text(
        "frequency zin zin slicer slicer\n"
        + "".join(" ".join(row.split()[:5]) + "\n" for row in rows.splitlines()))
    with pytest.raises(measure.MeasureError):
        model.read_front_end(tmp_path, [0, 2], [2])


def test_model_eye_cancels_h1_only_with_the_right_thresholds():
    t = np.arange(-10, 40) * UI / 8
    h0, h1, step = 0.3, 0.08, 4e-3
    waveform = np.interp(t, [-UI, 0, UI, 2 * UI], [0, h0, h1, 0])
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0])
    data = {"latch_pulse": (t, waveform), "latch_step": step}
    code = int(round(h1 / step))
    right = model.model_eye(data, sent, (code, -code))
    swapped = model.model_eye(data, sent, (-code, code))
    print(f"eye {right * 1e3:.1f} mV with +h1/-h1, {swapped * 1e3:.1f} mV swapped")
    assert right == pytest.approx(2 * h0, abs=1e-9)
    assert swapped == pytest.approx(2 * h0 - 4 * h1, abs=1e-9)


def test_front_end_rejects_a_garbled_response():
    frequency = sweep()
    bad = np.full(frequency.shape, 1.0 + 0j)
    bad[5] = np.nan
    with pytest.raises(model.ModelError):
        model.FrontEnd(frequency, {0: bad}, {0: bad}, {0: bad}, {}, {}, {})


def test_bathtub_leaves_the_change_of_h1_away_from_centre():
    t = np.arange(-40, 80) * UI / 8
    sigma = 2e-3
    waveform = np.interp(t, [-UI, 0, UI, 2 * UI], [0, 0.05, 0.03, 0])
    phases, rates = model.bathtub(t, waveform, 0.0, sigma, 0.0)
    quarter = int(np.argmin(np.abs(phases - UI / 4)))
    main = np.interp(phases[quarter], t, waveform)
    post = np.interp(UI + phases[quarter], t, waveform)
    pre = np.interp(-UI + phases[quarter], t, waveform)
    expected = model.log10_ber(main, [pre, post - 0.03], sigma)
    print(f"quarter UI late: log10 BER {rates[quarter]:.3f}, expected {expected:.3f}")
    assert rates[quarter] == pytest.approx(expected, abs=1e-9)
    assert expected > model.log10_ber(main, [pre], sigma)


def test_threshold_codes_round_and_clip():
    assert model.threshold_codes(-0.0448, 3.2e-3) == (-14, 14)
    assert model.threshold_codes(0.0448, 3.2e-3) == (14, -14)
    assert model.threshold_codes(1.0, 3.2e-3) == (127, -127)
    assert model.threshold_codes(-1.0, 3.2e-3) == (-128, 127)


class FakeCorner:
    """Records the decks it is given; fails those that hold a given line."""

    def __init__(self, failing=None):
        self.bodies, self.failing = [], failing

    def run(self, name, body, minutes=60):
        self.bodies.append(body)
        if self.failing and self.failing in body:
            raise model.SpiceError(f"{name}: ngspice failed (Error)")
        return f"{name} done"


def test_run_with_klu_uses_klu_first():
    corner = FakeCorner()
    assert model.run_with_klu(corner, "front_ac", "body") == "front_ac done"
    assert corner.bodies == [".option klu\nbody"]


def test_run_with_klu_falls_back_to_sparse():
    corner = FakeCorner(failing=".option klu")
    assert model.run_with_klu(corner, "front_ac", "body") == "front_ac done"
    assert corner.bodies == [".option klu\nbody", "body"]


def test_run_with_klu_passes_a_second_failure():
    corner = FakeCorner(failing="body")
    with pytest.raises(model.SpiceError):
        model.run_with_klu(corner, "front_ac", "body")
    assert len(corner.bodies) == 2


# Link budget terms

def test_transmitter_noise_of_known_cursors():
    assert model.transmitter_noise([0.1], snr_db=20.0) == pytest.approx(0.01)
    for cursors in ([0.3, 0.4], [0.4, 0.3], [0.0, 0.3, -0.4]):
        assert model.transmitter_noise(cursors, snr_db=20.0) == pytest.approx(0.05)
    found = model.transmitter_noise([0.16])
    print(f"0.16 V at {model.TX_SNR_DB} dB: {found * 1e3:.3f} mV rms")
    assert found == pytest.approx(0.16 * 10 ** (-27 / 20))


def test_transmitter_noise_of_garbled_cursors_fails():
    for cursors in ([], [0.1, np.nan], [[0.1, 0.2]]):
        with pytest.raises(model.ModelError):
            model.transmitter_noise(cursors)
    with pytest.raises(model.ModelError):
        model.transmitter_noise([0.1], snr_db=np.inf)


def test_stated_jitter():
    assert model.TX_DETERMINISTIC_JITTER == pytest.approx(3.125e-12)
    assert model.TX_RANDOM_JITTER == pytest.approx(0.625e-12)
    assert model.random_jitter() == pytest.approx(np.hypot(0.5e-12, 0.625e-12))
    assert model.jitter_window(duty=6e-12) == pytest.approx(1.5625e-12 + 3e-12)
    assert model.jitter_window(deterministic=0.0) == 0.0


def eye_with_slopes(left, right, height=0.1, phase=0.0):
    """Peak-distortion result whose half eye falls by left and right V/s either side of phase."""
    phases = (np.arange(64) - 32) * UI / 64
    distance = phases - phase
    half = height - np.where(distance < 0, -left * distance, right * distance)
    return types.SimpleNamespace(phase=phase, eye=2 * height, phases=phases, eyes=2 * half)


def test_jitter_terms_of_a_known_eye_in_both_orders():
    for left, right in ((1e9, 2e9), (2e9, 1e9)):
        loss, rms = model.jitter_terms(eye_with_slopes(left, right), 5e-12, 0.8e-12)
        print(f"slopes {left:g} and {right:g} V/s: {loss * 1e3:.3f} mV lost, {rms * 1e3:.3f} mV rms")
        assert loss == pytest.approx(10e-3, rel=1e-9)
        assert rms == pytest.approx(2e9 * 0.8e-12, rel=1e-6)

    # A window inside one grid step reads the eye between the points
    loss, _ = model.jitter_terms(eye_with_slopes(1e9, 3e9), 0.3e-12, 0.0)
    assert loss == pytest.approx(0.9e-3, rel=1e-6)
    assert model.jitter_terms(eye_with_slopes(1e9, 1e9), 0.0, 0.0) == (0.0, 0.0)


def test_jitter_terms_refuse_a_negative_window():
    with pytest.raises(model.ModelError):
        model.jitter_terms(eye_with_slopes(1e9, 1e9), -1e-12, 0.0)
    with pytest.raises(model.ModelError):
        model.jitter_terms(eye_with_slopes(1e9, 1e9), 1e-12, -1e-12)


def test_voltage_budget_adds_the_random_terms_in_power():
    q = model.q_factor(1e-12)
    budget = model.voltage_budget(3e-3, 2e-3, 10e-3, tx_noise_rms=4e-3, jitter_rms=12e-3, jitter=7e-3)
    assert budget["noise"] == pytest.approx(q * 13e-3)
    assert budget["jitter"] == 7e-3
    assert budget["total"] == pytest.approx(q * 13e-3 + 8e-3 + 1e-3 + 5e-3 + 7e-3)
    swapped = model.voltage_budget(4e-3, 2e-3, 10e-3, tx_noise_rms=3e-3, jitter_rms=12e-3, jitter=7e-3)
    assert swapped == pytest.approx(budget)


def test_timing_budget_terms():
    q = model.q_factor(1e-12)
    budget = model.timing_budget(2e-12, 1e-12, deterministic=3e-12, duty=6e-12)
    assert budget["random_jitter"] == pytest.approx(2 * q * 1e-12)
    assert budget["total"] == pytest.approx(11e-12 + 2 * q * 1e-12)


def ramp_rates(slope, points=128, span=40):
    """A log rate that rises linearly with phase, on the wide grid of phase_rates."""
    step = UI / points
    wide = (np.arange(points + 1 + 2 * span) - points // 2 - span) * step
    return wide, -60.0 + slope * wide


def test_dual_dirac_and_duty_on_a_known_ramp():
    slope = 2e11
    wide, rates = ramp_rates(slope)
    inner = slice(20, -20)
    phases = wide[40:-40]
    for deterministic, duty in ((3e-12, 0.0), (0.0, 6e-12), (3e-12, 6e-12), (6e-12, 3e-12)):
        found = model.jittered(wide, rates, 0.0, deterministic, duty)
        expected = (-60.0 + slope * phases + np.log(np.cosh(slope * deterministic / 2))
                    + np.log(np.cosh(slope * duty / 2))) / np.log(10)
        assert found[inner] == pytest.approx(expected[inner], abs=1e-9)
    assert model.jittered(wide, rates) == pytest.approx((-60.0 + slope * phases) / np.log(10))


def test_jitter_of_a_garbled_sign_fails():
    wide, rates = ramp_rates(1e11)
    for arguments in ((-1e-12, 0.0, 0.0), (0.0, -1e-12, 0.0), (0.0, 0.0, -1e-12)):
        with pytest.raises(model.ModelError):
            model.jittered(wide, rates, *arguments)


def test_duty_error_of_known_figures_in_both_orders():
    for low, high in ((44.95, 55.02), (44.98, 55.05)):
        found = model.duty_error({"duty_out_45_pct": low, "duty_out_55_pct": high})
        assert found == pytest.approx(0.0505 * model.CLOCK_PERIOD)


def test_duty_error_of_garbled_figures_fails():
    for figures in ({"duty_out_45_pct": 55.1, "duty_out_55_pct": 55.0},
                    {"duty_out_45_pct": 45.0, "duty_out_55_pct": 44.9},
                    {"duty_out_45_pct": np.nan, "duty_out_55_pct": 55.0},
                    {"duty_out_55_pct": 55.0}):
        with pytest.raises(model.ModelError):
            model.duty_error(figures)


def deck_sources(path):
    """PWL points and repeat time of every V source of a deck, by name."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(v\w+) \S+ 0 pwl\(([^)]*)\) r=([0-9.]+)p", line)
        if match:
            numbers = [float(text.rstrip("p")) for text in match[2].split()]
            found[match[1]] = (np.array(numbers[0::2]) * 1e-12, np.array(numbers[1::2]), float(match[3]) * 1e-12)
    return found


def test_duty_deck_drives_45_and_55_percent():
    sources = deck_sources(model.ROOT / "benches/char/clk_duty.sp")
    text = (model.ROOT / "benches/char/clk_duty.sp").read_text()
    for prefix, duty in (("va", 0.45), ("vb", 0.55)):
        times, plus, repeat = sources[f"{prefix}p"]
        _, minus, _ = sources[f"{prefix}n"]
        t = np.linspace(repeat, repeat + model.CLOCK_PERIOD, 50001)[:-1]
        wrapped = repeat + np.mod(t - repeat, times[-1] - repeat)
        difference = np.interp(wrapped, times, plus) - np.interp(wrapped, times, minus)
        print(f"{prefix}: repeat from {repeat * 1e12:g} ps, high {np.mean(difference > 0):.4f} of the period")
        assert times[-1] - repeat == pytest.approx(model.CLOCK_PERIOD)
        assert np.mean(difference > 0) == pytest.approx(duty, abs=1e-3)
    for name in model.DUTY_FIGURES:
        assert f".meas tran {name} " in text


def test_code_eye_holds_every_term():
    front = flat_front_end(lambda frequency: np.full(frequency.shape, 0.5 + 0j))
    blocks = {"lsb": 2.6e-3, "duty_error": 6e-12}
    timing = {"sensitivity": 12e-3, "aperture": 2e-12}
    eye = model.code_eye("short", front, 0, blocks, timing, 1e-3)
    budget, window = eye["budget"], eye["timing_budget"]
    print({key: round(value * 1e3, 3) for key, value in budget.items()},
          f"timing margin {eye['timing_margin'] / UI:.3f} UI")
    assert eye["margin"] == pytest.approx(eye["pda"].eye / 2 - budget["total"])
    assert eye["timing_margin"] == pytest.approx(eye["eye_width_ber"] - 2e-12)
    assert window["duty_cycle"] == 6e-12 and window["deterministic_jitter"] == model.TX_DETERMINISTIC_JITTER
    assert eye["tx_noise_rms"] > 10 ** (-27 / 20) * eye["pda"].h0
    assert budget["noise"] > model.q_factor(1e-12) * np.hypot(1e-3, eye["tx_noise_rms"])
    assert eye["open_width"] > eye["eye_width_ber"] > 0
