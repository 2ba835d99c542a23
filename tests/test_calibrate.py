import numpy as np
import pytest

from talc import bench, calibrate
from talc.measure import MeasureError

FREQ = np.array([400e3, 500e3, 600e3])


def responses(inphase_at_carrier):
    """Sweeps whose in-phase response peaks at the carrier with the given values, per code."""
    flat = np.ones_like(FREQ)
    return {code: (FREQ, flat, flat, np.array([0.0, value, 0.0]))
            for code, value in inphase_at_carrier.items()}


# SENSITIVITY

def test_sensitivity_is_the_demodulated_in_phase_part():
    table = calibrate.sensitivities(responses({0: 0.1}))
    fundamental = 4 / np.pi * bench.CARRIER_V / 2
    assert table[0] * 100e-15 == pytest.approx(2 / np.pi * fundamental * 0.1, rel=1e-9)
    assert table[0] * 100e-15 == pytest.approx(0.07295, rel=1e-3)


def test_sensitivity_interpolates_between_sweep_points():
    freq = np.array([400e3, 450e3, 550e3, 600e3])
    flat = np.ones_like(freq)
    table = calibrate.sensitivities({3: (freq, flat, flat, np.array([0.0, 0.2, 0.4, 0.0]))})
    assert table[3] == pytest.approx(calibrate.sensitivities(responses({3: 0.3}))[3])


def test_sensitivity_keeps_the_sign_of_a_lagging_code():
    table = calibrate.sensitivities(responses({0: 0.1, 1: -0.05}))
    assert table[1] == pytest.approx(-table[0] / 2)


# GAIN RATIO

@pytest.mark.parametrize("table, code", [({0: 1.0, 1: 2.0}, 0), ({0: 2.0, 1: 1.0}, 1)])
def test_ratio_is_taken_against_the_best_code_in_either_order(table, code):
    assert calibrate.gain_ratio(table, code) == pytest.approx(0.5)


def test_ratio_of_a_code_of_opposite_sign_is_negative():
    assert calibrate.gain_ratio({0: -0.4, 5: 2.0}, 0) == pytest.approx(-0.2)


def test_ratio_fails_when_no_code_is_positive():
    with pytest.raises(MeasureError):
        calibrate.gain_ratio({0: -1.0, 1: 0.0}, 1)


# READ-OUT CHECK

def peaked(peak):
    return {code: 10.0 - abs(code - peak) for code in range(16)}


def test_window_spans_two_codes_either_side_of_the_most_sensitive():
    assert calibrate.window(peaked(7), 7) == [5, 6, 7, 8, 9]


@pytest.mark.parametrize("code, codes", [(11, [5, 6, 7, 8, 9, 10, 11]), (2, [2, 3, 4, 5, 6, 7, 8, 9])])
def test_window_widens_to_the_calibrated_code_on_either_side(code, codes):
    assert calibrate.window(peaked(7), code) == codes


@pytest.mark.parametrize("peak, codes", [(0, [0, 1, 2]), (15, [13, 14, 15])])
def test_window_stays_inside_the_trim(peak, codes):
    assert calibrate.window(peaked(peak), peak) == codes


@pytest.mark.parametrize("outputs, code", [
    ({3: 0.10, 4: 0.20, 5: 0.15}, 5),
    ({3: 0.15, 4: 0.20, 5: 0.10}, 3),
])
def test_readout_ratio_against_the_largest_in_either_order(outputs, code):
    assert calibrate.readout_ratio(outputs, code) == pytest.approx(0.75)


@pytest.mark.parametrize("outputs", [{3: 0.3, 4: 0.2, 5: 0.1}, {3: 0.1, 4: 0.2, 5: 0.3}])
def test_readout_ratio_fails_with_its_largest_on_an_inner_edge(outputs):
    with pytest.raises(MeasureError):
        calibrate.readout_ratio(outputs, 4)


def test_readout_ratio_accepts_its_largest_at_the_trim_ends():
    assert calibrate.readout_ratio({0: 0.3, 1: 0.2, 2: 0.1}, 1) == pytest.approx(2 / 3)
    assert calibrate.readout_ratio({13: 0.1, 14: 0.2, 15: 0.4}, 15) == pytest.approx(1.0)


def test_readout_ratio_fails_when_nothing_is_positive():
    with pytest.raises(MeasureError):
        calibrate.readout_ratio({3: -0.1, 4: -0.05, 5: -0.2}, 4)


def test_code_lines_hold_each_code_for_one_slot():
    slot = calibrate.CODE_SETTLE + calibrate.CODE_AVERAGE
    lines = calibrate.code_lines([5, 10], 1.8).splitlines()
    assert lines[0] == f"VW3 W3 0 pwl(0 0 {slot:.6g} 0 {slot + 10e-9:.6g} 1.8)"
    assert lines[3] == f"VW0 W0 0 pwl(0 1.8 {slot:.6g} 1.8 {slot + 10e-9:.6g} 0)"


# LOGIC LINES

def found(levels, side):
    values = {f"{line}_level": level for line, level in zip(calibrate.LINES, levels)}
    values["side_level"] = side
    return values


@pytest.mark.parametrize("levels, code", [
    ((1.8, 0, 0, 0), 8),
    ((0, 0, 0, 1.8), 1),
    ((0, 1.8, 1.8, 0), 6),
])
def test_code_reads_the_lines_most_significant_first(levels, code):
    assert calibrate.decoded(found(levels, 0.0), 1.8) == (code, 0)
    assert calibrate.decoded(found(levels, 1.78), 1.8) == (code, 1)


@pytest.mark.parametrize("levels, side", [((0.9, 0, 0, 0), 0.0), ((0, 0, 0, 0), 0.5)])
def test_a_line_between_the_rails_fails(levels, side):
    with pytest.raises(MeasureError):
        calibrate.decoded(found(levels, side), 1.8)


# COMMAND LINE

def test_no_arguments_give_the_ci_step():
    assert calibrate.arguments([]) == (calibrate.SENSOR_STEP, "plain")


def test_pulse_keeps_the_ci_step():
    assert calibrate.arguments(["pulse"]) == (calibrate.SENSOR_STEP, "pulse")


@pytest.mark.parametrize("words, step", [(["record", "-100"], -100e-15), (["record", "200"], 200e-15),
                                         (["record", "0"], 0.0)])
def test_record_takes_its_step_in_femtofarads(words, step):
    found, mode = calibrate.arguments(words)
    assert mode == "record" and found == pytest.approx(step, abs=1e-21)


@pytest.mark.parametrize("words", [["record"], ["record", "x"], ["record", "300"], ["record", "nan"],
                                   ["-200"], ["record", "-100", "0"], ["pulse", "-100"], ["record", "pulse"]])
def test_a_garbled_command_line_fails(words):
    with pytest.raises(SystemExit):
        calibrate.arguments(words)
