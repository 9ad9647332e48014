"""Running ngspice on a bench deck and checking what it wrote: the one place that does it.

A command bench (span, trim_step, model) fills a plain deck of bench/ with .params: the run
deck it writes holds a title, the sign-off's model header and cell netlists, the run's
.params and .temp, and an .include of the bench deck. ngspice runs it in batch mode, and the
run fails on a non-zero exit, on any error line in its log, and, for DC work, on an operating
point that was not properly solved.
"""

import os
import re
import subprocess
from pathlib import Path

from .spiceio import check_converged

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command",
                   re.IGNORECASE)


class NgspiceError(RuntimeError):
    """A run that failed: ngspice's exit status or an error in its log."""


def errors(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def deck_text(title, bench, params=None, lines=(), header=None, netlist=None):
    """A run deck: title, the models header and cells (the sign-off's, from the environment, unless
    given), extra lines (.temp and the like), the .params, and the bench deck."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist if netlist is not None else os.environ.get("SIGNOFF_NETLIST", "")
    text = [f"* {title}", f".include {header}"]
    if netlist:
        text.append(f".include {netlist}")
    text += list(lines)
    text += [f".param {name}={value}" for name, value in (params or {}).items()]
    text += [f".include {ROOT / bench}", ".end"]
    return "\n".join(text) + "\n"


def run(deck, text, converged=False, cwd=None, env=None):
    """Write `text` to `deck`, run ngspice on it (in the deck's folder unless `cwd`), and
    return the log's path; NgspiceError on a failure, SpiceOutputError on an unsolved point."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                              cwd=cwd or deck.parent, env=env)
    found = errors(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        raise NgspiceError(f"ngspice failed on {deck} ({found[0] if found else f'status {done.returncode}'}), "
                           f"see {log}")
    if converged:
        check_converged(log)
    return log
