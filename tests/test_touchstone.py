"""Touchstone files and the COM parameters"""

import numpy as np
import pytest

from suweq import channel, com, model, touchstone

FREQUENCY = np.array([1e8, 1e9, 8e9])


def test_series_resistor_between_50_ohm_ports():
    s = touchstone.two_port([model.Series(model.resistor(50.0))], FREQUENCY)
    assert s[:, 1, 0] == pytest.approx(np.full(3, 2 / 3))
    assert s[:, 0, 1] == pytest.approx(np.full(3, 2 / 3))
    assert s[:, 0, 0] == pytest.approx(np.full(3, 1 / 3))
    assert s[:, 1, 1] == pytest.approx(np.full(3, 1 / 3))


def test_series_and_shunt_in_both_orders():
    series, shunt = model.Series(model.resistor(50.0)), model.Shunt(lambda f: np.full(f.shape, 1 / 25 + 0j))
    forward = touchstone.two_port([series, shunt], FREQUENCY)
    backward = touchstone.two_port([shunt, series], FREQUENCY)
    print(f"forward S11 {forward[0, 0, 0]:.4f}, S22 {forward[0, 1, 1]:.4f}")
    assert forward[:, 0, 0] == pytest.approx(backward[:, 1, 1])
    assert forward[:, 1, 1] == pytest.approx(backward[:, 0, 0])
    assert forward[:, 1, 0] == pytest.approx(backward[:, 1, 0])
    # Port 1 sees 50 ohm in series with 25 ohm parallel to port 2's 50 ohm
    inward = 50 + 25 * 50 / 75
    assert forward[0, 0, 0] == pytest.approx((inward - 50) / (inward + 50))


def test_lossless_line_passes_everything():
    s = touchstone.two_port([channel.LosslessLine(1e-9)], FREQUENCY)
    assert np.abs(s[:, 1, 0]) == pytest.approx(np.ones(3))
    assert np.abs(s[:, 0, 0]) == pytest.approx(np.zeros(3), abs=1e-12)


def test_four_port_holds_two_uncoupled_sides():
    s = touchstone.two_port([model.Series(model.resistor(50.0))], FREQUENCY)
    four = touchstone.four_port(s)
    assert four[:, 0:2, 0:2] == pytest.approx(s)
    assert four[:, 2:4, 2:4] == pytest.approx(s)
    assert not np.any(four[:, 0:2, 2:4]) and not np.any(four[:, 2:4, 0:2])


def test_written_long_channel_reads_back_with_its_loss(tmp_path):
    import skrf
    from pychopmarg.utility import sdd_21

    paths = touchstone.write(tmp_path)
    assert sorted(path.name for path in paths) == ["chan_long.s4p", "chan_short.s4p"]
    found = skrf.Network(str(tmp_path / "chan_long.s4p"))
    differential = sdd_21(found)
    at = int(np.argmin(np.abs(found.f - 8e9)))
    loss = -20 * np.log10(np.abs(differential.s[at, 1, 0]))
    print(f"long channel read back: {loss:.3f} dB at {found.f[at] / 1e9:g} GHz, {found.f.size} points")
    assert loss == pytest.approx(channel.channel("long").loss_db(), abs=0.01)
    assert found.f[0] == touchstone.START and found.f[-1] == pytest.approx(touchstone.STOP)


def test_unknown_channel_fails():
    with pytest.raises(ValueError):
        touchstone.network("medium")


def test_com_takes_the_model_transmitter():
    stated = com.PARAMETERS
    assert 2 * stated["A_DD"] * model.UI == pytest.approx(model.TX_DETERMINISTIC_JITTER)
    assert stated["sigma_Rj"] * model.UI == pytest.approx(model.TX_RANDOM_JITTER)
    assert stated["SNR_TX"] == model.TX_SNR_DB
    assert stated["fb"] == pytest.approx(16.0)
    assert stated["DER_0"] == model.TARGET_BER
    assert stated["C_d"] == [pytest.approx(0.15e-3)]


def test_com_of_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        com.com(tmp_path / "none.s4p")
