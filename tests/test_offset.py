"""Offset benches: known answers on ideal comparators"""

import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SEARCH_DECK = BENCHES / "offset.sp"
RAMP_DECK = BENCHES / "offset_ramp.sp"
VALUE = re.compile(r"^(\w+) = ([-+0-9.e]+)\s*$", re.M)
LSB_MV = 3.0
RESOLUTION_MV = 0.13

# Resolution of the ramp bench: 2 mV steps at code 0 and 0.5 mV at the trim code
UNTRIMMED_MV = 1.1
RESIDUAL_MV = 0.4


def control_block(deck):
    text = deck.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_deck(tmp_path, text, name):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    return done.returncode, {name: float(value) for name, value in VALUE.findall(done.stdout)}, done.stdout


# Long search bench (benches/offset.sp)

def search_stub(offsets_mv, swap=()):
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
    return "\n".join(lines + [control_block(SEARCH_DECK), ".end", ""])


def run(tmp_path, offsets_mv, swap=()):
    print(f"running the search on offsets {offsets_mv}", flush=True)
    code, figures, _ = run_deck(tmp_path, search_stub(offsets_mv, swap), "search")
    return code, figures


def trimmed(offset_mv, lsb_mv=LSB_MV):
    """Largest code whose threshold stays below the offset, and the residual it leaves."""
    code = math.ceil(offset_mv / lsb_mv) - 1
    return code, offset_mv - code * lsb_mv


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


# Ramp bench (benches/offset_ramp.sp)

def ramp_stub(offsets_mv, latch_mv, memory_mv, lsb_mv=LSB_MV, swap=(), missing=(), dac_sign=1,
              even_clock=(1, 0), stuck=()):
    """Six ideal comparators with a summer, a DAC and a decision memory in place of the slicers.

    The summer's static null sits at the offset, and the comparator flips a further latch offset
    away from it. The memory is a Schmitt trigger of memory_mv either side, so a trial after a 1
    flips memory_mv lower and one after a 0 memory_mv higher. The comparators stay balanced for
    the first 100 ps, so the first decision has no memory."""
    clock_high, clock_low = even_clock
    lines = ["* ramp search on ideal comparators", "vshift shift 0 0", "vcodeshift codeshift 0 0",
             f"vckep ckep 0 {clock_high}", f"vcken cken 0 {clock_low}", "vckop ckop 0 1", "vckon ckon 0 0"]
    for k, (offset, latch) in enumerate(zip(offsets_mv, latch_mv)):
        plus, minus = (f"qn{k}", f"qp{k}") if k in swap else (f"qp{k}", f"qn{k}")
        summer = f"(v(set{k})*1000 + {offset:.6f} - {dac_sign * lsb_mv:.6f}*v(code{k}))"
        lines += [
            f"vset{k} setd{k} shift 0",
            f"rset{k} setd{k} set{k} 1k",
            f"cset{k} set{k} 0 10f",
            f"vcode{k} code{k} codeshift 0",
            f"bthp{k} thp{k} 0 v=0.4e-3*{summer}",
            f"bthn{k} thn{k} 0 v=-0.4e-3*{summer}",
            f"vq{k} {minus} 0 0",
        ]
        if k in stuck:
            lines.append(f"bq{k} {plus} 0 v=0.3")
        elif k not in missing:
            lines += [
                f"bq{k} {plus} 0 v=(time > 100p) ? 0.3*tanh(({summer} + {latch:.6f} + {memory_mv:.6f}*v(qd{k})/0.3)/1e-2) : 0",
                f"rq{k} {plus} qd{k} 1k",
                f"cq{k} qd{k} 0 1f",
            ]
    return "\n".join(lines + [control_block(RAMP_DECK), ".end", ""])


def run_ramp(tmp_path, offsets_mv, latch_mv, memory_mv=1.5, **options):
    print(f"running the ramps on offsets {offsets_mv}, latch offsets {latch_mv}", flush=True)
    code, figures, printed = run_deck(tmp_path, ramp_stub(offsets_mv, latch_mv, memory_mv, **options), "ramp")
    return code, figures, printed


LATCH_MV = [1.9, -4.4, 3.6, -4.3, 5.1, -3.5]


@pytest.mark.parametrize("offsets_mv", [
    [5.3, -12.7, 0.4, 30.2, -3.1, 7.9],
    [7.9, -3.1, 30.2, 0.4, -12.7, 5.3],
    [-41.6, 2.2, 9.5, -0.8, 14.1, -6.4],
])
def test_ramp_known_offsets(tmp_path, offsets_mv):
    code, figures, printed = run_ramp(tmp_path, offsets_mv, LATCH_MV)
    assert code == 0, printed[-2000:]
    residuals = []
    for k, (offset, latch) in enumerate(zip(offsets_mv, LATCH_MV)):
        total = offset + latch
        expected_code, expected_residual = trimmed(total)

        # keep every case clear of a code boundary, where the bench's resolution decides
        assert min(expected_residual, LSB_MV - expected_residual) > RESIDUAL_MV
        assert figures[f"untrimmed{k}"] == pytest.approx(total, abs=UNTRIMMED_MV)
        assert figures[f"trim{k}"] == expected_code
        assert figures[f"residual{k}"] == pytest.approx(expected_residual, abs=RESIDUAL_MV)
        assert figures[f"hysteresis_code0{k}"] == pytest.approx(3.0, abs=2 * UNTRIMMED_MV)
        assert figures[f"hysteresis_trim{k}"] == pytest.approx(3.0, abs=2 * RESIDUAL_MV)
        residuals.append(expected_residual)
    worst = max(abs(offset + latch) for offset, latch in zip(offsets_mv, LATCH_MV))
    assert figures["untrimmed_mv"] == pytest.approx(worst, abs=UNTRIMMED_MV)
    assert figures["residual_mv"] == pytest.approx(max(residuals), abs=RESIDUAL_MV)


def test_ramp_without_memory(tmp_path):
    offsets = [5.3, -12.7, 0.4, 30.2, -3.1, 7.9]
    code, figures, printed = run_ramp(tmp_path, offsets, LATCH_MV, memory_mv=0)
    assert code == 0, printed[-2000:]
    for k in range(6):
        assert abs(figures[f"hysteresis_trim{k}"]) <= 2 * RESIDUAL_MV


@pytest.mark.parametrize("case, options", [
    ("swapped output", {"swap": (2,)}),
    ("missing output", {"missing": (3,)}),
    ("DAC of the wrong sign", {"dac_sign": -1}),
    ("even clock tracking at every read", {"even_clock": (0, 1)}),
    ("output stuck at 1", {"stuck": (4,)}),
])
def test_ramp_broken_input_fails(tmp_path, case, options):
    print(f"checking that a {case} fails", flush=True)
    code, figures, _ = run_ramp(tmp_path, [5.3, -12.7, 0.4, 30.2, -3.1, 7.9], LATCH_MV, **options)
    assert code != 0
    assert "residual_mv" not in figures and "untrimmed_mv" not in figures


def test_ramp_flip_out_of_reach_fails(tmp_path):
    code, figures, _ = run_ramp(tmp_path, [5.3, -12.7, 0.4, 30.2, -3.1, 7.9], [1.9, -4.4, 3.6, 150.0, 5.1, -3.5])
    assert code != 0
    assert "residual_mv" not in figures
