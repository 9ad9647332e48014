import pytest

from rigtap import fingers

NFET = "sky130_fd_pr__nfet_01v8_lvt"


def finger(name, drain, source, area_d, area_s, gate="g", width=1.88):
    return (f"{name} {drain} {gate} {source} vss {NFET} ad={area_d} pd={2 * area_d} "
            f"as={area_s} ps={2 * area_s} w={width} l=0.15")


def parse(line):
    fields = line.split()
    return fields[1:5], {key: float(value) for key, value in (f.split("=") for f in fields[6:])}


def test_fingers_in_alternating_orientation_merge_with_areas_per_net():
    lines = [".subckt core a b g vss",
             finger("X1", "a", "b", 0.58, 0.31),
             finger("X2", "b", "a", 0.31, 0.31),
             finger("X3", "a", "b", 0.31, 0.58),
             "C1 a vss 1f", ".ends"]
    merged = fingers.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1
    nodes, params = parse(devices[0])
    assert nodes == ["a", "g", "b", "vss"]
    assert params["nf"] == 3 and params["w"] == pytest.approx(5.64)
    assert params["ad"] == pytest.approx(0.58 + 0.31 + 0.31)    # every area on net a
    assert params["as"] == pytest.approx(0.31 + 0.31 + 0.58)
    assert params["pd"] == pytest.approx(2 * 1.20)
    assert "C1 a vss 1f" in merged and merged[-1] == ".ends"


def test_devices_on_other_gates_or_widths_stay_apart():
    lines = [finger("X1", "a", "b", 0.3, 0.3), finger("X2", "a", "b", 0.3, 0.3, gate="h"),
             finger("X3", "a", "b", 0.3, 0.3, width=2.5)]
    assert len([line for line in fingers.merge(lines) if line.startswith("X")]) == 3


def test_a_shorted_device_passes_through():
    line = finger("X1", "a", "a", 0.3, 0.3)
    assert fingers.merge([line]) == [line]


def test_a_garbled_device_line_fails():
    with pytest.raises(ValueError):
        fingers.merge([f"X1 a g b vss {NFET} ad=0.3 pd=1 as=0.3 ps=1 w=1.88"])
    with pytest.raises(ValueError):
        fingers.merge([f"X1 a g b vss {NFET} ad=0.3 pd=1 as=0.3 ps=1 w=1.88 l=0.15 junk"])
