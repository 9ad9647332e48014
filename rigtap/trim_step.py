"""Trim writes on the tester: how fast the span follows a write, and what a tester reads
2 us after each write of a trim sweep. A command bench, run at 1.8 V and 27 C with each
corner's process; the deck is bench/trim_step.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice, settle, transfer, trim
from .post import edges
from .spiceio import read_wrdata

TOLERANCE = 0.47e-3
READ_AHEAD = 1e-9
TARGETS_MV = (360, 400, 440)
TESTER_VDD = 1.8
TESTER_TEMP = 27
WRITES = (("0_15", 0, 15, 0), ("15_0", 15, 0, 1), ("7_8", 7, 8, 3))

BENCH = "bench/trim_step.sp"


def write_times(times):
    """{write name: (start, end)} of the three timed writes, from the deck's edges."""
    start = times["t1"]
    return {name: (start + slot * times["tw"], start + (slot + 1) * times["tw"])
            for name, _, _, slot in WRITES}


def write_settling(time, span, times, settled):
    """{write name: seconds until the span stays within 0.47 mV of the new code's settled span}."""
    windows = write_times(times)
    result = {}
    for name, _, new, _ in WRITES:
        start, end = windows[name]
        result[name] = settle.settling_time(time, span, start, TOLERANCE, end, final=settled[new])
    return result


def sweep_readings(time, v0, v31, times):
    """{trim: (V0, V31)} read one slot after each write of the sweep, just before the next."""
    reads = times["tsw"] + times["slot"] * (np.arange(transfer.TRIMS) + 1) - READ_AHEAD
    if reads[-1] > time[-1] * (1 + 1e-9):
        raise ValueError("the record ends before the last reading of the sweep")
    return {code: (float(np.interp(at, time, v0)), float(np.interp(at, time, v31)))
            for code, at in enumerate(reads)}


def figures(time, v0, v31, times, settled_v0, settled_v31):
    """Figures of the bench: write settling in us, the sweep's worst reading error and picks."""
    if len(settled_v0) != transfer.TRIMS or len(settled_v31) != transfer.TRIMS:
        raise ValueError(f"the DC sweep has {len(settled_v0)} codes, expected {transfer.TRIMS}")
    settled = {code: (settled_v0[code], settled_v31[code]) for code in range(transfer.TRIMS)}
    settled_spans = trim.measured_spans(settled)
    result = {}
    for name, value in write_settling(time, v31 - v0, times, settled_spans).items():
        result[f"settle_{name}_us"] = value * 1e6
    result["settle_us"] = max(result[f"settle_{name}_us"] for name, _, _, _ in WRITES)

    read = sweep_readings(time, v0, v31, times)
    read_spans = trim.measured_spans(read)
    errors = {code: read_spans[code] - settled_spans[code] for code in read_spans}
    worst = max(errors, key=lambda code: abs(errors[code]))
    result["sweep_err_mv"] = errors[worst] * 1e3
    result["sweep_err_code"] = worst
    for target_mv in TARGETS_MV:
        early, _, _ = trim.pick_trim(read, target_mv * 1e-3)
        late, _, _ = trim.pick_trim(settled, target_mv * 1e-3)
        result[f"code_2us_{target_mv}"] = early
        result[f"code_settled_{target_mv}"] = late
        result[f"code_moved_{target_mv}"] = abs(early - late)
    result["code_moved"] = max(result[f"code_moved_{target_mv}"] for target_mv in TARGETS_MV)
    return result


def run(folder):
    """bench/trim_step.sp at the tester's supply and temperature, in FOLDER."""
    ngspice.run(folder / "trim_step.sp",
                ngspice.deck_text(f"Rigtap trim writes at the tester, {TESTER_VDD} V and {TESTER_TEMP} C", BENCH,
                                  lines=[f".param vdd={TESTER_VDD}", f".temp {TESTER_TEMP}"]),
                cwd=ngspice.ROOT)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    run(folder)
    wave = read_wrdata(folder / "trim_step_tran.dat", ["v(out0)", "v(out31)"], min_rows=1000)
    sweep = read_wrdata(folder / "trim_step_dc.dat", ["v(out0)", "v(out31)"], min_rows=transfer.TRIMS)
    times = edges(folder / "trim_step.edges")
    result = figures(wave["time"], wave["v(out0)"], wave["v(out31)"], times, sweep["v(out0)"], sweep["v(out31)"])
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
