import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .timing import ROOT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")

# ngspice prints these for a run that did not finish, even when it exits with status 0
# a failed operating point silently becomes a transient one, so its note is a failure too
FAILURES = ("timestep too small", "source stepping failed", "doAnalyses:", "simulation(s) aborted", "no such vector",
            "Error:", "error:", "singular matrix", "Transient solution failed", "cannot recover")


class SimulationError(RuntimeError):
    pass


class Environment:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CAP") if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.temperature = float(environ["SIGNOFF_TEMP"])
        self.vdd = float(environ.get("SIGNOFF_VDD", "nan"))
        self.cap_corner = environ.get("SIGNOFF_CAP", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def compose(template, environment, includes=(), replace=None):
    """A deck from a template under benches/: its title, the kit header, the blocks, then its body."""
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{template} is empty")
    body = "\n".join(lines[1:])
    for key, value in (replace or {}).items():
        if key not in body:
            raise SimulationError(f"{template} has no {key}")
        body = body.replace(key, value)
    head = [lines[0], f".include {environment.header}", f".include {environment.netlist}",
            f".include {ROOT / 'benches' / 'satin_fixture.spice'}"]
    head += [f".include {path}" for path in includes]
    return "\n".join(head) + "\n" + body + "\n"


def check_log(text, name):
    for marker in FAILURES:
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise SimulationError(f"{name}: ngspice reported '{line.strip()}'")


def run(deck_text, name, directory):
    """Run one deck in its own folder under directory; return the folder and the log text."""
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # no wall-clock limit here: signoff's own bench time-out bounds the command, and a limit in seconds
    # would fail on a slower or busier machine
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with status {result.returncode}")
    check_log(log, name)
    return folder, log


def read_figures(text, names):
    """Figures printed as 'name = number'; every name asked for must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"figure {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("figures missing: " + ", ".join(missing))
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise SimulationError("figures not finite: " + ", ".join(bad))
    return values


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} has no data")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise SimulationError(f"{path}: no vector names on the first line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path} line {number}: not a number") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    columns = {"time": time}
    for name in names:
        key = name if name in header else f"v({name})"
        if key not in header:
            raise SimulationError(f"{path}: no vector {name}")
        columns[name] = data[:, header.index(key)]
    return columns
