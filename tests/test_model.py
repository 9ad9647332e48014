import math

import numpy as np
import pytest

from rigtap import model, modelfit
from rigtap.spiceio import SpiceOutputError


# the model's parameters from block-bench waveforms

@pytest.mark.parametrize("direction", [1, -1])
def test_envelope_tau_of_a_known_exponential(direction):
    tau, step, t_edge = 2.5e-9, 10e-3, 100e-9
    time = np.linspace(0, 400e-9, 40001)
    value = 0.9 + direction * step * np.where(time < t_edge, 0.0, 1 - np.exp(-(time - t_edge) / tau))
    measured = modelfit.envelope_tau(time, value, t_edge, 400e-9, 0.3, 0.03, step)
    assert measured == pytest.approx(tau, rel=1e-3)


def test_envelope_tau_follows_the_envelope_of_a_ringing_step():
    tau, step, t_edge = 3e-9, 10e-3, 50e-9
    time = np.linspace(0, 300e-9, 300001)
    t = np.clip(time - t_edge, 0, None)
    value = step * (1 - np.exp(-t / tau) * np.cos(2 * np.pi * t / 0.5e-9))
    measured = modelfit.envelope_tau(time, value, t_edge, 300e-9, 0.3, 0.03, step)
    assert measured == pytest.approx(tau, rel=0.1)


def test_envelope_tau_refuses_a_step_that_never_settles():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time < 10e-9, 0.0, 10e-3 * np.sin(time * 1e9))
    with pytest.raises(ValueError):
        modelfit.envelope_tau(time, value, 10e-9, 100e-9, 0.3, 0.03, 10e-3)


def test_slew_rate_of_a_ramp_is_its_slope():
    time = np.linspace(0, 100e-9, 10001)
    value = np.clip(0.665 + 20e6 * (time - 10e-9), 0.665, 1.135)
    assert modelfit.slew_rate(time, value, 10e-9, 100e-9, 0.665, 1.135) == pytest.approx(20e6, rel=1e-3)
    falling = 1.8 - value
    assert modelfit.slew_rate(time, falling, 10e-9, 100e-9, 1.8 - 0.665, 1.8 - 1.135) == pytest.approx(20e6, rel=1e-3)


def test_edge_delay_is_the_middle_crossing():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where(time < 3e-9, 0.665, 0.665 + 0.47 * (1 - np.exp(-(time - 3e-9) / 1e-9)))
    assert modelfit.edge_delay(time, value, 2e-9, 20e-9) == pytest.approx(1e-9 + 1e-9 * math.log(2), rel=1e-3)


def test_crossing_that_never_happens_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        modelfit.crossing(time, np.zeros_like(time), 0.5, 0, 1e-6)


# all 992 code transitions

def test_eulerian_sequence_holds_every_transition_once():
    codes = modelfit.eulerian_codes()
    pairs = modelfit.transitions(codes)
    assert len(codes) == 993 and len(pairs) == 992
    assert len(set(pairs)) == 992
    assert all(a != b and 0 <= a < 32 and 0 <= b < 32 for a, b in pairs)
    modelfit.check_all_pairs(pairs)


def test_a_missing_or_repeated_transition_is_refused():
    pairs = modelfit.transitions(modelfit.eulerian_codes())
    with pytest.raises(ValueError):
        modelfit.check_all_pairs(pairs[:-1])
    with pytest.raises(ValueError):
        modelfit.check_all_pairs(pairs[:-1] + [pairs[0]])


def test_transition_settling_of_first_order_steps():
    codes, first, slot, tau, delay = [0, 31, 5, 6], 100e-9, 200e-9, 4e-9, 1e-9
    time = np.linspace(0, first + 3 * slot, 60001)
    value = np.full_like(time, 0.665)
    level = 0.665
    for i, code in enumerate(codes[1:]):
        start = first + i * slot + delay
        new = 0.665 + code * 0.47 / 31
        after = time >= start
        value[after] = new + (level - new) * np.exp(-(time[after] - start) / tau)
        level = new
    settled = modelfit.transition_settling(time, value, codes, first, slot, 0.0, 5e-3)
    assert [(a, b) for a, b, _ in settled] == [(0, 31), (31, 5), (5, 6)]
    for (a, b, seconds) in settled:
        step = abs(b - a) * 0.47 / 31
        assert seconds == pytest.approx(delay + tau * math.log(step / 5e-3), rel=2e-3)


def test_transition_settling_refuses_a_short_record():
    codes = [0, 31, 0]
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(ValueError):
        modelfit.transition_settling(time, np.zeros_like(time), codes, 100e-9, 200e-9, 0.0, 5e-3)


# the bench's data files

def test_garbled_data_file_raises(tmp_path):
    path = tmp_path / "model_sweep.dat"
    path.write_text("time v(out)\n0 0.665\n1e-9 0.66x\n2e-9 0.665\n")
    with pytest.raises(SpiceOutputError):
        model.read_wave(path, ["v(out)"], min_rows=1)


def test_truncated_data_file_raises(tmp_path):
    path = tmp_path / "model_sweep.dat"
    path.write_text("time v(out)\n0 0.665\n1e-9\n")
    with pytest.raises(SpiceOutputError):
        model.read_wave(path, ["v(out)"], min_rows=1)


def test_time_running_backwards_raises(tmp_path):
    path = tmp_path / "model_sweep.dat"
    path.write_text("time v(out)\n0 0.665\n2e-9 0.665\n1e-9 0.665\n")
    with pytest.raises(ValueError):
        model.read_wave(path, ["v(out)"], min_rows=1)


def test_bit_sources_step_every_bit_at_its_edges():
    text = model.bit_sources([0, 31, 16], 100e-9, 200e-9, 1.8).replace("\n+ ", " ")
    sources = text.split("Vc")[1:]
    assert len(sources) == 5
    # bit 4 rises at the first edge and stays; bit 0 rises and falls
    assert "1e-07 0 1.002e-07 1.8" in sources[4] and "3e-07" not in sources[4]
    assert "3e-07 1.8 3.002e-07 0" in sources[0]
