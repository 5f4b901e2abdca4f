"""DAC linearity known-answer tests"""

import numpy as np
import pytest

from suweq.dac import decode, linearity, main
from suweq.measure import MeasureError

STEP = 2.5e-3
GAIN = 0.85
SUPPLY = 1.2


def ramp(steps, start=-0.32):
    return np.concatenate([[start], start + np.cumsum(steps)])


def steps_with(changes):
    steps = np.full(255, STEP)
    for code, value in changes.items():
        steps[code + 127] = value
    return steps


def expected_dnl(steps, code):
    return steps[code + 127] / (steps.sum() / 255) - 1


def bit_levels(code):
    unsigned = code % 256
    return [SUPPLY * ((unsigned >> bit) & 1) for bit in range(7, -1, -1)]


def write_codes(path, thresholds, substeps=2, codes=None, drop=None, garble=None):
    """A code sweep as the deck writes it, bits ramping between whole indices."""
    codes = list(range(-128, 128)) if codes is None else codes
    lines = [" v-sweep " + " ".join(f"v(c{bit})" for bit in range(7, -1, -1)) + " v(vdd) vout"]
    for index in range(256):
        for part in range(substeps if index < 255 else 1):
            fraction = part / substeps
            now, after = bit_levels(codes[index]), bit_levels(codes[min(index + 1, 255)])
            levels = [a + (b - a) * fraction for a, b in zip(now, after)]
            upper = thresholds[min(index + 1, 255)]
            out = -GAIN * (thresholds[index] + (upper - thresholds[index]) * fraction)
            if drop == index and part == 0:
                continue
            row = [index + fraction] + levels + [SUPPLY, out]
            lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    if garble is not None:
        lines[garble] = lines[garble].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_gain(path, gain=GAIN):
    sweep = np.linspace(-10e-3, 10e-3, 21)
    rows = [f" {value:.10e} {gain * value + 1e-6:.10e}" for value in sweep]
    path.write_text(" v-sweep vout\n" + "\n".join(rows) + "\n")
    return path


def run_main(tmp_path, capsys, thresholds, **options):
    gain = options.pop("gain", GAIN)
    codes = write_codes(tmp_path / "dac_codes.data", thresholds, **options)
    result = main([str(codes), str(write_gain(tmp_path / "dac_gain.data", gain)),
                   "--table", str(tmp_path / "table.csv")])
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    print(f"exit {result}: {figures or text.strip()}")
    return result, {name: float(value) for name, value in figures.items()}


# Figures from thresholds

def test_ideal_ramp():
    result = linearity(ramp(np.full(255, STEP)))
    print(f"ideal ramp: {result}")
    assert result.lsb == pytest.approx(STEP, rel=1e-9)
    assert result.dnl == pytest.approx(0, abs=1e-9)
    assert result.monotonic


def test_lsb_scales_with_the_staircase():
    assert linearity(ramp(np.full(255, 2 * STEP))).lsb == pytest.approx(2 * STEP, rel=1e-9)
    assert linearity(ramp(np.full(255, STEP / 2))).lsb == pytest.approx(STEP / 2, rel=1e-9)


def test_double_step():
    steps = steps_with({-28: 2 * STEP})
    result = linearity(ramp(steps))
    print(f"double step at code -28: {result}")
    assert result.dnl == pytest.approx(expected_dnl(steps, -28), rel=1e-9)
    assert result.dnl > 0.95
    assert result.worst_code == -28
    assert result.monotonic


def test_backward_step_is_not_monotonic():
    steps = steps_with({8: -STEP})
    result = linearity(ramp(steps))
    print(f"backward step at code 8: {result}")
    assert not result.monotonic
    assert result.dnl == pytest.approx(expected_dnl(steps, 8), rel=1e-9)
    assert result.dnl < -1.9
    assert result.worst_code == 8


def test_flat_step_is_not_monotonic():
    assert not linearity(ramp(steps_with({100: 0.0}))).monotonic


@pytest.mark.parametrize("wide, narrow", [(-78, 72), (72, -78)])
def test_worst_negative_in_both_orders(wide, narrow):
    steps = steps_with({wide: 1.6 * STEP, narrow: 0.2 * STEP})
    result = linearity(ramp(steps))
    assert result.dnl == pytest.approx(expected_dnl(steps, narrow), rel=1e-9)
    assert result.worst_code == narrow


@pytest.mark.parametrize("wide, narrow", [(-78, 72), (72, -78)])
def test_worst_positive_in_both_orders(wide, narrow):
    steps = steps_with({wide: 1.8 * STEP, narrow: 0.4 * STEP})
    result = linearity(ramp(steps))
    assert result.dnl == pytest.approx(expected_dnl(steps, wide), rel=1e-9)
    assert result.worst_code == wide


def test_reversed_order_is_not_monotonic():
    result = linearity(ramp(np.full(255, STEP))[::-1])
    print(f"reversed ramp: {result}")
    assert not result.monotonic
    assert result.lsb == pytest.approx(-STEP, rel=1e-9)


@pytest.mark.parametrize("thresholds", [
    ramp(np.full(254, STEP)),
    np.where(np.arange(256) == 77, np.nan, ramp(np.full(255, STEP))),
    np.zeros(256),
])
def test_bad_thresholds_fail(thresholds):
    with pytest.raises(MeasureError):
        linearity(thresholds)


# Bit decoding

def test_decode_twos_complement():
    codes = [-128, -74, -1, 0, 1, 127]
    assert decode([bit_levels(code) for code in codes], SUPPLY).tolist() == codes


def test_decode_refuses_a_level_off_the_rails():
    levels = [bit_levels(5)]
    levels[0][3] = SUPPLY / 2
    with pytest.raises(MeasureError, match="not at the rails"):
        decode(levels, SUPPLY)


# Sweep files end to end

def test_files_give_the_staircase(tmp_path, capsys):
    steps = steps_with({-28: 1.5 * STEP})
    result, figures = run_main(tmp_path, capsys, ramp(steps))
    assert result == 0
    assert figures["dac_summer_gain"] == pytest.approx(GAIN, rel=1e-5)
    assert figures["dac_lsb_endpoint_mv"] == pytest.approx(steps.sum() / 255 * 1e3, rel=1e-5)
    assert figures["dac_dnl_lsb"] == pytest.approx(expected_dnl(steps, -28), rel=1e-4)
    assert figures["dac_dnl_worst_code"] == -28
    assert figures["dac_monotonic"] == 1
    assert figures["dac_full_scale_neg_mv"] == pytest.approx(-320, rel=1e-5)
    table = (tmp_path / "table.csv").read_text().splitlines()
    assert table[0] == "code,threshold_mv" and len(table) == 257
    assert table[1].startswith("-128,") and table[-1].startswith("127,")


def test_files_catch_a_wrong_gain(tmp_path, capsys):
    result, figures = run_main(tmp_path, capsys, ramp(np.full(255, STEP)), gain=2 * GAIN)
    assert result == 0
    assert figures["dac_lsb_endpoint_mv"] == pytest.approx(STEP / 2 * 1e3, rel=1e-5)


def test_files_catch_a_sign_error(tmp_path, capsys):
    result, figures = run_main(tmp_path, capsys, ramp(np.full(255, STEP)), gain=-GAIN)
    assert result == 1
    assert not figures


def test_files_catch_a_backward_step(tmp_path, capsys):
    result, figures = run_main(tmp_path, capsys, ramp(steps_with({0: -0.3 * STEP})))
    assert result == 0
    assert figures["dac_monotonic"] == 0


def test_files_catch_codes_in_reverse(tmp_path, capsys):
    result, figures = run_main(tmp_path, capsys, ramp(np.full(255, STEP)), codes=list(range(127, -129, -1)))
    assert result == 1
    assert not figures


def test_files_catch_a_swapped_sign_bit(tmp_path, capsys):
    codes = [code - 128 if code >= 0 else code + 128 for code in range(-128, 128)]
    result, figures = run_main(tmp_path, capsys, ramp(np.full(255, STEP)), codes=codes)
    assert result == 1
    assert not figures


def test_files_catch_a_missing_code(tmp_path, capsys):
    result, figures = run_main(tmp_path, capsys, ramp(np.full(255, STEP)), drop=200)
    assert result == 1
    assert not figures


def test_files_catch_a_garbled_line(tmp_path, capsys):
    result, figures = run_main(tmp_path, capsys, ramp(np.full(255, STEP)), garble=40)
    assert result == 1
    assert not figures


def test_missing_file_fails(tmp_path, capsys):
    gain = write_gain(tmp_path / "dac_gain.data")
    assert main([str(tmp_path / "no_such.data"), str(gain)]) == 1
    assert "error" in capsys.readouterr().out
