"""Measurements behind the Verilog-A model: its parameters from the block benches' waveforms,
and the settling of every code transition of the model.

Every function raises on a waveform that does not show what it measures (no crossing, no
settling inside its window, a sequence that misses a transition), so that the bench fails.
"""

import math

import numpy as np

from . import settle


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise ValueError("time and value must be equal-length, time ascending")
    return time, value


def crossing(time, value, level, start, end):
    """First time in [start, end] at which the waveform crosses `level`, interpolated."""
    time, value = _check(time, value)
    window = np.nonzero((time >= start) & (time <= end))[0]
    if window.size < 2:
        raise ValueError(f"no samples between {start:.4g} s and {end:.4g} s")
    side = np.sign(value[window] - level)
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if side[0] == 0:
        return float(time[window[0]])
    if changes.size == 0:
        raise ValueError(f"the waveform does not cross {level:.4g} V between {start:.4g} s and {end:.4g} s")
    i = window[changes[0]]
    v0, v1 = value[i] - level, value[i + 1] - level
    return float(time[i] + (time[i + 1] - time[i]) * v0 / (v0 - v1))


def slew_rate(time, value, start, end, low, high):
    """Slope in V/s between the 25 % and 75 % points of a step from `low` to `high` (either
    way) inside [start, end]: the middle half of a full-scale step, where a two-stage
    follower slews and its linear tail has not begun."""
    t25 = crossing(time, value, low + 0.25 * (high - low), start, end)
    t75 = crossing(time, value, low + 0.75 * (high - low), start, end)
    if t75 <= t25:
        raise ValueError("the 75 % point comes before the 25 % point")
    return 0.5 * abs(high - low) / (t75 - t25)


def envelope_tau(time, value, t_edge, t_end, upper, lower, step):
    """Time constant of the settling envelope of a step of size `step`, from the times at
    which the error last leaves the bands upper*step and lower*step around the value at
    t_end: tau = (t_lower - t_upper) / ln(upper / lower). Taking the last exit from each
    band follows the envelope even if the response rings."""
    if not 0 < lower < upper < 1:
        raise ValueError("the bands must satisfy 0 < lower < upper < 1")
    time, value = _check(time, value)
    t_upper = settle.settling_time(time, value, t_edge, upper * abs(step), t_end)
    t_lower = settle.settling_time(time, value, t_edge, lower * abs(step), t_end)
    if not t_lower > t_upper > 0:
        raise ValueError(f"the error does not fall through {upper:g} and then {lower:g} of the step")
    return (t_lower - t_upper) / math.log(upper / lower)


def edge_delay(time, value, t_edge, t_end):
    """Seconds from t_edge until the waveform crosses the middle of its step, the step being
    from its value at t_edge to its value at t_end."""
    time, value = _check(time, value)
    before, after = np.interp(t_edge, time, value), np.interp(t_end, time, value)
    return crossing(time, value, 0.5 * (before + after), t_edge, t_end) - t_edge


def eulerian_codes(codes=32, first=0):
    """A sequence of codes in which every ordered pair (a, b), a != b, follows once: an
    Eulerian circuit of the complete directed graph (Hierholzer), codes*(codes-1)+1 long."""
    unused = {a: [b for b in range(codes) if b != a] for a in range(codes)}
    stack, circuit = [first], []
    while stack:
        a = stack[-1]
        if unused[a]:
            stack.append(unused[a].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def transitions(sequence):
    """The (from, to) pairs of a sequence of codes."""
    return list(zip(sequence[:-1], sequence[1:]))


def check_all_pairs(pairs, codes=32):
    """Raise unless `pairs` holds every ordered pair of distinct codes exactly once."""
    expected = {(a, b) for a in range(codes) for b in range(codes) if a != b}
    if len(pairs) != len(expected) or set(pairs) != expected:
        missing = sorted(expected - set(pairs))[:3]
        raise ValueError(f"{len(pairs)} transitions, {len(set(pairs))} distinct, expected {len(expected)}; "
                         f"missing for example {missing}")


def transition_settling(time, value, sequence, first_edge, slot, edge_mid, tolerance):
    """[(from, to, seconds)] for each transition of a record in which code sequence[i] is
    applied at first_edge + (i - 1) * slot (sequence[0] from the start). Each transition's
    settling is timed from the middle of its code edge (edge_mid after the edge start) to
    the output within `tolerance` of its value at the end of the slot, for good."""
    time, value = _check(time, value)
    pairs = transitions(sequence)
    end = first_edge + len(pairs) * slot
    if time[-1] < end * (1 - 1e-12):
        raise ValueError(f"the record ends at {time[-1]:.6g} s, before the last slot ends at {end:.6g} s")
    result = []
    for i, (a, b) in enumerate(pairs):
        start = first_edge + i * slot
        stop = min(start + slot, time[-1])
        seconds = settle.settling_time(time, value, start + edge_mid, tolerance, stop)
        result.append((a, b, seconds))
    return result


def slowest_transition(settled):
    """(from, to, seconds) of the slowest of [(from, to, seconds)]; a tie goes to the first."""
    if not settled:
        raise ValueError("no transitions to compare")
    return max(settled, key=lambda item: item[2])
