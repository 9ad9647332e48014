from collections import defaultdict

from rigtap import table

SPECS = [
    {"name": "settle_rise", "figure": "settle.rise_ns", "max": 100, "unit": "ns", "about": "rise"},
    {"name": "settle_rise_60", "figure": "settle.rise_ns", "max": 60, "unit": "ns", "stretch": True},
    {"name": "function_tt", "figure": "function.err_lsb", "max": 1, "unit": "LSB", "about": "at tt"},
    {"name": "function", "figure": "function.err_lsb", "max": 1, "unit": "LSB", "about": "|out - ideal|"},
    {"name": "model_rise", "figure": "model.rise_err_pct", "min": -15, "max": 15, "unit": "%"},
]


def run(rows):
    data = defaultdict(lambda: defaultdict(list))
    for row, corner, value in rows:
        data[row][corner].append(value)
    return data


def test_rows_of_one_figure_share_a_line_with_the_stretch_limit_in_brackets():
    out, missing = table.table(SPECS, [run([("settle_rise", "tt", 18.34), ("settle_rise", "tt", 21.9)])])
    line = next(line for line in out if line.startswith("| settle_rise:"))
    assert "<= 100 ns (stretch <= 60 ns)" in line
    assert "| 18.3..21.9 |" in line
    assert "function_tt" in missing[0] and "model_rise" in missing


def test_two_runs_are_printed_schematic_then_extracted_and_a_missing_corner_is_a_dash():
    schematic = run([("function_tt", "tt", 0.0621), ("function", "ss_cold", 0.049)])
    extracted = run([("function_tt", "tt", 0.0625)])
    out, _ = table.table(SPECS, [schematic, extracted])
    line = next(line for line in out if line.startswith("| function_tt, function:"))
    cells = [cell.strip() for cell in line.split(" | ")]
    assert "\\|out - ideal\\|" in line
    assert cells[2] == "0.0621 / 0.0625"
    assert cells[3] == "0.0490 / -"


def test_numbers_keep_three_significant_figures():
    assert table.number(0.00349) == "0.00349"
    assert table.number(101.4) == "101"
    assert table.number(-1.2) == "-1.20"
    assert table.span([0.5, 0.5004]) == "0.500"


def test_datasheet_gives_min_typical_and_max_over_every_corner_with_typical_the_median_at_tt():
    schematic = run([("settle_rise", "tt", 18.0), ("settle_rise", "tt", 20.0), ("settle_rise", "tt", 30.0),
                     ("settle_rise", "ss_cold", 31.0), ("settle_rise", "ff_hot", 12.0)])
    out, missing = table.datasheet_table(SPECS, [schematic], ["schematic"])
    assert out[0].startswith("| row | limit | schematic min | schematic typ | schematic max |")
    line = next(line for line in out if line.startswith("| settle_rise:"))
    assert line.endswith("| 12.0 | 20.0 | 31.0 |")
    assert "model_rise" in missing


def test_datasheet_takes_each_corner_from_whichever_row_of_the_figure_has_it():
    schematic = run([("function_tt", "tt", 0.06), ("function", "tt", 0.06), ("function", "ff_hot", 0.11)])
    out, _ = table.datasheet_table(SPECS, [schematic], ["schematic"])
    line = next(line for line in out if line.startswith("| function_tt, function:"))
    assert line.endswith("| 0.0600 | 0.0600 | 0.110 |")
