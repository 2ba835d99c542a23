import numpy as np

from talc.measure import MeasureError


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MeasureError("waveform needs matching vectors with rising time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:.3g} to {stop:.3g} s")
    return value[inside]


def peak_to_peak(time, value, start, stop):
    part = _window(time, value, start, stop)
    return float(part.max() - part.min())


def decay_ratio(time, value, stop, period):
    """Ringing 35 to 40 periods after the drive stops, over that 5 to 10 periods after."""
    early = peak_to_peak(time, value, stop + 5 * period, stop + 10 * period)
    late = peak_to_peak(time, value, stop + 35 * period, stop + 40 * period)
    if early <= 0:
        raise MeasureError("no ringing after the drive stops")
    return late / early


def settle_time(time, signals, tolerance, start):
    """Time after start from which every signal stays within tolerance of its last value."""
    time = np.asarray(time, dtype=float)
    if not signals:
        raise MeasureError("no signal to settle")
    latest = start
    for name, value in signals.items():
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} does not match the time vector")
        outside = np.nonzero(np.abs(value - value[-1]) > tolerance)[0]
        if outside.size:
            latest = max(latest, time[outside[-1] + 1])
    return latest - start
