"""ngspice runs for the lane and model benches"""

import atexit
import os
import queue
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

from suweq.progress import RECORD

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters",
                   re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", re.M)
QUIET = re.compile(r"^\s*set\s+norefvalue\s*$")
TIMES = "times.txt"
STARTED = time.monotonic()
_timed = set()


class SpiceError(RuntimeError):
    pass


class Corner:
    """The sign-off run's corner: its header, the blocks' netlist and a run folder."""

    def __init__(self, header=None, netlist=None, folder=None, name=None, includes=()):
        self.includes = [Path(path).resolve() for path in includes]
        self.header = Path(header or _need("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or _need("SIGNOFF_NETLIST"))
        self.folder = Path(folder or _need("SIGNOFF_DIR"))
        self.name = name or os.environ.get("SIGNOFF_CORNER", "tt")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, name, body):
        """Write deck `name` in the run folder with the corner's includes ahead of the body."""
        lines = [f"* {name} at {self.name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.includes]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
        return deck

    def run(self, name, body, minutes=60):
        """Run one deck in the run folder; return the log text. Any ngspice error raises."""
        deck = self.deck(name, body)
        log = self.folder / f"{name}.log"
        errors = self.folder / f"{name}.stderr"
        print(f"running {name} at {self.name}", flush=True)

        # Stream stdout to the log as it runs, and add stderr at the end, as one text would have it
        started, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        timed_out = False
        with open(log, "w") as out, open(errors, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment(),
                                       stdin=subprocess.DEVNULL, stdout=out, stderr=err)
            try:
                process.wait(timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                timed_out = True
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        _record(self.folder, name, cpu, time.monotonic() - started)
        printed, said = _read(log), _read(errors)
        with open(log, "a", newline="") as out:
            out.write(said)
        errors.unlink()
        if timed_out:
            raise SpiceError(f"{name}: ngspice did not finish within {minutes} minutes")

        # Leave ngspice's progress records out of the text that callers read
        text = _lines(RECORD.sub("", printed)) + _lines(said)
        found = ERROR.search(text)
        if process.returncode or found:
            where = found.group(0).strip() if found else f"exit code {process.returncode}"
            raise SpiceError(f"{name}: ngspice failed ({where}); see {log}")
        return text

    def environment(self):
        """ngspice's environment, with signoff's start-up file less its norefvalue line.

        norefvalue stops the progress records, and a deck can't unset it again (ngspice sets it
        once more as it clears it), so the run folder gets the file without that one line.
        """
        environment = dict(os.environ)
        given = os.environ.get("SPICE_USERINIT_DIR")
        if not given or not (Path(given) / ".spiceinit").is_file():
            return environment
        lines = (Path(given) / ".spiceinit").read_text().splitlines()
        own = self.folder / "spiceinit"
        own.mkdir(exist_ok=True)
        (own / ".spiceinit").write_text("\n".join(line for line in lines if not QUIET.match(line)) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(own)
        return environment

    def run_deck(self, path):
        """Run a bench deck with this corner's blocks in place of the leaf cells it includes."""
        path = Path(path)
        defined = set(SUBCKT.findall(self.netlist.read_text()))
        body = []
        for line in path.read_text().splitlines()[1:]:
            found = INCLUDE.match(line)
            if found:
                other = (path.parent / found[1]).resolve()
                if not other.is_file():
                    raise SpiceError(f"{path}: no file {other}")
                if set(SUBCKT.findall(other.read_text())) <= defined:
                    continue
                line = f'.include "{other}"'
            if line.strip().lower() != ".end":
                body.append(line)
        return self.run(path.stem, "\n".join(body))


class Session:
    """One ngspice process in pipe mode on one deck, which takes commands and answers each in turn.

    The circuit and the kit's models are read once, so that many analyses of the same circuit
    (and the same mismatch draw) cost no start-up each. Every answer ends at a marker that the
    session echoes after the commands. A missing marker, an early exit or an ngspice error raises;
    the text of the last answer stays in `answer` for the caller.
    """

    def __init__(self, corner, name, body, minutes=10):
        self.corner, self.name = corner, name
        self.answer = ""
        self.count = 0
        self.used = 0.0
        deck = corner.deck(name, body)
        self.log = open(corner.folder / f"{name}.log", "w", newline="")
        print(f"starting session {name} at {corner.name}", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=corner.folder, env=corner.environment(),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._listen, daemon=True)
        self.reader.start()
        try:
            self.send(f"source {deck.name}", step=name, minutes=minutes)
        except SpiceError:
            self.close()
            raise

    def send(self, commands, step=None, minutes=10):
        """Answer to the commands, one per line; its CPU and wall time go to the folder's times as `step`."""
        if self.process.poll() is not None:
            raise SpiceError(f"{self.name}: ngspice has ended")
        self.count += 1
        marker = f"@@{self.count}@@"
        started = time.monotonic()
        try:
            self.process.stdin.write(f"{commands.rstrip()}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except OSError as error:
            self.close(kill=True)
            raise SpiceError(f"{self.name}: ngspice took no commands ({error})") from None

        # Collect lines up to the marker
        received = []
        deadline = started + minutes * 60
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.01))
            except queue.Empty:
                self.close(kill=True)
                raise SpiceError(f"{self.name}: ngspice did not answer within {minutes} minutes") from None
            if line is None:
                self.answer = _lines(RECORD.sub("", "".join(received)))
                self.close()
                raise SpiceError(f"{self.name}: ngspice ended before its answer; see {self.log.name}")
            if line.strip() == marker:
                break
            received.append(line)
        if step:
            used = self._cpu()
            _record(self.corner.folder, step, used - self.used, time.monotonic() - started)
            self.used = used

        self.answer = _lines(RECORD.sub("", "".join(received)))
        found = ERROR.search(self.answer)
        if found:
            raise SpiceError(f"{self.name}: ngspice failed ({found.group(0).strip()}); see {self.log.name}")
        return self.answer

    def close(self, kill=False):
        if self.process.poll() is None and not kill:
            try:
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                pass
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.reader.join(timeout=10)
        self.log.close()

    def _listen(self):
        """Copy the session's output to its log and the queue, line by line; None at its end."""
        for raw in iter(self.process.stdout.readline, b""):
            line = raw.decode(errors="replace")
            self.log.write(line)
            self.log.flush()
            self.lines.put(line)
        self.lines.put(None)

    def _cpu(self):
        """User and system seconds of the ngspice process so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return self.used
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def _read(path):
    with open(path, newline="", errors="replace") as stream:
        return stream.read()


def _lines(text):
    return text.replace("\r\n", "\n").replace("\r", "\n")


def _record(folder, step, cpu, wall):
    """Add one line of CPU and wall seconds to the run folder's times, and the command's at exit."""
    _append(folder, step, cpu, wall)
    if not _timed:
        atexit.register(_record_command)
    _timed.add(Path(folder))


def _append(folder, step, cpu, wall):
    path = Path(folder) / TIMES
    if not path.exists():
        path.write_text("# step cpu_s wall_s\n")
    with open(path, "a") as stream:
        stream.write(f"{step} {cpu:.2f} {wall:.2f}\n")


def _record_command():
    """CPU of this process and all that it waited for, since signoff keeps none for a command."""
    used = os.times()
    cpu = used.user + used.system + used.children_user + used.children_system
    for folder in _timed:
        try:
            _append(folder, "command", cpu, time.monotonic() - STARTED)
        except OSError:
            pass


def values(text, *names):
    """The printed figures 'name = number' of a log, by name; a missing one raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"the run printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def _need(variable):
    value = os.environ.get(variable)
    if not value:
        raise SpiceError(f"{variable} is not set: run this through signoff sim or signoff run")
    return value
