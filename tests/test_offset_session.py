"""Offset bench in one ngspice session: known answers on ideal latches"""

import math
import re
import time

import numpy as np
import pytest

from suweq import offset, spice
from suweq.offset import OffsetError

STEP_MV = 2.5
UNTRIMMED_MV = [9.02, -0.53, 11.02, 2.49, -17.79, 0.66]
RC = "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\nc1 b 0 1p"

# An operating point that fails (a source that must exceed itself) while any code is set; the
# stubs of the code steps leave it out
FAILING = ("bfail fail 0 v=(abs(v(code0)) + abs(v(code5)) > 0.5) ? v(fail) + 1 : 0\n"
           "rfail fail 0 1k")


def latches(bench, untrimmed_mv, lag_s=0.0):
    """The path's sources, the code sources and six ideal latches, each behind an RC of lag_s."""
    circuit = offset.circuit(bench)
    lines = [line for line in circuit.splitlines() if line.startswith(("vpath", "bpath_"))]
    for k, level in enumerate(untrimmed_mv):
        lines += [
            f"vcode{k} code{k} 0 0",
            f"bl{k} l{k} 0 v=0.3*tanh(2.4*(v(vin) - {level * 1e-3:.6e} - v(code{k})*{STEP_MV * 1e-3:.6e})/0.3)",
            f"rl{k} l{k} qp{k} 1k",
            f"cl{k} qp{k} 0 {max(lag_s, 1e-15) / 1e3:.6e}",
            f"rq{k} qn{k} 0 1k",
        ]
    return "\n".join(lines)


def stepping_latches(untrimmed_mv, lag_s):
    """Six ideal latches that read their codes back from the bits, which level sources switch."""
    circuit = offset.stepping_circuit(offset.bench_path())
    lines = ["vdd vdd 0 1.2"] + [line for line in circuit.splitlines()
                                 if line.startswith(("vpath", "bpath_")) or re.match(r"(vf|bc)\d\d ", line)]
    lines = [line.replace("{vdd}", "1.2") for line in lines]
    for k, level in enumerate(untrimmed_mv):
        code = " + ".join(f"{2 ** bit}*v(c{k}{bit})" for bit in range(7)) + f" - 128*v(c{k}7)"
        lines += [
            f"bl{k} l{k} 0 v=0.3*tanh(2.4*(v(vin) - {level * 1e-3:.6e} - ({code})/1.2*{STEP_MV * 1e-3:.6e})/0.3)",
            f"rl{k} l{k} qp{k} 1k",
            f"cl{k} qp{k} 0 {lag_s / 1e3:.6e}",
            f"rq{k} qn{k} 0 1k",
        ]
    return "\n".join(lines)


def ideal(level_mv, code):
    return 0.3 * math.tanh(2.4 * (-(level_mv + code * STEP_MV) * 1e-3) / 0.3)


def open_session(corner, body, name="stub"):
    session = spice.Session(corner, name, body)
    session.send("\n".join(offset.SETUP))
    return session


# Session

def test_session_answers_each_command_in_turn(corner):
    print("one RC deck, three operating points in one ngspice process", flush=True)
    session = open_session(corner, RC)
    try:
        for volts, expected in ((1.0, 0.75), (2.0, 1.5), (-0.4, -0.3)):
            session.send(f"destroy all\nalter v1 dc = {volts}\nop", step=f"op_{volts}")
            answer = session.send("let vb = v(b)\nprint vb")
            assert spice.values(answer, "vb")["vb"] == pytest.approx(expected, rel=1e-9)
    finally:
        session.close()
    steps = [line.split()[0] for line in (corner.folder / spice.TIMES).read_text().splitlines()[1:]]
    assert steps == ["stub", "op_1.0", "op_2.0", "op_-0.4"]
    assert "print vb" in (corner.folder / "stub.log").read_text()


def test_session_error_raises(corner):
    session = open_session(corner, RC)
    try:
        with pytest.raises(spice.SpiceError, match="ngspice failed"):
            session.send("opp")
        assert "opp" in session.answer
    finally:
        session.close()


def test_session_on_a_broken_deck_raises(corner):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.Session(corner, "broken", RC + "\nxq a b nokit_device")
    assert (corner.folder / "broken.log").read_text().strip()


def test_session_that_ends_raises(corner):
    session = open_session(corner, RC)
    with pytest.raises(spice.SpiceError, match="ended"):
        session.send("quit")
    with pytest.raises(spice.SpiceError, match="ended"):
        session.send("op")
    session.close()


def test_session_time_out_raises(corner):
    session = open_session(corner, RC)
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match="did not answer within"):
        session.send("tran 1f 10u", minutes=0.01)
    assert time.monotonic() - started < 30
    session.close()


def test_answer_of_a_failed_operating_point_is_refused(corner):
    print("a failed operating point leaves no output to read", flush=True)
    bench = offset.bench_path()
    session = open_session(corner, latches(bench, UNTRIMMED_MV) + "\n" + FAILING)
    codes = {k: 3 for k in range(6)}
    try:
        with pytest.raises(spice.SpiceError):
            session.send(offset.trial_commands(codes))
        assert any(text in session.answer for text in offset.FAILED_OP)
        with pytest.raises((spice.SpiceError, OffsetError)):
            offset.read_trial(session.send(offset.trial_readout()), codes)
    finally:
        session.close()


# Trials in a session

def test_trials_in_one_session_on_ideal_latches(corner):
    bench = offset.bench_path()
    session = open_session(corner, latches(bench, UNTRIMMED_MV))
    try:
        for step in range(3):
            codes = {k: 5 * k - 12 + 7 * step for k in range(6)}
            print(f"trial at codes {list(codes.values())}", flush=True)
            session.send(offset.trial_commands(codes))
            outputs = offset.read_trial(session.send(offset.trial_readout()), codes)
            for k, level in enumerate(UNTRIMMED_MV):
                assert outputs[k] == pytest.approx(ideal(level, codes[k]), abs=1e-6)
    finally:
        session.close()


def test_code_steps_run_on_in_one_transient(corner):
    session = open_session(corner, stepping_latches(UNTRIMMED_MV, lag_s=1e-9))
    chain = offset.Chain(session)
    meta = {k: 0.0 for k in range(6)}
    try:
        for step, shift in enumerate((0, -9, 5, 64)):
            codes = {k: 5 * k - 12 + shift for k in range(6)}
            print(f"code step to {list(codes.values())}", flush=True)
            outputs = chain.step(f"trial{step}", codes, meta)
            for k, level in enumerate(UNTRIMMED_MV):
                assert outputs[k] == pytest.approx(ideal(level, codes[k]), abs=1e-5)
    finally:
        session.close()
    assert chain.segments == 4
    steps = [line.split()[0] for line in (corner.folder / spice.TIMES).read_text().splitlines()[1:]]
    assert steps[-4:] == [f"trial{step}_step" for step in range(4)]


def test_code_step_refuses_a_slow_latch(corner):
    session = open_session(corner, stepping_latches(UNTRIMMED_MV, lag_s=60e-9))
    codes = {k: 5 * k - 12 for k in range(6)}
    print("code step on latches too slow to settle", flush=True)
    try:
        with pytest.raises(OffsetError):
            offset.Chain(session).step("slow", codes, {k: 0.0 for k in range(6)})
    finally:
        session.close()


def test_code_step_refuses_a_bit_that_does_not_switch(corner):
    body = stepping_latches(UNTRIMMED_MV, lag_s=1e-9).replace("bc23 c23 0 v=1.2*v(f23)", "bc23 c23 0 v=0")
    session = open_session(corner, body)
    codes = {k: 8 for k in range(6)}
    print("code step with bit 3 of slicer 2 stuck at 0", flush=True)
    try:
        with pytest.raises(OffsetError, match="slicer 2 ran at code 0"):
            offset.Chain(session).step("stuck", codes, {k: 0.0 for k in range(6)})
    finally:
        session.close()


def test_bits_of_codes():
    assert offset.bits_of(0) == [0] * 8
    assert offset.bits_of(-1) == [1] * 8
    assert offset.bits_of(64) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert offset.bits_of(-128) == [0] * 7 + [1]
    assert offset.bits_of(127) == [1] * 7 + [0]


# Tries and the fallback to code steps

def stub_bodies(monkeypatch, bench, failing):
    """Sessions of ideal latches in place of the circuit; `failing(nodesets, options)` adds FAILING."""
    def body(path, nodesets, options):
        parts = [latches(bench, UNTRIMMED_MV, lag_s=1e-9)]
        if failing(nodesets, options):
            parts.append(FAILING)
        return "\n".join(parts)
    monkeypatch.setattr(offset, "session_body", body)
    monkeypatch.setattr(offset, "stepping_body", lambda path, nodesets: stepping_latches(UNTRIMMED_MV, 1e-9))


def search_start(bench):
    """The search's outputs at the first point of the path, code 0, zero input."""
    return {f"out{k}": np.array([ideal(level, 0)]) for k, level in enumerate(UNTRIMMED_MV)}


def test_tries_run_in_order_until_one_converges(corner, monkeypatch, capsys):
    bench = offset.bench_path()
    stub_bodies(monkeypatch, bench, lambda nodesets, options: bool(nodesets))
    tries = offset.Tries(corner, bench, "* stored start")
    codes = {k: 4 for k in range(6)}
    try:
        session, number = tries.solve("trial", offset.trial_commands(codes))
        assert number == 2
        outputs = offset.read_trial(session.send(offset.trial_readout()), codes)
        assert outputs[3] == pytest.approx(ideal(UNTRIMMED_MV[3], 4), abs=1e-6)
    finally:
        tries.close()
    printed = capsys.readouterr().out
    assert printed.count("operating point failed") == 2


def test_trials_fall_back_to_code_steps(corner, monkeypatch):
    print("every try fails at a non-zero code, so the trials run as code steps", flush=True)
    bench = offset.bench_path()
    stub_bodies(monkeypatch, bench, lambda nodesets, options: True)
    tries = offset.Tries(corner, bench, "* stored start")
    meta = {k: 0.0 for k in range(6)}
    try:
        evaluate = offset.corner_trials(tries, bench, search_start(bench), meta)
        assert evaluate({k: 0 for k in range(6)}) == pytest.approx({k: ideal(level, 0)
                                                                    for k, level in enumerate(UNTRIMMED_MV)})
        for codes in ({k: 64 for k in range(6)}, {k: 3 * k - 8 for k in range(6)}, {k: 0 for k in range(6)}):
            outputs = evaluate(codes)
            for k, level in enumerate(UNTRIMMED_MV):
                assert outputs[k] == pytest.approx(ideal(level, codes[k]), abs=1e-5)
    finally:
        tries.close()
    steps = [line.split()[0] for line in (corner.folder / spice.TIMES).read_text().splitlines()[1:]]
    assert "offset_trial2" in steps and "offset_trial2_1" not in steps and "offset_trial3" not in steps
    assert steps[-2:] == ["offset_trial2_step", "offset_trial3_step"]


def test_failed_segment_starts_the_transient_again(corner, monkeypatch, capsys):
    bench = offset.bench_path()
    stub_bodies(monkeypatch, bench, lambda nodesets, options: True)
    tries = offset.Tries(corner, bench, "* stored start")
    meta = {k: 0.0 for k in range(6)}
    try:
        tries.step("first", {k: 7 for k in range(6)}, meta)
        first = tries.chain

        # a segment that fails in the running transient runs again from code 0
        monkeypatch.setattr(offset.Chain, "step", broken_step(offset.Chain.step))
        outputs = tries.step("second", {k: -5 for k in range(6)}, meta)
        assert tries.chain is not first and tries.chain.segments == 1
        for k, level in enumerate(UNTRIMMED_MV):
            assert outputs[k] == pytest.approx(ideal(level, -5), abs=1e-5)
    finally:
        tries.close()
    assert "runs again from code 0" in capsys.readouterr().out


def broken_step(step):
    """Chain.step that fails on any chain past its first segment."""
    def broken(self, name, codes, meta):
        if self.segments:
            self.segments += 1
            raise OffsetError(f"{name}: the code step stopped at no time")
        return step(self, name, codes, meta)
    return broken


@pytest.mark.parametrize("limit, runs", [(None, 3), (1, 1)])
def test_all_tries_failing_raises(corner, monkeypatch, capsys, limit, runs):
    bench = offset.bench_path()
    stub_bodies(monkeypatch, bench, lambda nodesets, options: True)
    tries = offset.Tries(corner, bench, "* stored start")
    try:
        with pytest.raises(offset.OperatingPointError):
            tries.solve("trial", offset.trial_commands({k: 1 for k in range(6)}), limit=limit)
    finally:
        tries.close()
    assert capsys.readouterr().out.count("operating point failed") == runs
