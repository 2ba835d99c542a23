import numpy as np


class MeasureError(ValueError):
    """A response that cannot give the requested figure."""


def _pairs(x, y, least, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise MeasureError(f"{what} needs two matching vectors of {least} points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what} holds a value that is not finite")
    return x, y


def _checked(freq, mag):
    freq, mag = _pairs(freq, mag, 5, "response")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    return freq, mag


def peak(freq, mag):
    """Peak frequency and height, by a parabola through the top three points in log frequency.

    A peak on either end of the sweep is an error: the true peak lies outside.
    """
    freq, mag = _checked(freq, mag)
    top = int(np.argmax(mag))
    if top == 0 or top == freq.size - 1:
        raise MeasureError("the peak lies on the edge of the sweep")
    x = np.log(freq[top - 1:top + 2])
    y = mag[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(freq[top]), float(mag[top])
    offset = -b / (2 * a)
    return float(freq[top] * np.exp(offset)), float(c - b * b / (4 * a))


def _crossing(freq, mag, level, start, step):
    index = start
    while 0 <= index + step < freq.size:
        nxt = index + step
        if mag[nxt] <= level < mag[index] or mag[nxt] < level <= mag[index]:
            # linear in log frequency between the two points
            t = (mag[index] - level) / (mag[index] - mag[nxt])
            return float(np.exp(np.log(freq[index]) + t * (np.log(freq[nxt]) - np.log(freq[index]))))
        index = nxt
    raise MeasureError("the response does not fall 3 dB on both sides inside the sweep")


def bandwidth(freq, mag):
    """Lower and upper -3 dB frequencies around the highest point."""
    freq, mag = _checked(freq, mag)
    _, height = peak(freq, mag)
    level = height / np.sqrt(2)
    top = int(np.argmax(mag))
    return _crossing(freq, mag, level, top, -1), _crossing(freq, mag, level, top, +1)


def centre_and_q(freq, mag):
    """Centre frequency (interpolated peak) and loaded Q, centre over -3 dB bandwidth."""
    f0, _ = peak(freq, mag)
    low, high = bandwidth(freq, mag)
    return f0, f0 / (high - low)


def best_code(centres, target):
    """Code whose centre frequency lies nearest the target, with its error in percent.

    centres maps code to centre frequency; codes with no centre (None) are skipped.
    """
    found = {code: f for code, f in centres.items() if f is not None}
    if not found:
        raise MeasureError("no code has a centre frequency")
    code = min(found, key=lambda c: (abs(found[c] - target), c))
    return code, 100.0 * (found[code] - target) / target


def linearity(x, y):
    """Largest deviation of y from its least-squares line in x, in percent of the span.

    The span is the fitted line's rise over the x range, so a flat or falling fit is an error.
    """
    x, y = _pairs(x, y, 3, "linearity")
    slope, offset = np.polyfit(x, y, 1)
    span = slope * (x.max() - x.min())
    if span <= 0:
        raise MeasureError("the transfer line does not rise")
    deviation = y - (slope * x + offset)
    return float(100.0 * np.max(np.abs(deviation)) / span)


def fundamental(time, signal, freq, periods):
    """Complex amplitude of signal at freq over the last whole periods of a transient, resampled
    onto an even grid, so that the simulator's own time steps do not weigh the sum."""
    time, signal = _pairs(time, signal, 8, "fundamental")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("transient times must rise")
    length = periods / freq
    if not (periods >= 1 and time[-1] - time[0] >= length):
        raise MeasureError(f"the transient is shorter than {periods} periods")
    points = 200 * int(periods)
    grid = time[-1] - length + np.arange(points) * length / points
    values = np.interp(grid, time, signal)
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * freq * grid)))


def phase_deg(time, reference, signal, freq, periods):
    """Phase of signal against reference at freq, in degrees from -180 to 180; positive leads."""
    base = fundamental(time, reference, freq, periods)
    if abs(base) <= 1e-6 * np.max(np.abs(reference)):
        raise MeasureError("the reference has no component at the frequency")
    return float(np.degrees(np.angle(fundamental(time, signal, freq, periods) / base)))
