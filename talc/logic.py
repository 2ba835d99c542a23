import math
import subprocess
import sys
from pathlib import Path

from talc import bench, spice

ROOT = bench.ROOT
RTL = ROOT / "rtl" / "talc_calctl.sv"
BENCHES = ROOT / "benches"


def tool(command, folder, name):
    """Run one Icarus step in the run folder and return its output; any failure is an error."""
    folder = Path(folder)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise spice.SimulationError(f"{command[0]} is not installed") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise spice.SimulationError(f"{name}: {command[0]} exited with {done.returncode}, see {folder / name}.log")
    return log


def simulate(folder, name, testbench, rtl=RTL):
    """Compile the RTL with one testbench and run it; the simulator's log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tool(["iverilog", "-g2012", "-I", str(BENCHES), "-o", name, str(rtl), str(BENCHES / testbench)],
         folder, f"{name}_compile")
    return tool(["vvp", "-n", name], folder, name)


def count(log, label):
    """A count that the testbench printed as 'label = N', once."""
    value = bench.result(log, f"{label} =")
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise spice.SimulationError(f"{label} is not a count: {value}")
    return int(value)


def calctl(folder):
    log = simulate(folder, "calctl", "talc_calctl_tb.sv")
    failures = count(log, "failures")
    cases = count(log, "cases")
    if cases == 0:
        raise spice.SimulationError("the calctl testbench ran no case")
    bench.emit("failures", failures)
    bench.emit("cases", cases)


def reset(folder):
    log = simulate(folder, "reset", "talc_calctl_reset_tb.sv")
    unknown = count(log, "unknown_outputs")
    if count(log, "checks") == 0:
        raise spice.SimulationError("the reset testbench made no check")
    bench.emit("unknown_outputs", unknown)


JOBS = {"calctl": calctl, "reset": reset}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in JOBS:
        print(f"usage: python -m talc.logic {' | '.join(JOBS)}", file=sys.stderr)
        sys.exit(1)
    bench.main(JOBS[sys.argv[1]])
