"""Offset benches: known answers on ideal comparators"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from suweq import offset
from suweq.measure import MeasureError
from suweq.offset import OffsetError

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


# Static bench (suweq/offset.py)

STEP_MV = 2.5


def comparator(untrimmed_mv, step_mv=STEP_MV, noise_mv=0.0):
    """Ones density of an ideal slicer whose trip is untrimmed + code * step, zero input."""
    def density(code):
        level = untrimmed_mv + code * step_mv
        if noise_mv == 0:
            return 1.0 if level < 0 else 0.0
        return float(ndtr(-level / noise_mv))
    return density


@pytest.mark.parametrize("untrimmed_mv", [-39.0, -7.7, -0.4, 0.6, 11.0, 18.3, 140.0 / 3])
def test_trim_rule_takes_the_highest_code_below_zero(untrimmed_mv):
    print(f"trimming an ideal slicer at {untrimmed_mv} mV", flush=True)
    code = offset.trim_search(comparator(untrimmed_mv))
    assert code == math.ceil(-untrimmed_mv / STEP_MV) - 1
    assert -STEP_MV <= untrimmed_mv + code * STEP_MV < 0


def test_trim_rule_centres_a_noisy_slicer():
    # With 2 mV of noise the densities 3/4 and 1/4 lie 1.35 mV either side of the trip, so the
    # rule's mean lands on the code nearest to the trip
    density = comparator(12.3, noise_mv=2.0)
    code = offset.trim_search(density)
    assert code == round(-12.3 / STEP_MV)
    assert abs(12.3 + code * STEP_MV) <= STEP_MV / 2


def test_trim_rule_codes_in_both_orders():
    codes = [offset.trim_search(comparator(value)) for value in (-20.0, 20.0)]
    assert codes == [7, -9]
    codes = [offset.trim_search(comparator(value)) for value in (20.0, -20.0)]
    assert codes == [-9, 7]


@pytest.mark.parametrize("case, density", [
    ("a trip beyond the top code", comparator(-400.0)),
    ("a trip beyond the bottom code", comparator(400.0)),
    ("a DAC of the wrong sign", comparator(5.0, step_mv=-STEP_MV)),
    ("a slicer stuck at one half", lambda code: 0.5),
])
def test_trim_rule_fails(case, density):
    print(f"checking that {case} stops the trim", flush=True)
    with pytest.raises(OffsetError):
        offset.trim_search(density)


def test_trim_rule_asks_for_no_untried_code():
    trials = [(code, 0.1 if code < -3 else -0.1) for code in (0, -64, -32, -16, -8, -4, -2, -3, 1, -7)]
    density = offset.trial_density(trials, meta=0.0)
    assert offset.trim_search(density) == -4
    with pytest.raises(OffsetError):
        offset.trial_density(trials[:-1], meta=0.0)(-7)
    with pytest.raises(OffsetError):
        offset.trial_density(trials + [(0, 0.2)], meta=0.0)


def test_crossing_known_answer():
    x = np.linspace(-0.1, 0.1, 81)
    assert offset.crossing(x, 2.4 * (x - 0.0173)) == pytest.approx(0.0173, abs=1e-9)
    assert offset.crossing(x, -2.4 * (x + 0.031), rising=False) == pytest.approx(-0.031, abs=1e-9)


@pytest.mark.parametrize("case, x, y", [
    ("a falling curve", np.linspace(-1, 1, 21), -np.linspace(-1, 1, 21)),
    ("no crossing", np.linspace(-1, 1, 21), np.linspace(-1, 1, 21) + 5),
    ("two crossings", np.linspace(-1, 1, 21), np.linspace(-1, 1, 21) ** 2 - 0.25),
    ("a gap in the data", np.linspace(-1, 1, 21), np.where(np.arange(21) == 7, np.nan, np.linspace(-1, 1, 21))),
    ("a sweep that runs back", np.linspace(1, -1, 21), np.linspace(-1, 1, 21)),
    ("an empty sweep", np.array([]), np.array([])),
])
def test_crossing_fails(case, x, y):
    print(f"checking that {case} has no crossing", flush=True)
    with pytest.raises(OffsetError):
        offset.crossing(x, y)


def test_metastable_point_and_trip():
    force = np.linspace(-0.06, 0.06, 61)
    meta = 0.0123

    # a regenerating latch pulls its output away from the metastable point
    out = force + 0.065 * (force - meta)
    assert offset.metastable_point(force, out) == pytest.approx(meta, abs=1e-9)

    # a latch that pulls back has no metastable point there
    with pytest.raises(OffsetError):
        offset.metastable_point(force, force - 0.065 * (force - meta))

    # trip of a tracking latch against that point, and against its mirror
    vin = np.linspace(-0.1, 0.1, 81)
    out = 0.3 * np.tanh(2.4 * (vin + 0.0151) / 0.3)
    expected = 0.3 * np.arctanh(meta / 0.3) / 2.4 - 0.0151
    assert offset.trip(vin, out, meta) == pytest.approx(expected, abs=2e-6)
    assert offset.trip(vin, -out[::-1], -meta) == pytest.approx(-expected, abs=2e-6)
    with pytest.raises(OffsetError):
        offset.trip(vin, -out, meta)


def test_report_takes_the_worst_of_six_in_both_orders():
    meta = {k: 0.0 for k in range(6)}
    codes = {k: 0 for k in range(6)}
    for order in (1, -1):
        values = [0.0012, -0.0071, 0.0004, 0.0069, -0.0023, 0.0]
        untrimmed = dict(enumerate(values[::order]))
        residual = dict(enumerate([value / 3 for value in values[::order]]))
        text = offset.report(meta, untrimmed, codes, residual)
        assert "untrimmed_mv = 7.100" in text
        assert "residual_mv = 2.367" in text


IDEAL_GAIN = {k: 2.4 for k in range(6)}


def printed_trial(outputs, codes):
    lines = []
    for k in range(6):
        lines += [f"trial{k} = {outputs[k]:.10e}", f"code{k} = {codes[k]:.10e}"]
    return "\n".join(lines) + "\n"


def test_read_trial_and_its_failures():
    codes = {k: 3 * k - 7 for k in range(6)}
    outputs = {k: 0.01 * (k + 1) for k in range(6)}
    assert offset.read_trial(printed_trial(outputs, codes), codes) == pytest.approx(outputs)
    with pytest.raises(OffsetError):
        offset.read_trial(printed_trial(outputs, codes).replace("trial4 =", "trial9 ="), codes)
    with pytest.raises(OffsetError):
        offset.read_trial(printed_trial(outputs, {**codes, 2: 64}), codes)
    with pytest.raises(OffsetError):
        offset.read_trial(printed_trial({**outputs, 5: float("nan")}, codes), codes)
    with pytest.raises(OffsetError):
        offset.read_trial(printed_trial(outputs, codes).replace("code1 = ", "code1 = x"), codes)


def ideal_evaluate(untrimmed_mv, meta_mv, step_mv=STEP_MV):
    """evaluate(codes) of six ideal tracking latches at zero input, and the codes it was asked for."""
    asked = []

    def evaluate(codes):
        asked.append(dict(codes))
        return {k: 0.3 * np.tanh(2.4 * (-(untrimmed_mv[k] + codes[k] * step_mv) * 1e-3) / 0.3) + meta_mv[k] * 1e-3
                for k in range(6)}
    return evaluate, asked


@pytest.mark.parametrize("untrimmed_mv", [
    [9.02, -0.53, 11.02, 2.49, -17.79, 0.66],
    [-39.03, 14.72, 18.28, -7.72, -4.07, -0.39],
])
def test_trials_trim_ideal_latches(untrimmed_mv):
    meta_mv = [14.7, -6.7, 0.0, -0.2, 8.8, 5.4]
    meta = {k: value * 1e-3 for k, value in enumerate(meta_mv)}
    evaluate, asked = ideal_evaluate(untrimmed_mv, meta_mv)
    trials = offset.successive_trials(meta, evaluate)
    assert len(asked) == 10
    assert all(code == 0 for code in asked[0].values())
    codes, residual = offset.evaluate_trim(trials, meta, IDEAL_GAIN)
    for k, level in enumerate(untrimmed_mv):
        expected = math.ceil(-level / STEP_MV) - 1
        assert codes[k] == expected

        # the ideal latch's gain falls by under 0.1 % within one code step of its trip
        assert residual[k] * 1e3 == pytest.approx(level + expected * STEP_MV, abs=0.005)


def test_trials_fail_a_trip_out_of_range():
    meta = {k: 0.0 for k in range(6)}
    evaluate, asked = ideal_evaluate([9.0, -0.5, 11.0, 2.5, 400.0, 0.7], [0.0] * 6)
    with pytest.raises(OffsetError):
        offset.successive_trials(meta, evaluate)
    assert len(asked) == 8


# Equaliser of the synthetic sweeps: a compressing gain and its own output offset
EQUALISER_GAIN = 0.62
EQUALISER_SWING = 0.45
EQUALISER_OFFSET = 0.0073


def equaliser(source, sign=1):
    return sign * EQUALISER_SWING * np.tanh(EQUALISER_GAIN * np.asarray(source) / EQUALISER_SWING) + EQUALISER_OFFSET


def write_sweep(path, bench, out, skip=(), sign=1):
    """A wrdata file of the search deck with the given outputs along the bench path."""
    names = [f"out{k}" for k in range(6)] + ["slicer_in", "v(vin)", "v(vf)"]
    source = np.array([point["vin"] for point in bench.points])
    columns = [np.arange(len(bench.points), dtype=float)]
    columns += [out[k] for k in range(6)]
    columns += [equaliser(source, sign), source, np.array([point["vf"] for point in bench.points])]
    kept = [k for k in range(len(names)) if names[k] not in skip]
    header = "v-sweep " + " ".join(names[k] for k in kept)
    rows = np.column_stack([columns[0]] + [columns[k + 1] for k in kept])
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")


def synthetic_search(bench, untrimmed, meta):
    """Outputs of six ideal latches along the bench path: tracking while the clock is up, forced after.

    Each latch trips where its input, the equaliser output, lies `untrimmed` above the
    equaliser's output at zero source input.
    """
    out = {}
    for k in range(6):
        values = []
        for point in bench.points:
            if point["force"] >= 1 and point["clock"] <= -1:
                values.append(point["vf"] + 0.0065 * (point["vf"] - meta[k]))
            else:
                level = equaliser(point["vin"]) - EQUALISER_OFFSET
                values.append(0.3 * np.tanh(2.4 * (level - untrimmed[k]) / 0.3) + meta[k])
        out[k] = np.array(values)
    return out


def test_search_evaluation_known_answer(tmp_path):
    bench = offset.bench_path()
    untrimmed = [0.0091, -0.0178, 0.0110, 0.0025, -0.0390, 0.0007]
    meta = [0.0147, -0.0067, 0.0, -0.0015, 0.0231, 0.0329]
    write_sweep(tmp_path / "offset_search.txt", bench, synthetic_search(bench, untrimmed, meta))
    data = offset.read_sweep(tmp_path, "offset_search", bench)
    found_meta, found_untrimmed, gain = offset.evaluate_search(data, bench)
    for k in range(6):
        assert found_meta[k] == pytest.approx(meta[k], abs=1e-6)
        assert found_untrimmed[k] == pytest.approx(untrimmed[k], abs=2e-5)

        # slope of 0.3 tanh(2.4 x / 0.3) where it passes meta, against the slicer input
        assert gain[k] == pytest.approx(2.4 * (1 - ((found_meta[k] - meta[k]) / 0.3) ** 2), rel=2e-3)


def test_refer_known_answer():
    source = np.linspace(-0.2, 0.2, 161)
    slicer_in = equaliser(source)
    for at in (-0.1377, 0.0, 0.0421):
        expected = EQUALISER_SWING * np.tanh(EQUALISER_GAIN * at / EQUALISER_SWING)
        assert offset.refer(source, slicer_in, at) == pytest.approx(expected, abs=2e-6)

    # a factor of 2 in the equaliser gain shows as a factor of 2 in the trip
    assert offset.refer(source, 2 * slicer_in, 0.05) == pytest.approx(2 * offset.refer(source, slicer_in, 0.05))


@pytest.mark.parametrize("case, source, slicer_in, at", [
    ("a swapped equaliser output", np.linspace(-0.2, 0.2, 41), -np.linspace(-0.2, 0.2, 41), 0.01),
    ("a flat equaliser output", np.linspace(-0.2, 0.2, 41), np.zeros(41), 0.01),
    ("a gap in the equaliser output", np.linspace(-0.2, 0.2, 41),
     np.where(np.arange(41) == 9, np.nan, np.linspace(-0.2, 0.2, 41)), 0.01),
    ("a trip outside the sweep", np.linspace(-0.2, 0.2, 41), np.linspace(-0.2, 0.2, 41), 0.3),
    ("a sweep that misses zero", np.linspace(0.01, 0.2, 41), np.linspace(0.01, 0.2, 41), 0.05),
    ("an equaliser output of another length", np.linspace(-0.2, 0.2, 41), np.linspace(-0.2, 0.2, 40), 0.01),
])
def test_refer_fails(case, source, slicer_in, at):
    print(f"checking that {case} fails", flush=True)
    with pytest.raises(OffsetError):
        offset.refer(source, slicer_in, at)


@pytest.mark.parametrize("case", ["a missing output", "a missing equaliser output", "a short sweep",
                                  "an input off its path", "a garbled equaliser output"])
def test_search_evaluation_refuses_garbled_data(tmp_path, case):
    print(f"checking that {case} fails", flush=True)
    bench = offset.bench_path()
    out = synthetic_search(bench, [0.0] * 6, [0.0] * 6)
    name = tmp_path / "offset_search.txt"
    if case == "a missing output":
        write_sweep(name, bench, out, skip=("out3",))
    elif case == "a missing equaliser output":
        write_sweep(name, bench, out, skip=("slicer_in",))
    elif case == "a short sweep":
        short = offset.Sweep()
        short.points = bench.points[:-5]
        write_sweep(name, short, {k: values[:-5] for k, values in out.items()})
    else:
        write_sweep(name, bench, out)
        text = name.read_text().splitlines()
        fields = text[100].split()
        if case == "an input off its path":
            fields[8] = "5.0e-02"
        else:
            fields[7] = "0.1x"
        text[100] = " ".join(fields)
        name.write_text("\n".join(text) + "\n")
    with pytest.raises((OffsetError, MeasureError)):
        offset.read_sweep(tmp_path, "offset_search", bench)


def test_search_evaluation_refuses_a_swapped_equaliser(tmp_path):
    bench = offset.bench_path()
    write_sweep(tmp_path / "offset_search.txt", bench, synthetic_search(bench, [0.0] * 6, [0.0] * 6), sign=-1)
    data = offset.read_sweep(tmp_path, "offset_search", bench)
    with pytest.raises(OffsetError):
        offset.evaluate_search(data, bench)


def printed_step(outputs, codes, drift):
    lines = []
    for k in range(6):
        lines += [f"trial{k} = {outputs[k]:.10e}", f"code{k} = {codes[k]:.10e}", f"drift{k} = {drift[k]:.10e}"]
    return "\n".join(lines) + "\n"


def test_read_stepped_and_its_failures():
    codes = {k: 11 * k - 30 for k in range(6)}
    outputs = {k: 0.02 * (k - 2) for k in range(6)}
    meta = {k: 0.003 * k for k in range(6)}
    drift = {k: 1e-5 * (k - 3) for k in range(6)}
    assert offset.read_stepped(printed_step(outputs, codes, drift), codes, meta) == pytest.approx(outputs)

    # a saturated output may creep by a small share of its distance from the metastable point
    saturated = {**outputs, 5: 0.25}
    creep = {**drift, 5: 0.5 * offset.SETTLED_SHARE * (0.25 - meta[5])}
    assert offset.read_stepped(printed_step(saturated, codes, creep), codes, meta)[5] == pytest.approx(0.25)
    with pytest.raises(OffsetError):
        offset.read_stepped(printed_step(saturated, codes, {**creep, 5: 3 * creep[5]}), codes, meta)

    # a slicer still moving near its metastable point, in either direction
    near = {**outputs, 4: meta[4] + 1e-3}
    with pytest.raises(OffsetError):
        offset.read_stepped(printed_step(near, codes, {**drift, 4: 2 * offset.SETTLED}), codes, meta)
    with pytest.raises(OffsetError):
        offset.read_stepped(printed_step(near, codes, {**drift, 4: -2 * offset.SETTLED}), codes, meta)
    with pytest.raises(OffsetError):
        offset.read_stepped(printed_step(outputs, codes, drift).replace("drift2 =", "drift9 ="), codes, meta)
    with pytest.raises(OffsetError):
        offset.read_stepped(printed_step(outputs, codes, drift).replace("drift0 = ", "drift0 = x"), codes, meta)
    with pytest.raises(OffsetError):
        offset.read_stepped(printed_step(outputs, {**codes, 3: 0}, drift), codes, meta)
