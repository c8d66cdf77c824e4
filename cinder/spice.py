import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(
    r"^(?:Error|ERROR|Fatal|fatal)\b|Timestep too small|simulation\(s\) aborted|"
    r"no such vector|could not find a valid modelname|singular matrix",
    re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class Run:
    """One corner and sample of a command bench, as signoff sets it up."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if key not in environ]
        if missing:
            raise SimulationError("not started by signoff, missing " + ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.corner = environ.get("SIGNOFF_CORNER", "typical")
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def path(self, name):
        return self.directory / name

    def simulate(self, name, body, channel=True, timeout=3600):
        """Write NAME.sp around BODY, run ngspice on it and return its log."""
        lines = [f"{name} bench deck",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        if channel:
            lines.append(f".include {ROOT / 'cells' / 'channel.spice'}")
        lines += [body.strip(), ".end", ""]
        deck = self.path(f"{name}.sp")
        deck.write_text("\n".join(lines))
        log = self.path(f"{name}.log")
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.directory,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
        text = log.read_text(errors="replace")
        failure = FATAL.search(text)
        if result.returncode != 0 or failure:
            reason = failure.group(0) if failure else f"exit code {result.returncode}"
            raise SimulationError(f"{deck.name}: ngspice failed ({reason}), see {log}")
        return text


def measures(log, names):
    """Values that .control printed as 'name = value', each one required."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"measure {name} missing from the log")
        values[name] = float(found[-1])
    return values


def read_table(path, columns=None):
    """Columns written by wrdata with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: too few rows")
    names = lines[0]
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: not a numeric table ({error})") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise SimulationError(f"{path}: column {name} missing")
    return table


def figures(**values):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, file=sys.stderr, flush=True)


def bench_main(function):
    """Run a command bench; any failure exits non-zero, so the run is void."""
    try:
        function(Run())
    except (SimulationError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        note(f"bench failed: {error}")
        sys.exit(1)
