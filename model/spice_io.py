# ngspice runs, logs and tables

import csv
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"simulation\(s\) aborted|fatal error|^\s*error\b|no such vector"
                     r"|measure .* failed|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def figures(log):
    """Every "name = number" line of a log, the last value of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = parse_number(match.group(2))
            except ValueError:
                continue
    return found


def figure(log, name):
    """One figure of a log, which must be there exactly and be a number."""
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise SimulationError(f"no figure {name} in the log")
    try:
        return parse_number(values[-1])
    except ValueError as error:
        raise SimulationError(f"figure {name}: {error}") from None


def check_log(log, source="ngspice"):
    match = FAILURE.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise SimulationError(f"{source} reported a failure: {line.strip()}")


def read_csv(path, required):
    """Numeric columns of a CSV file whose lines starting with # are notes."""
    path = Path(path)
    with path.open(newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None:
        raise ValueError(f"{path.name} is empty")
    for name in required:
        if name not in reader.fieldnames:
            raise ValueError(f"{path.name} has no column {name}")
    columns = {name: [] for name in required}
    for row in reader:
        for name in required:
            if row[name] is None:
                raise ValueError(f"{path.name} has a short row")
            columns[name].append(parse_number(row[name]))
    if not columns[required[0]]:
        raise ValueError(f"{path.name} has no rows")
    return {name: np.array(values) for name, values in columns.items()}


def write_csv(path, header, rows, notes=()):
    with Path(path).open("w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


def run_deck(deck, folder, text):
    """Write and run one deck in batch mode, and return its log."""
    folder = Path(folder)
    path = folder / f"{deck}.sp"
    path.write_text(text)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICE_INIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path.name}")
    check_log(log, path.name)
    return log
