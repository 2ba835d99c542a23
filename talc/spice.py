import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice failed, or left output that cannot be read."""


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|transient op|no such vector|"
                        r"timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)


def run(deck, folder, name):
    """Run ngspice in batch mode on one deck, one thread, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    bad = ERROR_LINE.search(log)
    if bad:
        raise SimulationError(f"{name}: ngspice reported '{bad.group(0).strip()}', see {folder / name}.log")
    return log


def read_table(path, columns, least=2):
    """Numbers written by wrdata with one scale column: scale first, then each vector; at least
    least rows."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path.name}, line {number}: not a number") from error
        if len(values) != columns:
            raise SimulationError(f"{path.name}, line {number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < least:
        raise SimulationError(f"{path.name} holds {len(rows)} rows, expected {least} or more")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return table


def header():
    """The kit and corner lines, and the cells, that the sign-off run prepared for this bench."""
    try:
        parts = [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])]
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set: run the bench through signoff") from error
    for part in parts:
        if not part.is_file():
            raise SimulationError(f"{part} is missing")
    return "".join(f".include {part}\n" for part in parts)
