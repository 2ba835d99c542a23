import pytest

from talc import bench, cmrr, spice
from talc.measure import MeasureError

LOG = "Circuit: offset\nRESULT -1.25e-3\nDIFFERENTIAL 14.1\nnoise line\nCOMMON 0.141\n"


# ECHOED RESULTS

def test_result_reads_the_echoed_number():
    assert bench.result(LOG, "RESULT") == pytest.approx(-1.25e-3)
    assert bench.result(LOG, "COMMON") == pytest.approx(0.141)


def test_result_tells_named_lines_apart():
    log = "RESULT out_p200 0.25\nRESULT out_p2000 9\nRESULT out_m200 -0.25\n"
    assert bench.result(log, "RESULT out_p200") == pytest.approx(0.25)
    assert bench.result(log, "RESULT out_m200") == pytest.approx(-0.25)


@pytest.mark.parametrize("log", [
    "RESULT 1.0\nRESULT 2.0\n",
    "nothing here\n",
    "RESULT abc\n",
    "RESULT\n",
])
def test_result_rejects_a_missing_repeated_or_garbled_line(log):
    with pytest.raises(spice.SimulationError):
        bench.result(log, "RESULT")


# COMMON-MODE REJECTION

def test_rejection_of_known_gains_in_both_orders():
    assert cmrr.rejection_db(14.1, 0.141) == pytest.approx(40.0)
    assert cmrr.rejection_db(0.141, 14.1) == pytest.approx(-40.0)
    assert cmrr.rejection_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("differential, common", [(1.0, 0.0), (0.0, 1.0), (-1.0, 0.1), (float("nan"), 0.1)])
def test_rejection_fails_on_gains_that_are_not_positive(differential, common):
    with pytest.raises(MeasureError):
        cmrr.rejection_db(differential, common)


# CORE PROBES

SCHEMATIC_CORE = (".subckt talc_core VDD VSS\nXS1 VDD VSS rmc_stage1\n.ends\n"
                  ".SUBCKT rmc_stage1 VDD VSS\n.ends\n")
EXTRACTED_CORE = (".subckt talc_core VDD VSS\nX0 xs1_g1p xs1_o1p VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
                  "* rmc_stage1 named only in a comment\n.ends\n")


@pytest.mark.parametrize("text, expected", [
    (SCHEMATIC_CORE, "xtalc.xcore.xs1.g1"),
    (EXTRACTED_CORE, "xtalc.xcore.xs1_g1"),
], ids=["schematic", "extracted"])
def test_core_net_follows_the_netlist(tmp_path, monkeypatch, text, expected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.core_net("xs1.g1") == expected


def test_core_net_fails_without_a_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        bench.core_net("xs1.g1")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError):
        bench.core_net("xs1.g1")
