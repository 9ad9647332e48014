import math

import numpy as np
import pytest

from rigtap import post, settle, transfer, trim_step


# settling against a given final value

def test_settling_to_a_given_final_value():
    tau, t_edge = 0.2e-6, 1e-6
    time = np.linspace(0, 5e-6, 50001)
    value = 0.5 - 0.14 * np.where(time < t_edge, 1.0, np.exp(-(time - t_edge) / tau))
    # the record ends 0.3 mV short of 0.5 V: its own end would give a shorter time
    value = np.where(time < t_edge, value, value - 0.3e-3 * np.exp(-(time - t_edge) / 10e-6))
    measured = settle.settling_time(time, value, t_edge, 0.47e-3, final=0.5)
    assert measured > settle.settling_time(time, value, t_edge, 0.47e-3) + 0.1e-6
    assert measured == pytest.approx(tau * math.log(0.14 / 0.17e-3), rel=0.05)


def test_never_settling_to_a_given_final_value_raises():
    time = np.linspace(0, 5e-6, 5001)
    value = np.full_like(time, 0.501)
    with pytest.raises(settle.NotSettled):
        settle.settling_time(time, value, 1e-6, 0.47e-3, final=0.5)


# hump: the largest excursion once the output, inside the band, first turns back away

def second_order(time, t_edge, step, overshoot, period):
    """Underdamped step response whose first overshoot is `overshoot` of the step at period/2."""
    wd = 2 * np.pi / period
    sigma = -math.log(overshoot) * wd / np.pi
    t = np.clip(time - t_edge, 0, None)
    return step * (1 - np.exp(-sigma * t) * (np.cos(wd * t) + sigma / wd * np.sin(wd * t)))


@pytest.mark.parametrize("direction", [1, -1])
def test_hump_of_a_damped_step_is_its_first_overshoot(direction):
    t_edge, step, period = 100e-9, 0.47, 80e-9
    time = np.linspace(0, 1e-6, 100001)
    value = 0.9 + direction * second_order(time, t_edge, step, 3e-3 / step, period)
    hump, when = settle.hump(time, value, t_edge, 5e-3)
    assert hump == pytest.approx(direction * 3e-3, rel=1e-3)
    assert when == pytest.approx(period / 2, rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_hump_after_a_clean_entry(direction):
    # the output enters the band monotonically, then the reference pulls it away by 2 mV
    t_edge, tau = 100e-9, 3e-9
    time = np.linspace(0, 600e-9, 60001)
    approach = 0.47 * (1 - np.exp(-np.clip(time - t_edge, 0, None) / tau))
    bump = -2e-3 * np.exp(-(((time - t_edge - 40e-9) / 8e-9) ** 2))
    value = 0.665 + direction * (approach + bump)
    hump, when = settle.hump(time, value, t_edge, 5e-3)
    assert hump == pytest.approx(-direction * 2e-3, rel=1e-3)
    assert when == pytest.approx(40e-9, abs=0.1e-9)


def test_a_monotonic_approach_has_no_hump():
    time = np.linspace(0, 600e-9, 6001)
    value = 0.47 * (1 - np.exp(-time / 5e-9))
    assert settle.hump(time, value, 0.0, 5e-3) == (0.0, 0.0)


def test_hump_needs_a_settled_output():
    time = np.linspace(0, 600e-9, 6001)
    value = 0.47 * time / 600e-9
    with pytest.raises(settle.NotSettled):
        settle.hump(time, value, 0.0, 5e-3, 500e-9)


# settle bench post-processing

def write_settle(folder, rise_hump, fall_hump):
    time = np.linspace(0, 2e-6, 200001)
    rise, fall, tau = 1.0e-6, 1.5e-6, 10e-9
    up = np.where(time < rise, 0.0, 1 - np.exp(-(time - rise) / tau))
    down = np.where(time < fall, 0.0, 1 - np.exp(-(time - fall) / (2 * tau)))
    bumps = (rise_hump * np.exp(-(((time - rise - 150e-9) / 10e-9) ** 2))
             + fall_hump * np.exp(-(((time - fall - 200e-9) / 10e-9) ** 2)))
    out = 0.665 + 0.47 * (up - down) + bumps
    rt = 1.15 - 6e-3 * np.exp(-np.clip(time - rise - 1e-9, 0, None) / 20e-9) * (time >= rise + 1e-9)
    rb = 0.665 + 8e-3 * np.exp(-np.clip(time - fall - 1e-9, 0, None) / 20e-9) * (time >= fall + 1e-9)
    lines = [" time v(out) v(xdut.rt) v(xdut.rb)"]
    lines += [f" {t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, out, rt, rb)]
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")
    (folder / "settle.edges").write_text(f"rise {rise}\nfall {fall}\nend {2e-6}\ntrim 15\n")


def test_settle_post(tmp_path):
    write_settle(tmp_path, 2e-3, -3e-3)
    figures = post.settle_figures(tmp_path)
    assert figures["rise_ns"] == pytest.approx(10 * math.log(0.47 / 5e-3), rel=5e-3)
    assert figures["fall_ns"] == pytest.approx(20 * math.log(0.47 / 5e-3), rel=5e-3)
    assert figures["rise_hump_mv"] == pytest.approx(2.0, rel=1e-2)
    assert figures["fall_hump_mv"] == pytest.approx(3.0, rel=1e-2)
    assert figures["rise_hump_ns"] == pytest.approx(150, abs=1)
    assert figures["fall_hump_ns"] == pytest.approx(200, abs=1)
    assert figures["rise_rt_kick_mv"] == pytest.approx(-6.0, rel=1e-3)
    assert figures["fall_rb_kick_mv"] == pytest.approx(8.0, rel=1e-3)


def test_settle_post_refuses_a_stuck_output(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    lines = [" time v(out) v(xdut.rt) v(xdut.rb)"] + [f" {t:.9e} 0.665 1.15 0.665" for t in time]
    (tmp_path / "settle.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "settle.edges").write_text("rise 1e-6\nfall 1.5e-6\nend 2e-6\ntrim 15\n")
    with pytest.raises(ValueError):
        post.settle_figures(tmp_path)


def test_settle_post_refuses_a_record_without_the_string_ends(tmp_path):
    write_settle(tmp_path, 2e-3, -3e-3)
    text = (tmp_path / "settle.dat").read_text().replace("v(xdut.rb)", "v(xdut.ctr)", 1)
    (tmp_path / "settle.dat").write_text(text)
    with pytest.raises(ValueError):
        post.settle_figures(tmp_path)


# start-up bench post-processing

CASES = [("1e-6", 0), ("1e-6", 31), ("10e-6", 0), ("10e-6", 31)]


def write_startup(folder, taus, finals=None, settle_time=25e-6):
    edges = ["trim 15", f"settle {settle_time}"]
    for (ramp, code), tau in zip(CASES, taus):
        final = transfer.level(code, 15) if finals is None else finals[(ramp, code)]
        start = float(ramp)
        time = np.linspace(0, start + settle_time, 20001)
        value = final + 0.2 * np.exp(-np.clip(time - start, 0, None) / tau)
        lines = [" time v(out)"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, value)]
        (folder / f"startup_{ramp}_{code}.dat").write_text("\n".join(lines) + "\n")
        edges.append(f"case {ramp}_{code}")
    (folder / "startup.edges").write_text("\n".join(edges) + "\n")


@pytest.mark.parametrize("slowest", [0, 3])
def test_startup_post_takes_the_worst_case(tmp_path, slowest):
    taus = [0.5e-6] * 4
    taus[slowest] = 2e-6
    write_startup(tmp_path, taus)
    figures, problems = post.startup_figures(tmp_path)
    assert problems == []
    expected = [tau * math.log(0.2 / 5e-3) * 1e6 for tau in taus]
    names = ["ready_1us_code0_us", "ready_1us_code31_us", "ready_10us_code0_us", "ready_10us_code31_us"]
    for name, value in zip(names, expected):
        assert figures[name] == pytest.approx(value, rel=5e-3)
    assert figures["ready_us"] == pytest.approx(expected[slowest], rel=5e-3)


def test_startup_post_gives_no_figure_for_a_dead_circuit(tmp_path):
    finals = {case: transfer.level(case[1], 15) for case in CASES}
    finals[("10e-6", 31)] = 1.37
    write_startup(tmp_path, [0.5e-6] * 4, finals)
    figures, problems = post.startup_figures(tmp_path)
    assert "ready_us" not in figures
    assert "ready_1us_code0_us" in figures
    assert len(problems) == 1 and "not started" in problems[0]


def test_startup_post_gives_no_figure_for_a_late_start(tmp_path):
    write_startup(tmp_path, [0.5e-6, 0.5e-6, 8e-6, 0.5e-6])
    figures, problems = post.startup_figures(tmp_path)
    assert "ready_us" not in figures
    assert len(problems) == 1 and "not settled" in problems[0]


def test_startup_post_refuses_a_missing_case(tmp_path):
    write_startup(tmp_path, [0.5e-6] * 4)
    (tmp_path / "startup_10e-6_0.dat").unlink()
    with pytest.raises(ValueError):
        post.startup_figures(tmp_path)


# trim writes on the tester

TIMES = {"t1": 1e-6, "tw": 4e-6, "tsw": 17e-6, "slot": 2e-6, "end": 49e-6}
SPANS = [0.330 + code * 0.140 / 15 for code in range(16)]


def trim_record(tau, sweep_offset):
    """V0 and V31 of the two copies: exponential moves after each timed write, and a
    sweep read `sweep_offset` away from the settled spans."""
    time = np.linspace(0, TIMES["end"], 98001)
    writes = [(TIMES["t1"], 15), (TIMES["t1"] + TIMES["tw"], 0), (TIMES["t1"] + 2 * TIMES["tw"], 7),
              (TIMES["t1"] + 3 * TIMES["tw"], 8)]
    span = np.full_like(time, SPANS[0])
    old = SPANS[0]
    for start, code in writes:
        after = time >= start
        span[after] = SPANS[code] + (old - SPANS[code]) * np.exp(-(time[after] - start) / tau)
        old = SPANS[code]
    for code in range(16):
        slot = (time > TIMES["tsw"] + code * TIMES["slot"]) & (time <= TIMES["tsw"] + (code + 1) * TIMES["slot"])
        span[slot] = SPANS[code] + sweep_offset
    v0 = np.full_like(time, 0.7)
    return time, v0, v0 + span


def settled():
    return np.full(16, 0.7), 0.7 + np.array(SPANS)


def test_trim_step_write_settling():
    time, v0, v31 = trim_record(0.2e-6, 0.0)
    figures = trim_step.figures(time, v0, v31, TIMES, *settled())
    assert figures["settle_0_15_us"] == pytest.approx(0.2 * math.log(0.140 / 0.47e-3), rel=5e-3)
    assert figures["settle_15_0_us"] == pytest.approx(0.2 * math.log(0.140 / 0.47e-3), rel=5e-3)
    assert figures["settle_7_8_us"] == pytest.approx(0.2 * math.log(0.140 / 15 / 0.47e-3), rel=5e-3)
    assert figures["settle_us"] == pytest.approx(figures["settle_0_15_us"])
    assert figures["sweep_err_mv"] == pytest.approx(0.0, abs=1e-9)


def test_trim_step_sweep_read_low():
    time, v0, v31 = trim_record(0.2e-6, -5e-3)
    figures = trim_step.figures(time, v0, v31, TIMES, *settled())
    assert figures["sweep_err_mv"] == pytest.approx(-5.0, rel=1e-6)
    # 360 mV: the settled spans pick code 3 (358 mV); read 5 mV low, code 4 looks nearer
    assert (figures["code_settled_360"], figures["code_2us_360"], figures["code_moved_360"]) == (3, 4, 1)
    assert (figures["code_settled_440"], figures["code_2us_440"], figures["code_moved_440"]) == (12, 12, 0)


def test_trim_step_refuses_a_slow_write():
    time, v0, v31 = trim_record(2e-6, 0.0)
    with pytest.raises(settle.NotSettled):
        trim_step.figures(time, v0, v31, TIMES, *settled())


def test_trim_step_refuses_a_short_sweep():
    time, v0, v31 = trim_record(0.2e-6, 0.0)
    low, high = settled()
    with pytest.raises(ValueError):
        trim_step.figures(time, v0, v31, TIMES, low[:15], high[:15])
    keep = time < 45e-6
    with pytest.raises(ValueError):
        trim_step.figures(time[keep], v0[keep], v31[keep], TIMES, low, high)
