import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"}
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}


def statements(path):
    """Element lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def own_subcircuits():
    """The cells' subcircuits, and the calibration logic, which is RTL co-simulated in the benches."""
    names = {"talc_calctl"}
    for path in CELLS.glob("*.spice"):
        names.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), flags=re.M | re.I))
    return names


def check_cell(path, own):
    for line in statements(path):
        fields = line.split()
        name = fields[0]
        if name.startswith("."):
            continue
        if name[0].upper() == "C":
            assert name.upper().startswith("CW") and fields[3].endswith("f"), f"{path.name}: {line}"
            continue
        assert name[0].upper() == "X", f"{path.name}: not a kit device: {line}"
        models = [field for field in fields[1:] if field in KIT or field in own]
        assert models, f"{path.name}: unknown device in {line}"
        if models[0] in own:
            assert not re.search(r"\bm\s*=", line), f"{path.name}: m= on an own subcircuit: {line}"
        if models[0] in MOS:
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=", line), f"{path.name}: {key} missing: {line}"


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda p: p.name)
def test_blocks_hold_only_kit_devices_and_wire_loads(path):
    check_cell(path, own_subcircuits())


@pytest.mark.parametrize("line", [
    "R1 a b 1meg",
    "E1 a 0 b 0 10",
    "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "XS1 a b c stage m=2",
    "CLOAD a 0 1p",
])
def test_check_rejects_ideal_or_incomplete_devices(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad a b\n{line}\n.ends\n")
    with pytest.raises(AssertionError):
        check_cell(path, {"stage"})


def test_wire_loads_follow_the_estimate():
    for path in CELLS.glob("*.spice"):
        for line in statements(path):
            if line.upper().startswith("CW"):
                value = line.split()[3]
                allowed = ("20f",) if path.name in ("talc.spice", "talc_top.spice") else ("5f",)
                assert value in allowed, f"{path.name}: {line}"


def test_drawn_core_carries_no_wire_loads():
    drawn = [CELLS / "talc_core.spice"] + sorted(CELLS.glob("rmc_*.spice"))
    for path in drawn:
        loads = [line for line in statements(path) if line.upper().startswith("C")]
        assert not loads, f"{path.name} is drawn, so extraction gives its wiring: {loads}"


def ports():
    """Port lists of the cells' subcircuits."""
    found = {}
    for path in CELLS.glob("*.spice"):
        for line in statements(path):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                found[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return found


def test_instances_match_their_ports():
    known = ports()
    for path in CELLS.glob("*.spice"):
        for line in statements(path):
            fields = [field for field in line.split() if "=" not in field]
            if fields[0][0].upper() == "X" and fields[-1] in known:
                assert len(fields) - 2 == len(known[fields[-1]]), f"{path.name}: {line}"


def test_power_down_is_the_last_pin_of_the_top_levels():
    known = ports()
    for name in ("talc", "talc_top", "talc_demod"):
        assert known[name][-1] == "PD", name
    assert known["talc_bias"][-3:] == ["PD", "PARKB", "PARK"]
    assert known["talc_core"][-4:] == ["PARKB", "PARK", "AOUTP", "AOUTN"]
