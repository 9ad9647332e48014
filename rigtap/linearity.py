"""Static linearity of a DAC transfer curve against its endpoint line."""

import numpy as np


def endpoint_lsb(levels):
    levels = np.asarray(levels, dtype=float)
    return (levels[-1] - levels[0]) / (levels.size - 1)


def dnl_inl(levels):
    """DNL over codes 1..N-1 and INL over codes 0..N-1, both in endpoint LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need at least three levels")
    lsb = endpoint_lsb(levels)
    if lsb == 0:
        raise ValueError("zero span")
    dnl = np.diff(levels) / lsb - 1.0
    codes = np.arange(levels.size)
    inl = (levels - (levels[0] + codes * lsb)) / lsb
    return dnl, inl


def extremes(values):
    """(largest, smallest) of a sequence."""
    values = np.asarray(values, dtype=float)
    return float(values.max()), float(values.min())
