import shutil
import subprocess

import pytest

from talc import logic, spice

GOOD = ("tt at -200 fF: code 7, sensitivity 1.000 of the best, CALDONE after 636 clocks\n"
        "MISS ss_hot at -100 fF: code 10 gives -190193 nV/fF against 933455\n"
        "failures = 1\ncases = 26\n"
        "benches/talc_calctl_tb.sv:201: $finish called at 31934000000 (1ps)\n")


# PRINTED COUNTS

def test_count_reads_the_final_lines():
    assert logic.count(GOOD, "failures") == 1
    assert logic.count(GOOD, "cases") == 26


@pytest.mark.parametrize("log", [
    "cases = 22\n",
    "failures = 0\nfailures = 0\ncases = 22\n",
    "failures = x1\ncases = 22\n",
    "failures =\ncases = 22\n",
    "failures = 1.5\ncases = 22\n",
    "failures = -1\ncases = 22\n",
    "failures = nan\ncases = 22\n",
    "failures = 0 of 22\ncases = 22\n",
], ids=["missing", "repeated", "garbled", "empty", "fraction", "negative", "nan", "trailing"])
def test_count_rejects_a_missing_repeated_or_garbled_line(log):
    with pytest.raises(spice.SimulationError):
        logic.count(log, "failures")


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not installed"):
        logic.calctl(tmp_path)


def test_a_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module talc_calctl (input logic clk;\nendmodule\n")
    with pytest.raises(spice.SimulationError, match="iverilog exited"):
        logic.simulate(tmp_path, "calctl", "talc_calctl_tb.sv", rtl=broken)


# WHOLE BENCHES

def test_calctl_bench_passes_every_case(tmp_path, capsys):
    logic.calctl(tmp_path)
    assert capsys.readouterr().out == "failures = 0\ncases = 26\n"


def test_reset_bench_finds_no_unknown_output(tmp_path, capsys):
    logic.reset(tmp_path)
    assert capsys.readouterr().out == "unknown_outputs = 0\n"


def planted(tmp_path, fault):
    """The calctl testbench's misses and failure count with a planted fault in a copy of the RTL."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    patch = logic.ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    log = logic.simulate(tmp_path, "calctl", "talc_calctl_tb.sv", rtl=copy / "rtl" / "talc_calctl.sv")
    return [line for line in log.splitlines() if line.startswith("MISS")], logic.count(log, "failures")


def test_side_fault_fails_the_negative_sensor_cases(tmp_path):
    misses, failures = planted(tmp_path, "side_read_snsp")
    assert failures == len(misses) == 14
    assert all(" at -200 fF:" in line or " at -100 fF:" in line for line in misses)


def test_unseen_power_down_fails_only_the_power_down_cases(tmp_path):
    misses, failures = planted(tmp_path, "pd_unseen")
    assert failures == len(misses) == 5
    assert all(line.startswith(("MISS PD ", "MISS PD pulsed ")) for line in misses)
    assert any("PD pulsed mid-scan" in line and "code 15" in line for line in misses)
    assert any("CALDONE again after 0 clocks" in line for line in misses)
