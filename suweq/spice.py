"""ngspice runs for the lane and model benches"""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters",
                   re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", re.M)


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

    def run(self, name, body, minutes=60):
        """Run one deck in the run folder; return the log text. Any ngspice error raises."""
        lines = [f"* {name} at {self.name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.includes]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
        log = self.folder / f"{name}.log"
        print(f"running {name} at {self.name}", flush=True)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice did not finish within {minutes} minutes") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        found = ERROR.search(text)
        if done.returncode or found:
            where = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise SpiceError(f"{name}: ngspice failed ({where}); see {log}")
        return text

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
