import os
import re
from pathlib import Path

from talc import bench, logic, measure, spice

FLOW = bench.ROOT / "flow"
STAGES = Path("sky130hd") / "talc_calctl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?"
ROUTED = "[INFO DRT-0198] Complete detail routing."


def settings(text, names):
    """Values that the flow's make printed as 'NAME: value', each once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}: (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"the flow's settings hold {len(values)} values of {name}, expected one")
        found[name] = values[0]
    return found


def violations(log):
    """DRC violations that the detailed router left, counted after its last iteration."""
    counts = [line for line in log.splitlines() if "DRT-0199" in line]
    if not counts:
        raise measure.MeasureError("the route log holds no count of violations")
    found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", counts[-1])
    if found is None:
        raise measure.MeasureError(f"unreadable count of violations: {counts[-1].strip()}")
    if ROUTED not in log[log.rfind("DRT-0199"):]:
        raise measure.MeasureError("the detailed router did not complete after its last count")
    return int(found.group(1))


def group_slacks(lines):
    """Slack in ns of every endpoint row of a report_checks -format end section."""
    slacks = []
    for line in lines:
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        found = re.search(rf"\s({NUMBER}) \((?:MET|VIOLATED)\)\s*$", line)
        if found is None:
            raise measure.MeasureError(f"unreadable slack row: {line.strip()}")
        slacks.append(float(found.group(1)))
    return slacks


def worst_slacks(report):
    """Worst setup and hold slack in ns over every path group of one corner's report."""
    if not re.search(r"^\s*time 1ns\s*$", report, re.MULTILINE):
        raise measure.MeasureError("the timing report is not in ns")
    warning = re.search(r"^Warning: There .*$", report, re.MULTILINE)
    if warning:
        raise measure.MeasureError(f"the constraints leave paths out: {warning.group(0)}")
    lines = report.splitlines()
    if lines.count("SETUP") != 1 or lines.count("HOLD") != 1:
        raise measure.MeasureError("the timing report lacks its SETUP and HOLD sections")
    setup, hold = lines.index("SETUP"), lines.index("HOLD")
    if hold < setup:
        raise measure.MeasureError("the timing report has HOLD ahead of SETUP")
    worst = []
    for label, section in (("setup", lines[setup + 1:hold]), ("hold", lines[hold + 1:])):
        slacks = group_slacks(section)
        if not slacks:
            raise measure.MeasureError(f"the timing report has no {label} path")
        worst.append(min(slacks))
    return tuple(worst)


def product(path):
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    return path


def corner(folder, name, liberty, results):
    """One corner's report on the routed block, with only its Liberty loaded."""
    script = folder / f"sta_{name}.tcl"
    script.write_text(f"set liberty {{{liberty}}}\n"
                      f"set odb {{{product(results / '6_final.odb')}}}\n"
                      f"set spef {{{product(results / '6_final.spef')}}}\n"
                      f"set sdc {{{FLOW / 'talc_calctl.sdc'}}}\n"
                      f"source {{{FLOW / 'slack.tcl'}}}\n")
    return logic.tool(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder, f"sta_{name}")


def flow(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        raise spice.SimulationError("FLOW_HOME is not set")

    logic.tool([str(FLOW / "run.sh"), str(folder)], folder, "run")
    names = [f"{name.upper()}_LIB_FILES" for name in CORNERS]
    printed = logic.tool(["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
                          f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}",
                          *(f"print-{name}" for name in names)], folder, "settings")
    libraries = settings(printed, names)

    route_log = product(folder / "logs" / STAGES / "5_2_route.log")
    results = folder / "results" / STAGES
    product(results / "6_final.gds")
    drc = violations(route_log.read_text())

    reports = {name: corner(folder, name, libraries[f"{name.upper()}_LIB_FILES"], results) for name in CORNERS}
    slacks = {name: worst_slacks(report) for name, report in reports.items()}
    if logic.count(reports[CORNERS[0]], "routed_nets") == 0:
        raise measure.MeasureError("the routed block has no routed net")
    unrouted = logic.count(reports[CORNERS[0]], "unrouted_nets")

    bench.emit("drc_violations", drc)
    for name in CORNERS:
        bench.emit(f"setup_slack_{name}_ns", slacks[name][0])
        bench.emit(f"hold_slack_{name}_ns", slacks[name][1])
    bench.emit("unrouted_nets", unrouted)


if __name__ == "__main__":
    bench.main(flow)
