"""Model bench: the Verilog-A model of Rigtap against the transistors, at one corner.

A command bench, run by signoff once for each corner. Everything it needs runs here, at
the corner signoff sets, one ngspice run after another:

  1. block benches that set the model's parameters:
     - the core's tap tree at DC, string ends held as core_step holds them: the resistance
       behind dacin at codes 0 and 31, where full-scale steps end;
     - the output buffer as a follower with the real bias cell into its 2 pF MIM and the
       0.5 pF VCO port, driven through that resistance: slew rates from full-scale steps,
       tau from the settling envelope of 10 mV steps that end where those steps end (not
       from the bandwidth: the design review, R2);
     - the core alone, its string ends held as core_step holds them, loaded by the real
       output buffer: the delay from a code pin edge to dacin;
     - DC operating points of the whole circuit at codes 0 and 31, trims 0 and 15: the
       offset and the span;
  2. the transistors' full-scale steps at trim 15 (the settle rows' bench, bench/settle.sp);
  3. the model's full-scale steps at trim 15 in the same conditions, and its error against 2;
  4. all 992 code transitions of the model at trim 15, through one Eulerian code sequence.

Prints "name = number" lines; exits non-zero when a simulation fails or a figure cannot
be read. The model is build/model/rigtap.osdi, from `make build`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import modelfit, ngspice, settle, span, transfer
from .post import settle_figures
from .spiceio import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "rigtap.osdi"
TOLERANCE = 5e-3           # the settle rows' band, V
TRIM = 15                  # the model rows' trim code
EDGE = transfer.EDGE        # code pin edges of the whole-circuit benches (bench/transfer.spice)
LOW, HIGH = 0.665, 1.135   # full-scale output levels of the outbuf bench
SMALL = 10e-3              # small step for tau
# tau over the part of the small step's envelope between 30 % and 3 % of the step: a
# full-scale step leaves slewing some tens of mV from its level and settles to 5 mV, a
# decade of linear tail, which this decade stands for; it starts clear of the input RC
# and ends above the bias doublet's slow 0.5 % tail. The small step ends where a
# full-scale step ends, so that the buffer and the tree are at the tail's operating point.
TAU_UPPER, TAU_LOWER = 0.3, 0.03
SLOT = 200e-9              # one code of the transition sweep: about 5x the slowest settling
FIRST_EDGE = 100e-9        # first code change of the sweep
# the model runs' largest time steps: a small share of the shortest tau (about 1.5 ns at
# ff_hot), so that the 5 mV crossings interpolate well
TMAX_STEPS, TMAX_SWEEP = 0.0873e-9, 0.173e-9

# ---- 1a. output buffer ------------------------------------------------------------------

def tree_resistance(folder):
    """{code: ohms} behind dacin at codes 0 and 31: the source that the output buffer sees
    where a full-scale step ends."""
    wave = run("tree", folder, ["v(dacin)", "v(sel)"], "the tap tree's source resistance at codes 0 and 31",
               min_rows=4, converged=True)
    found = {}
    current_sweep = next(iter(wave.values()))  # the scale: Itest, the inner sweep
    for current, dacin, sel in zip(current_sweep, wave["v(dacin)"], wave["v(sel)"]):
        key = (round(current * 1e6), round(sel))
        if key in found or abs(current * 1e6 - key[0]) > 1e-6 or abs(sel - key[1]) > 1e-6:
            raise ValueError(f"tree sweep point {current} A, code {sel} is unexpected or repeated")
        found[key] = dacin
    if set(found) != {(0, 0), (1, 0), (0, 31), (1, 31)}:
        raise ValueError(f"the tree sweep has the points {sorted(found)}")
    result = {code: (found[(1, code)] - found[(0, code)]) / 1e-6 for code in (0, 31)}
    for code, ohms in result.items():
        if not 10 < ohms < 100e3:
            raise ValueError(f"{ohms:.3g} Ohm behind dacin at code {code}: not a tap tree path")
    return result


OUTBUF_TIMES = {"t1": 100e-9, "t2": 500e-9, "t3": 900e-9, "tend": 1300e-9}


def outbuf_step(folder, what, start, end, rsrc):
    """Slew rate (V/s) of a full-scale step from start to end and tau (s) of a 10 mV step that
    ends at the same level, through rsrc; and the full-scale step's settling (s)."""
    t = OUTBUF_TIMES
    back = end - SMALL if end > start else end + SMALL
    params = {name: f"{value:.6g}" for name, value in t.items()}
    params |= {"start": start, "end": end, "back": back, "rsrc": f"{rsrc:.6g}"}
    wave = run(f"outbuf_{what}", folder, ["v(out)"], f"output buffer follower with the real bias cell, {what}",
               params)
    time, out = wave["time"], wave["v(out)"]
    edge = 0.5 * EDGE
    return {"sr": modelfit.slew_rate(time, out, t["t1"], t["t2"], start, end),
            "tau": modelfit.envelope_tau(time, out, t["t3"] + edge, t["tend"], TAU_UPPER, TAU_LOWER, SMALL),
            "settle": settle.settling_time(time, out, t["t1"] + edge, TOLERANCE, t["t2"])}


def outbuf_parameters(folder, tree):
    """sr_rise, sr_fall (V/s) and tau (s) of the output buffer, with the fit's inputs. Each
    direction is driven through the tree's resistance at the level where it ends: a rise
    at code 31, a fall at code 0. tau is the mean of the two small steps' envelopes."""
    rise = outbuf_step(folder, "rise", LOW, HIGH, tree[31])
    fall = outbuf_step(folder, "fall", HIGH, LOW, tree[0])
    return {"sr_rise": rise["sr"], "sr_fall": fall["sr"], "tau_rise": rise["tau"], "tau_fall": fall["tau"],
            "tau": 0.5 * (rise["tau"] + fall["tau"]), "buf_rise": rise["settle"], "buf_fall": fall["settle"]}


# ---- 1b. core delay ---------------------------------------------------------------------

CORE_TIMES = {"t1": 20e-9, "t2": 150e-9, "tend": 280e-9}


def core_delay(folder):
    """Delays (s) from the middle of a code pin edge to the middle of dacin's step."""
    t = CORE_TIMES
    wave = run("core", folder, ["v(dacin)"], "the core alone, code pin edge to dacin",
               {name: f"{value:.6g}" for name, value in t.items()})
    time, dacin = wave["time"], wave["v(dacin)"]
    step = np.interp(t["t2"], time, dacin) - np.interp(t["t1"], time, dacin)
    if abs(step / 0.470 - 1) > 0.1:
        raise ValueError(f"dacin stepped {step * 1e3:.1f} mV, expected about 470 mV")
    edge = 0.5 * EDGE
    rise = modelfit.edge_delay(time, dacin, t["t1"] + edge, t["t2"])
    fall = modelfit.edge_delay(time, dacin, t["t2"] + edge, t["tend"])
    return {"delay_rise": rise, "delay_fall": fall, "delay": 0.5 * (rise + fall)}


# ---- 1c. offset and span ----------------------------------------------------------------

def level_parameters(folder):
    """Offset (V), span at trim 0 and 15 (V) and the span added by one trim step, from the
    span bench's DC sweep of the whole circuit at codes 0 and 31, here at trims 0 and 15."""
    levels = span.readings(folder, "model_levels", trims=(0, 15))
    found = {(trim, code): level for trim, pair in levels.items() for code, level in zip((0, 31), pair)}
    span0 = found[(0, 31)] - found[(0, 0)]
    span15 = found[(15, 31)] - found[(15, 0)]
    offset0 = 0.5 * (found[(0, 31)] + found[(0, 0)]) - transfer.VREF
    offset15 = 0.5 * (found[(15, 31)] + found[(15, 0)]) - transfer.VREF
    return {"span0": span0, "span15": span15, "ds": (span15 - span0) / 15,
            "offset0": offset0, "offset15": offset15, "offset": 0.5 * (offset0 + offset15)}


# ---- 2. transistor full-scale steps -----------------------------------------------------

def transistor_steps(folder):
    """tran_rise, tran_fall (s): bench/settle.sp at trim 15, its files written here."""
    where = folder / "transistor"
    where.mkdir(exist_ok=True)
    ngspice.run(where / "settle.sp",
                ngspice.deck_text(f"Rigtap transistor full-scale steps at trim {TRIM}, the settle rows' bench, "
                                  f"at {corner()}", "bench/settle.sp", {"trim": TRIM}),
                cwd=ngspice.ROOT)
    figures = settle_figures(where)
    return {"tran_rise": figures["rise_ns"] * 1e-9, "tran_fall": figures["fall_ns"] * 1e-9}


# ---- 3, 4. the model ---------------------------------------------------------------------

# the settle rows' timing (bench/settle.sp)
STEP_RISE, STEP_FALL, STEP_END = 0.3e-6, 0.8e-6, 1.3e-6


def model_parameters(buf, core, levels):
    """The Verilog-A model's parameters from the block benches."""
    return {"voff": levels["offset"], "s0": levels["span0"], "ds": levels["ds"], "tau": buf["tau"],
            "sr_rise": buf["sr_rise"], "sr_fall": buf["sr_fall"], "tdel": core["delay"]}


def bit_sources(codes, first_edge, slot, vdd):
    """Five PWL sources c0_src..c4_src stepping through `codes`, one slot each from
    first_edge, written four time-value pairs to a line."""
    lines = []
    for bit in range(5):
        level = vdd * transfer.bit(codes[0], 2 ** bit)
        points = [(0.0, level)]
        for i, code in enumerate(codes[1:]):
            new = vdd * transfer.bit(code, 2 ** bit)
            if new != level:
                edge = first_edge + i * slot
                points += [(edge, level), (edge + EDGE, new)]
                level = new
        pairs = [f"{t:.9g} {v:.6g}" for t, v in points]
        lines.append(f"Vc{bit} c{bit}_src 0 PWL(")
        lines += ["+ " + " ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
        lines.append("+ )")
    return "\n".join(lines)


def run_model(folder, what, codes, first_edge, slot, tend, tmax, parameters):
    """bench/model_va.sp with the model card and the code pins' sources for `codes` in its
    stimulus file, in its own folder FOLDER/model_WHAT."""
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} is missing: run `make build`")
    vdd = float(os.environ["SIGNOFF_VDD"])
    where = folder / f"model_{what}"
    where.mkdir(exist_ok=True)
    model = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    (where / "model_va_stimulus.spice").write_text(
        f"* Rigtap model run's stimulus, written by rigtap.model: code pins through {what}, and the fitted model\n"
        f"{bit_sources(codes, first_edge, slot, vdd)}\n.model rigtap_fit rigtap {model}\n")
    ngspice.run(where / "model_va.sp",
                ngspice.deck_text(f"Rigtap model at {corner()}: Verilog-A model, {what.replace('_', ' ')} at trim {TRIM}, "
                                  "the settle rows' conditions", "bench/model_va.sp",
                                  {"trim": TRIM, "tend": f"{tend:.9g}", "tmax": f"{tmax:.6g}"},
                                  lines=[".control", f"pre_osdi {OSDI}", ".endc"], netlist=""))
    return read_wave(where / "model_va.dat", ["v(out)"])


def model_steps(folder, parameters):
    """model_rise, model_fall (s): 0 -> 31 -> 0 at the settle rows' times."""
    codes = [0, 31, 0]
    wave = run_model(folder, "steps", codes, STEP_RISE, STEP_FALL - STEP_RISE, STEP_END, TMAX_STEPS, parameters)
    time, out = wave["time"], wave["v(out)"]
    step = np.interp(STEP_FALL, time, out) - np.interp(STEP_RISE, time, out)
    expected = parameters["s0"] + TRIM * parameters["ds"]
    if abs(step / expected - 1) > 0.01:
        raise ValueError(f"the model stepped {step * 1e3:.1f} mV, its span is {expected * 1e3:.1f} mV")
    edge = 0.5 * EDGE
    return {"model_rise": settle.settling_time(time, out, STEP_RISE + edge, TOLERANCE, STEP_FALL),
            "model_fall": settle.settling_time(time, out, STEP_FALL + edge, TOLERANCE, STEP_END)}


def model_sweep(folder, parameters):
    """The settling of all 992 code transitions of the model: (worst seconds, from, to)."""
    codes = modelfit.eulerian_codes()
    pairs = modelfit.transitions(codes)
    modelfit.check_all_pairs(pairs)
    tend = FIRST_EDGE + len(pairs) * SLOT
    wave = run_model(folder, "sweep", codes, FIRST_EDGE, SLOT, tend, TMAX_SWEEP, parameters)
    settled = modelfit.transition_settling(wave["time"], wave["v(out)"], codes, FIRST_EDGE, SLOT, 0.5 * EDGE, TOLERANCE)
    modelfit.check_all_pairs([(a, b) for a, b, _ in settled])
    a, b, worst = modelfit.slowest_transition(settled)
    return {"transitions": len(settled), "worst": worst, "from": a, "to": b}


# ---- running ngspice ----------------------------------------------------------------------

def corner():
    return os.environ.get("SIGNOFF_CORNER", "?")


def run(name, folder, names, what, params=None, min_rows=100, converged=False):
    """bench/model_NAME.sp with its .params, run in its own folder FOLDER/model_NAME; its wrdata table."""
    where = folder / f"model_{name}"
    where.mkdir(exist_ok=True)
    deck = name.split("_")[0]
    ngspice.run(where / f"model_{deck}.sp",
                ngspice.deck_text(f"Rigtap model parameters at {corner()}: {what}", f"bench/model_{deck}.sp", params),
                converged=converged, cwd=ngspice.ROOT)
    return read_wave(where / f"model_{deck}.dat", names, min_rows)


def read_wave(path, names, min_rows=100):
    """A wrdata table whose scale never runs backwards; anything garbled raises."""
    table = read_wrdata(path, names, min_rows=min_rows)
    scale = next(iter(table.values()))
    if np.any(np.diff(scale) < 0) and "time" in table:
        raise ValueError(f"{path}: time runs backwards")
    return table


# ---- the bench --------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not OSDI.is_file():
        print(f"the model {OSDI} is missing: run `make build`", file=sys.stderr)
        return 1
    tree = tree_resistance(folder)
    buf = outbuf_parameters(folder, tree)
    core = core_delay(folder)
    levels = level_parameters(folder)
    parameters = model_parameters(buf, core, levels)
    figures = {
        "tree0_kohm": tree[0] * 1e-3, "tree31_kohm": tree[31] * 1e-3,
        "tau_ns": buf["tau"] * 1e9, "tau_rise_ns": buf["tau_rise"] * 1e9, "tau_fall_ns": buf["tau_fall"] * 1e9,
        "sr_rise_vus": buf["sr_rise"] * 1e-6, "sr_fall_vus": buf["sr_fall"] * 1e-6,
        "buf_rise_ns": buf["buf_rise"] * 1e9, "buf_fall_ns": buf["buf_fall"] * 1e9,
        "delay_ns": core["delay"] * 1e9, "delay_rise_ns": core["delay_rise"] * 1e9,
        "delay_fall_ns": core["delay_fall"] * 1e9,
        "offset_mv": levels["offset"] * 1e3, "offset0_mv": levels["offset0"] * 1e3,
        "offset15_mv": levels["offset15"] * 1e3,
        "span0_mv": levels["span0"] * 1e3, "span15_mv": levels["span15"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    tran = transistor_steps(folder)
    model = model_steps(folder, parameters)
    figures = {
        "tran_rise_ns": tran["tran_rise"] * 1e9, "tran_fall_ns": tran["tran_fall"] * 1e9,
        "model_rise_ns": model["model_rise"] * 1e9, "model_fall_ns": model["model_fall"] * 1e9,
        "rise_err_pct": 100 * (model["model_rise"] - tran["tran_rise"]) / tran["tran_rise"],
        "fall_err_pct": 100 * (model["model_fall"] - tran["tran_fall"]) / tran["tran_fall"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sweep = model_sweep(folder, parameters)
    print(f"worst transition: {sweep['from']} -> {sweep['to']}")
    print(f"transitions = {sweep['transitions']}")
    print(f"worst_settle_ns = {sweep['worst'] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
