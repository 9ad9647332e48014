"""Span trim: pick the trim code whose measured span lies nearest a target.

    python3 -m rigtap.trim READINGS.csv --target 0.400

Trimming a die on the tester
----------------------------
1. For each of the 16 trim codes 0..15: write the code to trim[3:0], wait the time the
   datasheet gives after a trim write, then read the output with code[4:0] = 0 (V0) and
   with code[4:0] = 31 (V31).
2. Write the readings to a CSV file: the header line `trim,v0,v31`, then one row a trim
   code, `trim,v0,v31`, the trim code as a plain integer and both voltages in volts. The
   rows may come in any order; every trim code 0..15 must appear once, and every row, the
   last one too, ends in a line end. Windows line ends and a UTF-8 byte-order mark are
   taken; quoted fields, comments and blank lines are not.
3. Run the tool with the target span in volts. The span at a trim code is V31 - V0; on
   the design it is 330 mV + t 140/15 mV at trim code t, but the tool assumes no
   direction and simply takes the code whose span lies nearest the target (the lower code
   on a tie). It prints, for example,

       trim code 7: span 395.3 mV, error -1.17 % against 400.0 mV

   and the error is (span - target) / target.
4. Exit status 0: set trim[3:0] to the printed code. Exit status 3: no trim code brings
   the span within the specification's 2 % of the target; the nearest code is still
   printed, with a one-line notice on stderr, and the die misses the span error after
   trim. Exit status 2: the readings file or the command line is bad; a one-line message
   on stderr names the file and line, and no code is picked.

Exit status
-----------
  0  a trim code within 2 % of the target was found and printed
  2  bad input: missing or wrong header, empty file, a truncated row (too few fields, or
     a file that ends inside its last row), a garbled row (not a number, NaN or inf,
     an empty value, extra fields), a trim code that is not an integer or lies outside
     0..15, a trim code given twice or missing, a span V31 - V0 that is not positive,
     or a target that is not a positive number of volts
  3  misses: the nearest trim code, printed, leaves an error beyond 2 %
(1 stays Python's own exit status for a crash, so a crash never reads as a miss.)
"""

import argparse
import math
import re
import sys
from pathlib import Path

TRIMS = 16
HEADER = ("trim", "v0", "v31")
TOLERANCE = 0.02  # the specification's span error after trim
EXIT_BAD_INPUT = 2  # argparse's own status for a bad command line, so one status for both
EXIT_MISS = 3

INTEGER = re.compile(r"[+-]?[0-9]+")  # ASCII digits only: int() takes "1_5" and other scripts
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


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


# the tester's readings file

class ReadingsError(ValueError):
    """A readings file that cannot be trusted; the message names the file and line."""


def _voltage(text, name, where):
    text = text.strip()
    if not text:
        raise ReadingsError(f"{where}: garbled row: {name} is empty")
    if not NUMBER.fullmatch(text):
        try:
            float(text)
        except ValueError:
            raise ReadingsError(f"{where}: garbled row: {name} '{text}' is not a number") from None
        raise ReadingsError(f"{where}: garbled row: {name} '{text}' is not a finite number")
    value = float(text)
    if not math.isfinite(value):  # an exponent beyond a double, e.g. 1e999
        raise ReadingsError(f"{where}: garbled row: {name} '{text}' is not a finite number")
    return value


def _trim_code(text, where):
    text = text.strip()
    if not text:
        raise ReadingsError(f"{where}: garbled row: trim is empty")
    if not INTEGER.fullmatch(text):
        raise ReadingsError(f"{where}: trim code '{text}' is not an integer")
    code = int(text)
    if not 0 <= code < TRIMS:
        raise ReadingsError(f"{where}: trim code {code} is outside 0..{TRIMS - 1}")
    return code


def parse_readings(text, name="readings"):
    """{trim: (v0, v31)} from the text of a readings file; ReadingsError on any fault."""
    if not text.strip():
        raise ReadingsError(f"{name}: the file is empty")
    lines = text.split("\n")
    ends_in_line_end = lines[-1] == ""
    if ends_in_line_end:
        lines.pop()
    lines = [line[:-1] if line.endswith("\r") else line for line in lines]

    fields = [field.strip().lower() for field in lines[0].split(",")]
    if len(lines) == 1 and not ends_in_line_end:
        raise ReadingsError(f"{name} line 1: the file ends inside its first line (no line end): truncated")
    if tuple(fields) != HEADER:
        if INTEGER.fullmatch(fields[0]):
            raise ReadingsError(f"{name} line 1: header missing: the file must start with "
                                f"'{','.join(HEADER)}'")
        raise ReadingsError(f"{name} line 1: header '{lines[0].strip()}' is not '{','.join(HEADER)}'")

    readings, first_line = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{name} line {number}"
        if number == len(lines) and not ends_in_line_end:
            raise ReadingsError(f"{where}: the file ends inside this row (no line end): truncated")
        if not line.strip():
            raise ReadingsError(f"{where}: garbled row: empty")
        fields = line.split(",")
        if len(fields) < len(HEADER):
            raise ReadingsError(f"{where}: truncated row: {len(fields)} field(s), expected "
                                f"{len(HEADER)} ({','.join(HEADER)})")
        if len(fields) > len(HEADER):
            raise ReadingsError(f"{where}: garbled row: {len(fields)} fields, expected "
                                f"{len(HEADER)} ({','.join(HEADER)})")
        code = _trim_code(fields[0], where)
        v0 = _voltage(fields[1], "v0", where)
        v31 = _voltage(fields[2], "v31", where)
        if code in readings:
            raise ReadingsError(f"{where}: trim code {code} appears again (first on line {first_line[code]})")
        if v31 - v0 <= 0:
            raise ReadingsError(f"{where}: span v31 - v0 at trim code {code} is "
                                f"{1e3 * (v31 - v0):.1f} mV, not positive")
        readings[code] = (v0, v31)
        first_line[code] = number

    missing = [code for code in range(TRIMS) if code not in readings]
    if missing:
        listed = ", ".join(str(code) for code in missing)
        raise ReadingsError(f"{name}: no row for trim code(s) {listed} (rows end at line {len(lines)}); "
                            f"all {TRIMS} codes 0..{TRIMS - 1} are needed")
    return readings


def read_readings(path):
    """{trim: (v0, v31)} from a readings file; ReadingsError on any fault."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ReadingsError(f"{path}: cannot read: {error.strerror}") from None
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise ReadingsError(f"{path} line {line}: not text (bytes that are not UTF-8)") from None
    return parse_readings(text, str(path))


def parse_target(text):
    """Target span in volts from the command line; ReadingsError unless positive and finite."""
    stripped = text.strip()
    if not NUMBER.fullmatch(stripped) or not math.isfinite(float(stripped)) or float(stripped) <= 0:
        raise ReadingsError(f"--target {text}: the target span must be a positive number of volts, e.g. 0.400")
    return float(stripped)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigtap.trim", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("readings", metavar="READINGS.csv", help="header trim,v0,v31, then one row a trim code, volts")
    parser.add_argument("--target", required=True, help="target span V31 - V0 in volts, e.g. 0.400")
    args = parser.parse_args(argv)
    try:
        target = parse_target(args.target)
        readings = read_readings(args.readings)
    except ReadingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_BAD_INPUT
    code, span, error = pick_trim(readings, target)
    print(f"trim code {code}: span {1e3 * span:.1f} mV, error {100 * error:+.2f} % against {1e3 * target:.1f} mV")
    if abs(error) > TOLERANCE:
        print(f"misses the {100 * TOLERANCE:g} % tolerance: no trim code brings the span within "
              f"{100 * TOLERANCE:g} % of {1e3 * target:.1f} mV; the nearest, code {code}, is "
              f"{100 * error:+.2f} % off", file=sys.stderr)
        return EXIT_MISS
    return 0


if __name__ == "__main__":
    sys.exit(main())
