"""The tester's trim tool, python3 -m rigtap.trim, run as a tester runs it.

Readings files are in tests/cases/trim/: rising.csv is a die 3 % low with spans rising with
trim code, falling.csv a die whose spans fall with trim code; *_rows_reversed.csv and
*_rows_shuffled.csv hold the same rows in other orders, rising_crlf_bom.csv the same
file as a spreadsheet writes it. rising_v63*.csv and falling_v63.csv are the same dies
read in 6-bit mode (trim,v0,v63, V63 = V0 + (V31 - V0) 63/62, to 1 uV). stuck_bit3_at_0.csv
reads codes 8..15 as rising.csv's 0..7, stuck_bit3_at_1.csv codes 0..7 as its 8..15,
swapped_bits_0_1.csv has trim bits 0 and 1 swapped, v63_stuck_bit3_at_1.csv is
rising_v63.csv with bit 3 stuck at 1. Every other file is rising.csv (v63_*: rising_v63.csv)
with one fault.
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


LINE = re.compile(r"trim code (\d+): (?:span|5-bit span S) (\d+\.\d) mV.*, error ([+-]\d+\.\d\d) % "
                  r"against (\d+\.\d) mV\n")


def pick_printed(out):
    """(code, span, error, target) as printed, the digits as text."""
    found = LINE.fullmatch(out)
    assert found, out
    return found.groups()


# good files: spans rising with the code, any order of rows, 5-bit and 6-bit readings

RISING = "trim code 9: span 401.5 mV, error +0.38 % against 400.0 mV"
RISING_V63 = "trim code 9: 5-bit span S 401.5 mV (V63 - V0 408.0 mV times 62/63), error +0.38 % against 400.0 mV"


@pytest.mark.parametrize("name, line", [
    ("rising.csv", RISING),
    ("rising_rows_reversed.csv", RISING),
    ("rising_rows_shuffled.csv", RISING),
    ("rising_crlf_bom.csv", RISING),
    ("rising_v63.csv", RISING_V63),
    ("rising_v63_rows_reversed.csv", RISING_V63),
    ("rising_v63_rows_shuffled.csv", RISING_V63),
])
def test_good_file_prints_the_nearest_code(name, line):
    status, out, err = run(FILES / name, "0.400")
    assert (status, out, err) == (0, line + "\n", "")


@pytest.mark.parametrize("direction", ["rising", "falling", "rising_v63"])
def test_row_order_does_not_change_the_readings(direction):
    readings = trim.read_readings(FILES / f"{direction}.csv")
    assert sorted(readings) == list(range(16))
    assert trim.read_readings(FILES / f"{direction}_rows_reversed.csv") == readings
    if direction.startswith("rising"):
        assert trim.read_readings(FILES / f"{direction}_rows_shuffled.csv") == readings
    if direction == "rising":
        assert trim.read_readings(FILES / "rising_crlf_bom.csv") == readings


# 6-bit readings: V63 - V0 scaled by 62/63 to the 5-bit span, then the same pick

# Targets that pick codes 0, 1, 4, 7, 9, 11, 13 and 15. Not code 8: rising.csv's span there,
# 392.55 mV, lies on the half of the 0.1 mV shown, and the 1 uV of the v63 file's readings
# decide which way it prints (test_v63_readings_are_scaled_to_the_5_bit_span holds every
# code's span to 0.5 uV).
@pytest.mark.parametrize("target", ["0.300", "0.330", "0.360", "0.380", "0.400", "0.420", "0.440", "0.470"])
@pytest.mark.parametrize("name", ["rising_v63.csv", "rising_v63_rows_reversed.csv", "rising_v63_rows_shuffled.csv"])
def test_v63_file_picks_as_the_v31_file_of_the_same_die(name, target):
    status, out, err = run(FILES / "rising.csv", target)
    status63, out63, err63 = run(FILES / name, target)
    assert status63 == status
    assert pick_printed(out63) == pick_printed(out)  # code, span, error and target, to the digits shown
    assert err63 == err
    assert "5-bit span S" in out63 and "times 62/63" in out63


def test_v63_readings_are_scaled_to_the_5_bit_span():
    header, read = trim.read_file(FILES / "rising_v63.csv")
    assert header == trim.HEADER6 == ("trim", "v0", "v63")
    assert read[9] == (0.70104, 1.109056)  # as read
    spans = trim.measured_spans(trim.read_readings(FILES / "rising_v63.csv"))
    assert spans[9] == pytest.approx((1.109056 - 0.70104) * 62 / 63, abs=1e-15)
    # the same die in 5-bit mode, to the 1 uV of the v63 file's readings
    spans31 = trim.measured_spans(trim.read_readings(FILES / "rising.csv"))
    assert all(abs(spans[code] - spans31[code]) < 0.5e-6 for code in range(16))
    # a v31 file's readings are passed on as read, so pick_trim sees what it always has
    header, read = trim.read_file(FILES / "rising.csv")
    assert header == trim.HEADER
    assert trim.five_bit(header, read) is read


def test_v63_text_picks_the_code_of_its_5_bit_spans():
    spans = {code: 0.330 + code * 0.140 / 15 for code in range(16)}
    text = "trim,v0,v63\n" + "".join(f"{code},0.7,{0.7 + spans[code] * 63 / 62!r}\n" for code in range(16))
    readings = trim.parse_readings(text, "readings.csv")
    assert all(trim.measured_spans(readings)[code] == pytest.approx(spans[code], abs=1e-12) for code in range(16))
    assert trim.pick_trim(readings, 0.401)[0] == 8  # 404.7 mV, against 395.3 mV at code 7
    assert trim.not_rising(readings) == []


@pytest.mark.parametrize("name", ["rising.csv", "rising_v63.csv"])
@pytest.mark.parametrize("target, code", [("0.360", 4), ("0.400", 9), ("0.440", 13)])
def test_the_specification_targets_on_the_rising_die(name, target, code, capsys):
    assert trim.main([str(FILES / name), "--target", target]) == 0
    assert capsys.readouterr().out.startswith(f"trim code {code}: ")


# spans that do not rise with the trim code: the nearest code, a notice naming the codes,
# the status of its own

NOT_RISING = [
    # file, target, printed line, codes named, whether the pick also misses the 2 %
    ("falling.csv", "0.400", "trim code 8: span 403.3 mV, error +0.82 % against 400.0 mV",
     "codes 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15", False),
    ("falling_rows_reversed.csv", "0.400", "trim code 8: span 403.3 mV, error +0.82 % against 400.0 mV",
     "codes 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15", False),
    ("falling_v63.csv", "0.400",
     "trim code 8: 5-bit span S 403.3 mV (V63 - V0 409.8 mV times 62/63), error +0.82 % against 400.0 mV",
     "codes 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15", False),
    # bit 3 stuck at 1: code 1 reads as code 9 and is the nearest (the lower code of the tie)
    ("stuck_bit3_at_1.csv", "0.400", "trim code 1: span 401.5 mV, error +0.38 % against 400.0 mV",
     "code 8", False),
    ("v63_stuck_bit3_at_1.csv", "0.400",
     "trim code 1: 5-bit span S 401.5 mV (V63 - V0 408.0 mV times 62/63), error +0.38 % against 400.0 mV",
     "code 8", False),
    # bit 3 stuck at 0: codes 0..7 reach 383.5 mV at most
    ("stuck_bit3_at_0.csv", "0.360", "trim code 4: span 356.3 mV, error -1.03 % against 360.0 mV",
     "code 8", False),
    ("stuck_bit3_at_0.csv", "0.400", "trim code 7: span 383.5 mV, error -4.13 % against 400.0 mV",
     "code 8", True),
    # bits 0 and 1 swapped: code 10 sets the string to trim 9
    ("swapped_bits_0_1.csv", "0.400", "trim code 10: span 401.5 mV, error +0.38 % against 400.0 mV",
     "codes 2, 6, 10, 14", False),
    ("falling.csv", "0.300", "trim code 15: span 336.6 mV, error +12.21 % against 300.0 mV",
     "codes 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15", True),
]


@pytest.mark.parametrize("name, target, line, codes, also_misses", NOT_RISING)
def test_spans_that_do_not_rise_are_flagged(name, target, line, codes, also_misses):
    status, out, err = run(FILES / name, target)
    assert status == trim.EXIT_NOT_RISING == 4
    assert out == line + "\n"
    notices = err.splitlines(keepends=True)
    assert all(notice.endswith("\n") for notice in notices)
    assert notices[0].startswith(f"spans do not rise with the trim code at {codes}: span at code ")
    assert "a stuck or swapped trim bit" in notices[0]
    if also_misses:  # the miss is noted after the spans, and the status stays 4
        assert len(notices) == 2 and notices[1].startswith("misses the 2 % tolerance")
    else:
        assert len(notices) == 1


def test_the_notice_gives_the_spans_where_they_do_not_rise():
    status, _, err = run(FILES / "stuck_bit3_at_0.csv", "0.400")
    assert status == trim.EXIT_NOT_RISING
    assert err.splitlines()[0] == (
        "spans do not rise with the trim code at code 8: span at code 8 (320.1 mV) is not above code 7 "
        "(383.5 mV); a stuck or swapped trim bit, or a span that falls with the code? The die is flagged: "
        "code 7 is only the nearest")
    status, _, err = run(FILES / "swapped_bits_0_1.csv", "0.400")
    assert "span at code 10 (401.5 mV) is not above code 9 (410.6 mV); and 1 more; " in err


@pytest.mark.parametrize("name, codes", [
    ("rising.csv", []), ("rising_v63.csv", []), ("falling.csv", list(range(1, 16))),
    ("stuck_bit3_at_0.csv", [8]), ("stuck_bit3_at_1.csv", [8]), ("swapped_bits_0_1.csv", [2, 6, 10, 14]),
])
def test_not_rising_names_the_codes(name, codes):
    found = trim.not_rising(trim.read_readings(FILES / name))
    assert [code for code, _, _, _ in found] == codes
    assert all(below == code - 1 and span <= span_below for code, span, below, span_below in found)


def test_equal_spans_do_not_rise():
    readings = {0: (0.7, 1.1), 1: (0.7, 1.1), 2: (0.7, 1.2)}
    assert [code for code, _, _, _ in trim.not_rising(readings)] == [1]


def test_the_pick_does_not_change_for_spans_that_do_not_rise():
    # the sign-off's span bench uses pick_trim alone: the flag is the tool's, not the pick's
    readings = trim.read_readings(FILES / "stuck_bit3_at_1.csv")
    code, span, error = trim.pick_trim(readings, 0.400)
    assert code == 1 and span == pytest.approx(0.40154) and error == pytest.approx(0.00385)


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
    ("v63_header_v62.csv", "line 1: header 'trim,v0,v62' is not 'trim,v0,v31' or 'trim,v0,v63'"),
    ("v63_header_columns_swapped.csv", "line 1: header 'trim,v63,v0' is not 'trim,v0,v31' or 'trim,v0,v63' "
                                       "(the same columns, in another order: write them as trim,v0,v63)"),
    ("v63_header_v31_and_v63.csv", "line 1: header 'trim,v0,v31,v63' is not 'trim,v0,v31' or 'trim,v0,v63'"),
    ("v63_missing_code.csv", "no row for trim code(s) 5 "),
    ("v63_truncated_row.csv", "line 8: truncated row: 2 field(s), expected 3 (trim,v0,v63)"),
    ("v63_garbled_not_a_number.csv", "line 10: garbled row: v63 '1.1O4401' is not a number"),
    ("v63_span_not_positive.csv", "line 5: span v63 - v0 at trim code 3 is -352.9 mV, not positive"),
]


@pytest.mark.parametrize("name, message", BAD)
def test_bad_file_exits_with_the_bad_input_status(name, message):
    status, out, err = run(FILES / name, "0.400")
    assert status == trim.EXIT_BAD_INPUT
    assert out == ""
    assert err.count("\n") == 1
    assert err.startswith(f"error: {FILES / name}")
    assert message in err


def test_every_case_file_is_run():
    good = {"rising.csv", "rising_rows_reversed.csv", "rising_rows_shuffled.csv", "rising_crlf_bom.csv",
            "rising_v63.csv", "rising_v63_rows_reversed.csv", "rising_v63_rows_shuffled.csv"}
    flagged = {name for name, _, _, _, _ in NOT_RISING}
    assert {path.name for path in FILES.glob("*")} == good | flagged | {name for name, _ in BAD}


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
    ("Trim,V0,V63\n", "no row for trim code(s) 0, 1, 2, "),
    ("trim,v0,v63\n3,0.7,1e999\n", "line 2: garbled row: v63 '1e999' is not a finite number"),
    ("trim,v0,v63\n3,0.7,\n", "line 2: garbled row: v63 is empty"),
    ("trim,v0,v63\n3,0.7,1.1\n4,0.7,0.7\n", "line 3: span v63 - v0 at trim code 4 is 0.0 mV, not positive"),
    ("trim,v0,v63\n3,0.7,1.1,1.2\n", "line 2: garbled row: 4 fields, expected 3 (trim,v0,v63)"),
    ("trim,v0,v63\n3,0.7,1.1\n3,0.7,1.1\n", "line 3: trim code 3 appears again (first on line 2)"),
    ("trim,v0,v63", "line 1: the file ends inside its first line"),
    ("trim,v31,v0\n", "header 'trim,v31,v0' is not 'trim,v0,v31' or 'trim,v0,v63' (the same columns, in another "
                     "order: write them as trim,v0,v31)"),
    ("trim,v0,v63\n0,0.7,1.1\n1,0.7,1.1", "line 3: the file ends inside this row (no line end): truncated"),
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

@pytest.mark.parametrize("name, target, line", [
    ("rising.csv", "0.470", "trim code 15: span 455.9 mV, error -3.00 % against 470.0 mV"),
    ("rising.csv", "0.300", "trim code 0: span 320.1 mV, error +6.71 % against 300.0 mV"),
    ("rising_v63.csv", "0.470",
     "trim code 15: 5-bit span S 455.9 mV (V63 - V0 463.3 mV times 62/63), error -3.00 % against 470.0 mV"),
])
def test_missed_target_prints_the_nearest_code_and_exits_with_the_miss_status(name, target, line):
    status, out, err = run(FILES / name, target)
    assert status == trim.EXIT_MISS
    assert out == line + "\n"
    assert err.count("\n") == 1 and err.startswith("misses the 2 % tolerance")


# the trim picker cases through the tool, as v31 and as v63 files: a case that misses is listed,
# not failed; a case whose spans do not rise is flagged

@pytest.mark.parametrize("top", ["v31", "v63"])
def test_trim_cases_through_the_tool(tmp_path, top):
    data = json.loads((CASES / "trim_cases.json").read_text())
    assert data["tolerance"] == trim.TOLERANCE
    missed, expected_misses = [], []
    for number, case in enumerate(data["cases"]):
        path = tmp_path / f"case{number}.csv"
        rows = [f"trim,v0,{top}"]
        readings = {}
        for code in range(16):
            v0 = case["offset"]
            v31 = case["offset"] + case["start"] + code * case["step"]
            v_top = v31 if top == "v31" else v0 + (v31 - v0) * 63 / 62
            rows.append(f"{code},{v0!r},{v_top!r}")
            readings[code] = (v0, v31)
        path.write_text("\n".join(rows) + "\n")
        status, out, err = run(path, repr(case["target"]))
        expected = (0, trim.EXIT_MISS) if case["rises"] else (trim.EXIT_NOT_RISING,)
        assert status in expected, (case["name"], status, err)
        assert ("spans do not rise with the trim code" in err) == (not case["rises"]), (case["name"], err)
        assert out.startswith(f"trim code {case['expect']}: "), (case["name"], out)
        if "misses the 2 % tolerance" in err:
            missed.append((case["name"], out.strip()))
        if trim.misses([(case["name"], readings, case["target"])], data["tolerance"]):
            expected_misses.append(case["name"])
    print(f"trim cases that miss their target, through the tool as {top} files (known misses):")
    for name, line in missed:
        print(f"  {name}: {line}")
    # the tool and the picker agree on which cases miss
    assert [name for name, _ in missed] == expected_misses
