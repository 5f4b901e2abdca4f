"""Results tables of a sign-off run"""

import os
import shutil
from pathlib import Path

import pytest

from suweq import results


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


@pytest.fixture
def run(tmp_path):
    base = tmp_path / "suweq" / "spec"
    write(base / "lane" / "tt", "command.log", "running\nbit_errors = 0\neye_height_mv = 265.5\n")
    write(base / "lane" / "ss", "command.log", "bit_errors = 3\n")
    write(base / "rl" / "tt", "run.log", "pad_cap_ff          =  1.750561e+02\n"
                                         "lead_3 = 2.6e-11 targ= 4.8e-10 trig= 4.6e-10\n")
    write(base / "rl" / "tt", "post.log", "return_loss_db = 12.732\nreturn_loss_db = 12.882\n")
    for temp, current in (("105", "2.0"), ("-20", "1.0")):
        write(base / "op" / f"tt_temp_{temp}", "command.log",
              f"i_vcc_xterm_ma = {current}\ni_vdd_xterm_ma = 0.5\ni_vcc_lane_ma = 10\n")
    return tmp_path / "suweq"


def test_figures_by_corner(run):
    print("reading a made-up run of two corners")
    lane = results.bench_runs(run, "lane")
    assert results.cell(lane, "tt", "eye_height_mv") == "265.5"
    assert results.cell(lane, "ss", "bit_errors") == "3"
    assert results.cell(lane, "ss", "eye_height_mv") == "no figure"
    assert results.cell(lane, "ff", "bit_errors") == "not run"


def test_repeated_figure_in_print_order(run):
    rl = results.bench_runs(run, "rl")
    assert results.cell(rl, "tt", "return_loss_db") == "12.73 / 12.88"
    assert results.cell(rl, "tt", "pad_cap_ff") == "175.1"
    assert "lead_3" not in rl["tt"]


def test_temperatures_in_rising_order(run):
    print("op folders at -20 and 105 C, written in the other order")
    op = results.bench_runs(run, "op")
    assert op["tt"]["i_vcc_xterm_ma"] == [1.0, 2.0]
    rows = {row[0]: row for row in results.supply_table(run)}
    assert rows["termination, replica and level shifter"][1:] == ["1.00 / 2.00", "0.50 / 0.50", "3.1 / 5.6"]


def test_samples_give_their_range_and_count(run):
    print("three offset samples at tt, one without figures, written in no order")
    for sample, value in ((2, "1.50"), (10, "2.75"), (3, None)):
        write(run / "spec" / "offset" / f"tt_sample_{sample}", "command.log",
              f"residual_mv = {value}\n" if value else "offset: trial failed\n")
    offset = results.bench_runs(run, "offset")
    assert results.cell(offset, "tt", "residual_mv") == "1.5 to 2.75 (2 of 3 samples)"
    assert results.cell(offset, "ss", "residual_mv") == "not run"
    assert results.cell(offset, "tt", "untrimmed_mv") == "no figure"


def test_garbled_figure_fails(run):
    write(run / "spec" / "lane" / "ff", "command.log", "bit_errors = lots\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.bench_runs(run, "lane")


def test_missing_bench_and_log_fail(run):
    with pytest.raises(results.ResultsError, match="no run of bench"):
        results.bench_runs(run, "dfe")
    (run / "spec" / "dfe" / "tt").mkdir(parents=True)
    with pytest.raises(results.ResultsError, match="holds no log"):
        results.bench_runs(run, "dfe")


def test_readme_block_replaced_once():
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_block(text, "new") == "head\nnew\ntail\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no block here", "new")


def test_bench_missing_from_the_run_reads_not_run(run, tmp_path):
    print("a run without the model bench")
    front = tmp_path / "front"
    write(front / "spec" / "rl" / "tt", "post.log", "return_loss_db = 12.7\n")
    tables, missing = results.collect({"suweq": run, "suweq_front": front})
    assert "model (suweq)" in missing and "lane (suweq)" not in missing
    by_title = {title: {row[0]: row for row in found} for title, found in tables}
    assert by_title["Model"]["peak-distortion eye, long channel (mV)"][2:6] == ["not run"] * 4
    assert by_title["Lane on the long channel"]["PRBS7 bit errors at the eight converter outputs"][2] == "0"
    assert by_title["Lane on the short channel"]["PRBS7 bit errors at the eight converter outputs"][2] == "not run"
    assert "not run" in results.markdown(tables, [], "made-up run", missing).splitlines()[2]


# Run times

TIMES = Path(__file__).parent / "cases" / "times"


def tool_run(folder, log, seconds, times=None, start=1_000_000.0):
    """A run folder whose command line file was written at start and its log seconds later."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{log}.cmd").write_text("cd here && tool\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))
    if times:
        shutil.copy(TIMES / times, folder / "times.txt")
        os.utime(folder / "times.txt", (start + seconds - 1, start + seconds - 1))


@pytest.fixture
def timed(tmp_path):
    run, front = tmp_path / "suweq", tmp_path / "suweq_front"
    tool_run(run / "spec" / "lane" / "tt", "command.log", 1530, "times.txt")
    tool_run(run / "spec" / "lane" / "ss", "command.log", 900, "times_ended_early.txt")
    tool_run(run / "spec" / "dfe" / "tt", "run.log", 120)
    tool_run(run / "spec" / "dfe" / "ss", "run.log", 60)
    tool_run(run / "spec" / "op" / "ss_cold_temp_-20", "command.log", 60, "times.txt")
    tool_run(run / "spec" / "op" / "ss_cold_temp_105", "command.log", 90, "times.txt")
    tool_run(run / "faults" / "lms_sign", "patch.log", 6)
    tool_run(front / "spec" / "rl" / "tt", "run.log", 30)
    (run / ".signoff").write_text("")
    (front / ".signoff").write_text("")
    return {"suweq": run, "suweq_front": front}


def test_cpu_of_a_command_and_of_one_that_ended_early():
    assert results.read_cpu(TIMES / "times.txt") == (1500.0, True)
    cpu, whole = results.read_cpu(TIMES / "times_ended_early.txt")
    assert cpu == pytest.approx(88.03) and not whole


def test_cpu_of_a_command_that_ran_twice_in_one_folder():
    assert results.read_cpu(TIMES / "times_run_twice.txt") == (4300.0, True)


@pytest.mark.parametrize("name", ["times_garbled.txt", "times_short_command.txt", "times_run_twice_short.txt"])
def test_garbled_cpu_record_fails(name):
    with pytest.raises(results.ResultsError):
        results.read_cpu(TIMES / name)


def test_wall_time_from_file_times(timed):
    print("lane: 1530 s with a CPU record, 900 s with a partial one; dfe: 120 s and 60 s with none")
    groups = results.run_times(timed["suweq"])
    assert groups["lane"]["tt"]["wall"] == pytest.approx(1530)
    assert groups["lane"]["ss"]["cpu"] == (pytest.approx(88.03), False)
    assert groups["dfe"]["tt"]["cpu"] is None
    assert set(groups) == {"lane", "dfe", "op", "fault lms_sign"}


def test_time_table(timed, tmp_path):
    shutil.copy(TIMES / "ci_times.txt", tmp_path / "ci_times.txt")
    rows, corners, why = results.time_tables(timed, tmp_path / "ci_times.txt")
    for row in rows + corners:
        print(row)
    by_bench = {(row[0], row[1]): row for row in rows}
    assert rows[0][0] == "lane"
    assert by_bench["lane", "suweq"][2:] == ["2", "≥ 26.5", "40.5", "25.5"]
    assert by_bench["dfe", "suweq"][2:] == ["2", "–", "3.0", "2.0"]
    assert by_bench["op", "suweq"][2:] == ["2", "50.0", "2.5", "1.5"]
    assert by_bench["rl", "suweq_front"][3:5] == ["–", "0.5"]
    assert rows[-1] == ["whole CI run (.ci/run)", "", "", "164.6", "30.6", ""]
    assert why == ""

    # Both temperatures of op add up at ss_cold
    by_corner = {(row[0], row[1]): row[2:] for row in corners}
    assert by_corner["op", "suweq"] == ["", "", "2.5", ""]
    assert by_corner["dfe", "suweq"] == ["2.0", "1.0", "", ""]
    assert ("fault lms_sign", "suweq") not in by_corner


def test_longest_run_in_both_orders(timed):
    tool_run(timed["suweq"] / "spec" / "lane" / "tt", "command.log", 900, "times.txt")
    tool_run(timed["suweq"] / "spec" / "lane" / "ss", "command.log", 1530, "times.txt")
    rows, _, _ = results.time_tables(timed, timed["suweq"] / "missing.txt")
    assert {row[0]: row for row in rows}["lane"][3:] == ["50.0", "40.5", "25.5"]


def test_whole_run_missing_stale_or_garbled(timed, tmp_path):
    rows, _, why = results.time_tables(timed, tmp_path / "ci_times.txt")
    print(why)
    assert rows[-1][3:5] == ["not recorded", "not recorded"] and "missing" in why

    stale = tmp_path / "ci_times.txt"
    shutil.copy(TIMES / "ci_times.txt", stale)
    os.utime(stale, (1_000_000, 1_000_000))
    rows, _, why = results.time_tables(timed, stale)
    print(why)
    assert rows[-1][3] == "not recorded" and "older" in why

    with pytest.raises(results.ResultsError, match="unparsed"):
        results.time_tables(timed, TIMES / "ci_times_garbled.txt")


def test_time_tables_in_the_readme_block(timed, tmp_path):
    times = results.time_tables(timed, tmp_path / "ci_times.txt")
    text = results.markdown([], [], "made-up run", (), times)
    assert "#### Run time per bench" in text and "| lane | suweq | 2 | ≥ 26.5 | 40.5 | 25.5 |" in text
    assert "not recorded: ci_times.txt is missing" in text
    assert "Run time per bench" in results.rst([], [], "made-up run", (), times)


def test_worst_corner_on_each_side_in_both_orders():
    print("worst of unequal figures, written in both orders")
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        corners = {"ss": {"eye": [first]}, "ss_cold": {"eye": [second]}}
        low = "ss" if first < second else "ss_cold"
        high = "ss_cold" if low == "ss" else "ss"
        assert results.worst(corners, ("ss", "ss_cold"), "eye", "min") == (low, 1.0)
        assert results.worst(corners, ("ss", "ss_cold"), "eye", "max") == (high, 2.0)


def test_worst_counts_every_value_and_only_held_corners():
    corners = {"tt": {"margin": [39.7, 85.0]}, "ff": {"margin": [20.1, 14.4]}, "ss": {"margin": [-5.0]}}
    assert results.worst(corners, ("tt", "ff"), "margin", "min") == ("ff", 14.4)
    assert results.worst(corners, ("tt", "ff"), "margin", "max") == ("tt", 85.0)
    assert results.worst(corners, ("ss_cold",), "margin", "min") is None
    with pytest.raises(results.ResultsError):
        results.worst(corners, ("tt",), "margin", "least")


def test_headline_rows_name_the_worst_corner(run, tmp_path):
    print("headline of a made-up run: lane errors at tt and ss, nothing else")
    front = tmp_path / "front"
    (front / "spec").mkdir(parents=True)
    rows = {row[0]: row for row in results.headline({"suweq": run, "suweq_front": front})}
    errors = rows["PRBS7 bit errors at the converter outputs, long channel"]
    assert errors[2:5] == ["ss", "3", "2 of 4"]
    assert rows["differential return loss at the pad, 100 MHz to 8 GHz"][2] == "not run"
    block = results.headline_block(list(rows.values()), "test run")
    assert block.startswith(results.HEADLINE_BEGIN) and block.endswith(results.HEADLINE_END)
    text = f"head\n{results.HEADLINE_BEGIN}\nold\n{results.HEADLINE_END}\ntail\n"
    assert results.replace_block(text, "new", results.HEADLINE_BEGIN, results.HEADLINE_END) == "head\nnew\ntail\n"
