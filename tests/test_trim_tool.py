"""The tester's trim tool, python3 -m rigtap.trim, run as a tester runs it.

Readings files are in tests/cases/trim/: rising.csv is a die 3 % low with spans rising with
trim code, falling.csv a die whose spans fall with trim code; *_rows_reversed.csv and
rising_rows_shuffled.csv hold the same rows in other orders, rising_crlf_bom.csv the same
file as a spreadsheet writes it. Every other file is rising.csv with one fault.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rigtap import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FILES = CASES / "trim"


def run(path, target):
    """(exit status, stdout, stderr) of the tool as a subprocess."""
    done = subprocess.run([sys.executable, "-m", "rigtap.trim", str(path), "--target", str(target)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)
    return done.returncode, done.stdout, done.stderr


# good files: both directions of span, any order of rows

@pytest.mark.parametrize("name, line", [
    ("rising.csv", "trim code 9: span 401.5 mV, error +0.38 % against 400.0 mV"),
    ("rising_rows_reversed.csv", "trim code 9: span 401.5 mV, error +0.38 % against 400.0 mV"),
    ("rising_rows_shuffled.csv", "trim code 9: span 401.5 mV, error +0.38 % against 400.0 mV"),
    ("rising_crlf_bom.csv", "trim code 9: span 401.5 mV, error +0.38 % against 400.0 mV"),
    ("falling.csv", "trim code 8: span 403.3 mV, error +0.82 % against 400.0 mV"),
    ("falling_rows_reversed.csv", "trim code 8: span 403.3 mV, error +0.82 % against 400.0 mV"),
])
def test_good_file_prints_the_nearest_code(name, line):
    status, out, err = run(FILES / name, "0.400")
    assert (status, out, err) == (0, line + "\n", "")


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_row_order_does_not_change_the_readings(direction):
    readings = trim.read_readings(FILES / f"{direction}.csv")
    assert sorted(readings) == list(range(16))
    assert trim.read_readings(FILES / f"{direction}_rows_reversed.csv") == readings
    if direction == "rising":
        assert trim.read_readings(FILES / "rising_rows_shuffled.csv") == readings
        assert trim.read_readings(FILES / "rising_crlf_bom.csv") == readings


@pytest.mark.parametrize("target, code", [("0.360", 4), ("0.400", 9), ("0.440", 13)])
def test_the_specification_targets_on_the_rising_die(target, code, capsys):
    assert trim.main([str(FILES / "rising.csv"), "--target", target]) == 0
    assert capsys.readouterr().out.startswith(f"trim code {code}: ")


# bad input: exit status 2, one line on stderr naming the file and line, nothing on stdout

BAD = [
    ("missing_code.csv", "no row for trim code(s) 11 "),
    ("truncated_row.csv", "line 8: truncated row: 2 field(s), expected 3"),
    ("partial_last_row.csv", "line 17: the file ends inside this row (no line end): truncated"),
    ("duplicate_code.csv", "line 8: trim code 4 appears again (first on line 6)"),
    ("garbled_not_a_number.csv", "line 10: garbled row: v31 '1.O9807' is not a number"),
    ("garbled_extra_field.csv", "line 9: garbled row: 4 fields, expected 3"),
    ("garbled_empty_value.csv", "line 9: garbled row: v0 is empty"),
    ("garbled_nan.csv", "line 12: garbled row: v0 'nan' is not a finite number"),
    ("garbled_inf.csv", "line 12: garbled row: v31 'inf' is not a finite number"),
    ("code_out_of_range.csv", "line 17: trim code 16 is outside 0..15"),
    ("code_not_integer.csv", "line 9: trim code '7.5' is not an integer"),
    ("header_missing.csv", "line 1: header missing"),
    ("header_wrong.csv", "line 1: header 'code,v0,v31' is not 'trim,v0,v31'"),
    ("empty.csv", ": the file is empty"),
    ("span_not_positive.csv", "line 5: span v31 - v0 at trim code 3 is -347.3 mV, not positive"),
]


@pytest.mark.parametrize("name, message", BAD)
def test_bad_file_exits_with_the_bad_input_status(name, message):
    status, out, err = run(FILES / name, "0.400")
    assert status == trim.EXIT_BAD_INPUT
    assert out == ""
    assert err.count("\n") == 1
    assert err.startswith(f"error: {FILES / name}")
    assert message in err


def test_every_bad_case_file_is_run():
    good = {"rising.csv", "rising_rows_reversed.csv", "rising_rows_shuffled.csv", "rising_crlf_bom.csv",
            "falling.csv", "falling_rows_reversed.csv"}
    assert {path.name for path in FILES.glob("*.csv")} == good | {name for name, _ in BAD}


@pytest.mark.parametrize("target", ["0", "-0.400", "nan", "inf", "0.4V", ""])
def test_bad_target_exits_with_the_bad_input_status(target):
    status, out, err = run(FILES / "rising.csv", target)
    assert (status, out) == (trim.EXIT_BAD_INPUT, "")
    assert "the target span must be a positive number of volts" in err


def test_missing_target_exits_with_the_bad_input_status():
    done = subprocess.run([sys.executable, "-m", "rigtap.trim", str(FILES / "rising.csv")],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.returncode == trim.EXIT_BAD_INPUT
    assert "--target" in done.stderr


@pytest.mark.parametrize("text, message", [
    ("trim,v0,v31\n", "no row for trim code(s) 0, 1, 2, "),
    ("trim,v0,v31", "line 1: the file ends inside its first line"),
    ("trim,v0,v31\n\n", "line 2: garbled row: empty"),
    ("trim,v0,v31\n1_5,0.7,1.1\n", "line 2: trim code '1_5' is not an integer"),
    ("trim,v0,v31\n-1,0.7,1.1\n", "line 2: trim code -1 is outside 0..15"),
    ("trim,v0,v31\n3,0.7,1e999\n", "line 2: garbled row: v31 '1e999' is not a finite number"),
    ("trim,v0,v31\n3,0.7,1.1\n4,0.7,0.7\n", "line 3: span v31 - v0 at trim code 4 is 0.0 mV, not positive"),
])
def test_parser_faults(text, message):
    with pytest.raises(trim.ReadingsError, match=re.escape(message)):
        trim.parse_readings(text, "readings.csv")


def test_bytes_that_are_not_text_name_their_line(tmp_path):
    path = tmp_path / "readings.csv"
    path.write_bytes(b"trim,v0,v31\n0,0.7\xff,1.1\n")
    with pytest.raises(trim.ReadingsError, match="line 2: not text"):
        trim.read_readings(path)


# a target no code reaches within 2 %: the nearest code, a notice, the miss status

@pytest.mark.parametrize("target, line", [
    ("0.470", "trim code 15: span 455.9 mV, error -3.00 % against 470.0 mV"),
    ("0.300", "trim code 0: span 320.1 mV, error +6.71 % against 300.0 mV"),
])
def test_missed_target_prints_the_nearest_code_and_exits_with_the_miss_status(target, line):
    status, out, err = run(FILES / "rising.csv", target)
    assert status == trim.EXIT_MISS
    assert out == line + "\n"
    assert err.count("\n") == 1 and err.startswith("misses the 2 % tolerance")


# the trim picker cases through the tool: a case that misses is listed, not failed

def test_trim_cases_through_the_tool(tmp_path):
    data = json.loads((CASES / "trim_cases.json").read_text())
    assert data["tolerance"] == trim.TOLERANCE
    missed, expected_misses = [], []
    for number, case in enumerate(data["cases"]):
        path = tmp_path / f"case{number}.csv"
        rows = ["trim,v0,v31"]
        readings = {}
        for code in range(16):
            v0 = case["offset"]
            v31 = case["offset"] + case["start"] + code * case["step"]
            rows.append(f"{code},{v0!r},{v31!r}")
            readings[code] = (v0, v31)
        path.write_text("\n".join(rows) + "\n")
        status, out, err = run(path, repr(case["target"]))
        assert status in (0, trim.EXIT_MISS), (case["name"], err)
        assert out.startswith(f"trim code {case['expect']}: "), (case["name"], out)
        if status == trim.EXIT_MISS:
            missed.append((case["name"], out.strip()))
        if trim.misses([(case["name"], readings, case["target"])], data["tolerance"]):
            expected_misses.append(case["name"])
    print("trim cases that miss their target, through the tool (known misses):")
    for name, line in missed:
        print(f"  {name}: {line}")
    # the tool and the picker agree on which cases miss
    assert [name for name, _ in missed] == expected_misses
