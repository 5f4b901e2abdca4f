"""Progress of a sign-off run"""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

# ngspice's progress record, " Reference value :  1.23450e-09" ended by a carriage return
RECORD = re.compile(r" *Reference value[ \t]*:[ \t]*([^\r\n]*?)[ \t]*\r")
ENDED = re.compile(r"^No\. of Data Rows", re.M)
TRAN = re.compile(r"^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)", re.I | re.M)
DC = re.compile(r"^[ \t]*\.?dc[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)", re.I | re.M)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12, "mil": 25.4e-6}
PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""))


class Reading(NamedTuple):
    """How far a deck's transient has got: a fraction, or None where the log can't tell."""
    fraction: float | None
    text: str


class Process(NamedTuple):
    pid: int
    argv: list
    cwd: Path | None
    run: Path | None     # SIGNOFF_DIR of a command bench
    seconds: float


# Numbers and durations

def spice_number(word):
    """A SPICE number with its scale suffix (1.6n, 45600p, 1meg), or None for an expression."""
    found = NUMBER.fullmatch(word.strip())
    if not found:
        return None
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def seconds_text(value, unit="s"):
    if value == 0:
        return f"0 {unit}"
    scale, prefix = next((pair for pair in reversed(PREFIXES) if abs(value) >= pair[0] * 0.9995), PREFIXES[0])
    return f"{value / scale:.4g} {prefix}{unit}"


def duration(seconds):
    seconds = int(round(seconds))
    if seconds < 60:
        return f"{seconds} s"
    if seconds < 3600:
        return f"{seconds // 60} min {seconds % 60:02d} s"
    return f"{seconds // 3600} h {seconds % 3600 // 60:02d} min"


# One deck's transient

def uncommented(deck):
    """A deck's text without its comment lines."""
    return "\n".join(line for line in deck.splitlines() if not line.lstrip().startswith("*"))


def stop_times(deck):
    """Stop time of every tran line of a deck, in order; None where it is not a plain number."""
    lines = uncommented(deck)
    return [spice_number(stop) for _, stop in TRAN.findall(lines)]


def sweep(deck):
    """Source, start and stop of a deck's first DC sweep, where it has no transient; else None."""
    lines = uncommented(deck)
    if TRAN.search(lines):
        return None
    found = DC.search(lines)
    if not found:
        return None
    return found[1], spice_number(found[2]), spice_number(found[3])


def sweep_reading(log, source, start, stop):
    """How far a DC sweep has got, from the log's last progress record, which holds the swept value."""
    records = RECORD.findall(log)
    if not records:
        return Reading(None, "no progress record in the log yet")
    try:
        last = float(records[-1])
    except ValueError:
        return Reading(None, f"garbled progress record {records[-1]!r}")
    if start is None or stop is None or start == stop:
        return Reading(None, f"DC sweep of {source} at {last:g}, range not read from the deck")
    fraction = (last - start) / (stop - start)
    if not math.isfinite(fraction) or not -1e-6 <= fraction <= 1 + 1e-6:
        return Reading(None, f"sweep value {last:g} lies outside {start:g} to {stop:g}")
    if ENDED.search(log):
        return Reading(1.0, f"DC sweep of {source} done")
    percent = min(99, math.floor(100 * fraction))
    return Reading(fraction, f"DC sweep of {source} at {percent} % ({last:g} from {start:g} to {stop:g})")


def reading(log, deck):
    """How far the transient in progress has got, from the log's last progress record."""
    swept = sweep(deck) if deck is not None else None
    if swept:
        return sweep_reading(log, *swept)
    values, started, end = [], 1, 0
    for record in RECORD.finditer(log):
        try:
            value = float(record[1])
        except ValueError:
            return Reading(None, f"garbled progress record {record[1]!r}")
        if not math.isfinite(value) or value < 0:
            return Reading(None, f"garbled progress record {record[1]!r}")

        # A fall, or an analysis ended since the record before, starts the deck's next tran line
        if values and (value < values[-1] or ENDED.search(log, end, record.start())):
            started += 1
        values.append(value)
        end = record.end()
    if not values:
        return Reading(None, "no progress record in the log yet")
    if deck is None:
        return Reading(None, f"reference value {values[-1]:g}, but the deck is missing")
    stops = stop_times(deck)
    if not stops:
        return Reading(None, f"reference value {values[-1]:g}, but the deck holds no transient")

    which = min(started, len(stops))
    stop, last = stops[which - 1], values[-1]
    label = f"transient {which} of {len(stops)}" if len(stops) > 1 else "transient"
    if stop is None or stop <= 0:
        return Reading(None, f"{label} at {seconds_text(last)}, stop time not read from the deck")
    if last > stop * (1 + 1e-6):
        return Reading(None, f"reference value {last:g} lies past the stop time {stop:g} s")
    if ENDED.search(log, end):
        if started >= len(stops):
            return Reading(1.0, f"{label} done")
        return Reading(None, f"{label} done")

    # Round down, so that only a finished transient reads 100 %
    fraction = last / stop
    percent = min(99, math.floor(100 * fraction))
    return Reading(fraction, f"{label} at {percent} % ({seconds_text(last)} of {seconds_text(stop)})")


def read_deck(log_path, deck_path):
    """The reading of a deck's log file, reporting a missing log or deck."""
    log_path, deck_path = Path(log_path), Path(deck_path)
    if not log_path.is_file():
        return Reading(None, f"no log {log_path.name} yet")
    deck = deck_path.read_text(errors="replace") if deck_path.is_file() else None
    # Keep the carriage returns that end the progress records
    with open(log_path, newline="", errors="replace") as stream:
        return reading(stream.read(), deck)


def newest_deck(folder, since=0.0):
    """The deck log of a run folder written last (NAME.log beside NAME.sp), or None."""
    found = []
    for log in Path(folder).glob("*.log"):
        try:
            written = log.stat().st_mtime
        except OSError:
            continue
        if written >= since and log.with_suffix(".sp").is_file():
            found.append((written, log.name, log))
    return max(found)[2] if found else None


# Running processes

def processes():
    """Every process that /proc shows, or None where there is no /proc."""
    proc = Path("/proc")
    if not (proc / "uptime").is_file():
        return None
    uptime = float((proc / "uptime").read_text().split()[0])
    tick = os.sysconf("SC_CLK_TCK")
    found = []
    for entry in proc.iterdir():
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        try:
            argv = [word.decode(errors="replace") for word in (entry / "cmdline").read_bytes().split(b"\0") if word]
            stat = (entry / "stat").read_text()
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if not argv:
            continue
        try:
            environment = (entry / "environ").read_bytes().split(b"\0")
        except OSError:
            environment = []
        run = next((Path(item[12:].decode(errors="replace")) for item in environment
                    if item.startswith(b"SIGNOFF_DIR=")), None)
        started = int(stat.rsplit(")", 1)[1].split()[19]) / tick
        found.append(Process(int(entry.name), argv, cwd, run, max(0.0, uptime - started)))
    return found


def _inside(path, folder):
    if path is None:
        return False
    try:
        return Path(path).resolve().is_relative_to(folder)
    except OSError:
        return False


def _deck_of(process):
    """The deck of an ngspice process, or None for any other process."""
    if not any(Path(word).name == "ngspice" for word in process.argv):
        return None
    decks = [word for word in process.argv if word.endswith((".sp", ".cir", ".spice"))]
    if not decks:
        return None
    return (process.cwd / decks[-1]) if process.cwd else Path(decks[-1])


def _command_name(argv, width=60):
    text = " ".join([Path(argv[0]).name] + argv[1:])
    return text if len(text) <= width else text[:width - 1] + "…"


# Report of a followed folder

def _where(step, folder):
    if step == folder:
        return "."
    parts = step.relative_to(folder).parts
    if parts[0] == "spec" and len(parts) >= 3:
        return " ".join(parts[1:])
    return "/".join(parts)


def report(folder, since, running):
    """Lines on what runs in a folder: one a running step, with its deck's transient."""
    folder = Path(folder).resolve()
    if not folder.is_dir():
        return [f"no run folder {folder} yet"]

    # Group the running processes by their run folder
    steps = {}
    for process in running or []:
        if _inside(process.cwd, folder):
            step = process.cwd.resolve()
        elif _inside(process.run, folder):
            step = process.run.resolve()
        else:
            continue
        steps.setdefault(step, []).append(process)
    if running is None:
        steps = _recent(folder, since)

    lines = []
    for step, members in sorted(steps.items()):
        where = _where(step, folder)
        decks = [(process, _deck_of(process)) for process in members]
        decks = [(process, deck) for process, deck in decks if deck is not None]
        if decks:
            for process, deck in decks:
                text = read_deck(deck.with_suffix(".log"), deck).text
                if deck.name == "run.sp" and text.startswith("no progress record"):
                    text = "signoff runs its decks without progress records"
                lines.append(f"{where}: {deck.stem}, {text}, {duration(process.seconds)} in this deck")
            continue
        last = newest_deck(step, since)
        oldest = max((process.seconds for process in members), default=None)
        commands = sorted(members, key=lambda process: (Path(process.argv[0]).name in ("bash", "sh"), process.pid))
        what = _command_name(commands[0].argv) if commands else "files written"
        text = f"{where}: {what}, no simulation running"
        if last is not None:
            text += f", last deck {last.stem} ({read_deck(last, last.with_suffix('.sp')).text})"
        if oldest is not None:
            text += f", {duration(oldest)} in this step"
        lines.append(text)
    if not lines:
        last = _newest_log(folder, since)
        if last is None:
            return ["nothing running and no log written yet"]
        age = time.time() - last.stat().st_mtime
        return [f"nothing running, newest log {last.relative_to(folder)} written {duration(age)} ago"]
    return lines


def _recent(folder, since):
    """Without /proc: folders that hold a log written since the follower started."""
    steps = {}
    for log in folder.rglob("*.log"):
        try:
            if log.stat().st_mtime >= since:
                steps.setdefault(log.parent.resolve(), [])
        except OSError:
            continue
    return steps


def _newest_log(folder, since):
    found = []
    for log in folder.rglob("*.log"):
        try:
            written = log.stat().st_mtime
        except OSError:
            continue
        if written >= since:
            found.append((written, str(log), log))
    return max(found)[2] if found else None


def show(folder, since, started):
    try:
        lines = report(folder, since, processes())
    except Exception as error:
        lines = [f"could not read {folder}: {error}"]
    head = f"progress after {duration(time.monotonic() - started)}:"
    if len(lines) == 1:
        print(f"{head} {lines[0]}", flush=True)
        return
    print(head, flush=True)
    for line in lines:
        print(f"  {line}", flush=True)


# Command line

def follow(folder, every, command):
    """Report every so many seconds until the command ends; return its exit code."""
    since, started = time.time() - 1, time.monotonic()
    child = subprocess.Popen(command)

    # Ctrl-C reaches the command too: wait for it to end and pass on its exit code
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, lambda number, frame: child.terminate())
    while True:
        try:
            code = child.wait(timeout=every)
            break
        except subprocess.TimeoutExpired:
            show(folder, since, started)
    if code < 0:
        code = 128 - code
    print(f"progress: {_command_name(command, 200)} ended after {duration(time.monotonic() - started)}, "
          f"exit code {code}", flush=True)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.progress",
                                     description="report what runs in a sign-off run folder, and how far")
    parser.add_argument("folder", type=Path, help="the run folder (build/signoff/NAME, or the --out folder)")
    parser.add_argument("--every", type=float, default=30.0, help="seconds between reports (30)")
    parser.add_argument("--once", action="store_true", help="report once and end")
    parser.usage = "%(prog)s [--every S] [--once] FOLDER [-- COMMAND ...]"
    argv = list(sys.argv[1:] if argv is None else argv)
    split = argv.index("--") if "--" in argv else len(argv)
    arguments, command = parser.parse_args(argv[:split]), argv[split + 1:]

    if command:
        try:
            return follow(arguments.folder, arguments.every, command)
        except OSError as error:
            print(f"progress: {command[0]} did not start: {error}", file=sys.stderr)
            return 127
    since, started = 0.0, time.monotonic()
    while True:
        show(arguments.folder, since, started)
        if arguments.once:
            return 0
        time.sleep(arguments.every)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KeyboardInterrupt:
        sys.exit(130)
