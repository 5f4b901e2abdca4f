"""OpenROAD flow of rx_logic"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .keyed import file_digest, held

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "rx_logic"
VARIANT = "base"
THREADS = 3
DERATE = {"early": 0.95, "late": 1.05}


class FlowError(RuntimeError):
    pass


def folders(work=WORK):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {kind: work / kind / tail for kind in ("logs", "reports", "results", "objects")}


def read_text(path, allow_empty=False):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not allow_empty and not text.strip():
        raise FlowError(f"empty report {path}")
    return text


def section(text, title, source):
    """Body of a report_metrics section, between the rule under its title and the next banner."""
    match = re.search(rf"^\S+ {re.escape(title)}\s*\n-+\n(.*?)(?=^=+\s*$|\Z)", text, re.M | re.S)
    if not match:
        raise FlowError(f"{source}: no section '{title}'")
    return match.group(1)


def worst_path(body, source):
    """Least slack of the paths in a report_checks section, with its corner and path group."""
    worst = None
    for path in re.split(r"^(?=Startpoint: )", body, flags=re.M):
        if not path.startswith("Startpoint: "):
            continue
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", path, re.M)
        group = re.search(r"^Path Group: (\S+)\s*$", path, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", path, re.M)
        if not (slack and group and corner):
            raise FlowError(f"{source}: a path without its slack, group or corner")
        value = float(slack.group(1))
        violated = slack.group(2) == "VIOLATED"
        if (violated and value > 0) or (not violated and slack.group(1).startswith("-")):
            raise FlowError(f"{source}: slack {slack.group(1)} marked {slack.group(2)}")

        # The report rounds to 10 ps. A miss printed as -0.00 or 0.00 counts as half a step, so
        # that it can't pass a limit of zero.
        if violated and value == 0:
            value = -0.005
        if worst is None or value < worst[0]:
            worst = (value, corner.group(1), group.group(1))
    if worst is None:
        raise FlowError(f"{source}: no path")
    return worst


def final_slacks(text, source="final report"):
    """Worst setup and hold paths of the final report, each as (slack, corner, group)."""
    setup = worst_path(section(text, "report_checks -path_delay max", source), source)
    hold = worst_path(section(text, "report_checks -path_delay min", source), source)

    # Check the setup path against the summary line
    summary = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$",
                        section(text, "report_worst_slack", source), re.M)
    if not summary:
        raise FlowError(f"{source}: no 'worst slack max' line")
    if abs(float(summary.group(1)) - setup[0]) > 0.006:
        raise FlowError(f"{source}: worst slack max {summary.group(1)} but {setup[0]} in the paths")
    return setup, hold


def last_count(text, pattern, source, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"{source}: no {what} line")
    return int(counts[-1])


def route_violations(log, drc_report, antenna_report, source="detailed route"):
    """DRC markers left by detailed routing and nets that break the antenna rule after it."""
    drc = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", source, "violation count")
    antenna = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", source, "antenna")

    # Each report must agree with its count
    for count, report, name in ((drc, drc_report, "DRC"), (antenna, antenna_report, "antenna")):
        if (count > 0) != bool(report.strip()):
            raise FlowError(f"{source}: {count} {name} violations in the log against "
                            f"{'an empty' if not report.strip() else 'a filled'} {name} report")
    return drc, antenna


def check_derate(text, source="final constraints"):
    for side, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{side} (\d+(?:\.\d+)?)\s*$", text, re.M)
        if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
            raise FlowError(f"{source}: no {side} derate of {factor}")


def flow_key():
    """Digest of the RTL and the flow's own files, the inputs of a run."""
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted(path for path in (ROOT / "flow").iterdir() if path.is_file())
    return file_digest(sources, os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def shared_flow(work=WORK):
    """Run the flow unless the work folder holds a finished run of the same inputs.

    `make check` starts the flow beside the tests and the sign-off, and the flow bench then reads
    that run. A bench that starts while the run goes on waits for it.
    """
    work.mkdir(parents=True, exist_ok=True)
    key = flow_key()
    done = work / "flow_inputs.sha256"
    with held(work.parent / f"{work.name}.lock"):
        if done.is_file() and done.read_text().strip() == key:
            print(f"flow: {work} holds a finished run of the same RTL and flow files", flush=True)
            return
        done.unlink(missing_ok=True)
        run_flow(work)
        done.write_text(key + "\n")


def run_flow(work=WORK):
    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}"]
    log = work / "flow.log"
    print(f"flow: ORFS into {work} with {THREADS} threads, log in {log.name}", flush=True)

    # Echo each step as it starts
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            step = (re.match(r"Running (?P<script>\S+), stage (?P<stage>\S+)", line)
                    or re.search(r"/synth\.sh \S*/(?P<script>\S+\.tcl) \S*/(?P<stage>\S+)\.log", line))
            if step:
                print(f"flow: {(time.monotonic() - start) / 60:5.1f} min  {step['stage']} ({step['script']})",
                      flush=True)
        process.wait()
    minutes = (time.monotonic() - start) / 60
    if process.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"ORFS stopped with exit code {process.returncode} after {minutes:.1f} min:\n{tail}")
    print(f"flow: ORFS done in {minutes:.1f} min", flush=True)


def figures(work=WORK):
    where = folders(work)
    drc, antenna = route_violations(read_text(where["logs"] / "5_2_route.log"),
                                    read_text(where["reports"] / "5_route_drc.rpt", allow_empty=True),
                                    read_text(where["reports"] / "drt_antennas.log", allow_empty=True))
    print(f"flow: detailed route leaves {drc} DRC violations and {antenna} antenna nets", flush=True)

    check_derate(read_text(where["results"] / "6_final.sdc"), "6_final.sdc")
    setup, hold = final_slacks(read_text(where["reports"] / "6_finish.rpt"), "6_finish.rpt")
    for name, (slack, corner, group) in (("setup", setup), ("hold", hold)):
        print(f"flow: worst {name} {slack:.3f} ns at the {corner} corner, path group {group}", flush=True)
    return {"route_violations": drc + antenna, "setup_slack_ns": setup[0], "hold_slack_ns": hold[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    parser.add_argument("--fresh", action="store_true", help="run the flow even after a finished run of the same inputs")
    parser.add_argument("--work", type=Path, default=WORK, help="ORFS work folder")
    args = parser.parse_args(argv)
    try:
        if args.fresh:
            (args.work / "flow_inputs.sha256").unlink(missing_ok=True)
        if not args.reports_only:
            shared_flow(args.work.resolve())
        result = figures(args.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
