import re

from talc import bench, spice, waveform

RAMP = 10e-6
TOLERANCE = 0.01
NODES = ("vcn", "vbn", "vbq", "cm1", "cm2")
OPERATING_POINT = re.compile(r"^OP (\w+) (\S+)$", re.MULTILINE)


def startup(folder):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    point = {name: float(value) for name, value in OPERATING_POINT.findall(log)}
    missing = [name for name in NODES if name not in point]
    if missing:
        raise spice.SimulationError(f"run.log lacks the operating point of {', '.join(missing)}")
    table = spice.read_table(folder / "startup.txt", 1 + len(NODES))
    signals = {name: table[:, 1 + index] for index, name in enumerate(NODES)}
    settle = waveform.settle_time(table[:, 0], signals, TOLERANCE, RAMP)
    error = max(abs(signals[name][-1] - point[name]) for name in NODES)
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"bias_error_mv = {error * 1e3:.6g}")


if __name__ == "__main__":
    bench.main(startup)
