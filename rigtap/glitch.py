"""The code carries' glitch: peak, impulse and settling of out at 15 <-> 16 and 7 <-> 8.

The deck (bench/glitch.sp) steps the code 15 -> 16 -> 15 and 7 -> 8 -> 7 at one trim code,
once with every code bit on one edge (edge) and once with the bits below the carry's bit
0.5 ns late (late). Each transition is a case, named by its direction, its carry and its
timing: up16_edge is 15 -> 16 on one edge, down8_late is 8 -> 7 with bits 0..2 late.

For each case:
- time zero is the middle (50 %) of the transition's first bit edge;
- the initial level vi is out 1 ns before time zero, the final level vf is out 2 ns before
  the next transition's first edge; the case's window runs from the one to the other;
- peak overshoot (mV) is the largest excursion of out past vf in the step's direction over
  the window, 0 if none;
- wrong-way kick (mV) is the largest excursion of out past vi against the step's direction
  over the window, 0 if none;
- impulse (mV ns) is the area of out's distance from the band between vi and vf over the
  window, the integral of max(0, out - max(vi, vf)) + max(0, min(vi, vf) - out) dt: the part
  of |out - vf| that lies beyond the step's own ramp from vi to vf, so that a clean step
  inside that band adds nothing; out is linear between samples;
- settle (ns) is the time from time zero until out stays within 5 mV of vf.
vi and vf must each lie within one LSB (S/31 at the trim code) of the ideal levels of the
case's codes, else there is no figure.

Figures: every case's peak_mv, kick_mv, impulse_mvns and settle_ns (up16_edge_peak_mv, ...);
for each carry (c16, c8) and timing (edge, late) the worse direction's figure, each figure
taken on its own (c16_edge_peak_mv, ...; a text line names the direction); and the worst of
all cases: peak_mv, kick_mv, impulse_mvns and settle_ns.

    python3 -m rigtap.glitch        (signoff's post, in $SIGNOFF_DIR)
"""

import math
import sys

import numpy as np

from . import settle, transfer
from .post import edges, run_dir
from .spiceio import check_converged, read_wrdata

TOLERANCE = 5e-3        # the 5 mV band of settle
BEFORE = 1e-9           # vi: this long before time zero
END_GAP = 2e-9          # vf: this long before the next transition's first edge
HALF_EDGE = transfer.EDGE / 2   # time zero is the middle of a code edge (bench/transfer.spice)
# case name: (code before, code after)
CASES = {
    "up16_edge": (15, 16), "down16_edge": (16, 15), "up16_late": (15, 16), "down16_late": (16, 15),
    "up8_edge": (7, 8), "down8_edge": (8, 7), "up8_late": (7, 8), "down8_late": (8, 7),
}
CARRIES = ("c16", "c8")
TIMINGS = ("edge", "late")
FIGURES = ("peak_mv", "kick_mv", "impulse_mvns", "settle_ns")


class LevelError(ValueError):
    """A level that is not its code's: the circuit did not make the step."""


def beyond_area(time, value, low, high):
    """Integral of max(0, value - high) + max(0, low - value) dt, value linear between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if low > high:
        raise ValueError("the band's low edge is above its high edge")
    total = 0.0
    for excess in (value - high, low - value):
        a, b = excess[:-1], excess[1:]
        dt = np.diff(time)
        both = (a >= 0) & (b >= 0)
        total += np.sum(0.5 * (a[both] + b[both]) * dt[both])
        # a segment that crosses the edge: the triangle on its positive side
        cross = (a > 0) != (b > 0)
        cross &= ~both
        top = np.maximum(a[cross], b[cross])
        span = np.abs(a[cross] - b[cross])
        total += np.sum(0.5 * top * top / span * dt[cross])
    return float(total)


def case_figures(time, value, t_zero, t_end, direction, tolerance=TOLERANCE):
    """(vi, vf, {peak_mv, kick_mv, impulse_mvns, settle_ns}) of one transition.

    `direction` is +1 for a rising step, -1 for a falling one. vi is out BEFORE ahead of
    t_zero, vf out at t_end; the window runs from the one to the other.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise ValueError("time and value must be equal-length, time ascending")
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    t_start = t_zero - BEFORE
    if not time[0] <= t_start < t_zero < t_end <= time[-1]:
        raise ValueError("the case's window does not lie inside the record")
    vi = float(np.interp(t_start, time, value))
    vf = float(np.interp(t_end, time, value))
    inner = (time > t_start) & (time < t_end)
    t = np.concatenate(([t_start], time[inner], [t_end]))
    v = np.concatenate(([vi], value[inner], [vf]))
    peak = max(0.0, float(np.max(direction * (v - vf))))
    kick = max(0.0, float(np.max(-direction * (v - vi))))
    impulse = beyond_area(t, v, min(vi, vf), max(vi, vf))
    settled = settle.settling_time(t, v, t_zero, tolerance, t_end, final=vf)
    return vi, vf, {"peak_mv": peak * 1e3, "kick_mv": kick * 1e3,
                    "impulse_mvns": impulse * 1e12, "settle_ns": settled * 1e9}


def check_levels(name, vi, vf, codes, trim):
    """Raise unless vi and vf lie within one LSB of the ideal levels of the case's codes."""
    lsb = transfer.span(trim) / (transfer.CODES - 1)
    for what, measured, code in (("initial", vi, codes[0]), ("final", vf, codes[1])):
        ideal = transfer.level(code, trim)
        if not abs(measured - ideal) <= lsb:
            raise LevelError(f"{name}: {what} level {measured * 1e3:.2f} mV, code {code} at trim {trim} "
                             f"is {ideal * 1e3:.2f} mV (one LSB {lsb * 1e3:.2f} mV)")


def read_times(times):
    """(trim, slot, {case: time zero}) from the deck's edges, each checked."""
    needed = list(CASES) + ["slot", "trim"]
    missing = [name for name in needed if name not in times]
    if missing:
        raise ValueError(f"the edges lack {', '.join(missing)}")
    for name in needed:
        if not math.isfinite(times[name]):
            raise ValueError(f"edge {name} = {times[name]} is not a finite number")
    trim = times["trim"]
    if trim != round(trim) or not 0 <= trim < transfer.TRIMS:
        raise ValueError(f"trim {trim} is not a trim code")
    slot = times["slot"]
    if not slot > BEFORE + END_GAP:
        raise ValueError(f"slot {slot} s is too short for the levels")
    starts = sorted(times[name] for name in CASES)
    if starts[0] < BEFORE or np.any(np.diff(starts) < slot * (1 - 1e-6)):
        raise ValueError("the cases' slots overlap or start before the record")
    return int(round(trim)), slot, {name: times[name] for name in CASES}


def worse(cases, figure, names):
    """(name, value) of the case among `names` with the largest figure; a tie goes to the first."""
    name = max(names, key=lambda case: cases[case][figure])
    return name, cases[name][figure]


def figures(time, value, times):
    """(figures, text lines) of the bench from out's record and the deck's edges."""
    trim, slot, zeros = read_times(times)
    cases = {}
    for name, t_zero in zeros.items():
        codes = CASES[name]
        direction = 1 if codes[1] > codes[0] else -1
        t_end = t_zero - HALF_EDGE + slot - END_GAP
        vi, vf, found = case_figures(time, value, t_zero, t_end, direction)
        check_levels(name, vi, vf, codes, trim)
        cases[name] = found
    result = {}
    notes = []
    for name, found in cases.items():
        for figure, number in found.items():
            result[f"{name}_{figure}"] = number
    for carry in CARRIES:
        for timing in TIMINGS:
            names = [f"{way}{carry[1:]}_{timing}" for way in ("up", "down")]
            for figure in FIGURES:
                name, number = worse(cases, figure, names)
                result[f"{carry}_{timing}_{figure}"] = number
                codes = CASES[name]
                notes.append(f"{carry}_{timing}_{figure} is {codes[0]} -> {codes[1]}")
    for figure in FIGURES:
        name, number = worse(cases, figure, list(cases))
        result[figure] = number
        notes.append(f"{figure} is {name}")
    return result, notes


def folder_figures(folder):
    """(figures, text lines) from glitch.dat, glitch.edges and run.log in a run folder."""
    check_converged(folder / "run.log")
    wave = read_wrdata(folder / "glitch.dat", ["v(out)"], min_rows=1000)
    times = edges(folder / "glitch.edges")
    if "end" not in times or not wave["time"][-1] >= times["end"] * (1 - 1e-9):
        raise ValueError("the record ends before the deck's end time")
    return figures(wave["time"], wave["v(out)"], times)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m rigtap.glitch (in $SIGNOFF_DIR)")
    result, notes = folder_figures(run_dir())
    for note in notes:
        print(f"worse: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
