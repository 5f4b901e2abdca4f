"""Progress of a run and ngspice logs written as they run"""

import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from suweq import progress, results, spice

CASES = Path(__file__).parent / "cases" / "progress"


def case(log, deck="lane_long.sp"):
    return progress.read_deck(CASES / log, CASES / deck)


# SPICE numbers

@pytest.mark.parametrize("word, value", [("1.6n", 1.6e-9), ("45600p", 45.6e-9), ("1.2e-07", 1.2e-7),
                                         ("8.50ns", 8.5e-9), ("2u", 2e-6), ("1meg", 1e6), ("1ms", 1e-3),
                                         ("3", 3.0)])
def test_spice_numbers(word, value):
    assert progress.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["$&tstop", "{tstop}", "n1", ""])
def test_expressions_are_no_number(word):
    assert progress.spice_number(word) is None


# Known logs

def test_percentage_of_known_log():
    print("4.8e-08 s of a 1.2e-07 s transient, and a record cut off at the end")
    found = case("lane_long.log")
    print(found.text)
    assert found.fraction == pytest.approx(0.4)
    assert "40 %" in found.text and "48 ns of 120 ns" in found.text


def test_stop_time_from_control_tran_line():
    found = case("dfe.log", "dfe.sp")
    print(found.text)
    assert found.fraction == pytest.approx(0.75)


def test_second_transient_of_a_deck():
    print("two tran lines of 4 ns and 8 ns, the first one ended, the second at 6 ns")
    found = case("codes.log", "codes.sp")
    print(found.text)
    assert found.fraction == pytest.approx(0.75)
    assert "transient 2 of 2" in found.text


def test_done_only_after_the_end_line():
    done = case("done.log")
    at_stop = case("at_stop.log")
    print(done.text, "/", at_stop.text)
    assert done.fraction == 1.0 and "done" in done.text
    assert at_stop.fraction == pytest.approx(1.0) and "100 %" not in at_stop.text and "99 %" in at_stop.text


@pytest.mark.parametrize("log, deck, words", [
    ("garbled.log", "lane_long.sp", "garbled"),
    ("missing.log", "lane_long.sp", "no log"),
    ("past_stop.log", "lane_long.sp", "past the stop time"),
    ("offset.log", "offset.sp", "stop time not read"),
    ("lane_long.log", "missing.sp", "deck is missing"),
    ("lane_long.log", "offset.sp", "stop time not read"),
])
def test_bad_input_is_reported_never_100(log, deck, words):
    found = case(log, deck)
    print(f"{log} with {deck}: {found.text}")
    assert found.fraction is None
    assert words in found.text and "100 %" not in found.text


def test_dc_sweep_reads_the_swept_value():
    deck = "* slicer DAC\nvid in 0 0\n.dc vid -0.8 0.8 2m\n"
    quarter = progress.reading(" Reference value :  -4.00000e-01\r", deck)
    print(quarter.text)
    assert quarter.fraction == pytest.approx(0.25) and "25 %" in quarter.text
    down = progress.reading(" Reference value :  4.00000e-01\r", "vid in 0 0\ndc vid 0.8 -0.8 -2m\n")
    assert down.fraction == pytest.approx(0.25)
    done = progress.reading(" Reference value :  8.00000e-01\r\nNo. of Data Rows : 801\n", deck)
    assert done.fraction == 1.0 and "done" in done.text


@pytest.mark.parametrize("log, words", [
    (" Reference value :  1.20000e+00\r", "outside"),
    (" Reference value :  x1\r", "garbled"),
    ("Circuit: * slicer DAC\n", "no progress record"),
])
def test_dc_sweep_bad_record_is_reported(log, words):
    found = progress.reading(log, ".dc vid -0.8 0.8 2m\n")
    assert found.fraction is None and words in found.text


def test_transient_deck_with_a_dc_line_reads_time():
    deck = ".dc vid -0.8 0.8 2m\n.tran 1p 4n\n"
    found = progress.reading(" Reference value :  1.00000e-09\r", deck)
    assert found.fraction == pytest.approx(0.25)


def test_log_without_records():
    found = progress.reading("Circuit: * dfe\n", "tran 0.5p 1.6n\n")
    assert found.fraction is None and "no progress record" in found.text


@pytest.mark.parametrize("older, newer", [("front_ac", "lane_long"), ("lane_long", "front_ac")])
def test_newest_deck_in_both_orders(tmp_path, older, newer):
    for number, name in enumerate((older, newer)):
        (tmp_path / f"{name}.sp").write_text("* deck\n")
        log = tmp_path / f"{name}.log"
        log.write_text("")
        os.utime(log, (1000 + number, 1000 + number))
    (tmp_path / "command.log").write_text("")
    assert progress.newest_deck(tmp_path).stem == newer
    assert progress.newest_deck(tmp_path, since=2000) is None


# A running deck, found through /proc

def fake_ngspice(folder):
    """A script called ngspice that sleeps, in place of a long transient."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\nsleep 30\n")
    script.chmod(0o755)
    return script


def test_report_names_the_running_deck(tmp_path):
    run = tmp_path / "run"
    corner = run / "spec" / "lane" / "tt"
    corner.mkdir(parents=True)
    shutil.copy(CASES / "lane_long.sp", corner)
    shutil.copy(CASES / "lane_long.log", corner)
    sleeper = subprocess.Popen([str(fake_ngspice(tmp_path)), "-b", "lane_long.sp"], cwd=corner)
    try:
        time.sleep(0.2)
        lines = progress.report(run, 0.0, progress.processes())
    finally:
        sleeper.kill()
        sleeper.wait()
    print("\n".join(lines))
    assert len(lines) == 1
    assert lines[0].startswith("lane tt: lane_long, transient at 40 %")


def test_report_of_an_idle_folder(tmp_path):
    (tmp_path / "spec" / "dfe" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "dfe" / "tt" / "run.log").write_text("done\n")
    lines = progress.report(tmp_path, 0.0, [])
    print(lines)
    assert lines[0].startswith("nothing running, newest log spec/dfe/tt/run.log")
    assert progress.report(tmp_path / "missing", 0.0, [])[0].startswith("no run folder")


@pytest.mark.parametrize("code", [0, 3])
def test_follow_passes_the_exit_code_on(tmp_path, capsys, code):
    print(f"a command that ends with exit code {code}")
    command = [sys.executable, "-c", f"import time; time.sleep(0.6); raise SystemExit({code})"]
    assert progress.main([str(tmp_path), "--every", "0.2", "--", *command]) == code
    out = capsys.readouterr().out
    print(out)
    assert "progress after" in out and f"exit code {code}" in out


def test_command_that_does_not_start(tmp_path):
    assert progress.main([str(tmp_path), "--", str(tmp_path / "nothing")]) == 127


# ngspice logs written as they run

RC = """v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 1p {stop}
.control
run
meas tran vb avg v(b)
quit
.endc"""


def test_log_grows_while_ngspice_runs(corner):
    print("RC transient under a start-up file with norefvalue; the log must show records before the end")
    log = corner.folder / "rc.log"
    result = {}
    worker = threading.Thread(target=lambda: result.update(text=corner.run("rc", RC.format(stop="0.4u"))))
    worker.start()
    seen = None
    while worker.is_alive() and seen is None:
        if log.is_file():
            found = progress.read_deck(log, corner.folder / "rc.sp")
            if found.fraction is not None and found.fraction < 1:
                seen = found.text
        time.sleep(0.05)
    worker.join()
    print(f"while running: {seen}")
    assert seen is not None, "no progress record was read from the log while ngspice ran"

    # Same text for the callers, with the records left out
    text = result["text"]
    assert "Reference value" not in text and "\r" not in text
    assert spice.values(text, "vb")["vb"] == pytest.approx(0.6, rel=1e-3)
    assert "set norefvalue" not in (corner.folder / "spiceinit" / ".spiceinit").read_text()
    assert progress.read_deck(log, corner.folder / "rc.sp").fraction == 1.0

    # CPU and wall seconds of the deck
    steps = [line.split() for line in (corner.folder / spice.TIMES).read_text().splitlines()[1:]]
    assert steps[0][0] == "rc" and 0 < float(steps[0][1]) <= float(steps[0][2]) * 1.05


def test_ngspice_error_still_raises(corner):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        corner.run("broken", RC.format(stop="0.01u").replace("r1 a b 1k", "r1 a b 1k\nxq a b nokit_device"))
    assert (corner.folder / "broken.log").read_text().strip()
    assert not (corner.folder / "broken.stderr").exists()


def test_time_out_raises(corner):
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match="did not finish within"):
        corner.run("slow", RC.format(stop="100u"), minutes=0.01)
    assert time.monotonic() - started < 30


def test_command_time_recorded_at_exit(corner):
    print("a command that runs one deck and ends: its times file gets the deck's line and the command's")
    script = (f"from suweq import spice\n"
              f"corner = spice.Corner({str(corner.header)!r}, {str(corner.netlist)!r}, {str(corner.folder)!r}, 'tt')\n"
              f"corner.run('rc', {RC.format(stop='0.05u')!r})\n")
    subprocess.run([sys.executable, "-c", script], check=True, cwd=Path(__file__).parent.parent)
    lines = (corner.folder / spice.TIMES).read_text()
    print(lines)
    cpu, whole = results.read_cpu(corner.folder / spice.TIMES)
    assert whole and cpu > 0
    assert [line.split()[0] for line in lines.splitlines()] == ["#", "rc", "command"]
