"""Rigtap's ideal transfer function."""

VREF = 0.9
CODES = 32
TRIMS = 16


def span(trim):
    """Nominal span S = V(31) - V(0) in volts for a trim code."""
    if not 0 <= trim < TRIMS:
        raise ValueError(f"trim {trim} out of range")
    return 0.330 + trim * 0.140 / 15


def level(code, trim, vref=VREF):
    """Ideal output level for a code at a trim code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    return vref + (code - 15.5) * span(trim) / 31


def worst_error_lsb(levels, trim, vref=VREF):
    """Largest |level - ideal| over all codes, in the ideal LSB, and the code where it is."""
    if len(levels) != CODES:
        raise ValueError(f"expected {CODES} levels, got {len(levels)}")
    lsb = span(trim) / 31
    errors = [abs(v - level(code, trim, vref)) / lsb for code, v in enumerate(levels)]
    worst = max(range(CODES), key=lambda code: errors[code])
    return errors[worst], worst
