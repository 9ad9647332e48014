"""Settling time of a step response."""

import numpy as np


def settling_time(time, value, t_edge, tolerance, t_end=None, hold=0.2):
    """Time from t_edge until the waveform stays within tolerance of its final value.

    The final value is the one at t_end (default: the last sample). The result is
    interpolated between samples; a waveform that never leaves the band gives 0.
    One that enters the band for good only in the last `hold` share of the
    window has not shown that it settled, and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise ValueError("time and value must be equal-length, time ascending")
    if t_end is None:
        t_end = time[-1]
    if not time[0] <= t_edge < t_end <= time[-1]:
        raise ValueError("t_edge and t_end must lie inside the record, in order")

    window = (time >= t_edge) & (time <= t_end)
    t = time[window]
    v = value[window]
    final = np.interp(t_end, time, value)
    error = np.abs(v - final) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if t[last] > t_end - hold * (t_end - t_edge):
        raise ValueError("not settled within the window")
    # interpolate the last crossing into the band
    e0, e1 = error[last], error[last + 1]
    crossing = t[last] + (t[last + 1] - t[last]) * e0 / (e0 - e1)
    return crossing - t_edge
