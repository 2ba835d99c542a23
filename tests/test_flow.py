import pytest

from talc import flow
from talc.measure import MeasureError

UNITS = """ time 1ns
 capacitance 1pF
"""

SECTION = """{title}
{kind} group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
count[0]$_DFFE_PN1P_/SET_B (sky130_fd_sc_hd__dfstp_1)  100.4900   53.1800  {first} ({first_state})

{kind} group clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
code[2] (output)                       80.3200   52.7600  {second} ({second_state})
"""


def state(slack):
    return "MET" if float(slack) >= 0 else "VIOLATED"


def report(setup=("47.3100", "27.5607"), hold=("0.6838", "0.8120"), tail="routed_nets = 237\nunrouted_nets = 0\n"):
    sections = [SECTION.format(title=title, kind=kind, first=pair[0], first_state=state(pair[0]),
                               second=pair[1], second_state=state(pair[1]))
                for title, kind, pair in (("SETUP", "max_delay/setup", setup), ("HOLD", "min_delay/hold", hold))]
    return UNITS + "".join(sections) + tail


ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 34 violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 3121 um.
[INFO DRT-0198] Complete detail routing.
"""


# SLACK

def test_slacks_of_a_known_report():
    assert flow.worst_slacks(report()) == pytest.approx((27.5607, 0.6838))


def test_setup_and_hold_stay_apart():
    setup, hold = flow.worst_slacks(report(setup=("3.5", "4.0"), hold=("0.25", "0.5")))
    assert setup == pytest.approx(3.5)
    assert hold == pytest.approx(0.25)


@pytest.mark.parametrize("pair", [("1.2500", "2.5000"), ("2.5000", "1.2500")])
def test_worst_group_in_either_order(pair):
    setup, hold = flow.worst_slacks(report(setup=pair, hold=pair))
    assert setup == pytest.approx(1.25)
    assert hold == pytest.approx(1.25)


def test_a_violation_is_read_with_its_sign():
    setup, hold = flow.worst_slacks(report(hold=("0.1000", "-0.0420")))
    assert hold == pytest.approx(-0.042)
    assert setup == pytest.approx(27.5607)


def test_unrouted_count_is_read_beside_the_slacks():
    text = report(tail="routed_nets = 237\nunrouted_nets = 3\n")
    assert flow.logic.count(text, "unrouted_nets") == 3
    assert flow.logic.count(text, "routed_nets") == 237


@pytest.mark.parametrize("text", [
    "",
    report().replace(" time 1ns", " time 1ps"),
    report().replace("HOLD\n", ""),
    report().replace("SETUP\n", "").replace("HOLD\n", "HOLD\nSETUP\n"),
    UNITS + "SETUP\nHOLD\n",
    report().replace("0.6838", "INF"),
    "Warning: There are 11 unconstrained endpoints.\n" + report(),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(MeasureError):
        flow.worst_slacks(text)


# DRC

def test_violations_after_the_last_iteration():
    assert flow.violations(ROUTE.format(first=42, last=0)) == 0


@pytest.mark.parametrize("first, last", [(42, 3), (3, 42)])
def test_violations_are_the_last_count_in_either_order(first, last):
    assert flow.violations(ROUTE.format(first=first, last=last)) == last


@pytest.mark.parametrize("text", [
    "",
    ROUTE.format(first=42, last="none"),
    ROUTE.format(first=42, last=0).replace(flow.ROUTED, ""),
])
def test_missing_or_unfinished_route_fails(text):
    with pytest.raises(MeasureError):
        flow.violations(text)


# SETTINGS

def test_settings_give_each_corner_its_liberty():
    text = ("SLOW_LIB_FILES: /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
            "FAST_LIB_FILES: /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib\n")
    found = flow.settings(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert found["SLOW_LIB_FILES"].endswith("ss_100C_1v60.lib")
    assert found["FAST_LIB_FILES"].endswith("ff_n40C_1v95.lib")


@pytest.mark.parametrize("text", [
    "SLOW_LIB_FILES: /pdk/ss.lib\n",
    "SLOW_LIB_FILES: /pdk/ss.lib\nFAST_LIB_FILES: /pdk/ff.lib /pdk/macro_ff.lib\n",
    "SLOW_LIB_FILES: /pdk/ss.lib\nSLOW_LIB_FILES: /pdk/tt.lib\nFAST_LIB_FILES: /pdk/ff.lib\n",
])
def test_missing_or_unclear_settings_fail(text):
    with pytest.raises(MeasureError):
        flow.settings(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
