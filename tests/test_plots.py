"""Reading the datasheet runs' files (rigtap.plots); the drawing itself is not tested."""

import pytest

from rigtap import plots
from rigtap.spiceio import SpiceOutputError


def levels_folder(tmp_path, rows):
    (tmp_path / "run.log").write_text("No. of Data Rows : 32\n")
    (tmp_path / "levels.dat").write_text(" v-sweep v(out)\n" + "".join(f" {k} {row}\n" for k, row in enumerate(rows)))
    return tmp_path


def test_levels_read_back(tmp_path):
    levels = plots.read_levels(levels_folder(tmp_path, [0.7 + 0.01 * k for k in range(32)]))
    assert levels[31] == pytest.approx(1.01)


@pytest.mark.parametrize("rows", [
    [0.7 + 0.01 * k for k in range(31)],                  # a level short
    ["0.7"] * 20 + ["nan"] + ["0.9"] * 11,                # a level that is not a number
    ["0.7"] * 20 + ["0.8 0.9"] + ["0.9"] * 11,            # a row with a column too many
])
def test_garbled_levels_raise(tmp_path, rows):
    with pytest.raises(SpiceOutputError):
        plots.read_levels(levels_folder(tmp_path, rows))


def test_levels_after_a_failed_dc_point_raise(tmp_path):
    folder = levels_folder(tmp_path, [0.7 + 0.01 * k for k in range(32)])
    (folder / "run.log").write_text("Warning: gmin stepping failed\n")
    with pytest.raises(SpiceOutputError):
        plots.read_levels(folder)


RAW = """Title: noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+06
\t2.600000e-08
"""


# 1 kHz to 100 MHz, four points a decade
DECADES = [1e3 * 10 ** (k / 4) for k in range(21)]


def noise_folder(tmp_path, at_1mhz, frequencies=DECADES):
    rows = [f" {f:.10e} {at_1mhz if abs(f / 1e6 - 1) < 1e-9 else 3e-8:.10e}\n" for f in frequencies]
    (tmp_path / "noise_sweep.dat").write_text(" frequency onoise_spectrum\n" + "".join(rows))
    (tmp_path / "noise.raw").write_text(RAW)
    return tmp_path


def test_noise_sweep_must_agree_with_the_one_point_run(tmp_path):
    frequency, density, point = plots.read_noise(noise_folder(tmp_path, 2.6e-8))
    assert point == pytest.approx(2.6e-8) and frequency.size == 21
    with pytest.raises(SpiceOutputError):
        plots.read_noise(noise_folder(tmp_path, 2.7e-8))


@pytest.mark.parametrize("frequencies", [
    [1.1 * f for f in DECADES],          # no point at 1 MHz
    DECADES[:10] + DECADES[9:],          # a frequency twice
])
def test_noise_sweep_without_1mhz_or_garbled_raises(tmp_path, frequencies):
    with pytest.raises(SpiceOutputError):
        plots.read_noise(noise_folder(tmp_path, 2.6e-8, frequencies))


def run_folder(tmp_path, command, core="core as its extracted layout"):
    folder = tmp_path / "settle"
    (folder / "spec" / "settle").mkdir(parents=True)
    if core is not None:
        (folder / "cells.spice").write_text(f"* cells: bias, refamp, trimsel, outbuf as schematics; {core}\n")
    if command is not None:
        (folder / "command.txt").write_text(command + "\n")
    (tmp_path / "commit.txt").write_text("abc1234+changes\n")
    return folder


COMMAND = "python3 -m rigtap.job settle --corner tt,ss_cold --trim 15 -j 4 --out build/datasheet/settle"


def test_run_names_command_bench_core_and_commit(tmp_path):
    run = plots.Run(run_folder(tmp_path, COMMAND))
    assert run.benches == ["settle"] and run.corners == ["tt", "ss_cold"]
    assert run.core.startswith("extracted layout")
    footer = run.footer()
    assert COMMAND in footer and "abc1234+changes" in footer
    schematic = plots.Run(run_folder(tmp_path / "s", COMMAND, core="core as its schematic"))
    assert schematic.core == "schematic"


@pytest.mark.parametrize("command, core", [
    (None, "core as its extracted layout"),                    # no command.txt
    ("ngspice -b run.sp", "core as its extracted layout"),     # not a rigtap.job
    ("python3 -m rigtap.job settle --out x", "core as its extracted layout"),   # no corner
    (COMMAND.replace(" settle ", " noise ", 1), "core as its extracted layout"),  # a bench with no runs here
    (COMMAND, None),                                           # no cells file
    (COMMAND, "core"),                                         # a cells file that names no core netlist
])
def test_run_without_its_record_raises(tmp_path, command, core):
    with pytest.raises(SpiceOutputError):
        plots.Run(run_folder(tmp_path, command, core=core))


def test_settle_run_at_another_trim_raises(tmp_path):
    rows = "".join(f" {k * 1e-8:.4e} 0.9 1.1 0.7\n" for k in range(131))
    (tmp_path / "settle.dat").write_text(" time v(out) v(xdut.rt) v(xdut.rb)\n" + rows)
    (tmp_path / "settle.edges").write_text("rise 3.001E-07\nfall 8.001E-07\nend 1.3E-06\ntrim 0\n")
    plots.read_settle(tmp_path, 0)
    with pytest.raises(SpiceOutputError):
        plots.read_settle(tmp_path, 15)


def psrr_folder(tmp_path, rejection_by_case):
    from test_measure import case_line, write_psrr
    lines = []
    for case, rejection in rejection_by_case.items():
        trim_code, code = int(case.split("_")[0][1:]), int(case.split("_")[1][4:])
        lines.append(case_line(case, trim_code, code))
        write_psrr(tmp_path, case, rejection)
    (tmp_path / "cases.txt").write_text("\n" + "".join(lines))
    return tmp_path


ALL_CASES = ["t0_code0", "t0_code16", "t0_code31", "t15_code0", "t15_code16", "t15_code31"]


def test_psrr_curve_is_the_worst_case(tmp_path):
    folder = psrr_folder(tmp_path, {case: 60 - 2 * k for k, case in enumerate(ALL_CASES)})
    frequency, rejection = plots.read_psrr(folder)
    assert rejection[frequency == 1e4][0] == pytest.approx(50, abs=1e-6)


def test_psrr_curve_with_a_case_missing_raises(tmp_path):
    folder = psrr_folder(tmp_path, {case: 60 for case in ALL_CASES[:-1]})
    with pytest.raises(SpiceOutputError):
        plots.read_psrr(folder)


def test_noise_against_code_reads_every_code(tmp_path):
    from test_measure import write_noise_codes
    write_noise_codes(tmp_path, 5)
    density = plots.read_noise_codes(tmp_path)
    assert density.size == 32 and density.argmax() == 5
    (tmp_path / "cases.txt").write_text("\n")
    with pytest.raises(SpiceOutputError):
        plots.read_noise_codes(tmp_path)
