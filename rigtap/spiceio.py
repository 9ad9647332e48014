"""Reading ngspice output written with wrdata (wr_singlescale and wr_vecnames set)."""

import math
from pathlib import Path

import numpy as np


class SpiceOutputError(ValueError):
    """Output that is missing, truncated or garbled."""


def read_wrdata(path, names, complex_names=(), min_rows=1):
    """Read a wrdata table and return {scale name: array, name: array}.

    `names` are the vectors written after the scale, in order. A vector in
    `complex_names` takes two columns (real, imaginary) and comes back complex.
    Any difference from that layout, a short row, a non-number or a NaN raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceOutputError(f"{path}: empty")

    header = lines[0]
    expected = []
    for name in names:
        expected += [name, name] if name in complex_names else [name]
    if [h.lower() for h in header[1:]] != [e.lower() for e in expected]:
        raise SpiceOutputError(f"{path}: header {header[1:]} is not {expected}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SpiceOutputError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(f) for f in fields]
        except ValueError as error:
            raise SpiceOutputError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(v) for v in values):
            raise SpiceOutputError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if len(rows) < min_rows:
        raise SpiceOutputError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    table = np.array(rows)
    result = {header[0].lower(): table[:, 0]}
    column = 1
    for name in names:
        if name in complex_names:
            result[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            result[name] = table[:, column]
            column += 1
    return result


def read_figures(text):
    """Return the "name = number" lines of an ngspice log as a dict.

    A name printed twice with different values, or a value that is not a
    finite number, raises.
    """
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.isidentifier():
            continue
        try:
            number = float(value.split()[0]) if value else math.nan
        except ValueError:
            continue
        if not math.isfinite(number):
            raise SpiceOutputError(f"{name} = {value}: not a finite number")
        if name in figures and figures[name] != number:
            raise SpiceOutputError(f"{name} printed twice with different values")
        figures[name] = number
    return figures


def read_ascii_raw(path):
    """Read a one-point ngspice ASCII rawfile (`set filetype=ascii`, `write FILE all`).

    Returns {vector name: value} for the first point; complex values keep their real
    part. A missing section, a count that disagrees with the header or a
    non-number raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise SpiceOutputError(f"{path}: not an ASCII rawfile") from None
    names = [line.split()[1] for line in lines[start + 1:values_at] if line.strip()]
    if len(names) != count:
        raise SpiceOutputError(f"{path}: {len(names)} variables listed, header says {count}")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) < count + 1 or tokens[0] != "0":
        raise SpiceOutputError(f"{path}: {len(tokens) - 1} values for {count} variables")
    values = {}
    for name, token in zip(names, tokens[1:count + 1]):
        try:
            value = float(token.split(",")[0])
        except ValueError:
            raise SpiceOutputError(f"{path}: {name} = {token} is not a number") from None
        if not math.isfinite(value):
            raise SpiceOutputError(f"{path}: {name} is not finite")
        values[name] = value
    return values


# ngspice goes on after a DC point it could not solve: it falls back to stepping and then
# to a transient "operating point", which leaves slow nodes wherever they were
NOT_CONVERGED = ("stepping failed", "Transient op started", "iteration limit reached")


def check_converged(path):
    """Raise if an ngspice log says that an operating point was not properly solved."""
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if any(marker in line for marker in NOT_CONVERGED):
            raise SpiceOutputError(f"{path}:{number}: {line.strip()}")

