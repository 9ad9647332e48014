"""Span trim bench, one die at a time, as the tester trims it.

Run by signoff once for each corner and mismatch sample. The die is trimmed
once at 1.8 V and 27 C (the tester) at the corner's process with the sample's
mismatch: V(0) and V(31) at all 16 trim codes, and the trim procedure picks a
code for each target span. The span with that code is then read at the
corner's supply and temperature, together with the span at trim code 8 before
any trim. Every DC point here is a cold start, so the corner reads only those
codes, at most four. With --every-trim it reads all 16, and also prints the
error of a code picked at the corner itself (the datasheet's span run).
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import trim
from .spiceio import check_converged, read_wrdata

TARGETS_MV = (360, 400, 440)
UNTRIMMED_CODE = 8
TOLERANCE = 0.02
TESTER_VDD = 1.8
TESTER_TEMP = 27

DECK = """* Rigtap span at {what}: V(0) and V(31) at trim codes {trims}
.include {header}
.include {netlist}
.param vstart={{vdd}} tramp=1n trim=0
.include bench/dut.spice
{conditions}
* code 0 or 31 from sel
Vsel sel 0 0
Bc0 c0_src 0 V = v(vdd) * (v(sel) > 15.5 ? 1 : 0)
Bc1 c1_src 0 V = v(vdd) * (v(sel) > 15.5 ? 1 : 0)
Bc2 c2_src 0 V = v(vdd) * (v(sel) > 15.5 ? 1 : 0)
Bc3 c3_src 0 V = v(vdd) * (v(sel) > 15.5 ? 1 : 0)
Bc4 c4_src 0 V = v(vdd) * (v(sel) > 15.5 ? 1 : 0)

* Newton fails at every DC point of the whole circuit under the kit's compatibility mode,
* so each point goes straight to gmin stepping; the tight reltol keeps the span within uV
.option reltol=1e-5 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(trim_sel) v(sel)
{sweeps}
.endc
.end
"""

SWEEP = """dc vtrimsel {first} {last} {step} vsel 0 31 31
wrdata {data} v(out) v(trim_sel) v(sel)"""


def sweeps(trims):
    """(first, last, step) of the DC sweeps that reach the trim codes: one sweep when they
    are evenly spaced (every code, or 0 and 15 alone), else one for each code."""
    trims = sorted(trims)
    if len(set(trims)) != len(trims) or not trims or not 0 <= trims[0] <= trims[-1] <= 15:
        raise ValueError(f"trim codes {trims} are not distinct codes within 0..15")
    step = trims[1] - trims[0] if len(trims) > 1 else 1
    if trims == list(range(trims[0], trims[-1] + 1, step)):
        return [(trims[0], trims[-1], step)]
    return [(code, code, 1) for code in trims]


def readings(folder, what, conditions, trims=range(16)):
    """{trim: (V(0), V(31))} from one ngspice run at the given trim codes."""
    trims = sorted(trims)
    ranges = sweeps(trims)
    deck = folder / f"span_{what}.sp"
    data = [folder / (f"span_{what}.dat" if len(ranges) == 1 else f"span_{what}_trim{first}.dat")
            for first, _, _ in ranges]
    log = folder / f"span_{what}.log"
    deck.write_text(DECK.format(
        what=what, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        conditions=conditions, trims=" ".join(map(str, trims)),
        sweeps="\n".join(SWEEP.format(first=first, last=last, step=step, data=path)
                         for (first, last, step), path in zip(ranges, data))))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    if any(line.startswith("Error") for line in log.read_text().splitlines()):
        raise RuntimeError(f"ngspice reported an error on {deck}, see {log}")
    check_converged(log)
    names = ["v(out)", "v(trim_sel)", "v(sel)"]
    tables = [read_wrdata(path, names, min_rows=2 * ((last - first) // step + 1))
              for (first, last, step), path in zip(ranges, data)]
    return pairs({name: np.concatenate([table[name] for table in tables]) for name in names}, trims)


def corner_trims(tester):
    """The trim codes that the corner's rows read: the tester's pick for each target and the
    untrimmed code."""
    return sorted({trim.pick_trim(tester, target_mv * 1e-3)[0] for target_mv in TARGETS_MV} | {UNTRIMMED_CODE})


def pairs(table, trims=range(16)):
    """{trim: (V(0), V(31))} from a sweep table, matched by the swept values themselves."""
    trims = list(trims)
    found = {}
    for out, trim_value, code_value in zip(table["v(out)"], table["v(trim_sel)"], table["v(sel)"]):
        trim_code, code = round(trim_value), round(code_value)
        if abs(trim_value - trim_code) > 1e-6 or abs(code_value - code) > 1e-6 or code not in (0, 31):
            raise RuntimeError(f"sweep point trim {trim_value}, code {code_value} is not a trim and code 0 or 31")
        if (trim_code, code) in found:
            raise RuntimeError(f"trim {trim_code}, code {code} appears twice in the sweep")
        found[(trim_code, code)] = out
    missing = [(t, c) for t in trims for c in (0, 31) if (t, c) not in found]
    if missing or len(found) != 2 * len(trims):
        raise RuntimeError(f"the sweep misses trim and code {missing}, or holds others")
    return {t: (found[(t, 0)], found[(t, 31)]) for t in trims}


def figures(tester, corner):
    """Error figures in percent, and the list of targets missed at the corner."""
    result = {}
    missed = []
    corner_spans = trim.measured_spans(corner)
    for target_mv in TARGETS_MV:
        target = target_mv * 1e-3
        code, _, _ = trim.pick_trim(tester, target)
        error = (corner_spans[code] - target) / target
        result[f"err_{target_mv}_pct"] = 100 * error
        result[f"code_{target_mv}"] = code
        if len(corner) == 16:
            _, _, retrimmed = trim.pick_trim(corner, target)
            result[f"retrim_{target_mv}_pct"] = 100 * retrimmed
        result[f"raw_{target_mv}_pct"] = 100 * (corner_spans[UNTRIMMED_CODE] - target) / target
        if abs(error) > TOLERANCE:
            missed.append((target_mv, code, error))
    return result, missed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tester = readings(folder, "tester", f".param vdd={TESTER_VDD}\n.temp {TESTER_TEMP}\n")
    corner = readings(folder, "corner", "", range(16) if "--every-trim" in sys.argv else corner_trims(tester))
    result, missed = figures(tester, corner)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for target_mv, code, error in missed:
        print(f"missed target {target_mv} mV with trim code {code}: {100 * error:+.2f} %")


if __name__ == "__main__":
    sys.exit(main())
