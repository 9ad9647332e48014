import json
import math
from pathlib import Path

import numpy as np
import pytest

from rigtap import linearity, loop, post, settle, span, transfer, trim
from rigtap.spiceio import SpiceOutputError, read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


# settling time

@pytest.mark.parametrize("direction", [1, -1])
def test_exponential_settles_at_tau_ln_ratio(direction):
    tau, step, tol, t_edge = 8e-9, 0.47, 5e-3, 100e-9
    time = np.linspace(0, 600e-9, 60001)
    value = 0.9 + direction * step * np.where(time < t_edge, 0.0, 1 - np.exp(-(time - t_edge) / tau))
    expected = tau * math.log(step / tol)
    measured = settle.settling_time(time, value, t_edge, tol)
    assert measured == pytest.approx(expected, rel=2e-3)


def test_settling_counts_from_the_edge_not_from_zero():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where(time < 0.5e-6, 0.0, 1 - np.exp(-(time - 0.5e-6) / 10e-9))
    assert settle.settling_time(time, value, 0.5e-6, 5e-3) == pytest.approx(10e-9 * math.log(200), rel=2e-3)


def test_unsettled_record_raises():
    time = np.linspace(0, 100e-9, 1001)
    value = 1 - np.exp(-time / 50e-9)
    with pytest.raises(ValueError):
        settle.settling_time(time, value, 0.0, 5e-3, 90e-9)


# linearity

def test_known_staircase():
    levels = 0.7 + 1e-3 * np.arange(32)
    levels[10] += 0.3e-3
    levels[20] -= 0.2e-3
    dnl, inl = linearity.dnl_inl(levels)
    assert dnl[9] == pytest.approx(0.3)
    assert dnl[10] == pytest.approx(-0.3)
    assert dnl[19] == pytest.approx(-0.2)
    assert inl[10] == pytest.approx(0.3)
    assert inl[20] == pytest.approx(-0.2)
    assert linearity.extremes(dnl) == pytest.approx((0.3, -0.3))
    assert linearity.extremes(inl) == pytest.approx((0.3, -0.2))


def test_bowed_curve_against_endpoints():
    codes = np.arange(32)
    levels = 1e-3 * codes + 0.5e-3 * (codes * (31 - codes)) / (15.5 * 15.5)
    _, inl = linearity.dnl_inl(levels)
    assert inl[0] == pytest.approx(0) and inl[31] == pytest.approx(0)
    assert max(inl) == pytest.approx(0.5 * (15 * 16) / (15.5 * 15.5), rel=1e-6)


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.25], [0.25, -0.4, 0.1]])
def test_extremes_in_both_orders(values):
    assert linearity.extremes(values) == (0.25, -0.4)


# transfer function

def test_transfer_ends():
    assert transfer.level(0, 15) == pytest.approx(0.665)
    assert transfer.level(31, 15) == pytest.approx(1.135)
    assert transfer.span(0) == pytest.approx(0.330)


@pytest.mark.parametrize("worst_code", [0, 31])
def test_worst_error_in_both_orders(worst_code):
    levels = [transfer.level(code, 8) for code in range(32)]
    lsb = transfer.span(8) / 31
    levels[worst_code] += 0.7 * lsb
    levels[31 - worst_code] -= 0.4 * lsb
    error, code = transfer.worst_error_lsb(levels, 8)
    assert code == worst_code
    assert error == pytest.approx(0.7)


# trim picker

def trim_case(case):
    readings = {}
    for code in range(16):
        span = case["start"] + code * case["step"]
        readings[code] = (case["offset"], case["offset"] + span)
    return readings


def load_cases():
    data = json.loads((CASES / "trim_cases.json").read_text())
    return data["tolerance"], data["cases"]


@pytest.mark.parametrize("reverse", [False, True])
def test_picker_on_cases(reverse):
    _, cases = load_cases()
    for case in cases:
        readings = trim_case(case)
        if reverse:
            readings = dict(reversed(list(readings.items())))
        code, _, _ = trim.pick_trim(readings, case["target"])
        assert code == case["expect"], case["name"]


def test_picker_with_swapped_low_and_high_readings_gives_negative_span():
    readings = {0: (1.1, 0.7), 1: (0.7, 1.1)}
    assert trim.pick_trim(readings, 0.4)[0] == 1


def test_trim_misses_are_listed():
    tolerance, cases = load_cases()
    listed = trim.misses([(c["name"], trim_case(c), c["target"]) for c in cases], tolerance)
    print("trim cases that miss their target:")
    for name, code, error in listed:
        print(f"  {name}: code {code}, error {100 * error:+.2f} %")
    assert [name for name, _, _ in listed] == ["die 10 % low, 440 mV: out of reach"]


# loop gain

def test_middlebrook_recovers_a_loaded_loop():
    # amplifier gain 1000, output resistance 2k into an input resistance 1k: T = 1000/3
    vb = 1 / 1003
    va = -1002 / 1003
    ib = 1 / 501.5
    assert loop.middlebrook(va, vb, ib) == pytest.approx(1000 / 3)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 1601)
    s = 2j * np.pi * frequency
    p1, p2 = 2 * np.pi * 1e3, 2 * np.pi * 20e6
    gain = 1e4 / ((1 + s / p1) * (1 + s / p2))
    margin, ugf = loop.phase_margin(frequency, gain)
    # closed form: unity crossing of the two-pole loop
    w = np.sqrt((-(p1**2 + p2**2) + np.sqrt((p1**2 + p2**2) ** 2 + 4 * (1e8 - 1) * p1**2 * p2**2)) / 2)
    assert ugf == pytest.approx(w / (2 * np.pi), rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2)), abs=0.05)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 4, 10)
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, np.full(10, 100.0 + 0j))


# reading ngspice output

def write(tmp_path, text):
    path = tmp_path / "out.dat"
    path.write_text(text)
    return path


GOOD = " time v(out)\n 0.0e+00 9.0e-01\n 1.0e-09 9.1e-01\n 2.0e-09 9.2e-01\n"


def test_reads_good_table(tmp_path):
    table = read_wrdata(write(tmp_path, GOOD), ["v(out)"])
    assert list(table["v(out)"]) == [0.9, 0.91, 0.92]


@pytest.mark.parametrize("text", [
    GOOD[:-8] + "\n",                                # truncated last row
    GOOD.replace("9.1e-01", "9.1e-O1"),              # garbled number
    GOOD.replace("v(out)", "v(dacin)"),              # wrong vector
    GOOD.replace("9.2e-01", "nan"),                  # not a number
    "",                                              # empty
])
def test_bad_tables_fail(tmp_path, text):
    with pytest.raises(SpiceOutputError):
        read_wrdata(write(tmp_path, text), ["v(out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_wrdata(tmp_path / "none.dat", ["v(out)"])


def test_short_table_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_wrdata(write(tmp_path, GOOD), ["v(out)"], min_rows=32)


def test_complex_columns(tmp_path):
    path = write(tmp_path, " frequency v(a) v(a)\n 1e3 1.0 -2.0\n")
    assert read_wrdata(path, ["v(a)"], complex_names=("v(a)",))["v(a)"][0] == 1 - 2j


def test_figures_from_log():
    assert read_figures("rise_ns = 42.5\nnoise\nfall_ns = 40\n") == {"rise_ns": 42.5, "fall_ns": 40.0}
    with pytest.raises(SpiceOutputError):
        read_figures("rise_ns = nan\n")


# bench post-processing on made-up run folders

def test_function_post_finds_worst_code(tmp_path):
    slot, first = 250e-9, 1e-6
    levels = [transfer.level(code, 8) for code in range(32)]
    levels[5] += 0.6 * transfer.span(8) / 31
    time = [0.0]
    value = [levels[0]]
    for code, level in enumerate(levels):
        time += [first + code * slot + 1e-12, first + (code + 1) * slot]
        value += [level, level]
    lines = [" time v(out)"] + [f" {t:.12e} {v:.9e}" for t, v in zip(time, value)]
    lines += [f" {first + 32 * slot + k * 1e-9:.12e} {levels[-1]:.9e}" for k in range(1, 1000)]
    (tmp_path / "function.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "function.edges").write_text(f"slot {slot}\nfirst {first}\ntrim 8\n")
    figures = post.function_figures(tmp_path)
    assert figures["worst_code"] == 5
    assert figures["err_lsb"] == pytest.approx(0.6, rel=1e-3)


# one-point noise rawfile

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xdut.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
\t2\tonoise.m.xdut.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt.id\tvoltage-density
\t3\tonoise_r.xdut.xcore.xstr.xr1.rbody\tvoltage-density
\t4\tonoise_r.xdut.xcore.xstr.xr1.rbody_thermal\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+06
\t4.000000e-09
\t4.000000e-09
\t3.000000e-09
\t3.000000e-09
\t5.000000e-09
"""


def scaled_raw(scale):
    """RAW with every noise density times scale."""
    head, values = RAW.split("Values:\n")
    lines = values.splitlines()
    scaled = [lines[0]] + [f"\t{float(line) * scale:.6e}" for line in lines[1:]]
    return head + "Values:\n" + "\n".join(scaled) + "\n"


def write_noise_cases(folder, off=None):
    """cases.txt as bench/noise.sp writes it, every output at its level but `off`, 2 LSB away."""
    lines = []
    for case, trim, code in (("code16", 8, 16), ("t0_code0", 0, 0), ("t0_code31", 0, 31),
                             ("t15_code0", 15, 0), ("t15_code31", 15, 31)):
        out = transfer.level(code, trim) + (2 * transfer.span(trim) / 31 if case == off else 0)
        lines.append(f"{case} trim {trim} code {code} out {out}")
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")


def write_end_codes(folder):
    write_noise_cases(folder)
    for name in ("t0_code0", "t15_code0", "t0_code31", "t15_code31"):
        (folder / f"noise_{name}.raw").write_text(RAW)


@pytest.mark.parametrize("off", ["code16", "t15_code0"])
def test_noise_post_refuses_an_output_off_its_level(tmp_path, off):
    (tmp_path / "noise.raw").write_text(RAW)
    write_end_codes(tmp_path)
    write_noise_cases(tmp_path, off=off)
    with pytest.raises(ValueError, match=off):
        post.noise_figures(tmp_path)


def test_power_post_takes_the_power_only_at_the_code_s_level(tmp_path):
    ideal = transfer.level(16, 8)
    (tmp_path / "power.txt").write_text(f"trim 8\ncode 16\nout {ideal + 0.001}\nsupply_mw 1.00913\n")
    assert post.power_figures(tmp_path) == {"p_mw": 1.00913}
    (tmp_path / "power.txt").write_text(f"trim 8\ncode 16\nout 0.01\nsupply_mw 0.2\n")
    with pytest.raises(ValueError, match="off its level"):
        post.power_figures(tmp_path)
    (tmp_path / "power.txt").write_text("trim 8\ncode 16\nsupply_mw 0.2\n")
    with pytest.raises(KeyError):
        post.power_figures(tmp_path)


def test_noise_post_totals_and_contributors(tmp_path, capsys):
    (tmp_path / "noise.raw").write_text(RAW)
    write_end_codes(tmp_path)
    figures = post.noise_figures(tmp_path)
    assert figures["vn_1mhz_nv"] == pytest.approx(5.0)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("contributor xdut.xbuf.xm1a: 4.00")
    assert printed[1].startswith("contributor r.xdut.xcore.xstr.xr1.rbody: 3.00")


def test_noise_post_refuses_missing_contributors(tmp_path):
    write_end_codes(tmp_path)
    (tmp_path / "noise.raw").write_text(RAW.replace("\t5.000000e-09", "\t9.000000e-09"))
    with pytest.raises(ValueError):
        post.noise_figures(tmp_path)


@pytest.mark.parametrize("text", [
    RAW[: RAW.index("Values:")],                      # truncated before the values
    RAW.replace("\t3.000000e-09\n\t5", "\t3.0e-O9\n\t5"),  # garbled number
    RAW.replace("No. Variables: 6", "No. Variables: 7"),   # count disagrees
])
def test_bad_rawfiles_fail(tmp_path, text):
    from rigtap.spiceio import read_ascii_raw
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(SpiceOutputError):
        read_ascii_raw(path)


# span figures: trimmed once at the tester, read at the corner

def span_sweep(trim_inner=True):
    """A sweep table of V(out) = 0.7 + 0.001 trim (code 0) or 1.1 + 0.001 trim (code 31)."""
    points = [(t, c) for c in (0, 31) for t in range(16)] if trim_inner else \
             [(t, c) for t in range(16) for c in (0, 31)]
    return {
        "v(out)": np.array([(0.7 if c == 0 else 1.1) + 0.001 * t for t, c in points]),
        "v(trim_sel)": np.array([float(t) for t, _ in points]),
        "v(code_sel)": np.array([float(c) for _, c in points]),
    }


@pytest.mark.parametrize("trim_inner", [True, False])
def test_span_pairs_follow_the_swept_values_in_either_order(trim_inner):
    from rigtap import span
    pairs = span.pairs(span_sweep(trim_inner))
    assert pairs[0] == pytest.approx((0.7, 1.1))
    assert pairs[13] == pytest.approx((0.713, 1.113))


@pytest.mark.parametrize("damage", ["drop", "duplicate", "fraction"])
def test_span_pairs_refuse_a_damaged_sweep(damage):
    from rigtap import span
    table = span_sweep()
    if damage == "drop":
        table = {name: values[:-1] for name, values in table.items()}
    elif damage == "duplicate":
        table["v(trim_sel)"][5] = 4.0
    else:
        table["v(code_sel)"][3] = 0.4
    with pytest.raises(RuntimeError):
        span.pairs(table)


def test_span_pairs_at_trims_0_and_15_alone_as_the_model_bench_reads_them():
    from rigtap import span
    full = span_sweep()
    keep = np.isin(full["v(trim_sel)"], (0.0, 15.0))
    pairs = span.pairs({name: values[keep] for name, values in full.items()}, trims=(0, 15))
    assert sorted(pairs) == [0, 15]
    assert pairs[15] == pytest.approx((0.715, 1.115))
    with pytest.raises(RuntimeError):
        span.pairs(full, trims=(0, 15))   # a sweep with other trim codes in it


def test_span_trimmed_at_tester_read_at_corner():
    from rigtap import span
    tester = {code: (0.7, 0.7 + 0.330 + code * 0.140 / 15) for code in range(16)}
    corner = {code: (v0, v0 + 1.01 * (v31 - v0)) for code, (v0, v31) in tester.items()}
    figures, missed = span.figures(tester, corner)
    code = figures["code_400"]
    assert code == 7                      # 395.3 mV is the nearest at the tester
    assert figures["err_400_pct"] == pytest.approx(100 * (1.01 * (0.330 + 7 * 0.140 / 15) - 0.4) / 0.4)
    assert figures["raw_400_pct"] == pytest.approx(100 * (1.01 * (0.330 + 8 * 0.140 / 15) - 0.4) / 0.4)
    assert missed == []


def test_span_drift_beyond_two_percent_is_listed():
    from rigtap import span
    tester = {code: (0.7, 0.7 + 0.330 + code * 0.140 / 15) for code in range(16)}
    corner = {code: (v0, v0 + 0.97 * (v31 - v0)) for code, (v0, v31) in tester.items()}
    figures, missed = span.figures(tester, corner)
    assert [target for target, _, _ in missed] == [360, 400, 440]
    # re-trimmed at the corner, code 9 gives 0.97 x 414 mV = 401.6 mV
    assert figures["retrim_400_pct"] == pytest.approx(100 * (0.97 * (0.330 + 9 * 0.140 / 15) - 0.4) / 0.4)


# worst phase margin over probes and cases

def write_loop(folder, name, margin_deg):
    frequency = np.logspace(3, 9, 241)
    s = 2j * np.pi * frequency
    # two poles, unity gain at 10 MHz with the second pole placed for the margin
    p1, p2 = 2 * np.pi * 1e3, 2 * np.pi * 10e6 * np.tan(np.radians(margin_deg))
    w = 2 * np.pi * 10e6
    gain = abs((1 + 1j * w / p1) * (1 + 1j * w / p2)) / ((1 + s / p1) * (1 + s / p2))
    # a voltage-only loop: b is a gate, so ib is zero-ish; build run data that gives T exactly
    tv = gain
    vb = 1 / (1 + tv)
    va = -tv * vb
    ib = np.full_like(frequency, 1e-12, dtype=complex)
    rows = [" frequency va va vb vb"] + [f" {f:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
                                          for f, a, b in zip(frequency, va, vb)]
    (folder / f"{name}_v.dat").write_text("\n".join(rows) + "\n")
    rows = [" frequency ib ib"] + [f" {f:.9e} {i.real:.12e} {i.imag:.12e}" for f, i in zip(frequency, ib)]
    (folder / f"{name}_i.dat").write_text("\n".join(rows) + "\n")


def case_line(case, trim, code, out_error=0.0, span_scale=1.0):
    span = span_scale * transfer.span(trim)
    rb = transfer.VREF - 15.5 * span / 31
    rt = rb + 32 * span / 31
    out = rb + code * (rt - rb) / 32 + out_error
    return f"{case} trim {trim} code {code} out {out:.6f} rt {rt:.6f} rb {rb:.6f}\n"


def write_cases(folder, lines=None):
    lines = lines or [case_line("t0_code0", 0, 0), case_line("t15_code31", 15, 31)]
    (folder / "cases.txt").write_text("\n" + "".join(lines))


@pytest.mark.parametrize("margins", [(70, 50), (50, 70)])
def test_worst_loop_case_in_both_orders(tmp_path, monkeypatch, capsys, margins):
    for probe in ("top", "ctr"):
        write_loop(tmp_path, f"{probe}_t0_code0", margins[0] + (probe == "ctr") * 5)
        write_loop(tmp_path, f"{probe}_t15_code31", margins[1] + (probe == "ctr") * 5)
    write_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post", "loop", "--worst", "top,ctr", "t0_code0,t15_code31"])
    figures = read_figures(capsys.readouterr().out)
    worst = "t0_code0" if margins[0] < margins[1] else "t15_code31"
    assert figures["top_pm_deg"] == pytest.approx(figures[f"top_{worst}_pm_deg"])
    assert figures["ctr_pm_deg"] == pytest.approx(figures[f"ctr_{worst}_pm_deg"])
    assert figures["top_pm_deg"] == pytest.approx(50, abs=0.1)
    assert figures["ctr_pm_deg"] == pytest.approx(55, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(figures["top_pm_deg"])
    assert figures["top_t0_code0_pm_deg"] == pytest.approx(margins[0], abs=0.1)
    assert figures["top_ugf_mhz"] == pytest.approx(10, rel=0.01)


def test_loop_cases_are_every_combination():
    assert post.loop_cases(["t0,t15", "code0,code16,code31"]) == [
        "t0_code0", "t0_code16", "t0_code31", "t15_code0", "t15_code16", "t15_code31"]


def test_loop_with_a_missing_case_file_fails(tmp_path, monkeypatch):
    write_loop(tmp_path, "buf_t0_code0", 70)
    write_loop(tmp_path, "buf_t15_code31", 60)
    (tmp_path / "buf_t15_code31_i.dat").unlink()
    write_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SpiceOutputError):
        post.main(["post", "loop", "--worst", "buf", "t0_code0,t15_code31"])


def test_loop_without_operating_points_fails(tmp_path, monkeypatch):
    write_loop(tmp_path, "buf_t0_code0", 70)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.main(["post", "loop", "--worst", "buf", "t0_code0"])


@pytest.mark.parametrize("line", [
    case_line("t0_code0", 0, 0, span_scale=470 / 330),     # string at trim 15's span
    case_line("t0_code0", 0, 0, out_error=0.011),         # output a code away from its tap
    "t0_code0 trim 0 code 0 out 0.735 rt\n",               # truncated line
])
def test_loop_case_off_its_trim_or_code_fails(tmp_path, monkeypatch, line):
    write_loop(tmp_path, "buf_t0_code0", 70)
    write_cases(tmp_path, [line])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main(["post", "loop", "--worst", "buf", "t0_code0"])


# block-bench model header

def test_model_header_for_a_corner():
    from rigtap import models
    text = models.header("ss_cold", "/pdk")
    assert "/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert ".temp -20" in text and ".param vdd=1.62" in text


def test_model_header_for_a_crossed_corner():
    from rigtap import models
    text = models.header("ff_hot_lv", "/pdk")
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 85" in text and ".param vdd=1.62" in text


def test_model_header_refuses_an_unknown_corner():
    from rigtap import models
    with pytest.raises(SystemExit):
        models.main(["models", "nokit"])


CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def write_levels(folder, levels, log=CLEAN_LOG):
    lines = [" v-sweep v(out)"] + [f" {code:.1f} {v:.9e}" for code, v in enumerate(levels)]
    (folder / "levels.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                                  "Note: Transient op started"])
def test_linearity_post_refuses_an_unsolved_point(tmp_path, line):
    write_levels(tmp_path, [transfer.level(code, 15) for code in range(32)], CLEAN_LOG + line + "\n")
    with pytest.raises(SpiceOutputError):
        post.linearity_figures(tmp_path)


def test_converged_log_passes_and_a_missing_log_fails(tmp_path):
    from rigtap.spiceio import check_converged
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    check_converged(tmp_path / "run.log")
    with pytest.raises(SpiceOutputError):
        check_converged(tmp_path / "other.log")


def test_linearity_post_on_a_known_staircase(tmp_path):
    levels = [transfer.level(code, 15) for code in range(32)]
    levels[7] += 0.2 * transfer.span(15) / 31
    write_levels(tmp_path, levels)
    figures = post.linearity_figures(tmp_path)
    assert figures["dnl_max_lsb"] == pytest.approx(0.2)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.2)
    assert figures["inl_max_lsb"] == pytest.approx(0.2)
    assert figures["span_mv"] == pytest.approx(470)


def test_linearity_post_refuses_a_short_sweep(tmp_path):
    write_levels(tmp_path, [transfer.level(code, 15) for code in range(31)])
    with pytest.raises(ValueError):
        post.linearity_figures(tmp_path)


# wiring capacitance of an extracted netlist

from rigtap import wiring

EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss dacin x4
X0 dacin g x4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C0 dacin vss 2.5f
C1 dacin x4 1e-15
Cw2 x4 vss 0.004p
C3 vdd vss 10f
.ends
"""


def test_wiring_sums_the_net_and_the_total():
    caps = wiring.capacitors(EXTRACTED)
    assert wiring.net_capacitance(caps, "dacin") == pytest.approx(3.5e-15)
    assert wiring.net_capacitance(caps, "x4") == pytest.approx(5e-15)
    assert sum(c for _, _, c in caps) == pytest.approx(17.5e-15)


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("2.5f", "2,5f"),                   # garbled value
    EXTRACTED.replace(".ends\n", ""),                    # truncated
    "\n".join(l for l in EXTRACTED.splitlines() if not l.startswith("C")),
])
def test_wiring_refuses_a_bad_netlist(text):
    with pytest.raises(wiring.NetlistError):
        wiring.net_capacitance(wiring.capacitors(text), "dacin")


def test_wiring_refuses_a_net_not_there():
    with pytest.raises(wiring.NetlistError):
        wiring.net_capacitance(wiring.capacitors(EXTRACTED), "ctr")


def test_span_deck_reads_the_flagged_trim_codes_alone():
    from rigtap import span
    assert span.read_flags(range(16)) == {f"read{code}": 1 for code in range(16)}
    flags = span.read_flags([12, 3, 8])
    assert [code for code in range(16) if flags[f"read{code}"]] == [3, 8, 12]
    assert sum(flags.values()) == 3 and len(flags) == 16
    for bad in ([], [3, 3], [8, 16], [-1, 8]):
        with pytest.raises(ValueError):
            span.read_flags(bad)


def test_span_corner_reads_the_picks_and_the_untrimmed_code_alone():
    from rigtap import span
    tester = {code: (0.7, 0.7 + 0.330 + code * 0.140 / 15) for code in range(16)}
    trims = span.corner_trims(tester)
    assert trims == [3, 7, 8, 12]       # 358.0, 395.3 and 442.0 mV are the nearest, and trim 8
    corner = {code: tester[code] for code in trims}
    figures, missed = span.figures(tester, corner)
    assert figures["code_400"] == 7 and figures["err_400_pct"] == pytest.approx(100 * (0.330 + 7 * 0.140 / 15 - 0.4) / 0.4)
    assert not any(name.startswith("retrim_") for name in figures) and missed == []
    with pytest.raises(KeyError):
        span.figures(tester, {code: tester[code] for code in (3, 7, 12)})   # trim 8 not read


# supply rejection: the worst case at each frequency

def write_psrr(folder, case, rejection_db):
    """A psrr run whose gain from the supply falls 20 dB a decade from -rejection_db at 10 kHz."""
    frequency = np.logspace(3, 8, 51)
    gain = 10 ** (-rejection_db / 20) * (frequency / 1e4) * np.exp(0.3j)
    rows = [" frequency vo vo"] + [f" {f:.9e} {g.real:.12e} {g.imag:.12e}" for f, g in zip(frequency, gain)]
    (folder / f"psrr_{case}.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("rejections", [(60, 50), (50, 60)])
def test_worst_psrr_case_in_both_orders(tmp_path, monkeypatch, capsys, rejections):
    write_psrr(tmp_path, "t0_code0", rejections[0])
    write_psrr(tmp_path, "t15_code31", rejections[1])
    write_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post", "psrr", "t0_code0,t15_code31"])
    figures = read_figures(capsys.readouterr().out)
    assert figures["psrr_10khz_db"] == pytest.approx(50, abs=1e-6)
    assert figures["psrr_100khz_db"] == pytest.approx(30, abs=1e-6)
    assert figures["psrr_1mhz_db"] == pytest.approx(10, abs=1e-6)
    assert figures["psrr_10mhz_db"] == pytest.approx(-10, abs=1e-6)
    assert figures["psrr_t0_code0_1mhz_db"] == pytest.approx(rejections[0] - 40, abs=1e-6)


def test_psrr_with_a_missing_or_short_run_fails(tmp_path, monkeypatch):
    write_psrr(tmp_path, "t0_code0", 60)
    write_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SpiceOutputError):
        post.main(["post", "psrr", "t0_code0,t15_code31"])
    write_psrr(tmp_path, "t15_code31", 60)
    path = tmp_path / "psrr_t15_code31.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:10]) + "\n")
    with pytest.raises(SpiceOutputError):
        post.main(["post", "psrr", "t0_code0,t15_code31"])


def test_psrr_outside_the_run_fails():
    with pytest.raises(ValueError):
        post.rejection_db([1e3, 1e4, 1e5], [1e-3, 1e-2, 1e-1], 1e6)


def test_psrr_case_off_its_code_fails(tmp_path, monkeypatch):
    write_psrr(tmp_path, "t0_code0", 60)
    write_cases(tmp_path, [case_line("t0_code0", 0, 0, out_error=0.011)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main(["post", "psrr", "t0_code0"])


# noise at the end codes: the worse trim of each

@pytest.mark.parametrize("scales", [(1.0, 2.0), (2.0, 1.0)])
def test_noise_end_codes_take_the_worse_trim(tmp_path, capsys, scales):
    (tmp_path / "noise.raw").write_text(RAW)
    write_noise_cases(tmp_path)
    for code in ("code0", "code31"):
        for trim_code, scale in zip((0, 15), scales):
            (tmp_path / f"noise_t{trim_code}_{code}.raw").write_text(scaled_raw(scale))
    figures = post.noise_figures(tmp_path)
    assert figures["vn_1mhz_nv"] == pytest.approx(5.0)
    assert figures["vn_1mhz_code0_nv"] == pytest.approx(10.0)
    assert figures["vn_1mhz_code31_nv"] == pytest.approx(10.0)
    assert figures["vn_1mhz_t0_code0_nv"] == pytest.approx(5.0 * scales[0])


def test_noise_without_an_end_code_run_fails(tmp_path):
    (tmp_path / "noise.raw").write_text(RAW)
    write_noise_cases(tmp_path)
    for name in ("t0_code0", "t15_code0", "t0_code31"):
        (tmp_path / f"noise_{name}.raw").write_text(RAW)
    with pytest.raises(SpiceOutputError):
        post.noise_figures(tmp_path)


# noise at every code (the datasheet's record run)

def write_noise_codes(folder, densest):
    lines = []
    for code in range(transfer.CODES):
        case = f"code{code}"
        lines.append(case_line(case, 15, code))
        (folder / f"noise_{case}.raw").write_text(scaled_raw(2.0 if code == densest else 1.0))
    (folder / "cases.txt").write_text("\n" + "".join(lines))


@pytest.mark.parametrize("densest", [0, 31])
def test_noise_codes_name_the_noisiest_code(tmp_path, densest):
    write_noise_codes(tmp_path, densest)
    figures = post.noise_codes_figures(tmp_path)
    assert figures["vn_1mhz_worst_nv"] == pytest.approx(10.0)
    assert figures["vn_1mhz_worst_code"] == densest
    assert figures["vn_1mhz_code16_nv"] == pytest.approx(5.0)


def test_noise_codes_with_a_code_missing_or_off_its_level_fail(tmp_path):
    write_noise_codes(tmp_path, 0)
    (tmp_path / "noise_code7.raw").unlink()
    with pytest.raises(SpiceOutputError):
        post.noise_codes_figures(tmp_path)
    write_noise_codes(tmp_path, 0)
    text = (tmp_path / "cases.txt").read_text().replace(case_line("code7", 15, 7), case_line("code7", 15, 7, out_error=0.011))
    (tmp_path / "cases.txt").write_text(text)
    with pytest.raises(ValueError):
        post.noise_codes_figures(tmp_path)


# span: the tester's readings of the cold and hot corners of one process are one die's

HEADER = """* ss_cold sample 3
.param MC_MM_SWITCH=1
.include /pdk/parameters_fet_ss.spice
.option seed=3
.temp -20
.param vdd=1.62
"""


def test_tester_key_ignores_the_corner_s_supply_temperature_and_title():
    from rigtap import span
    key = span.tester_key(HEADER, "cells")
    hot = HEADER.replace("ss_cold", "ss_hot").replace(".temp -20", ".temp 85")
    assert span.tester_key(hot, "cells") == key
    assert span.tester_key(HEADER.replace("seed=3", "seed=4"), "cells") != key     # another sample
    assert span.tester_key(HEADER.replace("fet_ss", "fet_ff"), "cells") != key     # another process
    assert span.tester_key(HEADER, "other cells") != key


def write_tester_readings(folder, key, spans):
    where = folder / "span_tester"
    where.mkdir(parents=True)
    for code in range(16):
        (where / f"span_trim{code}.dat").write_text(
            "v-sweep v(out) v(trim_sel) v(code_sel)\n"
            f"0 0.70 {code} 0\n0 {0.70 + spans[code]} {code} 31\n")
    if key is not None:
        (where / span.TESTER_KEY).write_text(key + "\n")


def test_a_twin_s_finished_readings_are_taken_and_copied(tmp_path):
    spans = [0.330 + code * 0.140 / 15 for code in range(16)]
    write_tester_readings(tmp_path / "ss_cold_sample_3", "abc", spans)
    write_tester_readings(tmp_path / "ss_cold_sample_4", "other", [0.5] * 16)
    me = tmp_path / "ss_hot_sample_3"
    me.mkdir()
    found, twin = span.twin_readings(me, "abc")
    assert twin == "ss_cold_sample_3"
    assert found[5] == pytest.approx((0.70, 0.70 + spans[5]))
    assert (me / "span_tester" / "span_trim15.dat").is_file()
    assert (me / "span_tester" / "from.txt").read_text().strip() == "ss_cold_sample_3"


def test_unfinished_or_other_readings_are_not_taken(tmp_path):
    write_tester_readings(tmp_path / "ss_cold_sample_3", None, [0.4] * 16)      # no key yet: unfinished
    write_tester_readings(tmp_path / "ff_cold_sample_3", "other", [0.4] * 16)
    me = tmp_path / "ss_hot_sample_3"
    me.mkdir()
    assert span.twin_readings(me, "abc") == (None, None)
    assert not (me / "span_tester").exists()
