"""Loop gain from a two-injection probe, and its phase margin."""

import numpy as np


def middlebrook(va_v, vb_v, ib_i):
    """Loop gain T from the two AC runs of the probe.

    The probe is a voltage source from the amplifier's output side (a) to its
    input side (b), and a current source into a. Run 1 injects 1 V: va_v, vb_v
    are v(a), v(b). Run 2 injects 1 A: ib_i is the current from a into the b
    side. T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -va/vb, Ti = (1 - ib)/ib.
    """
    tv = -np.asarray(va_v) / np.asarray(vb_v)
    ib = np.asarray(ib_i)
    ti = (1 - ib) / ib
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """(phase margin in degrees, unity-gain frequency) at the first |T| = 1 crossing.

    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop's T is near a positive real number.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # interpolate in log frequency and log magnitude
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    ugf = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, ugf
