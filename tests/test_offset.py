"""Offset bench search: known answers on ideal comparators"""

import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"
VALUE = re.compile(r"^(\w+) = ([-+0-9.e]+)\s*$", re.M)
LSB_MV = 3.0
RESOLUTION_MV = 0.13


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def stub(offsets_mv, swap=()):
    """Six ideal comparators in place of the slicers, wired to the bench's source and net names."""
    lines = ["* offset search on ideal comparators"]
    for k, offset in enumerate(offsets_mv):
        plus, minus = (f"qn{k}", f"qp{k}") if k in swap else (f"qp{k}", f"qn{k}")
        lines += [
            f"vcode{k} code{k} 0 0",
            f"vset{k} setd{k} 0 0",
            f"rset{k} setd{k} set{k} 1k",
            f"cset{k} set{k} 0 10f",
            f"bq{k} {plus} 0 v=0.3*tanh((v(set{k})+{offset * 1e-3:.6e}-v(code{k})*{LSB_MV * 1e-3:.6e})/1e-5)",
            f"vq{k} {minus} 0 0",
        ]
    return "\n".join(lines + [control_block(), ".end", ""])


def run(tmp_path, offsets_mv, swap=()):
    deck = tmp_path / "search.sp"
    deck.write_text(stub(offsets_mv, swap))
    print(f"running the search on offsets {offsets_mv}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    return done.returncode, {name: float(value) for name, value in VALUE.findall(done.stdout)}


def trimmed(offset_mv):
    """Largest code whose threshold stays below the offset, and the residual it leaves."""
    code = math.ceil(offset_mv / LSB_MV) - 1
    return code, offset_mv - code * LSB_MV


@pytest.mark.parametrize("offsets_mv", [
    [5.3, -12.7, 0.4, 30.2, -3.1, 7.9],
    [30.2, 7.9, -3.1, 0.4, -12.7, 5.3],
    [-41.6, 2.2, 9.5, -0.8, 14.1, -6.4],
])
def test_known_offsets(tmp_path, offsets_mv):
    code, figures = run(tmp_path, offsets_mv)
    assert code == 0
    for k, offset in enumerate(offsets_mv):
        expected_code, expected_residual = trimmed(offset)
        assert figures[f"untrimmed{k}"] == pytest.approx(offset, abs=RESOLUTION_MV)
        assert figures[f"code{k}"] == expected_code
        assert figures[f"residual{k}"] == pytest.approx(expected_residual, abs=RESOLUTION_MV)
        assert figures[f"hysteresis{k}"] == pytest.approx(0, abs=2 * RESOLUTION_MV)
    worst = max(abs(offset) for offset in offsets_mv)
    worst_residual = max(abs(trimmed(offset)[1]) for offset in offsets_mv)
    assert figures["untrimmed_mv"] == pytest.approx(worst, abs=RESOLUTION_MV)
    assert figures["residual_mv"] == pytest.approx(worst_residual, abs=RESOLUTION_MV)


def test_offset_outside_window_fails(tmp_path):
    code, figures = run(tmp_path, [5.3, -12.7, 0.4, 80.0, -3.1, 7.9])
    assert code != 0
    assert "untrimmed_mv" not in figures and "residual_mv" not in figures


def test_swapped_output_fails(tmp_path):
    code, figures = run(tmp_path, [5.3, -12.7, 0.4, 30.2, -3.1, 7.9], swap=(2,))
    assert code != 0
    assert "residual_mv" not in figures
