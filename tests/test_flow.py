"""Flow figures: known-answer tests of the report reading and of the branch timing that the constraints take."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from suweq.flow import (FlowError, check_derate, figures, final_slacks, folders, main, read_text,
                        route_violations)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Final timing report

def test_final_slacks_known_answer():
    setup, hold = final_slacks(case("finish.rpt"))
    print(f"flow: setup {setup}, hold {hold}")
    assert setup == (-1.25, "slow", "clk125")
    assert hold == (0.07, "fast", "clk125")


def test_setup_and_hold_come_from_their_own_sections():
    # Setup is negative and hold positive here, so a swap changes both signs
    setup, hold = final_slacks(case("finish.rpt"))
    assert setup[0] < 0 < hold[0]
    assert setup[0] != hold[0]


@pytest.mark.parametrize("printed", ["-0.00", " 0.00"])
def test_rounded_miss_stays_negative(printed):
    text = case("finish.rpt").replace("-0.40   slack (VIOLATED)", f"{printed}   slack (VIOLATED)")
    text = text.replace("-1.25   slack (VIOLATED)", " 0.50   slack (MET)")
    text = text.replace("worst slack max -1.25", "worst slack max -0.00")
    setup, _ = final_slacks(text)
    assert setup == (-0.005, "fast", "clk250")


def test_positive_slack_marked_violated_fails():
    text = case("finish.rpt").replace("0.07   slack (MET)", "0.07   slack (VIOLATED)")
    with pytest.raises(FlowError, match="slack 0.07 marked VIOLATED"):
        final_slacks(text)


@pytest.mark.parametrize("name, message", [
    ("finish_no_hold.rpt", "no section 'report_checks -path_delay min'"),
    ("finish_garbled.rpt", "without its slack"),
    ("finish_summary_apart.rpt", "worst slack max -0.40"),
    ("finish_marked_wrong.rpt", "marked MET"),
])
def test_bad_final_reports_fail(name, message):
    print(f"flow: {name} must fail")
    with pytest.raises(FlowError, match=message):
        final_slacks(case(name), name)


def test_empty_and_missing_reports_fail(tmp_path):
    (tmp_path / "6_finish.rpt").write_text("\n")
    with pytest.raises(FlowError, match="empty report"):
        read_text(tmp_path / "6_finish.rpt")
    with pytest.raises(FlowError, match="no report"):
        read_text(tmp_path / "5_2_route.log")


# Detailed route and antenna check

def test_clean_route_counts_last_iteration():
    assert route_violations(case("route_clean.log"), "", "") == (0, 0)


def test_route_with_violations_left():
    counts = route_violations(case("route_left.log"), case("drc_left.rpt"), case("antenna_left.log"))
    print(f"flow: route and antenna {counts}")
    assert counts == (3, 1)


@pytest.mark.parametrize("log, drc, antenna, message", [
    ("route_no_count.log", "", "", "no violation count"),
    ("route_no_antenna.log", "", "", "no antenna"),
    ("route_clean.log", "drc_left.rpt", "", "0 DRC violations in the log against a filled"),
    ("route_left.log", "", "antenna_left.log", "3 DRC violations in the log against an empty"),
    ("route_left.log", "drc_left.rpt", "", "1 antenna violations in the log against an empty"),
])
def test_bad_route_reports_fail(log, drc, antenna, message):
    print(f"flow: {log} with '{drc}' and '{antenna}' must fail")
    with pytest.raises(FlowError, match=message):
        route_violations(case(log), case(drc) if drc else "", case(antenna) if antenna else "")


# Derate in the final constraints

def test_derate_present():
    check_derate(case("final.sdc"))


@pytest.mark.parametrize("name, message", [
    ("final_no_late.sdc", "no late derate"),
    ("final_early_apart.sdc", "no early derate"),
])
def test_derate_missing_fails(name, message):
    with pytest.raises(FlowError, match=message):
        check_derate(case(name), name)


# Whole reading, as the bench does it

def work_tree(tmp_path, skip=()):
    where = folders(tmp_path)
    for folder in where.values():
        folder.mkdir(parents=True)
    files = {"route_clean.log": where["logs"] / "5_2_route.log",
             "finish.rpt": where["reports"] / "6_finish.rpt",
             "final.sdc": where["results"] / "6_final.sdc"}
    for name, target in files.items():
        if target.name not in skip:
            shutil.copy(CASES / name, target)
    for empty in (where["reports"] / "5_route_drc.rpt", where["reports"] / "drt_antennas.log"):
        if empty.name not in skip:
            empty.write_text("")
    return tmp_path


def test_figures_known_answer(tmp_path):
    result = figures(work_tree(tmp_path))
    assert result == {"route_violations": 0, "setup_slack_ns": -1.25, "hold_slack_ns": 0.07}


def test_main_prints_figures(tmp_path, capsys):
    assert main(["--reports-only", "--work", str(work_tree(tmp_path))]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["route_violations = 0", "setup_slack_ns = -1.25", "hold_slack_ns = 0.07"]


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "drt_antennas.log", "6_finish.rpt",
                                     "6_final.sdc"])
def test_main_fails_without_a_report(tmp_path, capsys, missing):
    print(f"flow: reading without {missing} must fail")
    assert main(["--reports-only", "--work", str(work_tree(tmp_path, skip=[missing]))]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert missing in captured.err


# Branch timing for the constraints
# The deck's own measurement lines run on ideal ramps whose crossings are known.

VDD = 1.2
RAMP = 20e-12


def measurement_block():
    deck = (ROOT / "benches" / "branch.sp").read_text()
    start = deck.index("* skew between the rising clk250")
    return deck[start:deck.index("\nprint bits_compared", start)]


def ramp_source(name, start_level, crossings, stop=45.6e-9):
    """PWL source that starts at a level and toggles with each 50 % crossing in the list."""
    points, level = [(0.0, start_level)], start_level
    for time in sorted(crossings):
        points += [(time - RAMP / 2, level), (time + RAMP / 2, 1 - level)]
        level = 1 - level
    points.append((stop, level))
    pairs = " ".join(f"{time * 1e12:.3f}p {value * VDD:g}" for time, value in points)
    return f"v{name} {name} 0 pwl({pairs})"


def clock_edges(period, first_rise, offsets=None, stop=45.6e-9):
    """Rising and falling crossings of a clock; offsets move rising edges from number 1 on."""
    edges, index, rise = [], 1, first_rise
    while rise < stop:
        moved = rise + (offsets or {}).get(index, 0.0)
        edges += [moved, rise + period / 2]
        index, rise = index + 1, rise + period
    return [edge for edge in edges if edge < stop - RAMP]


def run_branch_timing(tmp_path, skews, q_moves):
    """Run the deck's measurement on ideal clocks; skews by clk125 edge (None: no clk125 edges at
    all), q_moves by (output, fall)."""
    falls = [3e-9 + 4e-9 * k for k in range(11)]
    sources = [f"vdd vdd 0 {VDD}",
               ramp_source("clk250", 0, clock_edges(4e-9, 1e-9)),
               ramp_source("clk125", 0, [] if skews is None else clock_edges(8e-9, 1e-9, skews))]
    for output in range(8):
        toggles = [falls[fall - 1] + shift for (bit, fall), shift in q_moves.items() if bit == output]
        sources.append(ramp_source(f"q{output}", 0, toggles))
    vectors = " ".join(f"v(q{output})" for output in range(8))
    deck = "\n".join(["* branch timing on ideal ramps", *sources, ".tran 5p 45600p", ".control", "run",
                      f"linearize {vectors} v(vdd) v(clk250) v(clk125)", "let step = 5p",
                      "let i1 = floor(7000p/step)", measurement_block(),
                      "print clock_skew_ps q_late_ps q_early_ps q_edges_timed", ".endc", ".end", ""])
    (tmp_path / "timing.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("branch timing: running ngspice on ideal ramps")
    done = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


@pytest.mark.parametrize("skews, worst", [
    ({2: 3e-12, 3: -7e-12, 4: 5e-12, 5: 2e-12}, 7.0),
    ({2: -6e-12, 3: 2e-12, 4: 4e-12, 5: 9e-12}, 9.0),
])
def test_branch_clock_skew_known_answer(tmp_path, skews, worst):
    output = run_branch_timing(tmp_path, skews, {(0, 2): -30e-12})
    print(f"branch timing: skew {printed(output, 'clock_skew_ps')} ps against {worst}")
    assert printed(output, "clock_skew_ps") == pytest.approx(worst, abs=0.5)


@pytest.mark.parametrize("moves, late, early", [
    ({(0, 2): -30e-12, (0, 5): -45e-12, (3, 4): 60e-12, (7, 9): 10e-12}, 60.0, -45.0),
    ({(5, 1): 80e-12, (2, 3): -20e-12, (2, 6): 15e-12, (6, 8): -90e-12}, 80.0, -90.0),
])
def test_branch_output_timing_known_answer(tmp_path, moves, late, early):
    output = run_branch_timing(tmp_path, {}, moves)
    print(f"branch timing: outputs {printed(output, 'q_early_ps')} to {printed(output, 'q_late_ps')} ps")
    assert printed(output, "q_late_ps") == pytest.approx(late, abs=0.5)
    assert printed(output, "q_early_ps") == pytest.approx(early, abs=0.5)
    assert printed(output, "q_edges_timed") == len(moves)


def test_branch_timing_without_output_changes_fails(tmp_path):
    output = run_branch_timing(tmp_path, {}, {})
    print("branch timing: no output change must print an error")
    assert re.search(r"^Error: no branch output changed", output, re.M)


def test_branch_timing_without_clk125_fails(tmp_path):
    output = run_branch_timing(tmp_path, None, {(0, 2): -30e-12})
    print("branch timing: a clk125 without edges must fail its measure")
    assert re.search(r"^Error: measure\s+t125", output, re.M)


# Shared run of the flow

def test_shared_flow_runs_once_for_the_same_inputs(tmp_path, monkeypatch):
    import suweq.flow as flow
    for folder in ("rtl", "flow"):
        (tmp_path / folder).mkdir()
    (tmp_path / "rtl" / "a.sv").write_text("module a; endmodule\n")
    (tmp_path / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 45\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    runs = []
    monkeypatch.setattr(flow, "run_flow", lambda work: runs.append(work))
    work = tmp_path / "build" / "flow"
    flow.shared_flow(work)
    flow.shared_flow(work)
    assert runs == [work]

    # A changed source runs it again
    (tmp_path / "rtl" / "a.sv").write_text("module a; wire b; endmodule\n")
    flow.shared_flow(work)
    assert runs == [work, work]


def test_shared_flow_failure_leaves_no_mark(tmp_path, monkeypatch):
    import suweq.flow as flow

    def failing(work):
        raise FlowError("ORFS stopped with exit code 2")
    monkeypatch.setattr(flow, "run_flow", failing)
    work = tmp_path / "flow"
    with pytest.raises(FlowError):
        flow.shared_flow(work)
    assert not (work / "flow_inputs.sha256").exists()
