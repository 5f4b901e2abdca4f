"""DAC linearity arithmetic of the linearity deck"""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches/char/dac_linearity.sp"
FIGURE = re.compile(r"^(dac_\w+) = (\S+)", re.M)
ERROR = re.compile(r"^\s*error\b", re.I | re.M)
STEP = 2.5e-3


def linearity_section():
    text = DECK.read_text()
    start = text.index("* endpoint LSB")
    return text[start:text.index(".endc", start)]


def run(thresholds, tmp_path):
    """Run the deck's own linearity lines on given thresholds; return failure and figures.

    Any ngspice error line counts as a failure, as it voids a sign-off run.
    """
    values = "".join(f"let thresholds[{index}] = {value}\n" for index, value in enumerate(thresholds))
    deck = tmp_path / "linearity.sp"
    deck.write_text("* linearity arithmetic\nr1 a 0 1\n.control\n"
                    f"let thresholds = vector({len(thresholds)}) * 0\n" + values
                    + linearity_section() + "quit 0\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    failed = done.returncode != 0 or bool(ERROR.search(done.stdout + done.stderr))
    print(f"{len(thresholds)} thresholds: failed {failed}, {figures}", flush=True)
    return failed, figures


def ramp(steps):
    levels = [-0.32]
    for step in steps:
        levels.append(levels[-1] + step)
    return levels


def steps_with(changes):
    steps = [STEP] * 255
    for index, value in changes.items():
        steps[index - 1] = value
    return steps


def expected_dnl(steps, index):
    lsb = sum(steps) / 255
    return steps[index - 1] / lsb - 1


def test_ideal_ramp(tmp_path):
    failed, figures = run(ramp([STEP] * 255), tmp_path)
    assert not failed
    assert figures["dac_lsb_endpoint_mv"] == pytest.approx(2.5, abs=1e-4)
    assert figures["dac_dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["dac_monotonic"] == 1


def test_double_step(tmp_path):
    steps = steps_with({100: 2 * STEP})
    failed, figures = run(ramp(steps), tmp_path)
    assert not failed
    assert figures["dac_dnl_lsb"] == pytest.approx(expected_dnl(steps, 100), abs=1e-4)
    assert figures["dac_dnl_lsb"] > 0.95
    assert figures["dac_monotonic"] == 1


def test_backward_step(tmp_path):
    steps = steps_with({136: -STEP})
    failed, figures = run(ramp(steps), tmp_path)
    assert not failed
    assert figures["dac_monotonic"] == 0
    assert figures["dac_dnl_signed_lsb"] == pytest.approx(expected_dnl(steps, 136), abs=1e-4)
    assert figures["dac_dnl_signed_lsb"] < -1.9


@pytest.mark.parametrize("wide, narrow", [(50, 200), (200, 50)])
def test_worst_negative_in_both_orders(tmp_path, wide, narrow):
    steps = steps_with({wide: 1.6 * STEP, narrow: 0.2 * STEP})
    failed, figures = run(ramp(steps), tmp_path)
    assert not failed
    assert figures["dac_dnl_signed_lsb"] == pytest.approx(expected_dnl(steps, narrow), abs=1e-4)
    assert figures["dac_dnl_lsb"] == pytest.approx(-expected_dnl(steps, narrow), abs=1e-4)


@pytest.mark.parametrize("wide, narrow", [(50, 200), (200, 50)])
def test_worst_positive_in_both_orders(tmp_path, wide, narrow):
    steps = steps_with({wide: 1.8 * STEP, narrow: 0.4 * STEP})
    failed, figures = run(ramp(steps), tmp_path)
    assert not failed
    assert figures["dac_dnl_signed_lsb"] == pytest.approx(expected_dnl(steps, wide), abs=1e-4)


def test_reversed_sign(tmp_path):
    failed, figures = run(list(reversed(ramp([STEP] * 255))), tmp_path)
    assert not failed
    assert figures["dac_monotonic"] == 0
    assert figures["dac_lsb_endpoint_mv"] == pytest.approx(-2.5, abs=1e-4)


def test_missing_threshold(tmp_path):
    failed, figures = run(ramp([STEP] * 254), tmp_path)
    assert failed
    assert "dac_dnl_lsb" not in figures


def test_failed_measure(tmp_path):
    levels = ramp([STEP] * 255)
    levels[77] = "dc1.crossing"
    failed, figures = run(levels, tmp_path)
    assert failed
    assert figures.get("dac_monotonic", 0) == 0
