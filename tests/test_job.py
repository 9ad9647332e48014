"""rigtap.job: a run that fails or prints no figure fails the job."""

import pytest

from rigtap import job


def test_figures_read_name_number_lines_only():
    text = "err_lsb = 0.0620697\nworst_code = 3\nTotal analysis time (seconds) = 1.2\ntail = 2e-5 at= 1e-9\nbad = nan\n"
    assert job.figures(text) == {"err_lsb": pytest.approx(0.0620697), "worst_code": 3}


def settings(tmp_path, extracted=True):
    core = {"name": "core", "schematic": ["netlist/core.spice"]}
    if extracted:
        core["extracted"] = str(tmp_path / "core_merged.spice")
    return {"library": {"cells": ["bias"], "schematic": "netlist/{cell}.spice"}, "cell": [core]}


def test_cells_name_the_core_netlist(tmp_path):
    (tmp_path / "core_merged.spice").write_text("* core\n")
    extracted = job.cells_file(settings(tmp_path), schematic=False)
    assert "core as its extracted layout" in extracted.split("\n")[0]
    assert str(tmp_path / "core_merged.spice") in extracted
    schematic = job.cells_file(settings(tmp_path), schematic=True)
    assert "core as its schematic" in schematic.split("\n")[0] and "netlist/core.spice" in schematic


def test_cells_without_the_extraction_fail(tmp_path):
    with pytest.raises(job.JobError, match="make extract"):
        job.cells_file(settings(tmp_path), schematic=False)


@pytest.mark.parametrize("command", ["echo 'figure = 1'; exit 3", "echo 'nothing measured'"])
def test_a_command_that_fails_or_prints_no_figure_fails(tmp_path, command):
    bench = {"name": "probe", "command": command}
    with pytest.raises(job.JobError):
        job.run(bench, tmp_path, "tt", None, tmp_path / "cells.spice", {"PDK_ROOT": "/nokit", "PATH": "/usr/bin:/bin"})


def test_a_command_figure_is_returned(tmp_path):
    bench = {"name": "probe", "command": "echo \"corner $SIGNOFF_CORNER\"; echo 'figure = 1.5'"}
    found = job.run(bench, tmp_path, "ss_cold", 15, tmp_path / "cells.spice", {"PDK_ROOT": "/nokit", "PATH": "/usr/bin:/bin"})
    assert found == {"figure": 1.5}
    assert (tmp_path / "spec" / "probe" / "ss_cold_trim_15.0" / "command.log").read_text().startswith("corner ss_cold")


def test_a_deck_without_a_post_gives_its_printed_figures(tmp_path, monkeypatch):
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"p_mw = 0.83\"\n.endc\n.end\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setattr(job, "header", lambda corner, trim: "")
    monkeypatch.setattr(job, "ROOT", tmp_path)
    bench = {"name": "probe", "deck": "probe.sp"}
    found = job.run(bench, tmp_path, "tt", None, tmp_path / "cells.spice", {"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert found == {"p_mw": pytest.approx(0.83)}
