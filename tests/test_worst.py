import math

import numpy as np
import pytest

from rigtap import modelfit, post, settle
from rigtap.spiceio import SpiceOutputError


# the slower direction and the slowest transition

@pytest.mark.parametrize("rise, fall", [(12e-9, 17e-9), (17e-9, 12e-9)])
def test_slowest_direction_in_both_orders(rise, fall):
    name, seconds = settle.slowest({"rise": rise, "fall": fall})
    assert seconds == 17e-9
    assert name == ("fall" if fall > rise else "rise")


def test_slowest_of_nothing_raises():
    with pytest.raises(ValueError):
        settle.slowest({})


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_transition_in_both_orders(order):
    settled = [(0, 31, 20e-9), (31, 0, 27e-9), (5, 6, 3e-9), (16, 15, 26.9e-9)][::order]
    assert modelfit.slowest_transition(settled) == (31, 0, 27e-9)


def test_slowest_transition_of_nothing_raises():
    with pytest.raises(ValueError):
        modelfit.slowest_transition([])


# core_step: each direction's last exit from the 1 mV band, and the slower one

def core_wave(rise_tau, fall_tau, late=None):
    """dacin of the core bench: a 470 mV step up at 20 ns and down at 220 ns. `late` adds a
    second excursion (volts, seconds after the rise edge) that pushes dacin back out of the
    band after it first entered it."""
    time = np.linspace(0, 420e-9, 42001)
    up = np.where(time < 20e-9, 0.0, 1 - np.exp(-np.clip(time - 20e-9, 0, None) / rise_tau))
    down = np.where(time < 220e-9, 0.0, 1 - np.exp(-np.clip(time - 220e-9, 0, None) / fall_tau))
    dacin = 0.665 + 0.470 * (up - down)
    if late:
        size, when = late
        dacin += size * np.exp(-(((time - 20e-9 - when) / 1e-9) ** 2))
    return time, dacin


def write_core_step(folder, time, dacin, end=420e-9):
    lines = [" time v(dacin)"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, dacin)]
    (folder / "core_step.dat").write_text("\n".join(lines) + "\n")
    (folder / "core_step.edges").write_text(f"rise 2e-08\nfall 2.2e-07\nend {end}\n")


@pytest.mark.parametrize("rise_tau, fall_tau", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_core_step_takes_the_slower_direction_in_both_orders(tmp_path, rise_tau, fall_tau):
    write_core_step(tmp_path, *core_wave(rise_tau, fall_tau))
    figures = post.core_step_figures(tmp_path)
    assert figures["settle_rise_ns"] == pytest.approx(rise_tau * 1e9 * math.log(470), rel=5e-3)
    assert figures["settle_fall_ns"] == pytest.approx(fall_tau * 1e9 * math.log(470), rel=5e-3)
    assert figures["settle_ns"] == pytest.approx(3 * math.log(470), rel=5e-3)


@pytest.mark.parametrize("size", [2e-3, -2e-3])
def test_core_step_counts_the_last_excursion_either_way(tmp_path, size):
    # dacin is inside 1 mV after about 12 ns and is pushed out again at 30 ns
    write_core_step(tmp_path, *core_wave(2e-9, 2e-9, late=(size, 30e-9)))
    figures = post.core_step_figures(tmp_path)
    assert 30 < figures["settle_rise_ns"] < 32
    assert figures["settle_ns"] == figures["settle_rise_ns"]


def test_core_step_refuses_a_core_that_did_not_step(tmp_path):
    time = np.linspace(0, 420e-9, 4201)
    write_core_step(tmp_path, time, np.full_like(time, 0.9))
    with pytest.raises(ValueError):
        post.core_step_figures(tmp_path)


def test_core_step_refuses_a_garbled_or_missing_record(tmp_path):
    with pytest.raises(SpiceOutputError):
        post.core_step_figures(tmp_path)
    write_core_step(tmp_path, *core_wave(2e-9, 3e-9))
    text = (tmp_path / "core_step.dat").read_text().splitlines()
    text[500] = text[500].split()[0]
    (tmp_path / "core_step.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SpiceOutputError):
        post.core_step_figures(tmp_path)


def test_core_step_refuses_missing_edges(tmp_path):
    write_core_step(tmp_path, *core_wave(2e-9, 3e-9))
    (tmp_path / "core_step.edges").write_text("rise 2e-08\nend 4.2e-07\n")
    with pytest.raises(KeyError):
        post.core_step_figures(tmp_path)


# headroom: the worse pair device at the floor

TSLOT = 5e-6


def write_devices(folder, vds=None, tend=3 * TSLOT):
    """headroom_devices.dat: every device at VDS 0.3 V over vdsat 0.1 V, except those in vds,
    {(device, slot): VDS}, held through slot 0 (code 0) or slot 2 (code 31)."""
    vds = vds or {}
    time = np.linspace(0, tend, 301)
    columns, names = [time], ["time"]
    for device, model in post.headroom_order():
        value = np.full_like(time, 0.3)
        for (name, slot), level in vds.items():
            if name == device:
                value[(time >= slot * TSLOT) & (time <= (slot + 1) * TSLOT)] = level
        columns += [value, np.full_like(time, 0.1)]
        names += [post.headroom_vector(device, model, "vds"), post.headroom_vector(device, model, "vdsat")]
    rows = [" ".join(names)] + [" ".join(f"{c[k]:.9e}" for c in columns) for k in range(time.size)]
    (folder / "headroom_devices.dat").write_text("\n".join(rows) + "\n")


def write_headroom(folder, a_vds=0.80, b_vds=0.80, out0=0.665, out16=0.9078, out31=1.1349, trim=15, devices=None):
    values = {"trim": trim, "out0": out0, "out16": out16, "out31": out31, "tslot": TSLOT,
              "tail_vds": 0.118, "tail_vdsat": 0.060, "tail_id0": 26.4e-6, "tail_id16": 28.0e-6,
              "a_vds": a_vds, "a_vdsat": 0.050, "b_vds": b_vds, "b_vdsat": 0.048}
    (folder / "headroom.txt").write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    write_devices(folder, devices)


@pytest.mark.parametrize("a_vds, b_vds", [(0.80, 0.75), (0.75, 0.80)])
def test_headroom_takes_the_worse_pair_device_in_both_orders(tmp_path, capsys, a_vds, b_vds):
    write_headroom(tmp_path, a_vds, b_vds)
    figures = post.headroom_figures(tmp_path)
    expected = (0.75 - 0.050) if a_vds < b_vds else (0.75 - 0.048)
    assert figures["pair_margin_mv"] == pytest.approx(expected * 1e3)
    assert ("m1a" if a_vds < b_vds else "m1b") in capsys.readouterr().out
    assert figures["tail_margin_mv"] == pytest.approx(58.0)
    assert figures["tail_current_ratio"] == pytest.approx(26.4 / 28.0)
    assert figures["tail_code16_ua"] == pytest.approx(28.0)


@pytest.mark.parametrize("devices, expected", [
    ({"m1a": (0.30, 0.10), "m1b": (0.25, 0.02)}, ("m1a", 0.20)),
    ({"m1b": (0.25, 0.02), "m1a": (0.30, 0.10)}, ("m1a", 0.20)),
    ({"m1a": (0.05, 0.10), "m1b": (0.30, 0.02)}, ("m1a", -0.05)),
])
def test_least_saturated_device(devices, expected):
    name, margin = post.least_saturated(devices)
    assert name == expected[0]
    assert margin == pytest.approx(expected[1])


@pytest.mark.parametrize("first, second", [(0.25, 0.15), (0.15, 0.25)])
def test_headroom_takes_the_least_saturated_device_of_each_group(tmp_path, capsys, first, second):
    # the A_ctr pair's devices, one at code 0 and one at code 31, in both orders
    write_headroom(tmp_path, devices={("xref.xactr.xmn1a", 0): first, ("xref.xactr.xmn1b", 2): second})
    figures = post.headroom_figures(tmp_path)
    assert figures["refamp_pair_margin_mv"] == pytest.approx((min(first, second) - 0.1) * 1e3)
    assert figures["refamp_cascode_margin_mv"] == pytest.approx(200)
    worse = "xref.xactr.xmn1a at 4.99 us" if first < second else "xref.xactr.xmn1b at 14.99 us"
    assert f"least saturated refamp_pair: {worse}" in capsys.readouterr().out


def test_headroom_refuses_a_short_or_missing_device_record(tmp_path):
    write_headroom(tmp_path)
    write_devices(tmp_path, tend=2 * TSLOT)
    with pytest.raises(ValueError):
        post.headroom_figures(tmp_path)
    (tmp_path / "headroom_devices.dat").unlink()
    with pytest.raises(SpiceOutputError):
        post.headroom_figures(tmp_path)


def test_headroom_takes_a_sample_whose_levels_all_sit_high(tmp_path):
    shift = 0.0178
    write_headroom(tmp_path, out0=0.665 + shift, out16=0.9078 + shift, out31=1.1349 + shift)
    assert post.headroom_figures(tmp_path)["tail_margin_mv"] == pytest.approx(58.0)


@pytest.mark.parametrize("levels", [{"out0": 0.70}, {"out16": 0.95}, {"out31": 1.10},
                                    {"out0": 0.3, "out16": 0.3, "out31": 0.3}])
def test_headroom_gives_no_figure_off_the_levels(tmp_path, levels):
    write_headroom(tmp_path, **levels)
    assert post.headroom_figures(tmp_path) == {}


def test_headroom_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.headroom_figures(tmp_path)
    write_headroom(tmp_path)
    text = (tmp_path / "headroom.txt").read_text().replace("a_vds 0.8\n", "a_vds\n")
    (tmp_path / "headroom.txt").write_text(text)
    with pytest.raises(ValueError):
        post.headroom_figures(tmp_path)
