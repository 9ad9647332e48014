"""Span trim bench, one die at a time, as the tester trims it.

Run by signoff once for each corner and mismatch sample. The die is trimmed
once at 1.8 V and 27 C (the tester) at the corner's process with the sample's
mismatch: V(0) and V(31) at all 16 trim codes, and the trim procedure picks a
code for each target span. The span with that code is then read at the
corner's supply and temperature, together with the span at trim code 8 before
any trim. Every DC point here is a cold start, so the corner reads only those
codes, at most four. With --every-trim it reads all 16, and also prints the
error of a code picked at the corner itself (the datasheet's span run).

The tester's readings depend on the process, the mismatch sample and the cells, not on the
corner's supply and temperature, which the tester's replace: the cold and hot corners of one
process read the same die. A run whose twin (a sibling run folder of the same bench) has
finished the same readings takes them from there, with their files copied beside its own, and
says so; the key of the readings, kept beside them, is a hash of all that they depend on. A
run whose twin has not finished reads the tester itself.
"""

import hashlib
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from . import ngspice, trim
from .spiceio import read_wrdata

TARGETS_MV = (360, 400, 440)
UNTRIMMED_CODE = 8
TOLERANCE = 0.02
TESTER_VDD = 1.8
TESTER_TEMP = 27

BENCH = "bench/span.sp"
NAMES = ["v(out)", "v(trim_sel)", "v(code_sel)"]


def read_flags(trims):
    """The deck's .params read0..read15: 1 for each trim code to read, else 0."""
    trims = sorted(trims)
    if len(set(trims)) != len(trims) or not trims or not 0 <= trims[0] <= trims[-1] <= 15:
        raise ValueError(f"trim codes {trims} are not distinct codes within 0..15")
    return {f"read{code}": int(code in trims) for code in range(16)}


def readings(folder, what, lines=(), trims=range(16)):
    """{trim: (V(0), V(31))} from one ngspice run of bench/span.sp at the given trim codes, in
    its own folder FOLDER/span_WHAT; `lines` go into the run deck before the .params (the
    tester's supply and temperature)."""
    trims = sorted(trims)
    flags = read_flags(trims)
    where = folder / f"span_{what}"
    where.mkdir(exist_ok=True)
    ngspice.run(where / "span.sp", ngspice.deck_text(f"Rigtap span at {what}: V(0) and V(31) at trim codes "
                                                     + " ".join(map(str, trims)), BENCH, flags, lines),
                converged=True, cwd=ngspice.ROOT)
    return read_tables(where, trims)


def read_tables(where, trims):
    """{trim: (V(0), V(31))} from the deck's files span_trim<t>.dat in WHERE."""
    tables = [read_wrdata(where / f"span_trim{code}.dat", NAMES, min_rows=2) for code in trims]
    return pairs({name: np.concatenate([table[name] for table in tables]) for name in NAMES}, trims)


TESTER_LINES = [f".param vdd={TESTER_VDD}", f".temp {TESTER_TEMP}"]
TESTER_KEY = "readings.key"
# the files of the bench's deck, each of which the tester's readings depend on
DECK_FILES = ["bench/span.sp", "bench/dut.spice", "bench/pins.spice", "bench/transfer.spice",
              "bench/code_sel.spice", "netlist/refbuf.spice", "netlist/rigtap.spice"]
CORNER_LINE = re.compile(r"^\s*(\*|\.temp\b|\.param\s+vdd\s*=)", re.IGNORECASE)


def tester_key(header, cells):
    """Hash of what the tester's readings depend on: the models header without its title and
    the corner's supply and temperature (the tester's replace them), the cells, the tester's
    lines and the deck's files."""
    digest = hashlib.sha256()
    kept = [line for line in header.split("\n") if line.strip() and not CORNER_LINE.match(line)]
    for part in ["\n".join(kept), cells, "\n".join(TESTER_LINES)] + \
            [(ngspice.ROOT / name).read_text() for name in DECK_FILES]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def twin_readings(folder, key):
    """The tester's readings of a sibling run folder with the same key, copied here, and the
    sibling's name; (None, None) when no sibling has finished them."""
    for sibling in sorted(folder.parent.iterdir()):
        source = sibling / "span_tester"
        if sibling == folder or not (source / TESTER_KEY).is_file():
            continue
        if (source / TESTER_KEY).read_text().strip() != key:
            continue
        where = folder / "span_tester"
        where.mkdir(exist_ok=True)
        for path in sorted(source.glob("span_trim*.dat")):
            shutil.copy(path, where / path.name)
        (where / "from.txt").write_text(f"{sibling.name}\n")
        return read_tables(where, range(16)), sibling.name
    return None, None


def tester_readings(folder):
    """{trim: (V(0), V(31))} at the tester, all 16 codes: a twin's where one has them, else read
    here, with the key written last so that a twin takes only finished readings."""
    key = tester_key(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                     Path(os.environ["SIGNOFF_NETLIST"]).read_text() if os.environ.get("SIGNOFF_NETLIST") else "")
    found, twin = twin_readings(folder, key)
    if found is not None:
        print(f"tester readings: those of {twin}, the same process, mismatch sample and cells")
        return found
    found = readings(folder, "tester", TESTER_LINES)
    mark = folder / "span_tester" / (TESTER_KEY + ".tmp")
    mark.write_text(key + "\n")
    mark.rename(folder / "span_tester" / TESTER_KEY)
    return found


def corner_trims(tester):
    """The trim codes that the corner's rows read: the tester's pick for each target and the
    untrimmed code."""
    return sorted({trim.pick_trim(tester, target_mv * 1e-3)[0] for target_mv in TARGETS_MV} | {UNTRIMMED_CODE})


def pairs(table, trims=range(16)):
    """{trim: (V(0), V(31))} from a sweep table, matched by the swept values themselves."""
    trims = list(trims)
    found = {}
    for out, trim_value, code_value in zip(table["v(out)"], table["v(trim_sel)"], table["v(code_sel)"]):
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
    tester = tester_readings(folder)
    corner = readings(folder, "corner", trims=range(16) if "--every-trim" in sys.argv else corner_trims(tester))
    result, missed = figures(tester, corner)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for target_mv, code, error in missed:
        print(f"missed target {target_mv} mV with trim code {code}: {100 * error:+.2f} %")


if __name__ == "__main__":
    sys.exit(main())
