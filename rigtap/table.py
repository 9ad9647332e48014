"""Results table from sign-off runs, for the README and the datasheet.

    python3 -m rigtap.table SCHEMATIC.csv [EXTRACTED.csv] [--config signoff/rigtap.toml] [--datasheet]

reads the spec/values.csv that `signoff run` or `signoff sim` leaves, one for the run on
the schematic and one for the run on the extracted core, and prints a Markdown table: one
line a figure of the specification (rows that judge the same figure share a line, a stretch
limit in brackets), one column a corner, each cell the range over trim codes and mismatch
samples, schematic / extracted. A figure that a run did not print shows as "-" and is
listed under the table, so a missing figure is never read as a met one.

With --datasheet each run gets three columns instead of one per corner: the least and the
greatest value over every corner, trim code and sample, and the typical value, the median of
the values at tt.
"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from . import models

CORNERS = tuple(models.CORNERS)   # the locked limits file's, in its order


def read_specs(config):
    """[[spec]] rows of a configuration and every file it includes, in order."""
    text = tomllib.loads(Path(config).read_text())
    specs = []
    include = text.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        specs += read_specs(path)
    return specs + text.get("spec", [])


def read_values(path):
    """{row: {corner: [values]}} from a values.csv."""
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
    return values


def number(value):
    """Three significant figures, without exponents for the figures this table holds."""
    if value == 0:
        return "0"
    digits = max(0, 2 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{digits}f}"


def span(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)}..{number(high)}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g}..{spec['max']:g}{unit}"
    if "max" in spec:
        return f"<= {spec['max']:g}{unit}"
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    return f"printed{unit}"


def lines(specs):
    """(figure, name, about, limit text, [row names]) with rows of one figure merged."""
    merged = {}
    for spec in specs:
        figure = spec["figure"]
        text = limit_text(spec)
        if figure not in merged:
            merged[figure] = [figure, spec["name"], spec.get("about", ""), text, [spec["name"]]]
        else:
            if spec.get("stretch"):
                merged[figure][3] += f" (stretch {text})"
            else:
                merged[figure][1] += f", {spec['name']}"
                merged[figure][2] = spec.get("about", "")
                if text != merged[figure][3]:
                    merged[figure][3] += f"; {text}"
            merged[figure][4].append(spec["name"])
    return list(merged.values())


def table(specs, runs):
    """Markdown lines; runs is a list of {row: {corner: values}}."""
    out = ["| row | limit | " + " | ".join(CORNERS) + " |",
           "|---|---|" + "---|" * len(CORNERS)]
    missing = []
    for figure, name, about, limit, names in lines(specs):
        cells = []
        for corner in CORNERS:
            parts = []
            for index, run in enumerate(runs):
                found = next((run[row][corner] for row in names if run[row].get(corner)), [])
                parts.append(span(found))
            cells.append(" / ".join(parts))
        if all(part == "-" for cell in cells for part in cell.split(" / ")):
            missing.append(name)
        about = about.replace("|", "\\|")
        out.append(f"| {name}: {about} | {limit} | " + " | ".join(cells) + " |")
    return out, missing


def typical(values):
    """Median of the values at tt, or None."""
    found = sorted(values.get("tt", []))
    if not found:
        return None
    middle = len(found) // 2
    return found[middle] if len(found) % 2 else (found[middle - 1] + found[middle]) / 2


def datasheet_table(specs, runs, names):
    """Markdown lines: min, typ, max of each run side by side."""
    out = ["| row | limit | " + " | ".join(f"{name} min | {name} typ | {name} max" for name in names) + " |",
           "|---|---|" + "---|---|---|" * len(runs)]
    missing = []
    for figure, name, about, limit, rows in lines(specs):
        cells = []
        printed = False
        for run in runs:
            # rows of one figure print the same values; each corner from a row that has it
            found = {corner: next((run[row][corner] for row in rows if run[row].get(corner)), [])
                     for corner in CORNERS}
            values = [value for corner in CORNERS for value in found.get(corner, [])]
            if values:
                printed = True
                typ = typical(found)
                cells += [number(min(values)), "-" if typ is None else number(typ), number(max(values))]
            else:
                cells += ["-", "-", "-"]
        if not printed:
            missing.append(name)
        about = about.replace("|", "\\|")
        out.append(f"| {name}: {about} | {limit} | " + " | ".join(cells) + " |")
    return out, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="values.csv of each run, schematic first")
    parser.add_argument("--config", default="signoff/rigtap.toml")
    parser.add_argument("--datasheet", action="store_true", help="min, typ and max of each run")
    parser.add_argument("--names", default="schematic,extracted", help="the runs' names, for --datasheet")
    args = parser.parse_args(argv)
    specs = read_specs(args.config)
    runs = [read_values(path) for path in args.runs]
    if args.datasheet:
        out, missing = datasheet_table(specs, runs, args.names.split(",")[:len(runs)])
    else:
        out, missing = table(specs, runs)
    print("\n".join(out))
    if missing:
        print("\nNot printed by these runs: " + ", ".join(missing) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())
