"""Crossed-corner runs of the short benches"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "benches/crossed.toml"
BENCHES = ["rl", "ctle", "branch", "model"]
CORNERS = ["ff_hot", "ff_rc_wcs", "ss_rc_bcs"]
OUT = Path("build/crossed")

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURE = re.compile(r"^\w+=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?$")
NO_BENCH = re.compile(r"there is no bench")


def spec_rows(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return {}
    seen.add(path)
    data = tomllib.loads(path.read_text())
    rows = {}
    includes = data.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        rows.update(spec_rows(other, seen))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def corner_names(path, seen=None):
    """Every corner that a configuration and its includes define."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    names = []
    includes = data.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        names += corner_names(other, seen)
    return names + [corner["name"] for corner in data.get("corner", [])]


def parse(text, bench, corner):
    """Figures and row verdicts that `signoff sim` printed for one bench at one corner."""
    figures = None
    rows = []
    head = f"{bench} {corner}: "
    for line in text.splitlines():
        if line.startswith(head):
            figures = line[len(head):].strip()
        found = ROW.match(line)
        if found:
            rows.append((found[1], found[2].strip(), found[3].strip()))
    return figures, rows


def run(config, bench, corner, out):
    """Run one bench at one corner and return its record."""
    folder = out / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    print(f"running {bench} at {corner}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = done.stdout + done.stderr
    log = out / "runs" / f"{bench}.{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    figures, rows = parse(text, bench, corner)
    record = {"bench": bench, "corner": corner, "figures": figures, "rows": rows,
              "seconds": seconds, "log": str(log)}

    # Report a bench missing from the configuration, a crash or an unread output as not run
    measured = figures is not None and all(FIGURE.match(part) for part in figures.split(", "))
    missed = [name for name, status, _ in rows if not status.startswith("met")]
    if NO_BENCH.search(text):
        record["status"] = f"not run: no bench {bench} in {config}"
    elif figures is None:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        record["status"] = f"failed (exit {done.returncode}): {last[0]}"
    elif not measured:
        record["status"] = f"failed: {figures}"
    elif done.returncode and not missed:
        record["status"] = f"failed (exit {done.returncode}) with every row met"
    else:
        record["status"] = "ran" if rows else "ran, no row judged"
    print(f"  {record['status']} in {seconds:.0f} s", flush=True)
    return record


def verdicts(record, stretch):
    """Rows met and missed of one record, stretch rows marked."""
    met, missed = [], []
    for name, status, detail in record["rows"]:
        label = f"{name} (stretch)" if name in stretch else name
        if status.startswith(("met", "missed")):
            label += " " + detail.split(" (")[0]
        else:
            label += f" ({status})"
        (met if status.startswith("met") else missed).append(label)
    return met, missed


def source():
    """The commit and the files that differ from it, as the runs saw them."""
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            env=environment)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, env=environment)
    if commit.returncode or changed.returncode:
        return "a tree outside git"
    files = [line[3:] for line in changed.stdout.splitlines()]
    text = f"commit {commit.stdout.strip()}"
    return text + (f" with local changes in {', '.join(files)}" if files else "")


def table(records, stretch, config, tree):
    """The results as a Markdown table."""
    lines = [f"Schematic runs of `signoff sim {config} BENCH --corner CORNER`, outside CI, started on {tree}.", "",
             "| bench | corner | status | figures | rows met | rows missed | time (s) |",
             "|---|---|---|---|---|---|---|"]
    for record in records:
        met, missed = verdicts(record, stretch)
        figures = record["figures"] if record["status"].startswith("ran") else ""
        figures = (figures or "").replace(", ", "<br>")
        lines.append(f"| {record['bench']} | {record['corner']} | {record['status']} | {figures} | "
                     f"{'<br>'.join(met)} | {'<br>'.join(missed)} | {record['seconds']:.0f} |")
    if "ss_cold" not in {record["corner"] for record in records}:
        lines += ["", "The slow and cold crossing (ss, wcs, 1.14/2.375 V, -20 C) is the locked corner "
                  "ss_cold, which CI runs, so it has no run here."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]

    # Refuse a corner that the configuration does not define
    known = corner_names(arguments.config)
    unknown = [name for name in corners if name not in known]
    if unknown:
        print(f"no corner {', '.join(unknown)} in {arguments.config}", file=sys.stderr)
        return 2
    stretch = {name for name, row in spec_rows(arguments.config).items() if row.get("stretch")}

    # Run one bench at one corner at a time
    tree = source()
    arguments.out.mkdir(parents=True, exist_ok=True)
    records = [run(arguments.config, bench, corner, arguments.out)
               for bench in arguments.benches for corner in corners]

    # Write and print the table
    text = table(records, stretch, arguments.config, tree)
    path = arguments.out / "table.md"
    path.write_text(text)
    print(text, end="")
    print(f"table written to {path}")

    # Fail on anything not run or missed, stretch rows aside
    broken = [record for record in records if not record["status"].startswith("ran")]
    missed = [name for record in records for name, status, _ in record["rows"]
              if not status.startswith("met") and name not in stretch]
    print(f"{len(records)} runs, {len(broken)} not run or failed, {len(missed)} rows missed")
    return 1 if broken or missed else 0

if __name__ == "__main__":
    sys.exit(main())
