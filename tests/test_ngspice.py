"""The one place that runs ngspice for the command benches: its deck, its log check, and the
corners it takes from the locked limits file."""

import os
import stat

import pytest

from rigtap import models, ngspice
from rigtap.spiceio import SpiceOutputError


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "  error on line 12", "Fatal error: no memory",
                                  "tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                                  "wrdatx: no such command"])
def test_an_error_line_voids_the_run(line):
    assert ngspice.errors(f"Circuit: x\n{line}\nDone\n") == [line.strip()]


def test_a_clean_log_has_no_error():
    assert ngspice.errors("Circuit: x\nNote: Simulation executed from .control section\nwarning: vdd has no DC value\n") == []


def test_the_run_deck_holds_header_cells_lines_params_and_bench_in_order():
    text = ngspice.deck_text("title", "bench/span.sp", {"read3": 1, "trim": 15}, [".temp 27"],
                             header="/h/header.spice", netlist="/n/cells.spice")
    lines = text.split("\n")
    assert lines[:6] == ["* title", ".include /h/header.spice", ".include /n/cells.spice", ".temp 27",
                         ".param read3=1", ".param trim=15"]
    assert lines[6] == f".include {ngspice.ROOT / 'bench/span.sp'}"
    assert "/n/" not in ngspice.deck_text("t", "bench/span.sp", header="/h", netlist="")


def fake_ngspice(tmp_path, monkeypatch, log, status=0):
    """An ngspice on PATH that prints LOG and exits with STATUS."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_clean_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: x\nDone")
    log = ngspice.run(tmp_path / "run.sp", "* x\n.end\n", converged=True)
    assert log == tmp_path / "run.log" and "Done" in log.read_text()
    assert (tmp_path / "run.sp").read_text() == "* x\n.end\n"


@pytest.mark.parametrize("log, status", [("Error: no such vector v(out)", 0), ("Circuit: x", 1)])
def test_an_error_or_a_failed_exit_raises(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path / "run.sp", "* x\n.end\n")


def test_an_unsolved_operating_point_raises_where_asked(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: gmin stepping failed\nTransient op started")
    ngspice.run(tmp_path / "a.sp", "* x\n.end\n")
    with pytest.raises(SpiceOutputError):
        ngspice.run(tmp_path / "b.sp", "* x\n.end\n", converged=True)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        ngspice.run(tmp_path / "run.sp", "* x\n.end\n")


# corners, defined once in the locked limits file

def test_the_corners_are_the_locked_limits_file_s_in_its_order():
    assert list(models.CORNERS) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert models.CORNERS["tt"] == ("tt", 1.8, 27, "nom", "res_typical__cap_typical")
    assert models.CORNERS["ss_hot"] == ("ss", 1.62, 85, "high", "res_high__cap_high")


@pytest.mark.parametrize("text", [
    'kind = "models"\n',                                                                      # no corner
    '[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.62\ntemp = 85\nres = "high"\ncap = "low"\n',   # res and cap apart
])
def test_a_limits_file_without_usable_corners_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SystemExit):
        models.locked_corners(path)
