"""Simulations of the whole circuit outside the sign-off: the main job and the datasheet's runs.

    python3 -m rigtap.job function --corner tt --out build/run
    python3 -m rigtap.job settle --corner tt,ss_cold --trim 15 -j 2 --out build/datasheet/settle

Each bench of signoff/rigtap.toml, span_sweep (the span bench reading all 16 trim codes at
the corner too) or noise_codes (the output noise at 1 MHz at every code), runs once for each corner and trim code, with nominal devices (no
mismatch), the blocks as their schematics and the core as its extracted layout (make
extract) or, with --schematic, as its schematic. A deck bench is run by ngspice and then by
its post script; a command bench is run as signoff runs it. The figures are printed and
nothing is judged: the rows are the sign-off's. The run fails, with status 1, when ngspice
or a post script fails or a run prints no figure.

OUT/command.txt holds the command line, OUT/cells.spice the netlists that were simulated,
and OUT/spec/BENCH/CORNER (or CORNER_trim_T) each run's deck, log and data.
"""

import argparse
import concurrent.futures
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from . import models, ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rigtap.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
# benches for records outside the sign-off
RECORDS = [{"name": "span_sweep", "command": "python3 -m rigtap.span --every-trim"},
           {"name": "noise_codes", "deck": "bench/noise_codes.sp", "post": "python3 -m rigtap.post noise_codes"}]


class JobError(RuntimeError):
    """A run that failed or printed no figure."""


def config():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


def cells_file(settings, schematic):
    """The cells' netlists as .include lines: the schematic blocks of [library] and the core,
    extracted unless `schematic`."""
    library = settings["library"]
    lines = [f"* cells: {', '.join(library['cells'])} as schematics; "]
    includes = [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]
    for cell in settings.get("cell", []):
        if schematic or "extracted" not in cell:
            lines[0] += f"{cell['name']} as its schematic"
            includes += [ROOT / path for path in cell["schematic"]]
        else:
            lines[0] += f"{cell['name']} as its extracted layout"
            includes.append(ROOT / cell["extracted"])
            if not includes[-1].is_file():
                raise JobError(f"{includes[-1]}: no such netlist (make extract)")
    for path in includes:
        if not path.is_file():
            raise JobError(f"{path}: no such netlist")
    return "\n".join(lines + [f".include {path}" for path in includes]) + "\n"


def spice_init(folder):
    """The kit's ngspice start-up lines, one thread, numbers in full and the project's root
    on the include path, in FOLDER/.spiceinit for SPICE_USERINIT_DIR."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not kit.is_file():
        raise JobError(f"{kit}: no such file")
    lines = [line for line in kit.read_text().split("\n") if line.strip() and not line.startswith("*")]
    lines += ["set num_threads=1", "set numdgt=10", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_name(corner, trim):
    return corner if trim is None else f"{corner}_trim_{float(trim):.1f}"


def header(corner, trim):
    text = models.header(corner, os.environ["PDK_ROOT"])
    return text + ("" if trim is None else f".param trim={trim}\n")


def figures(text):
    """{name: value} of the "name = number" lines of a post script's or command's output."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def execute(command, folder, log, env):
    """Run one shell command from the project's root with its output in LOG; its text."""
    with open(log, "w") as out:
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise JobError(f"{command!r} failed with status {result.returncode}, see {log}")
    return text


def run_deck(bench, folder, corner, trim, cells, env):
    deck = (ROOT / bench["deck"]).read_text().split("\n", 1)[1]
    try:
        log = ngspice.run(folder / "run.sp", f"* {bench['name']} at {corner} by rigtap.job\n{header(corner, trim)}"
                                             f".include {cells}\n{deck}", cwd=folder, env=env)
    except ngspice.NgspiceError as error:
        raise JobError(str(error)) from None
    if "post" not in bench:
        return figures(log.read_text())
    return figures(log.read_text()) | figures(execute(bench["post"], folder, folder / "post.log", env))


def run_command(bench, folder, corner, trim, cells, env):
    process, vdd, temp, _, _ = models.CORNERS[corner]
    (folder / "header.spice").write_text(header(corner, trim))
    env = env | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                 "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process,
                 "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": "0"}
    return figures(execute(bench["command"], folder, folder / "command.log", env))


def run(bench, out, corner, trim, cells, env):
    folder = out / "spec" / bench["name"] / run_name(corner, trim)
    folder.mkdir(parents=True)
    env = env | {"SIGNOFF_DIR": str(folder)}
    if "deck" in bench:
        found = run_deck(bench, folder, corner, trim, cells, env)
    else:
        found = run_command(bench, folder, corner, trim, cells, env)
    if not found:
        raise JobError(f"{bench['name']} at {run_name(corner, trim)} printed no figure, see {folder}")
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rigtap.job", description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--trim", help="trim codes, with commas between them")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j", type=int, default=1, dest="jobs", help="runs side by side")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    settings = config()
    benches = {bench["name"]: bench for bench in settings["bench"] + RECORDS}
    corners = args.corner.split(",")
    trims = [None] if args.trim is None else [int(word) for word in args.trim.split(",")]
    unknown = [name for name in args.bench if name not in benches] + \
              [name for name in corners if name not in models.CORNERS]
    if unknown:
        raise SystemExit(f"unknown bench or corner: {', '.join(unknown)}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")

    out = Path(args.out).resolve()
    if out.exists():
        subprocess.run(["rm", "-rf", str(out)], check=True)
    out.mkdir(parents=True)
    (out / "command.txt").write_text(shlex.join(["python3", "-m", "rigtap.job", *argv[1:]]) + "\n")
    cells = out / "cells.spice"
    try:
        cells.write_text(cells_file(settings, args.schematic))
        spice_init(out / "spice")
        env = os.environ | {"SPICE_USERINIT_DIR": str(out / "spice")}
        cases = [(name, corner, trim) for name in args.bench for corner in corners for trim in trims]
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            done = [pool.submit(run, benches[name], out, corner, trim, cells, env) for name, corner, trim in cases]
            for (name, corner, trim), future in zip(cases, done):
                found = future.result()
                print(f"{name} {run_name(corner, trim)}: "
                      + ", ".join(f"{key} = {value:.6g}" for key, value in found.items()), flush=True)
    except (JobError, OSError, KeyError) as error:
        print(f"rigtap.job: {error}", file=sys.stderr)
        return 1
    print(f"runs in {out / 'spec'}; nothing judged: the rows are the sign-off's (make signoff)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
