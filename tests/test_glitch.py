"""rigtap.glitch: peak, kick, impulse and settling of a code carry on waveforms of known shape."""

import numpy as np
import pytest

from rigtap import glitch, settle, transfer
from rigtap.spiceio import SpiceOutputError

TRIM = 15
LSB = transfer.span(TRIM) / 31
STEP = 1e-12


def ramp_step(time, t_zero, vi, vf, rise=1e-9):
    """A clean step from vi to vf, linear over `rise` from t_zero."""
    return vi + (vf - vi) * np.clip((time - t_zero) / rise, 0, 1)


def triangle(time, start, top_at, end, height):
    """A triangle of `height` from start through top_at to end, 0 elsewhere."""
    rising = height * (time - start) / (top_at - start)
    falling = height * (end - time) / (end - top_at)
    return np.where((time >= start) & (time <= end), np.minimum(rising, falling), 0.0)


# one case

@pytest.mark.parametrize("direction", [1, -1])
def test_a_triangular_overshoot_in_either_direction(direction):
    t_zero, t_end = 10e-9, 200e-9
    time = np.arange(0, 210e-9, 10e-12)
    vi, vf = 0.9, 0.9 + direction * 0.015
    # past vf by 40 mV at 5 ns, from 2 ns to 12 ns: 0.5 * 40 mV * 10 ns = 200 mV ns
    value = ramp_step(time, t_zero, vi, vf) + direction * triangle(time, t_zero + 2e-9, t_zero + 5e-9, t_zero + 12e-9, 0.040)
    got_vi, got_vf, found = glitch.case_figures(time, value, t_zero, t_end, direction)
    assert (got_vi, got_vf) == (pytest.approx(vi), pytest.approx(vf))
    assert found["peak_mv"] == pytest.approx(40, rel=1e-6)
    assert found["kick_mv"] == 0
    assert found["impulse_mvns"] == pytest.approx(200, rel=1e-3)
    # back within 5 mV of vf where the falling side of the triangle is 5 mV high
    assert found["settle_ns"] == pytest.approx(2 + 3 + 7 * 35 / 40, rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_an_exponential_overshoot_in_either_direction(direction):
    t_zero, t_end, tau, height = 10e-9, 290e-9, 8e-9, 0.030
    time = np.arange(0, 300e-9, 10e-12)
    vi, vf = 0.77, 0.77 + direction * 0.015
    after = time - t_zero
    # jumps 30 mV past vf just before the sample at time zero and decays with tau: area
    # height * tau (the 10 ps jump adds 1e-4 of it)
    jumped = after > -5e-12
    excess = np.where(jumped, height * np.exp(-np.clip(after, 0, None) / tau), 0.0)
    value = np.where(jumped, vf, vi) + direction * excess
    _, _, found = glitch.case_figures(time, value, t_zero, t_end, direction)
    assert found["peak_mv"] == pytest.approx(30, rel=1e-6)
    assert found["impulse_mvns"] == pytest.approx(height * tau * 1e12, rel=1e-3)
    assert found["settle_ns"] == pytest.approx(tau * np.log(height / 5e-3) * 1e9, rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_a_clean_step_has_no_peak_and_no_impulse(direction):
    t_zero, t_end = 10e-9, 200e-9
    time = np.arange(0, 210e-9, 10e-12)
    vi, vf = 0.9, 0.9 + direction * 0.015
    # first order into vf from vi: never past either level
    value = vi + (vf - vi) * (1 - np.exp(-np.clip(time - t_zero, 0, None) / 3e-9))
    _, _, found = glitch.case_figures(time, value, t_zero, t_end, direction)
    assert found["peak_mv"] == 0
    assert found["kick_mv"] == 0
    assert found["impulse_mvns"] == pytest.approx(0, abs=1e-9)
    assert found["settle_ns"] == pytest.approx(3 * np.log(15 / 5), rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_a_wrong_way_kick_counts_in_the_impulse_but_not_the_peak(direction):
    t_zero, t_end = 10e-9, 200e-9
    time = np.arange(0, 210e-9, 10e-12)
    vi, vf = 0.9, 0.9 + direction * 0.015
    # 20 mV the wrong way, from time zero to 4 ns, then a clean 1 ns ramp to vf: 40 mV ns
    value = np.where(time < t_zero + 4e-9, vi, ramp_step(time, t_zero + 4e-9, vi, vf))
    value = value - direction * triangle(time, t_zero, t_zero + 2e-9, t_zero + 4e-9, 0.020)
    _, _, found = glitch.case_figures(time, value, t_zero, t_end, direction)
    assert found["kick_mv"] == pytest.approx(20, rel=1e-6)
    assert found["peak_mv"] == 0
    assert found["impulse_mvns"] == pytest.approx(40, rel=1e-3)
    # 5 mV from vf on the ramp into it
    assert found["settle_ns"] == pytest.approx(4 + 10 / 15, rel=1e-3)


def test_the_area_beyond_the_band_counts_both_sides_exactly_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # 1 above the band's top for one unit, crossing both edges on straight segments
    value = np.array([0.0, 3.0, 0.0, -2.0, 0.0])
    # above 2: triangle of height 1 on a base of 2/3; below -1: triangle of height 1 on a base of 1
    assert glitch.beyond_area(time, value, -1.0, 2.0) == pytest.approx(1 / 3 + 1 / 2)


def test_a_case_that_never_enters_the_band_raises():
    time = np.arange(0, 210e-9, 10e-12)
    # heads for vf but stays 6 mV short until the last 10 ns
    value = np.where(time < 10e-9, 0.9, 0.909)
    value = np.where(time > 190e-9, 0.915, value)
    with pytest.raises(settle.NotSettled):
        glitch.case_figures(time, value, 10e-9, 200e-9, 1)


def test_a_window_outside_the_record_raises():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(ValueError):
        glitch.case_figures(time, np.full_like(time, 0.9), 10e-9, 200e-9, 1)


# the deck's record

SLOT = 300e-9
ORDER = ["up16_edge", "down16_edge", "up16_late", "down16_late", None,
         "up8_edge", "down8_edge", "up8_late", "down8_late"]


def deck_edges(first=100e-9):
    times = {name: first + k * SLOT + 100e-12 for k, name in enumerate(ORDER) if name}
    times.update(slot=SLOT, trim=TRIM, end=first + len(ORDER) * SLOT)
    return times


def deck_wave(overshoot=0.040, first=100e-9, offset=0.0):
    """What the deck records: each slot's ideal level, each case 1 ns of ramp and a triangular
    overshoot of `overshoot` past its new level from 2 to 12 ns, each code at its level + offset."""
    times = deck_edges(first)
    time = np.arange(0, times["end"] + 1e-12, 50e-12)
    codes = [15, 16, 15, 16, 15, 7, 8, 7, 8, 7]
    value = np.full_like(time, transfer.level(codes[0], TRIM))
    for k, name in enumerate(ORDER):
        start = first + k * SLOT
        old, new = transfer.level(codes[k], TRIM), transfer.level(codes[k + 1], TRIM)
        here = time >= start
        sign = 1 if new > old else -1
        shape = ramp_step(time, start, old, new)
        if name:
            shape = shape + sign * triangle(time, start + 2e-9, start + 5e-9, start + 12e-9, overshoot)
        value = np.where(here, shape, value)
    return time, value + offset, times


def test_figures_of_the_deck_name_every_case_carry_and_the_worst():
    time, value, times = deck_wave()
    result, notes = glitch.figures(time, value, times)
    for case in glitch.CASES:
        assert result[f"{case}_peak_mv"] == pytest.approx(40, rel=1e-3)
        assert result[f"{case}_impulse_mvns"] == pytest.approx(200, rel=1e-2)
    for carry in ("c16", "c8"):
        for timing in ("edge", "late"):
            assert result[f"{carry}_{timing}_peak_mv"] == pytest.approx(40, rel=1e-3)
            assert f"{carry}_{timing}_settle_ns" in result
    assert result["peak_mv"] == pytest.approx(40, rel=1e-3)
    assert {"impulse_mvns", "settle_ns", "kick_mv"} <= set(result)
    assert all("=" not in note for note in notes)


def test_the_worse_direction_is_taken_for_each_carry():
    time, value, times = deck_wave()
    # a second overshoot of 70 mV on 16 -> 15 on one edge only, 8 ns after the first
    start = times["down16_edge"] - 100e-12
    value = value - triangle(time, start + 10e-9, start + 13e-9, start + 20e-9, 0.070)
    result, notes = glitch.figures(time, value, times)
    assert result["c16_edge_peak_mv"] == pytest.approx(70, rel=1e-3)
    assert result["c16_late_peak_mv"] == pytest.approx(40, rel=1e-3)
    assert result["peak_mv"] == pytest.approx(70, rel=1e-3)
    assert "c16_edge_peak_mv is 16 -> 15" in notes
    assert "peak_mv is down16_edge" in notes


def test_a_level_off_its_code_raises():
    time, value, times = deck_wave(offset=1.2 * LSB)
    with pytest.raises(glitch.LevelError):
        glitch.figures(time, value, times)


def test_a_dead_output_raises():
    time, _, times = deck_wave()
    with pytest.raises(glitch.LevelError):
        glitch.figures(time, np.zeros_like(time), times)


@pytest.mark.parametrize("change", [{"trim": 14.5}, {"slot": 1e-9}, {"up8_late": float("nan")},
                                    {"down8_edge": 400e-9}])
def test_bad_edges_raise(change):
    time, value, times = deck_wave()
    with pytest.raises(ValueError):
        glitch.figures(time, value, times | change)


def test_missing_edges_raise():
    time, value, times = deck_wave()
    del times["down16_late"]
    with pytest.raises(ValueError, match="down16_late"):
        glitch.figures(time, value, times)


# the run folder

def write_run(folder, time, value, times):
    rows = ["time v(out)"] + [f"{t:.10e} {v:.10e}" for t, v in zip(time, value)]
    (folder / "glitch.dat").write_text("\n".join(rows) + "\n")
    (folder / "glitch.edges").write_text("".join(f"{name} {number!r}\n" for name, number in times.items()))
    (folder / "run.log").write_text("Initial Transient Solution\n")


def test_a_run_folder_gives_the_figures(tmp_path):
    time, value, times = deck_wave()
    write_run(tmp_path, time[::4], value[::4], times)
    result, _ = glitch.folder_figures(tmp_path)
    assert result["peak_mv"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("name", ["glitch.dat", "glitch.edges", "run.log"])
def test_a_missing_file_raises(tmp_path, name):
    time, value, times = deck_wave()
    write_run(tmp_path, time[::4], value[::4], times)
    (tmp_path / name).unlink()
    with pytest.raises((SpiceOutputError, OSError)):
        glitch.folder_figures(tmp_path)


@pytest.mark.parametrize("name, garble", [
    ("glitch.dat", lambda text: text.replace("time v(out)", "time v(dacin)")),
    ("glitch.dat", lambda text: text.replace("\n1.", "\nx.", 1)),
    ("glitch.dat", lambda text: "\n".join(text.split("\n")[:-200])),
    ("glitch.dat", lambda text: "\n".join(text.split("\n")[:3])),
    ("glitch.dat", lambda text: text.replace("\n", " 0.9\n", 5)),
    ("glitch.edges", lambda text: text.replace("up16_edge ", "up16_edge x")),
    ("glitch.edges", lambda text: text.replace("slot ", "slot 1 2 ")),
    ("glitch.edges", lambda text: text.replace("trim", "trim\n")),
    ("glitch.edges", lambda text: ""),
    ("glitch.edges", lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("end"))),
])
def test_a_garbled_or_short_record_or_edges_file_raises(tmp_path, name, garble):
    time, value, times = deck_wave()
    write_run(tmp_path, time[::4], value[::4], times)
    path = tmp_path / name
    path.write_text(garble(path.read_text()))
    with pytest.raises(ValueError):
        glitch.folder_figures(tmp_path)


def test_an_unsolved_operating_point_raises(tmp_path):
    time, value, times = deck_wave()
    write_run(tmp_path, time[::4], value[::4], times)
    (tmp_path / "run.log").write_text("Warning: gmin stepping failed\nTransient op started\n")
    with pytest.raises(SpiceOutputError):
        glitch.folder_figures(tmp_path)
