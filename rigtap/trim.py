"""Span trim: pick the trim code whose measured span lies nearest a target.

    python3 -m rigtap.trim READINGS.csv --target 0.400

Trimming a die on the tester
----------------------------
1. For each of the 16 trim codes 0..15: write the code to trim[3:0], wait the time the
   datasheet gives after a trim write, then read the output at the lowest and the highest
   code. In 5-bit mode these are code[4:0] = 0 (V0) and code[4:0] = 31 (V31); in 6-bit
   mode, code[5:0] = 0 (V0) and code[5:0] = 63 (V63).
2. Write the readings to a CSV file: the header line `trim,v0,v31` (5-bit readings) or
   `trim,v0,v63` (6-bit readings), then one row a trim code, in the header's columns, the
   trim code as a plain integer and both voltages in volts. The rows may come in any
   order; every trim code 0..15 must appear once, and every row, the last one too, ends in
   a line end. Windows line ends and a UTF-8 byte-order mark are taken; quoted fields,
   comments, blank lines and columns in another order are not.
3. Run the tool with the target span in volts. The span and the target are always the
   5-bit span S = V31 - V0. In a v63 file the tool scales the 6-bit span to it,
   S = (V63 - V0) 62/63, since the 6-bit mode's 64 levels come from the same string
   (V63 - V0 = 63 S / 62); from there it picks exactly as for a v31 file. On the design
   S is 330 mV + t 140/15 mV at trim code t, rising with the code. The tool takes the
   code whose span lies nearest the target (the lower code on a tie) and prints, for
   example,

       trim code 7: span 395.3 mV, error -1.17 % against 400.0 mV

   or, for a v63 file, with the 6-bit span it was scaled from,

       trim code 7: 5-bit span S 395.3 mV (V63 - V0 401.7 mV times 62/63), error -1.17 % against 400.0 mV

   and the error is (S - target) / target.
4. Exit status 0: set trim[3:0] to the printed code. Exit status 3: no trim code brings
   the span within the specification's 2 % of the target; the nearest code is still
   printed, with a one-line notice on stderr, and the die misses the span error after
   trim. Exit status 4: the spans do not rise with the trim code (a stuck or swapped
   trim bit, or a die whose span falls with the code): the nearest code is still
   printed, and a one-line notice on stderr names each trim code whose span is not above
   the span at the code below it, with the two spans for the first three such codes. The
   trim does not work as designed, so the die is flagged, not passed, whatever its error.
   Exit status 2: the readings file or the command line is bad; a one-line message on
   stderr names the file and line, and no code is picked.

A die whose spans do not rise and whose nearest code also misses the 2 % exits with
status 4, and both notices are printed on stderr, the one on the spans first.

Exit status
-----------
  0  a trim code within 2 % of the target was found and printed
  2  bad input: missing or wrong header, empty file, a truncated row (too few fields, or
     a file that ends inside its last row), a garbled row (not a number, NaN or inf,
     an empty value, extra fields), a trim code that is not an integer or lies outside
     0..15, a trim code given twice or missing, a span V31 - V0 or V63 - V0 that is not
     positive, or a target that is not a positive number of volts
  3  misses: the nearest trim code, printed, leaves an error beyond 2 %
  4  the spans do not rise with the trim code: the nearest trim code is printed, the die
     is flagged; a miss of the 2 % as well is noted, and the status stays 4
(1 stays Python's own exit status for a crash, so a crash never reads as a miss.)
"""

import argparse
import math
import re
import sys
from pathlib import Path

TRIMS = 16
HEADER = ("trim", "v0", "v31")  # 5-bit readings: V(0) and V(31) at each trim code
HEADER6 = ("trim", "v0", "v63")  # 6-bit readings: V(0) and V(63) at each trim code
HEADERS = (HEADER, HEADER6)
# 6-bit mode: V(k) = VREF + (k - 31.5) S/62 from the same string, so V63 - V0 = 63 S / 62
SPAN6_TO_SPAN = 62 / 63
TOLERANCE = 0.02  # the specification's span error after trim
EXIT_BAD_INPUT = 2  # argparse's own status for a bad command line, so one status for both
EXIT_MISS = 3
EXIT_NOT_RISING = 4
SHOWN_STEPS = 3  # the notice of spans that do not rise names every code, with the spans of the first few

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


def not_rising(readings):
    """[(trim, span, lower trim, its span)] for each trim code, in code order, whose span
    V(31) - V(0) is not above the span at the next lower trim code measured. Empty when
    the spans rise with the trim code, as the design's do."""
    spans = measured_spans(readings)
    codes = sorted(spans)
    return [(code, spans[code], below, spans[below]) for below, code in zip(codes, codes[1:])
            if not spans[code] > spans[below]]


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


def _header_text(header):
    return ",".join(header)


HEADERS_TEXT = " or ".join(f"'{_header_text(header)}'" for header in HEADERS)


def parse_file(text, name="readings"):
    """(header, {trim: (v0, v_top)}) from the text of a readings file, the voltages as read:
    v_top is V31 for a trim,v0,v31 file and V63 for a trim,v0,v63 one. ReadingsError on
    any fault."""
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
    if tuple(fields) not in HEADERS:
        if INTEGER.fullmatch(fields[0]):
            raise ReadingsError(f"{name} line 1: header missing: the file must start with {HEADERS_TEXT}")
        order = [_header_text(header) for header in HEADERS if sorted(header) == sorted(fields)]
        hint = f" (the same columns, in another order: write them as {order[0]})" if order else ""
        raise ReadingsError(f"{name} line 1: header '{lines[0].strip()}' is not {HEADERS_TEXT}{hint}")
    header = tuple(fields)
    top = header[2]

    readings, first_line = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{name} line {number}"
        if number == len(lines) and not ends_in_line_end:
            raise ReadingsError(f"{where}: the file ends inside this row (no line end): truncated")
        if not line.strip():
            raise ReadingsError(f"{where}: garbled row: empty")
        fields = line.split(",")
        if len(fields) < len(header):
            raise ReadingsError(f"{where}: truncated row: {len(fields)} field(s), expected "
                                f"{len(header)} ({_header_text(header)})")
        if len(fields) > len(header):
            raise ReadingsError(f"{where}: garbled row: {len(fields)} fields, expected "
                                f"{len(header)} ({_header_text(header)})")
        code = _trim_code(fields[0], where)
        v0 = _voltage(fields[1], "v0", where)
        v_top = _voltage(fields[2], top, where)
        if code in readings:
            raise ReadingsError(f"{where}: trim code {code} appears again (first on line {first_line[code]})")
        if v_top - v0 <= 0:
            raise ReadingsError(f"{where}: span {top} - v0 at trim code {code} is "
                                f"{1e3 * (v_top - v0):.1f} mV, not positive")
        readings[code] = (v0, v_top)
        first_line[code] = number

    missing = [code for code in range(TRIMS) if code not in readings]
    if missing:
        listed = ", ".join(str(code) for code in missing)
        raise ReadingsError(f"{name}: no row for trim code(s) {listed} (rows end at line {len(lines)}); "
                            f"all {TRIMS} codes 0..{TRIMS - 1} are needed")
    return header, readings


def five_bit(header, readings):
    """{trim: (v0, v0 + S)}, the readings that pick_trim takes, from a file's readings as read.

    A trim,v0,v31 file's readings are returned as they are (S = V31 - V0). A trim,v0,v63
    file's 6-bit span is scaled to the 5-bit span, S = (V63 - V0) 62/63, and carried as
    V0 + S in place of V31.
    """
    if header == HEADER:
        return readings
    if header == HEADER6:
        return {code: (v0, v0 + (v63 - v0) * SPAN6_TO_SPAN) for code, (v0, v63) in readings.items()}
    raise ValueError(f"no readings header {_header_text(header)}")


def parse_readings(text, name="readings"):
    """{trim: (v0, v0 + S)} from the text of a readings file, S the 5-bit span (five_bit);
    for a trim,v0,v31 file, {trim: (v0, v31)}. ReadingsError on any fault."""
    return five_bit(*parse_file(text, name))


def read_file(path):
    """(header, {trim: (v0, v_top)}) from a readings file, as read; ReadingsError on any fault."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ReadingsError(f"{path}: cannot read: {error.strerror}") from None
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise ReadingsError(f"{path} line {line}: not text (bytes that are not UTF-8)") from None
    return parse_file(text, str(path))


def read_readings(path):
    """{trim: (v0, v0 + S)} from a readings file, S the 5-bit span (five_bit); for a
    trim,v0,v31 file, {trim: (v0, v31)}. ReadingsError on any fault."""
    return five_bit(*read_file(path))


def parse_target(text):
    """Target span in volts from the command line; ReadingsError unless positive and finite."""
    stripped = text.strip()
    if not NUMBER.fullmatch(stripped) or not math.isfinite(float(stripped)) or float(stripped) <= 0:
        raise ReadingsError(f"--target {text}: the target span must be a positive number of volts, e.g. 0.400")
    return float(stripped)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigtap.trim", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("readings", metavar="READINGS.csv",
                        help="header trim,v0,v31 or trim,v0,v63, then one row a trim code, volts")
    parser.add_argument("--target", required=True,
                        help="target 5-bit span S = V31 - V0 in volts, e.g. 0.400 (also for a v63 file)")
    args = parser.parse_args(argv)
    try:
        target = parse_target(args.target)
        header, read = read_file(args.readings)
    except ReadingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_BAD_INPUT
    readings = five_bit(header, read)
    code, span, error = pick_trim(readings, target)
    if header == HEADER6:
        v0, v63 = read[code]
        span_text = f"5-bit span S {1e3 * span:.1f} mV (V63 - V0 {1e3 * (v63 - v0):.1f} mV times 62/63)"
    else:
        span_text = f"span {1e3 * span:.1f} mV"
    print(f"trim code {code}: {span_text}, error {100 * error:+.2f} % against {1e3 * target:.1f} mV")
    status = 0
    falls = not_rising(readings)
    if falls:
        codes = ", ".join(str(at) for at, _, _, _ in falls)
        steps = [f"span at code {at} ({1e3 * span_at:.1f} mV) is not above code {below} ({1e3 * span_below:.1f} mV)"
                 for at, span_at, below, span_below in falls[:SHOWN_STEPS]]
        if len(falls) > SHOWN_STEPS:
            steps.append(f"and {len(falls) - SHOWN_STEPS} more")
        print(f"spans do not rise with the trim code at code{'s' if len(falls) > 1 else ''} {codes}: "
              f"{'; '.join(steps)}; a stuck or swapped trim bit, or a span that falls with the code? "
              f"The die is flagged: code {code} is only the nearest", file=sys.stderr)
        status = EXIT_NOT_RISING
    if abs(error) > TOLERANCE:
        print(f"misses the {100 * TOLERANCE:g} % tolerance: no trim code brings the span within "
              f"{100 * TOLERANCE:g} % of {1e3 * target:.1f} mV; the nearest, code {code}, is "
              f"{100 * error:+.2f} % off", file=sys.stderr)
        status = status or EXIT_MISS
    return status


if __name__ == "__main__":
    sys.exit(main())
