import numpy as np
import pytest

from talc import bench
from talc.measure import (MeasureError, bandwidth, best_code, centre_and_q, fundamental, linearity, peak,
                          phase_deg)


def biquad(freq, f0, q):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def grid(points_per_decade, start=150e3, stop=2.5e6):
    count = int(round(np.log10(stop / start) * points_per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


# CENTRE FREQUENCY AND Q

@pytest.mark.parametrize("f0, q", [(500e3, 4.0), (503.7e3, 3.0), (731e3, 2.5), (480e3, 6.0)])
def test_biquad_centre_and_q(f0, q):
    freq = grid(200)
    centre, loaded_q = centre_and_q(freq, np.abs(biquad(freq, f0, q)))
    assert centre == pytest.approx(f0, rel=1e-3)
    assert loaded_q == pytest.approx(q, rel=0.01)


def test_peak_between_coarse_grid_points():
    freq = grid(50)
    f0 = 512.3e3
    assert np.min(np.abs(freq / f0 - 1)) > 0.01
    centre, _ = peak(freq, np.abs(biquad(freq, f0, 4.0)))
    assert centre == pytest.approx(f0, rel=1e-3)


def test_bandwidth_edges_in_order():
    freq = grid(200)
    low, high = bandwidth(freq, np.abs(biquad(freq, 500e3, 4.0)))
    assert low < 500e3 < high
    # exact band edges of a biquad: f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q)
    root = np.sqrt(1 + 1 / 64)
    assert low == pytest.approx(500e3 * (root - 1 / 8), rel=2e-3)
    assert high == pytest.approx(500e3 * (root + 1 / 8), rel=2e-3)


# BEST CODE

def test_best_code_picks_nearest_in_either_order():
    centres = {3: 530e3, 4: 505e3, 5: 480e3}
    assert best_code(centres, 500e3) == (4, pytest.approx(1.0))
    reordered = dict(reversed(list(centres.items())))
    assert best_code(reordered, 500e3) == (4, pytest.approx(1.0))
    below = {4: 520e3, 5: 493e3}
    assert best_code(below, 500e3) == (5, pytest.approx(-1.4))
    assert best_code(dict(reversed(list(below.items()))), 500e3)[0] == 5


def test_best_code_skips_codes_without_a_centre():
    assert best_code({0: None, 1: 700e3, 2: None}, 500e3)[0] == 1
    with pytest.raises(MeasureError):
        best_code({0: None}, 500e3)


def test_search_uses_the_carrier_response_not_the_sense_ratio():
    # The sense ratio is the amplifier alone. The carrier reaches it through a source whose
    # transfer still rises through the band (a second-order high-pass at 800 kHz), so the
    # carrier response peaks about 3 % above the amplifier.
    freq = grid(200)
    s = 2j * np.pi * freq
    corner = 2 * np.pi * 800e3
    source = s * s / (s * s + corner / 0.7 * s + corner * corner)

    def code(f0):
        amplifier = np.abs(biquad(freq, f0, 4.0))
        return freq, amplifier * np.abs(source), amplifier / 0.05

    responses = {6: code(500e3), 7: code(485e3)}
    chosen, error_pct, centres = bench.search(responses)
    assert chosen == 7
    assert centres[6] == pytest.approx(514.2e3, rel=2e-3)
    assert abs(error_pct) < 0.5
    assert bench.search(dict(reversed(list(responses.items()))))[0] == 7


# LINEARITY

def test_linearity_of_a_straight_line_is_zero():
    x = [-200, -100, 0, 100, 200]
    assert linearity(x, [2.0 * v + 5 for v in x]) == pytest.approx(0, abs=1e-9)


def test_linearity_known_bow():
    # a bow of 10 at the centre of a span of 400: the fit sits 6 below it, 4 above at the ends
    x = [-200, -100, 0, 100, 200]
    y = [-200, -100, 10, 100, 200]
    assert linearity(x, y) == pytest.approx(100 * 8 / 400)
    assert linearity(x[::-1], y[::-1]) == pytest.approx(100 * 8 / 400)


def test_linearity_rejects_a_falling_line():
    with pytest.raises(MeasureError):
        linearity([-200, 0, 200], [1.0, 0.0, -1.0])


# BAD INPUT

@pytest.mark.parametrize("freq, mag", [
    ([1, 2, 3, 4, 5], [1, 2, np.nan, 2, 1]),
    ([1, 2, 3, 4], [1, 2, 2, 1]),
    ([1, 2, 3, 4, 5], [1, 2, 3, 2]),
    ([1, 3, 2, 4, 5], [1, 2, 3, 2, 1]),
    ([1, 2, 3, 4, 5], [5, 4, 3, 2, 1]),
])
def test_garbled_response_fails(freq, mag):
    with pytest.raises(MeasureError):
        centre_and_q(freq, mag)


def test_response_that_does_not_fall_3_db_fails():
    freq = grid(200, 450e3, 560e3)
    with pytest.raises(MeasureError):
        bandwidth(freq, np.abs(biquad(freq, 500e3, 2.0)))


@pytest.mark.parametrize("x, y", [
    ([-200, 0, 200], [1.0, np.nan, 2.0]),
    ([-200, 200], [1.0, 2.0]),
    ([-200, 0, 200], [1.0, 2.0]),
])
def test_garbled_transfer_line_fails(x, y):
    with pytest.raises(MeasureError):
        linearity(x, y)


# PHASE AT THE CARRIER

def uneven_time(stop, count):
    steps = 1 + 0.5 * np.sin(np.arange(count) * 0.7)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_fundamental_amplitude_and_phase():
    t = uneven_time(20e-6, 4000)
    f = 500e3
    value = fundamental(t, 0.3 + 0.05 * np.cos(2 * np.pi * f * t - 0.4), f, 10)
    assert abs(value) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.4, abs=1e-3)


def test_phase_lead_and_lag_in_both_orders():
    t = uneven_time(20e-6, 4000)
    f = 500e3
    reference = np.sin(2 * np.pi * f * t)
    signal = 3.0 * np.sin(2 * np.pi * f * t + np.radians(25))
    assert phase_deg(t, reference, signal, f, 10) == pytest.approx(25, abs=0.05)
    assert phase_deg(t, signal, reference, f, 10) == pytest.approx(-25, abs=0.05)


def test_phase_ignores_the_harmonics_of_a_square_wave():
    t = uneven_time(20e-6, 8000)
    f = 500e3
    square = np.sign(np.sin(2 * np.pi * f * t))
    shifted = np.sin(2 * np.pi * f * t - np.radians(60))
    assert phase_deg(t, square, shifted, f, 10) == pytest.approx(-60, abs=0.5)


@pytest.mark.parametrize("time, signal", [
    (np.linspace(0, 20e-6, 100), np.full(100, np.nan)),
    (np.linspace(20e-6, 0, 100), np.ones(100)),
    (np.linspace(0, 5e-6, 100), np.ones(100)),
    (np.linspace(0, 20e-6, 100), np.ones(99)),
])
def test_garbled_transient_fails(time, signal):
    with pytest.raises(MeasureError):
        fundamental(time, signal, 500e3, 10)


def test_phase_without_a_reference_fails():
    t = np.linspace(0, 20e-6, 4000)
    with pytest.raises(MeasureError):
        phase_deg(t, np.ones_like(t), np.sin(2 * np.pi * 500e3 * t), 500e3, 10)
