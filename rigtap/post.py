"""Figures from the files that a bench deck wrote in its run folder.

Run by signoff after each deck (`post`), from the project's root, with
SIGNOFF_DIR set; prints "name = number" lines. Any missing or garbled
file raises, so the run fails.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import linearity, loop, settle, transfer
from .spiceio import check_converged, read_ascii_raw, read_wrdata

TOLERANCE = 5e-3


def run_dir():
    return Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(".")


def edges(path):
    """Times written by a deck with `echo` into a two-column file: name value."""
    result = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            name, value = line.split()
            result[name] = float(value)
    return result


def settle_figures(folder):
    """rise_ns and fall_ns of the code 0 -> 31 -> 0 steps, the hump after each (the largest
    excursion from the final value once the output has entered the band) and the kick on
    the string ends (the largest move of rt and rb from their values before the step)."""
    wave = read_wrdata(folder / "settle.dat", ["v(out)", "v(xdut.rt)", "v(xdut.rb)"], min_rows=100)
    times = edges(folder / "settle.edges")
    time, out = wave["time"], wave["v(out)"]
    step = np.interp(times["fall"], time, out) - np.interp(times["rise"], time, out)
    expected = transfer.span(int(times["trim"]))
    if abs(step / expected - 1) > 0.1:
        raise ValueError(f"the output stepped {step * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
    figures = {}
    for name, start, end in (("rise", times["rise"], times["fall"]), ("fall", times["fall"], times["end"])):
        figures[f"{name}_ns"] = settle.settling_time(time, out, start, TOLERANCE, end) * 1e9
        hump, when = settle.hump(time, out, start, TOLERANCE, end)
        figures[f"{name}_hump_mv"] = abs(hump) * 1e3
        figures[f"{name}_hump_ns"] = when * 1e9
        window = (time >= start) & (time <= end)
        for node in ("rt", "rb"):
            value = wave[f"v(xdut.{node})"]
            move = value[window] - np.interp(start, time, value)
            figures[f"{name}_{node}_kick_mv"] = move[np.argmax(np.abs(move))] * 1e3
    return figures


CORE_TOLERANCE = 1e-3
CORE_STEP = 0.470       # dacin's full-scale step with the string ends at the trim-15 levels


def core_step_figures(folder):
    """settle_rise_ns and settle_fall_ns of dacin after the code 0 -> 31 -> 0 steps of the
    core alone, within 1 mV of its value 2 ns before the next edge, and settle_ns, the
    slower direction."""
    wave = read_wrdata(folder / "core_step.dat", ["v(dacin)"], min_rows=1000)
    times = edges(folder / "core_step.edges")
    time, dacin = wave["time"], wave["v(dacin)"]
    ends = {"rise": times["fall"] - 2e-9, "fall": times["end"] - 2e-9}
    step = np.interp(ends["rise"], time, dacin) - np.interp(ends["fall"], time, dacin)
    if abs(step / CORE_STEP - 1) > 0.1:
        raise ValueError(f"dacin stepped {step * 1e3:.1f} mV, expected about {CORE_STEP * 1e3:.0f} mV")
    settling = {name: settle.settling_time(time, dacin, times[name], CORE_TOLERANCE, ends[name]) * 1e9
                for name in ("rise", "fall")}
    worse, slowest = settle.slowest(settling)
    print(f"worse direction: {worse}")
    return {"settle_rise_ns": settling["rise"], "settle_fall_ns": settling["fall"], "settle_ns": slowest}


def least_saturated(devices):
    """(name, VDS - vdsat in volts) of the device nearest the edge of saturation, from
    {name: (vds, vdsat)}; a tie goes to the first."""
    if not devices:
        raise ValueError("no devices to compare")
    margins = {name: vds - vdsat for name, (vds, vdsat) in devices.items()}
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


# the devices whose saturation headroom bench/headroom.sp writes over its run, by group
HEADROOM_GROUPS = {
    "buf_tail": [("xbuf.xmt", "nfet_01v8")],
    "buf_pair": [("xbuf.xm1a", "nfet_01v8_lvt"), ("xbuf.xm1b", "nfet_01v8_lvt")],
    "refamp_tail": [(f"xref.{amp}.xmt1", "nfet_01v8_lvt") for amp in ("xatop", "xactr")],
    "refamp_pair": [(f"xref.{amp}.{dev}", "nfet_01v8_lvt") for amp in ("xatop", "xactr") for dev in ("xmn1a", "xmn1b")],
    "refamp_cascode": [(f"xref.{amp}.{dev}", "nfet_01v8_lvt") for amp in ("xatop", "xactr") for dev in ("xmc1a", "xmc1b")],
}


def headroom_vector(device, model, quantity):
    return f"@m.xdut.xopen.{device}.msky130_fd_pr__{model}[{quantity}]"


def headroom_order():
    """The devices in the order the deck writes them: the buffer's tail and pair, then each
    amplifier's tail, pair and cascodes."""
    devices = [device for group in ("buf_tail", "buf_pair") for device in HEADROOM_GROUPS[group]]
    for amp in ("xatop", "xactr"):
        devices += [device for group in ("refamp_tail", "refamp_pair", "refamp_cascode")
                    for device in HEADROOM_GROUPS[group] if f".{amp}." in device[0]]
    return devices


def headroom_devices(folder, times):
    """{group: (device, worst VDS - vdsat in volts over the times)} from headroom_devices.dat."""
    names = [headroom_vector(device, model, quantity) for device, model in headroom_order()
             for quantity in ("vds", "vdsat")]
    table = read_wrdata(folder / "headroom_devices.dat", names, min_rows=100)
    if table["time"][-1] < max(times):
        raise ValueError(f"{folder / 'headroom_devices.dat'}: ends before {max(times):g} s")
    result = {}
    for group, devices in HEADROOM_GROUPS.items():
        margins = {}
        for device, model in devices:
            for at in times:
                vds, vdsat = (float(np.interp(at, table["time"], table[headroom_vector(device, model, q)]))
                              for q in ("vds", "vdsat"))
                margins[f"{device} at {at * 1e6:.2f} us"] = (vds, vdsat)
        result[group] = least_saturated(margins)
    return result


def headroom_figures(folder):
    """The output buffer's tail and worse pair device at the 0.665 V floor: VDS over vdsat at
    code 0, and the tail current at codes 0 and 16, from the whole circuit's operating point;
    and the least saturated tail and pair of the buffer, and tail, pair and cascode of both
    reference amplifiers, at codes 0 and 31. A circuit whose span is more than 20 % off its trim's, or
    whose code 16 is off the line through codes 0 and 31 by half an LSB, gives no figure."""
    values = edges(folder / "headroom.txt")
    trim = int(values["trim"])
    # a live circuit: its span near the trim's, and code 16 on the line through codes 0 and 31
    # (a mismatch sample's untrimmed span and offsets may move code 0 by more than an LSB)
    span = values["out31"] - values["out0"]
    line16 = values["out0"] + 16 * span / 31
    if abs(span / transfer.span(trim) - 1) > 0.2 or abs(values["out16"] - line16) > 0.5 * span / 31:
        print(f"the output is at {values['out0']:.4f}, {values['out16']:.4f} and {values['out31']:.4f} V at "
              f"codes 0, 16 and 31, off its levels: no headroom figures")
        return {}
    device, pair_margin = least_saturated({"m1a": (values["a_vds"], values["a_vdsat"]),
                                           "m1b": (values["b_vds"], values["b_vdsat"])})
    print(f"worse pair device: {device}")
    figures = {"tail_margin_mv": (values["tail_vds"] - values["tail_vdsat"]) * 1e3,
               "pair_margin_mv": pair_margin * 1e3,
               "tail_current_ratio": values["tail_id0"] / values["tail_id16"],
               "tail_code0_ua": values["tail_id0"] * 1e6, "tail_code16_ua": values["tail_id16"] * 1e6}
    slot = values["tslot"]
    for group, (device, margin) in headroom_devices(folder, (slot - 10e-9, 3 * slot - 10e-9)).items():
        print(f"least saturated {group}: {device}, {margin * 1e3:.1f} mV")
        figures[f"{group}_margin_mv"] = margin * 1e3
    return figures


def startup_case(time, value, ramp, code, trim, end):
    """Seconds from the end of the ramp to the output within 5 mV for good, or None with
    the reason when the output ends off its level or has not settled by the end."""
    final = np.interp(end, time, value)
    ideal = transfer.level(code, trim)
    if abs(final - ideal) > transfer.span(trim) / 31:
        return None, f"the output ends at {final:.4f} V, off its level {ideal:.4f} V: not started"
    try:
        return settle.settling_time(time, value, ramp, TOLERANCE, end), ""
    except settle.NotSettled as error:
        return None, str(error)


def startup_figures(folder):
    """ready_us, the worst case, and each case's ready time; a case that is not ready
    leaves ready_us out, with its reason, so that the row fails."""
    lines = edges_list(folder / "startup.edges")
    header = dict(line for line in lines if line[0] != "case")
    cases = [value for name, value in lines if name == "case"]
    if not cases:
        raise ValueError("startup.edges lists no case")
    trim = int(float(header["trim"]))
    figures, problems = {}, []
    for case in cases:
        ramp, code = case.split("_")
        wave = read_wrdata(folder / f"startup_{case}.dat", ["v(out)"], min_rows=100)
        ramp, code = float(ramp), int(code)
        end = ramp + float(header["settle"])
        if wave["time"][-1] < end * (1 - 1e-9):
            raise ValueError(f"startup_{case}.dat ends at {wave['time'][-1]:.3g} s, before {end:.3g} s")
        end = min(end, wave["time"][-1])
        ready, problem = startup_case(wave["time"], wave["v(out)"], ramp, code, trim, end)
        name = f"ready_{ramp * 1e6:g}us_code{code}_us"
        if ready is None:
            problems.append(f"{name}: {problem}")
        else:
            figures[name] = ready * 1e6
    if not problems:
        figures["ready_us"] = max(figures.values())
    return figures, problems


def edges_list(path):
    """The name value lines of a file written with echo, in order; a name may repeat."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            name, value = line.split()
            lines.append((name, value))
    return lines


def linearity_figures(folder):
    check_converged(folder / "run.log")
    table = read_wrdata(folder / "levels.dat", ["v(out)"], min_rows=transfer.CODES)
    levels = table["v(out)"]
    if levels.size != transfer.CODES:
        raise ValueError(f"{levels.size} levels, expected {transfer.CODES}")
    dnl, inl = linearity.dnl_inl(levels)
    dnl_max, dnl_min = linearity.extremes(dnl)
    inl_max, inl_min = linearity.extremes(inl)
    return {
        "dnl_max_lsb": dnl_max, "dnl_min_lsb": dnl_min,
        "inl_max_lsb": inl_max, "inl_min_lsb": inl_min,
        "span_mv": (levels[-1] - levels[0]) * 1e3,
    }


def sample_levels(time, value, slot, first, count):
    """Value at the end of each of `count` slots of length `slot` from `first`."""
    ends = first + slot * (np.arange(count) + 1) - 1e-12
    if ends[-1] > time[-1]:
        raise ValueError("record ends before the last slot")
    return np.interp(ends, time, value)


def function_figures(folder):
    wave = read_wrdata(folder / "function.dat", ["v(out)"], min_rows=1000)
    times = edges(folder / "function.edges")
    levels = sample_levels(wave["time"], wave["v(out)"], times["slot"], times["first"], transfer.CODES)
    worst, code = transfer.worst_error_lsb(levels, int(times["trim"]))
    return {"err_lsb": worst, "worst_code": code}


def loop_margin(folder, name):
    """(phase margin in degrees, unity-gain frequency) of one probe's two AC runs."""
    run1 = read_wrdata(folder / f"{name}_v.dat", ["va", "vb"], complex_names=("va", "vb"), min_rows=20)
    run2 = read_wrdata(folder / f"{name}_i.dat", ["ib"], complex_names=("ib",), min_rows=20)
    if not np.array_equal(run1["frequency"], run2["frequency"]):
        raise ValueError(f"{name}: the two runs have different frequencies")
    gain = loop.middlebrook(run1["va"], run1["vb"], run2["ib"])
    return loop.phase_margin(run1["frequency"], gain)


def case_levels(path):
    """{case: {name: value}} from lines "CASE trim T code K out V rt V rb V"."""
    cases = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            case, *fields = line.split()
            if case in cases:
                raise ValueError(f"{path}: {case} written twice")
            if len(fields) % 2:
                raise ValueError(f"{path}: odd field count in {line!r}")
            cases[case] = {key: float(value) for key, value in zip(fields[::2], fields[1::2])}
    return cases


def check_case(case, values):
    """Refuse a case whose string and output are not at its trim and code."""
    trim, code = int(values["trim"]), int(values["code"])
    rt, rb, out = values["rt"], values["rb"], values["out"]
    span = (rt - rb) * 31 / 32
    if abs(span / transfer.span(trim) - 1) > 0.2:
        raise ValueError(f"{case}: span {span * 1e3:.1f} mV, trim {trim} wants {transfer.span(trim) * 1e3:.1f} mV")
    tap = rb + code * (rt - rb) / 32
    if abs(out - tap) > 0.5 * span / 31:
        raise ValueError(f"{case}: output {out:.4f} V, tap {code} is at {tap:.4f} V")


def take_worst(result, cases, figure, label, pick=min):
    """Name the case whose figure(case) is picked and copy its value under label."""
    worst = pick(cases, key=lambda case: result[figure(case)])
    print(f"worst case of {label}: {worst}")
    result[label] = result[figure(worst)]
    return worst


def checked_cases(folder, cases):
    """The cases, each with its operating point in cases.txt at its trim and code."""
    levels = case_levels(folder / "cases.txt")
    for case in cases:
        if case not in levels:
            raise ValueError(f"{case}: no operating point in cases.txt")
        check_case(case, levels[case])
    return cases


def loop_figures(folder, probes, cases):
    """Each probe's margin in every case, and per probe the worst case's margin."""
    checked_cases(folder, cases)
    result = {}
    for probe in probes:
        worst = None
        for case in cases:
            margin, ugf = loop_margin(folder, f"{probe}_{case}")
            result[f"{probe}_{case}_pm_deg"] = margin
            result[f"{probe}_{case}_ugf_mhz"] = ugf / 1e6
            if worst is None or margin < result[f"{probe}_{worst}_pm_deg"]:
                worst = case
        print(f"worst case of {probe}: {worst}")
        result[f"{probe}_pm_deg"] = result[f"{probe}_{worst}_pm_deg"]
        result[f"{probe}_ugf_mhz"] = result[f"{probe}_{worst}_ugf_mhz"]
    return result


def loop_cases(groups):
    """Case names from groups of parts: ["t0,t15", "code0,code16"] -> t0_code0, t0_code16, ..."""
    cases = [""]
    for group in groups:
        cases = [f"{case}_{part}" if case else part for case in cases for part in group.split(",")]
    return cases


PSRR_FREQUENCIES = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}


def rejection_db(frequency, gain, at):
    """Supply rejection -20 log10 |v(out)/v(vdd)| at one frequency, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the run's {frequency[0]:g}..{frequency[-1]:g} Hz")
    decibels = -20 * np.log10(np.abs(np.asarray(gain, dtype=complex)))
    return float(np.interp(np.log10(at), np.log10(frequency), decibels))


def psrr_figures(folder, cases):
    """psrr_<f>_db, the worst case's rejection at each frequency, and every case's."""
    checked_cases(folder, cases)
    result = {}
    for case in cases:
        run = read_wrdata(folder / f"psrr_{case}.dat", ["vo"], complex_names=("vo",), min_rows=20)
        for label, at in PSRR_FREQUENCIES.items():
            result[f"psrr_{case}_{label}_db"] = rejection_db(run["frequency"], run["vo"], at)
    for label in PSRR_FREQUENCIES:
        take_worst(result, cases, lambda case: f"psrr_{case}_{label}_db", f"psrr_{label}_db")
    return result


def noise_contributors(values):
    """{device: output noise density} for every noise source of a one-point .noise run."""
    devices = {}
    for name, value in values.items():
        if name.startswith("onoise.m."):
            device = name[len("onoise.m."):]
            if ".msky130" in device and device.count(".", device.index(".msky130") + 1) == 0:
                devices[device.rsplit(".msky130", 1)[0]] = value
        elif name.startswith("onoise_r") and not name.endswith(("_thermal", "_1overf")):
            devices[name[len("onoise_"):]] = value
    return devices


NOISE_END_CASES = {"code0": ("t0_code0", "t15_code0"), "code31": ("t0_code31", "t15_code31")}


def noise_point(path):
    """(total output noise at the run's one frequency, {device: contribution}) of a .noise rawfile."""
    values = read_ascii_raw(path)
    total = values["onoise_spectrum"]
    devices = noise_contributors(values)
    summed = math.sqrt(sum(v * v for v in devices.values()))
    if not 0.95 < summed / total < 1.05:
        raise ValueError(f"{path}: contributors add up to {summed:.3g}, the total is {total:.3g}")
    # a poly resistor model that lost its noise shows up as silent bodies; shorted dummies are silent too
    bodies = [value for name, value in values.items() if name.endswith("rbody_thermal")]
    if not bodies or sum(value > 0 for value in bodies) < 0.9 * len(bodies):
        raise ValueError(f"{path}: poly resistor bodies show no thermal noise")
    return total, devices


def print_contributors(label, total, devices):
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:3]:
        print(f"{label}contributor {name}: {value * 1e9:.2f} nV/rtHz ({100 * (value / total) ** 2:.0f} % of the power)")


def check_level(case, values):
    """Refuse a case whose output is not within one LSB of its code's ideal level (a dead
    bias, or a circuit that did not start)."""
    trim, code, out = int(values["trim"]), int(values["code"]), values["out"]
    ideal = transfer.level(code, trim)
    if abs(out - ideal) >= transfer.span(trim) / (transfer.CODES - 1):
        raise ValueError(f"{case}: output {out:.4f} V, off its level {ideal:.4f} V at code {code}, trim {trim}")


def noise_figures(folder):
    """vn_1mhz_nv (code 16), and the worst over trims 0 and 15 at codes 0 and 31, with the
    three largest contributors of each written to the log; each case's output at its level."""
    levels = case_levels(folder / "cases.txt")
    for case in ["code16"] + [case for cases in NOISE_END_CASES.values() for case in cases]:
        if case not in levels:
            raise ValueError(f"{case}: no operating point in cases.txt")
        check_level(case, levels[case])
    total, devices = noise_point(folder / "noise.raw")
    print_contributors("", total, devices)
    result = {"vn_1mhz_nv": total * 1e9}
    for code, cases in NOISE_END_CASES.items():
        for case in cases:
            total, devices = noise_point(folder / f"noise_{case}.raw")
            print_contributors(f"{case}: ", total, devices)
            result[f"vn_1mhz_{case}_nv"] = total * 1e9
        take_worst(result, cases, lambda case: f"vn_1mhz_{case}_nv", f"vn_1mhz_{code}_nv", pick=max)
    return result


def power_figures(folder):
    """p_mw, the supply power at the deck's code, from a circuit that started: its output at
    the code's level."""
    values = edges(folder / "power.txt")
    check_level("power", values)
    return {"p_mw": values["supply_mw"]}


def noise_codes_figures(folder):
    """vn_1mhz_codeK_nv at every code of one trim (bench/noise_codes.sp), each case's level checked."""
    result = {}
    for case in checked_cases(folder, [f"code{code}" for code in range(transfer.CODES)]):
        total, _ = noise_point(folder / f"noise_{case}.raw")
        result[f"vn_1mhz_{case}_nv"] = total * 1e9
    worst = max(result, key=result.get)
    result["vn_1mhz_worst_nv"] = result[worst]
    result["vn_1mhz_worst_code"] = float(worst.split("_")[2][4:])
    return result


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m rigtap.post settle|core_step|startup|headroom|linearity|function|noise|noise_codes|power|loop|psrr ...")
    folder = run_dir()
    kind = argv[1]
    simple = {"settle": settle_figures, "core_step": core_step_figures, "headroom": headroom_figures,
              "linearity": linearity_figures, "function": function_figures, "noise": noise_figures,
              "power": power_figures, "noise_codes": noise_codes_figures}
    if kind in simple:
        figures = simple[kind](folder)
    elif kind == "startup":
        figures, problems = startup_figures(folder)
        for problem in problems:
            print(f"not ready: {problem}")
    elif kind == "psrr":
        if len(argv) < 3:
            raise SystemExit("usage: python3 -m rigtap.post psrr PART[,PART...]...")
        figures = psrr_figures(folder, loop_cases(argv[2:]))
    elif kind == "loop":
        words = [word for word in argv[2:] if word != "--worst"]
        if len(words) < 2:
            raise SystemExit("usage: python3 -m rigtap.post loop [--worst] PROBE[,PROBE...] PART[,PART...]...")
        probes = words[0].split(",")
        figures = loop_figures(folder, probes, loop_cases(words[1:]))
        if "--worst" in argv:
            figures["pm_deg"] = min(figures[f"{probe}_pm_deg"] for probe in probes)
    else:
        raise SystemExit(f"unknown bench kind {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
