"""Channel model and netlist checks"""

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from suweq import channel, pda

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
RISE = 15e-12
TOLERANCE_DB = 0.3
PULSE_TOLERANCE = 0.01          # of the pulse peak
NETLISTS = [(name, form) for name in ("short", "long") for form in ("full", "tran")]


def run_ngspice(folder, deck, output):
    """Run a deck in batch mode in folder and load its wrdata output; any failure fails the test."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    assert (folder / output).is_file(), f"ngspice wrote no {output}"
    return np.loadtxt(folder / output, ndmin=2)


def bench(name, form, analysis, output):
    return f"""* channel bench
.include chan_{name}_{form}.sp
vs src 0 dc 0 ac 2 pulse(0 2 0 {RISE:g} {RISE:g} {UI - RISE:g} 1)
rs src in 50
xch in out 0 chan_{name}_{form}
rl out 0 50
.control
{analysis}
wrdata {output} v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channels")
    result = subprocess.run([sys.executable, "-m", "suweq.channel", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return folder


def ac_sweep(folder, name, form, analysis):
    data = run_ngspice(folder, bench(name, form, analysis, "ac.txt"), "ac.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_netlists_written(netlists):
    for name, form in NETLISTS:
        text = (netlists / f"chan_{name}_{form}.sp").read_text()
        assert f".subckt chan_{name}_{form} in out gnd" in text
        assert f".ends chan_{name}_{form}" in text
        assert "rel=10" in text


@pytest.mark.parametrize("name,form", NETLISTS)
def test_loss_at_8ghz(netlists, name, form):
    model = channel.channel(name)
    target = model.spec.loss_db
    frequency, s21 = ac_sweep(netlists, name, form, "ac lin 1 8e9 8e9")
    spice_db = -20 * np.log10(abs(s21[0]))
    model_db = model.loss_db(8e9, form)
    print(f"{name} {form}: {spice_db:.3f} dB in ngspice, {model_db:.3f} dB in the model, "
          f"target {target:g} dB")
    assert abs(spice_db - target) <= TOLERANCE_DB
    assert abs(model_db - target) <= TOLERANCE_DB
    assert abs(spice_db - model_db) < 0.01


@pytest.mark.parametrize("name,form", NETLISTS)
def test_netlist_matches_model(netlists, name, form):
    frequency, spice = ac_sweep(netlists, name, form, "ac dec 20 1e7 25e9")
    model = channel.s21(name, frequency, form)
    error = np.max(np.abs(spice - model))
    print(f"{name} {form}: worst complex S21 difference {error:.2e} up to 25 GHz")
    assert error < 1e-3


@pytest.mark.parametrize("name,form", NETLISTS)
def test_pulse_matches_fft(netlists, name, form):
    model = channel.channel(name)
    end = model.line_delay(form) + model.ladder_delay + 3e-9
    data = run_ngspice(netlists, bench(name, form, f"tran 0.5p {end:g} 0 0.5p", "pulse.txt"),
                       "pulse.txt")
    time, spice = data[:, 0], data[:, 1]

    # Send the same 1 V incident bit through the analytic S21
    t, pulse = pda.pulse_response(lambda f: model.s21(f, form), UI, rise_time=RISE,
                                  time_step=0.5e-12, duration=max(32e-9, 2 * end))
    expected = np.interp(time, t, pulse)
    peak = pulse.max()
    error = np.max(np.abs(spice - expected)) / peak
    print(f"{name} {form}: peak {spice.max():.4f} V in ngspice, {peak:.4f} V by FFT, "
          f"worst difference {100 * error:.3f} % of the peak")
    assert error < PULSE_TOLERANCE
    assert abs(time[np.argmax(spice)] - t[np.argmax(pulse)]) < 2e-12


def local_minima(frequency, s21):
    magnitude = np.abs(s21)
    inner = (magnitude[1:-1] < magnitude[:-2]) & (magnitude[1:-1] < magnitude[2:])
    return frequency[1:-1][inner]


def test_long_channel_notch(netlists):
    frequency, spice = ac_sweep(netlists, "long", "full", "ac lin 501 10e9 40e9")
    found = local_minima(frequency, spice)
    model = local_minima(frequency, channel.s21("long", frequency))
    print(f"long channel notch at {found / 1e9} GHz in ngspice, {model / 1e9} GHz in the model")
    assert len(found) == 1 and found[0] > 20e9
    assert np.allclose(found, model)


def test_short_channel_has_no_notch():
    frequency = np.linspace(1e9, 40e9, 781)
    assert len(local_minima(frequency, channel.s21("short", frequency))) == 0


def test_forms_differ_only_in_delay():
    frequency = np.linspace(10e6, 25e9, 500)
    for name in ("short", "long"):
        model = channel.channel(name)
        full = 20 * np.log10(np.abs(model.s21(frequency, "full")))
        tran = 20 * np.log10(np.abs(model.s21(frequency, "tran")))
        assert np.max(np.abs(full - tran)) < 0.01


def group_delay(s21_func, frequency, step=1e6):
    phase = np.unwrap(np.angle(s21_func(np.array([frequency - step, frequency + step]))))
    return -(phase[1] - phase[0]) / (4 * np.pi * step)


def test_ladder_is_small_and_matched():
    for name in ("short", "long"):
        model = channel.channel(name)
        ladder_delay = group_delay(model.ladder.s21, 8e9)
        tran_delay = group_delay(lambda f: model.s21(f, "tran"), 8e9)
        full_delay = group_delay(lambda f: model.s21(f, "full"), 8e9)
        print(f"{name}: ladder {ladder_delay * 1e12:.0f} ps, tran form "
              f"{tran_delay * 1e9:.3f} ns, full form {full_delay * 1e9:.2f} ns")
        assert model.spec.sections <= 30
        assert ladder_delay < 0.15e-9
        assert abs(tran_delay - 1e-9 - ladder_delay) < 15e-12
        assert abs(full_delay - model.delay) < 0.05 * model.delay

        # Check the ladder's own input match
        frequency = np.linspace(10e6, 16e9, 200)
        (a, b), (c, d) = channel.cascade(model.ladder.blocks(), frequency)
        s11 = (a + b / 50 - c * 50 - d) / (a + b / 50 + c * 50 + d)
        assert np.max(np.abs(s11)) < 10 ** (-25 / 20)


def test_lossless_section():
    inductance, capacitance = 0.25e-9, 0.1e-12
    ladder = channel.Ladder(1, channel.SeriesArm(0.0, inductance), channel.ShuntArm(capacitance))
    assert abs(ladder.s21(0.0)[0]) == pytest.approx(1.0, abs=1e-12)
    assert group_delay(ladder.s21, 10e6, 1e3) == pytest.approx(np.sqrt(inductance * capacitance),
                                                             rel=1e-4)


def test_physical_terms():
    short, long = channel.channel("short"), channel.channel("long")
    print(f"short: {short.skin:.0f} ohm/m skin at 8 GHz, tan d {short.loss_tangent:.4f}; "
          f"long: {long.skin:.1f} ohm/m, tan d {long.loss_tangent:.5f}")
    assert 0.1 <= short.spec.length <= 0.2
    assert 3.5 <= long.spec.length <= 6
    assert 0.002 < short.loss_tangent < 0.03
    assert long.loss_tangent < 0.002
    assert long.notch_frequency > 20e9


@pytest.mark.parametrize("change,message", [
    ({"length": 0.0}, "length must be positive"),
    ({"length": -1.0}, "length must be positive"),
    ({"length": float("nan")}, "finite"),
    ({"stub_delay": -1e-12}, "stub"),
    ({"stub_resistance": -1.0}, "stub"),
    ({"loss_db": 0.0}, "target must be positive"),
    ({"loss_db": 0.1}, "already lose"),
    ({"loss_db": 40.0}, "cannot make it"),
    ({"sections": 0}, "sections"),
    ({"dielectric_share": 1.5}, "share"),
    ({"length": 0.001}, "ladder's delay"),
    ({"connector_inductance": -1e-9}, "connector"),
])
def test_bad_description(change, message):
    with pytest.raises(ValueError, match=message):
        channel.build(dataclasses.replace(channel.LONG, **change))


def test_unknown_names():
    with pytest.raises(ValueError):
        channel.channel("medium")
    with pytest.raises(ValueError):
        channel.channel("long").s21(8e9, "half")
