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
