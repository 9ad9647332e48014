"""The datasheet's curves (doc/*.png) from the run folders that `make datasheet` leaves.

    python3 -m rigtap.plots commit           the commit to name in the footers
    python3 -m rigtap.plots BUILD DOC        draws the curves from BUILD into DOC

BUILD holds commit.txt and one `python3 -m rigtap.job --out` folder for each group of runs
(levels, settle, span, noise, loops, psrr, noise_codes), each with the command line that made it in
command.txt and the netlists it simulated in cells.spice. Every curve carries a footer
naming that command, the bench, whether the core was its extracted layout or its
schematic, and the commit. A missing or garbled file raises. matplotlib is
imported only to draw, so the tests of the reading code run without it.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from . import linearity, loop, post, settle, span, transfer, trim
from .spiceio import SpiceOutputError, check_converged, read_ascii_raw, read_wrdata

# one colour for each corner of the specification, the same on every curve
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:orange"}
TOLERANCE_MV = post.TOLERANCE * 1e3
NOISE_LIMIT_NV = 50
NOISE_CHECK = 1e-3
SIZE = (8, 5)
DPI = 100
PSRR_ROWS = {1e5: 40, 1e6: 30}
LOOP_NAMES = {"buf": "output buffer", "top": "span amplifier (rt)", "ctr": "centre servo (rb)"}


# ---- the run behind a curve

def commit():
    """Short commit of the project, with "+changes" when the tree differs from it. The
    curves themselves (doc/*.png) are what a datasheet run writes, so they do not count."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/*.png"],
                            capture_output=True, text=True, check=True).stdout
    return head + ("+changes" if status.strip() else "")


class Run:
    """One `python3 -m rigtap.job --out` folder: its command, benches, corners and core netlist."""

    def __init__(self, folder):
        self.folder = Path(folder)
        command_file = self.folder / "command.txt"
        if not command_file.is_file():
            raise SpiceOutputError(f"{command_file}: no such file")
        self.command = command_file.read_text().strip()
        words = self.command.split()
        if words[:3] != ["python3", "-m", "rigtap.job"] or len(words) < 4 or "\n" in self.command:
            raise SpiceOutputError(f"{command_file}: not a rigtap.job command: {self.command!r}")
        self.benches = []
        for word in words[3:]:
            if word.startswith("-"):
                break
            self.benches.append(word)
        if "--corner" not in words[:-1]:
            raise SpiceOutputError(f"{command_file}: the command names no corner")
        self.corners = words[words.index("--corner") + 1].split(",")
        for bench in self.benches:
            if not (self.folder / "spec" / bench).is_dir():
                raise SpiceOutputError(f"{self.folder}: no runs of bench {bench}")
        self.core = core_netlist(self.folder / "cells.spice")
        commit_file = self.folder.parent / "commit.txt"
        if not commit_file.is_file():
            raise SpiceOutputError(f"{commit_file}: no such file")
        self.commit = commit_file.read_text().strip()
        if not self.commit or len(self.commit.split()) != 1:
            raise SpiceOutputError(f"{commit_file}: no commit in it")

    def bench_dir(self, bench, name):
        """The folder of one run: spec/BENCH/NAME, NAME as signoff writes it (tt, tt_trim_15.0)."""
        path = self.folder / "spec" / bench / name
        if not path.is_dir():
            raise SpiceOutputError(f"{path}: no such run folder")
        return path

    def footer(self):
        return (f"{self.command}\n"
                f"bench {', '.join(self.benches)}; core: {self.core}; "
                f"other blocks: schematics; commit {self.commit}; made by make datasheet")


def core_netlist(cells):
    """Which netlist of the core a run simulated, from the first line of its cells file:
    "core as its extracted layout" or "core as its schematic"."""
    if not cells.is_file():
        raise SpiceOutputError(f"{cells}: no such file")
    first = cells.read_text().split("\n", 1)[0]
    extracted, schematic = "core as its extracted layout" in first, "core as its schematic" in first
    if extracted == schematic:
        raise SpiceOutputError(f"{cells}: does not say which netlist of the core it holds")
    return "extracted layout (capacitance only)" if extracted else "schematic"


# ---- reading the benches' files

def read_levels(folder):
    """The 32 output levels of one linearity run (levels.dat), after a clean DC sweep."""
    check_converged(folder / "run.log")
    levels = read_wrdata(folder / "levels.dat", ["v(out)"], min_rows=transfer.CODES)["v(out)"]
    if levels.size != transfer.CODES:
        raise SpiceOutputError(f"{folder / 'levels.dat'}: {levels.size} levels, expected {transfer.CODES}")
    return levels


def read_settle(folder, trim_code):
    """(waveforms, edge times) of one settling run, which must be at trim_code."""
    wave = read_wrdata(folder / "settle.dat", ["v(out)", "v(xdut.rt)", "v(xdut.rb)"], min_rows=100)
    times = post.edges(folder / "settle.edges")
    for name in ("rise", "fall", "end", "trim"):
        if name not in times:
            raise SpiceOutputError(f"{folder / 'settle.edges'}: no {name}")
    if int(times["trim"]) != trim_code:
        raise SpiceOutputError(f"{folder}: a run at trim {times['trim']:g}, expected {trim_code}")
    if wave["time"][-1] < times["end"] * (1 - 1e-9):
        raise SpiceOutputError(f"{folder / 'settle.dat'}: ends before {times['end']:g} s")
    return wave, times


def read_spans(folder):
    """{trim: V31 - V0} at the tester and at the corner, from one span run."""
    result = []
    for what in ("tester", "corner"):
        check_converged(folder / f"span_{what}.log")
        table = read_wrdata(folder / f"span_{what}.dat", ["v(out)", "v(trim_sel)", "v(sel)"], min_rows=32)
        try:
            readings = span.pairs(table)
        except RuntimeError as error:
            raise SpiceOutputError(f"{folder / f'span_{what}.dat'}: {error}") from None
        result.append(trim.measured_spans(readings))
    return tuple(result)


def read_noise(folder):
    """(frequency, output noise density) of the sweep, and the sign-off's 1 MHz figure,
    which the sweep must give again within NOISE_CHECK."""
    sweep = read_wrdata(folder / "noise_sweep.dat", ["onoise_spectrum"], min_rows=20)
    frequency, density = sweep["frequency"], sweep["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise SpiceOutputError(f"{folder / 'noise_sweep.dat'}: frequencies not rising or a density not positive")
    at = np.nonzero(np.isclose(frequency, 1e6, rtol=1e-6))[0]
    if at.size != 1:
        raise SpiceOutputError(f"{folder / 'noise_sweep.dat'}: no point at 1 MHz")
    point = read_ascii_raw(folder / "noise.raw")["onoise_spectrum"]
    if abs(density[at[0]] / point - 1) > NOISE_CHECK:
        raise SpiceOutputError(f"{folder}: the sweep gives {density[at[0]] * 1e9:.3f} nV/rtHz at 1 MHz, "
                               f"the one-point run {point * 1e9:.3f}")
    return frequency, density, point


def read_loop(folder, probe, case):
    """(frequency, loop gain, phase margin in degrees, unity-gain frequency) of one case."""
    run1 = read_wrdata(folder / f"{probe}_{case}_v.dat", ["va", "vb"], complex_names=("va", "vb"), min_rows=20)
    run2 = read_wrdata(folder / f"{probe}_{case}_i.dat", ["ib"], complex_names=("ib",), min_rows=20)
    if not np.array_equal(run1["frequency"], run2["frequency"]):
        raise SpiceOutputError(f"{folder}: {probe}_{case}: the two runs have different frequencies")
    gain = loop.middlebrook(run1["va"], run1["vb"], run2["ib"])
    margin, ugf = loop.phase_margin(run1["frequency"], gain)
    return run1["frequency"], gain, margin, ugf


def read_loop_cases(folder, cases):
    """Check each case's operating point (cases.txt) as the sign-off does."""
    try:
        return post.checked_cases(folder, cases)
    except ValueError as error:
        raise SpiceOutputError(f"{folder / 'cases.txt'}: {error}") from None


# ---- drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def finish(fig, run, path):
    """Footer naming the run, then the file: 800 x 500 pixels."""
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.text(0.01, 0.01, run.footer(), fontsize=6, color="0.3", va="bottom", family="monospace")
    fig.savefig(path, dpi=DPI, metadata={"Description": f"generated by make datasheet (rigtap/plots.py) from: {run.footer()}"})
    pyplot().close(fig)
    print(f"wrote {path}")


def trim_folder(run, bench, corner, trim_code):
    return run.bench_dir(bench, f"{corner}_trim_{float(trim_code):.1f}")


def draw_levels(run, path):
    plt = pyplot()
    fig = plt.figure(figsize=SIZE)
    grid = fig.add_gridspec(2, 2, width_ratios=(1, 1.2))
    ax_levels = fig.add_subplot(grid[:, 0])
    ax_dnl = fig.add_subplot(grid[0, 1])
    ax_inl = fig.add_subplot(grid[1, 1], sharex=ax_dnl)
    codes = np.arange(transfer.CODES)
    for trim_code, style, marker in ((15, "-", "o"), (0, "--", "s")):
        for corner in run.corners:
            levels = read_levels(trim_folder(run, "linearity", corner, trim_code))
            dnl, inl = linearity.dnl_inl(levels)
            tt = corner == "tt"
            kwargs = dict(color=COLOURS[corner], linestyle=style, linewidth=1.4 if tt else 0.8)
            if tt:
                ax_levels.plot(codes, levels, marker=marker, markersize=3, label=f"trim {trim_code}", **kwargs)
            ax_dnl.plot(codes[1:], dnl * 1e3, **kwargs)
            ax_inl.plot(codes, inl * 1e3, **kwargs)
    ax_levels.set(title="Output levels at tt", xlabel="code", ylabel="output (V)")
    ax_levels.add_artist(ax_levels.legend(loc="upper left", title="line style"))
    # the corners' colours for DNL and INL, in the levels' empty corner
    corners = [ax_levels.plot([], [], color=COLOURS[c], linewidth=1.4 if c == "tt" else 0.8, label=c)[0]
               for c in run.corners]
    ax_levels.legend(handles=corners, loc="lower right", title="DNL and INL at")
    ax_dnl.set(title="DNL (the specification's limit: ±300 mLSB)", ylabel="DNL (mLSB)")
    ax_inl.set(title="INL against the endpoint line (limit: ±500 mLSB)", xlabel="code", ylabel="INL (mLSB)")
    fig.suptitle("Static transfer, every corner, nominal devices (no mismatch)", fontsize=10)
    finish(fig, run, path)


def draw_steps(run, path, trim_code=15):
    plt = pyplot()
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col")
    for column, (edge, end) in enumerate((("rise", "fall"), ("fall", "end"))):
        for corner in run.corners:
            wave, times = read_settle(run.bench_dir("settle", f"{corner}_trim_{float(trim_code):.1f}"), trim_code)
            time, out = wave["time"], wave["v(out)"]
            start, stop = times[edge], times[end]
            final = np.interp(stop, time, out)
            settled = settle.settling_time(time, out, start, post.TOLERANCE, stop) * 1e9
            shown = (time >= start - 10e-9) & (time <= start + 100e-9)
            ns = (time[shown] - start) * 1e9
            colour = COLOURS[corner]
            axes[0, column].plot(ns, out[shown], color=colour, linewidth=1, label=corner)
            axes[1, column].plot(ns, (out[shown] - final) * 1e3, color=colour, linewidth=1,
                                 label=f"{corner}: {settled:.1f} ns")
            axes[1, column].plot(settled, 0, "|", color=colour, markersize=12, markeredgewidth=1.5)
        axes[1, column].axhspan(-TOLERANCE_MV, TOLERANCE_MV, color="tab:green", alpha=0.12,
                                label="±5 mV band")
        axes[1, column].set_ylim(-20, 20)
        code_from, code_to = (0, 31) if edge == "rise" else (31, 0)
        axes[0, column].set(title=f"Code {code_from} to {code_to}", ylabel="output (V)")
        axes[1, column].set(xlabel="time from the code edge (ns)", ylabel="output - final value (mV)")
        # the rise comes into the band from below and the fall from above: the legend goes on the other side
        axes[1, column].legend(title="settled within 5 mV", ncol=2, fontsize=6.5,
                               loc="upper right" if edge == "rise" else "lower right")
    axes[0, 0].legend(loc="lower right")
    fig.suptitle(f"Full-scale steps at trim {trim_code}, every corner", fontsize=10)
    finish(fig, run, path)


def draw_reference_kick(run, path, trim_code=15):
    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in run.corners:
        wave, times = read_settle(run.bench_dir("settle", f"{corner}_trim_{float(trim_code):.1f}"), trim_code)
        time = wave["time"]
        start, stop = times["fall"], times["end"]
        # a logarithmic time axis from 0.1 ns, so that the kick and the recovery both show
        shown = (time >= start + 0.1e-9) & (time <= stop)
        ns = (time[shown] - start) * 1e9
        for ax, node in zip(axes, ("rt", "rb")):
            value = wave[f"v(xdut.{node})"]
            move = (value[shown] - np.interp(start, time, value)) * 1e3
            peak = int(np.argmax(np.abs(move)))
            ax.semilogx(ns, move, color=COLOURS[corner], linewidth=1,
                    label=f"{corner}: peak {move[peak]:+.1f} mV at {ns[peak]:.1f} ns")
    for ax, node, what in zip(axes, ("rt", "rb"), ("string top", "string bottom")):
        ax.set(title=f"{node} ({what})", xlabel="time from the code edge (ns)", xlim=(0.1, 600))
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(loc="upper right")
    axes[0].set_ylabel("move from its value before the step (mV)")
    fig.suptitle(f"String ends during the full-scale fall (code 31 to 0) at trim {trim_code}, every corner",
                 fontsize=10)
    finish(fig, run, path)


def draw_span(run, path):
    plt = pyplot()
    fig, (ax_span, ax_diff) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(1.2, 1))
    codes = np.arange(transfer.TRIMS)
    spans = {corner: read_spans(run.bench_dir("span_sweep", corner)) for corner in run.corners}
    if "tt" not in spans:
        raise SpiceOutputError(f"{run.folder}: no run at tt, whose tester reading is the reference")
    mv = {corner: tuple(np.array([reading[t] for t in codes]) * 1e3 for reading in pair)
          for corner, pair in spans.items()}
    reference = mv["tt"][0]
    ideal = np.array([transfer.span(t) for t in codes]) * 1e3
    ax_span.plot(codes, ideal, color="0.6", linewidth=4, alpha=0.5, label="ideal: 330 mV + t 140/15 mV")
    ax_span.plot(codes, reference, "o-", color="black", markersize=3, linewidth=1,
                 label="tester (1.8 V, 27 C), tt process")
    for target in span.TARGETS_MV:
        ax_span.axhline(target, color="tab:red", linewidth=0.6, linestyle=":")
    ax_span.text(0.1, span.TARGETS_MV[-1] + 2, "trim targets 360, 400, 440 mV", color="tab:red", fontsize=7)
    ax_span.set(title="Span V31 - V0 against trim code, nominal devices", ylabel="span (mV)")
    ax_span.legend(loc="lower right")

    # below: each corner against the tester at tt; the tt corner is the tester's own condition
    ax_diff.axhline(0, color="black", linewidth=1)
    for corner, (tester, at_corner) in mv.items():
        if corner != "tt":
            ax_diff.plot(codes, at_corner - reference, "o-", color=COLOURS[corner], markersize=2.5,
                         linewidth=1, label=corner)
    # the tester reading with the ss and the ff process (the same at both of a process's corners)
    for process in ("ss", "ff"):
        corner = next((c for c in mv if c.startswith(process + "_")), None)
        if corner is not None:
            ax_diff.plot(codes, mv[corner][0] - reference, ":", color=COLOURS[corner], linewidth=1.2,
                         label=f"tester, {process} process")
    ax_diff.set(xlabel="trim code", ylabel="difference (mV)",
                title="Span at each corner, and at the tester with the ss or ff process, minus the tester's at tt")
    ax_diff.set_xticks(codes)
    ax_diff.legend(ncol=3, loc="lower left")
    finish(fig, run, path)


def draw_noise(run, path, corner="tt"):
    plt = pyplot()
    frequency, density, point = read_noise(run.bench_dir("noise", corner))
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(frequency, density * 1e9, color="black", linewidth=1.4, label="output noise density")
    ax.plot(1e6, point * 1e9, "o", color="tab:red", label=f"{point * 1e9:.1f} nV/rtHz at 1 MHz (sign-off point)")
    # the specification's limit holds at 1 MHz only: a short bar there
    ax.plot([0.5e6, 2e6], [NOISE_LIMIT_NV, NOISE_LIMIT_NV], color="tab:red", linewidth=2,
            label=f"the specification's limit at 1 MHz: {NOISE_LIMIT_NV} nV/rtHz")
    ax.set(title=f"Output noise at code 16, trim 8, {corner}", xlabel="frequency (Hz)",
           ylabel="output noise density (nV/rtHz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="upper right")
    finish(fig, run, path)


def read_psrr(folder):
    """(frequency, the worst rejection of the six cases at each frequency in dB), each case's
    operating point checked as the sign-off checks it."""
    cases = post.loop_cases(["t0,t15", "code0,code16,code31"])
    read_loop_cases(folder, cases)
    worst = None
    for case in cases:
        table = read_wrdata(folder / f"psrr_{case}.dat", ["vo"], complex_names=("vo",), min_rows=20)
        rejection = -20 * np.log10(np.abs(table["vo"]))
        if worst is None:
            frequency, worst = table["frequency"], rejection
        elif not np.array_equal(frequency, table["frequency"]):
            raise SpiceOutputError(f"{folder}: psrr_{case}.dat has other frequencies")
        else:
            worst = np.minimum(worst, rejection)
    return frequency, worst


def draw_psrr(run, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in run.corners:
        frequency, rejection = read_psrr(run.bench_dir("psrr", corner))
        ax.semilogx(frequency, rejection, color=COLOURS[corner], linewidth=1.2, label=corner)
    for at, limit in PSRR_ROWS.items():
        ax.plot([at / 1.6, at * 1.6], [limit, limit], color="tab:red", linewidth=2)
        ax.annotate(f"row: {limit} dB or more", (at, limit), textcoords="offset points", xytext=(0, 6),
                    ha="center", fontsize=7, color="tab:red")
    ax.set(title="Supply rejection from vdd to out, worst of codes 0, 16, 31 and trims 0, 15",
           xlabel="frequency (Hz)", ylabel="rejection (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="upper right")
    finish(fig, run, path)


def read_noise_codes(folder):
    """The output noise at 1 MHz at each code (V/rtHz), every case's level checked."""
    cases = read_loop_cases(folder, [f"code{code}" for code in range(transfer.CODES)])
    return np.array([post.noise_point(folder / f"noise_{case}.raw")[0] for case in cases])


def draw_noise_codes(run, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    codes = np.arange(transfer.CODES)
    for corner in run.corners:
        for trim_code, style in ((0, "--"), (15, "-")):
            density = read_noise_codes(trim_folder(run, "noise_codes", corner, trim_code))
            ax.plot(codes, density * 1e9, style, marker=".", color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, trim {trim_code}")
    ax.axhline(NOISE_LIMIT_NV, color="tab:red", linewidth=1.5, label=f"the specification's limit: {NOISE_LIMIT_NV} nV/rtHz")
    ax.set(title="Output noise density at 1 MHz at every code", xlabel="code",
           ylabel="output noise density at 1 MHz (nV/rtHz)")
    ax.set_xticks(range(0, transfer.CODES, 4))
    ax.set_ylim(0, NOISE_LIMIT_NV * 1.2)
    ax.legend(loc="lower right", ncol=2)
    finish(fig, run, path)


def draw_loops(run, path, corner="tt"):
    plt = pyplot()
    fig, (ax_mag, ax_phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    cases = post.loop_cases(["t0,t15", "code0,code16,code31"])
    loops = (("outbuf_loop", "buf", "tab:blue"), ("refbuf_loop", "top", "tab:orange"),
             ("refbuf_loop", "ctr", "tab:green"))
    for bench, probe, colour in loops:
        folder = run.bench_dir(bench, corner)
        read_loop_cases(folder, cases)
        worst = None
        for case in cases:
            frequency, gain, margin, ugf = read_loop(folder, probe, case)
            phase = np.degrees(np.unwrap(np.angle(gain)))
            ax_mag.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linewidth=0.7)
            ax_phase.semilogx(frequency, phase, color=colour, linewidth=0.7)
            if worst is None or margin < worst[1]:
                worst = (case, margin, ugf)
        case, margin, ugf = worst
        trim_part, code_part = case.split("_")
        ax_phase.plot([ugf, ugf], [-180, margin - 180], color=colour, linewidth=2.5)
        ax_phase.plot(ugf, margin - 180, "o", color=colour,
                      label=f"{LOOP_NAMES[probe]}: PM {margin:.1f} deg at {ugf / 1e6:.2f} MHz "
                            f"(worst: trim {trim_part[1:]}, code {code_part[4:]})")
        ax_mag.axvline(ugf, color=colour, linewidth=0.6, linestyle=":")
    ax_mag.axhline(0, color="black", linewidth=0.8)
    ax_phase.axhline(-180, color="black", linewidth=0.8)
    ax_mag.set(title=f"Loop gains at {corner}, trims 0 and 15, codes 0, 16 and 31 (all six cases drawn)",
               ylabel="|T| (dB)")
    ax_phase.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)")
    ax_phase.set_ylim(-315, 45)
    ax_phase.set_yticks(range(-315, 46, 45))
    ax_phase.legend(loc="lower left", title="phase margin (bar above -180 deg)")
    finish(fig, run, path)


def draw_all(build, doc):
    build, doc = Path(build), Path(doc)
    draw_levels(Run(build / "levels"), doc / "levels.png")
    steps = Run(build / "settle")
    draw_steps(steps, doc / "steps.png")
    draw_reference_kick(steps, doc / "reference_kick.png")
    draw_span(Run(build / "span"), doc / "span.png")
    draw_noise(Run(build / "noise"), doc / "noise.png")
    draw_loops(Run(build / "loops"), doc / "loops.png")
    draw_psrr(Run(build / "psrr"), doc / "psrr.png")
    draw_noise_codes(Run(build / "noise_codes"), doc / "noise_codes.png")


def main(argv):
    if argv[1:] == ["commit"]:
        print(commit())
    elif len(argv) == 3:
        draw_all(argv[1], argv[2])
    else:
        raise SystemExit("usage: python3 -m rigtap.plots commit | BUILD DOC")


if __name__ == "__main__":
    main(sys.argv)
