"""Settling time of a step response."""

import numpy as np


class NotSettled(ValueError):
    """The waveform is still outside the band late in the window."""


def slowest(times):
    """(name, seconds) of the longest of {name: settling seconds}; a tie goes to the first."""
    if not times:
        raise ValueError("no settling times to compare")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def settling_time(time, value, t_edge, tolerance, t_end=None, hold=0.2, final=None):
    """Time from t_edge until the waveform stays within tolerance of its final value.

    The final value is `final` if given, else the one at t_end (default: the last
    sample). The result is interpolated between samples; a waveform that never
    leaves the band gives 0. One that enters the band for good only in the last
    `hold` share of the window has not shown that it settled, and raises.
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
    if final is None:
        final = np.interp(t_end, time, value)
    error = np.abs(v - final) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if t[last] > t_end - hold * (t_end - t_edge):
        raise NotSettled("not settled within the window")
    # interpolate the last crossing into the band
    e0, e1 = error[last], error[last + 1]
    crossing = t[last] + (t[last + 1] - t[last]) * e0 / (e0 - e1)
    return crossing - t_edge


def hump(time, value, t_edge, tolerance, t_end=None, turn=None, hold=0.2):
    """Largest excursion from the final value once the waveform, inside the band, first
    turns back away from it.

    The final value is the one at t_end (default: the last sample). After the first
    entry into the band the error keeps shrinking for a while; the hump is the
    largest error, with its sign, from the point where it first turns back away
    from the final value (it grows by more than `turn` over its smallest magnitude
    so far, default 2 % of the band, or it crosses the final value). A waveform
    that never turns back has no hump and gives 0. Returns (hump, time of the
    hump after t_edge). A waveform that first enters the band only in the last
    `hold` share of the window has not settled, and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise ValueError("time and value must be equal-length, time ascending")
    if t_end is None:
        t_end = time[-1]
    if not time[0] <= t_edge < t_end <= time[-1]:
        raise ValueError("t_edge and t_end must lie inside the record, in order")
    if turn is None:
        turn = 0.02 * tolerance

    window = (time >= t_edge) & (time <= t_end)
    t = time[window]
    error = value[window] - np.interp(t_end, time, value)
    inside = np.nonzero(np.abs(error) <= tolerance)[0]
    if t[inside[0]] > t_end - hold * (t_end - t_edge):
        raise NotSettled("entered the band only at the end of the window")
    after = error[inside[0]:]
    smallest = np.minimum.accumulate(np.abs(after))
    turned = np.nonzero(np.abs(after) > smallest + turn)[0]
    if turned.size == 0:
        return 0.0, 0.0
    rest = after[turned[0]:]
    worst = int(np.argmax(np.abs(rest)))
    return float(rest[worst]), float(t[inside[0] + turned[0] + worst] - t_edge)
