"""Span trim: pick the trim code whose measured span lies nearest a target."""


def measured_spans(readings):
    """{trim: span} from {trim: (v_code0, v_code31)}."""
    return {trim: v31 - v0 for trim, (v0, v31) in readings.items()}


def pick_trim(readings, target):
    """Trim code whose span V(31) - V(0) lies nearest the target span.

    readings: {trim: (v_code0, v_code31)} for every trim code measured, in any
    order. Ties go to the lower trim code. Returns (trim, span, error), error
    as a fraction of the target.
    """
    if not readings:
        raise ValueError("no readings")
    if target <= 0:
        raise ValueError("target span must be positive")
    spans = measured_spans(readings)
    trim = min(sorted(spans), key=lambda code: abs(spans[code] - target))
    return trim, spans[trim], (spans[trim] - target) / target


def misses(cases, tolerance):
    """Cases whose picked code leaves an error beyond tolerance: [(name, trim, error)]."""
    found = []
    for name, readings, target in cases:
        trim, _, error = pick_trim(readings, target)
        if abs(error) > tolerance:
            found.append((name, trim, error))
    return found
