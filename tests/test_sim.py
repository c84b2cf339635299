import shutil
import subprocess

import pytest

from luaten import sim


def run_divider(folder, lines):
    deck = "\n".join(["divider", *lines, "r1 in out 1k", "r2 out 0 1k", "v1 in 0 1", ".op", ".end", ""])
    (folder / "divider.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    log = folder / "divider.log"
    with open(log, "w") as out:
        subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT, check=True)
    return log


def test_temperature_of_the_analysis(tmp_path):
    assert sim.simulated_temperatures(run_divider(tmp_path, [".temp -40"])) == [-40]


def test_a_later_temp_line_wins(tmp_path):
    assert sim.simulated_temperatures(run_divider(tmp_path, [".temp -40", ".options temp=27", ".temp 105"])) == [105]


def test_a_log_without_an_analysis_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("Circuit: divider\nError: no such vector\n")
    with pytest.raises(sim.SimulationError):
        sim.simulated_temperatures(log)


def deck_with_header(root, body):
    (root / "benches").mkdir()
    (root / "benches" / "divider.sp").write_text("divider\n" + body + "r1 in out 1k\nr2 out 0 1k\nv1 in 0 1\n.op\n.end\n")
    folder = root / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(".temp 27\n")
    return folder


def test_a_deck_runs_at_its_own_temperature(tmp_path, monkeypatch):
    folder = deck_with_header(tmp_path, ".include header.spice\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    sim.run_at_temperature(folder, "divider.sp", "divider.sp", -40.0)
    assert sim.simulated_temperatures(folder / "divider.log") == [-40]
    assert ".param celsius=-40" in (folder / "divider.sp").read_text()


def test_a_deck_without_the_header_fails(tmp_path, monkeypatch):
    folder = deck_with_header(tmp_path, "")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimulationError, match="header"):
        sim.run_at_temperature(folder, "divider.sp", "divider.sp", 105.0)
