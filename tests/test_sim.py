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
