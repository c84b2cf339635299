import importlib.util
import shutil

import pytest

from luaten import sim

spec = importlib.util.spec_from_file_location("logic_bench", sim.ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")


def write_probe(folder, body):
    path = folder / "probe.sv"
    path.write_text(f"module probe;\n    initial begin\n{body}\n        $finish;\n    end\nendmodule\n")
    return [path]


def test_figure_is_read(tmp_path):
    sources = write_probe(tmp_path, '        $display("failures = 3");')
    assert logic.run_testbench(tmp_path, "probe", "failures", sources) == 3


def test_other_figures_are_not_taken(tmp_path):
    sources = write_probe(tmp_path, '        $display("unknown_outputs = 7");\n        $display("failures = 0");')
    assert logic.run_testbench(tmp_path, "probe", "unknown_outputs", sources) == 7


def test_missing_figure_fails(tmp_path):
    sources = write_probe(tmp_path, '        $display("failures: none");')
    with pytest.raises(sim.SimulationError, match="printed failures 0 times"):
        logic.run_testbench(tmp_path, "probe", "failures", sources)


def test_figure_printed_twice_fails(tmp_path):
    sources = write_probe(tmp_path, '        $display("failures = 0");\n        $display("failures = 2");')
    with pytest.raises(sim.SimulationError, match="2 times"):
        logic.run_testbench(tmp_path, "probe", "failures", sources)


def test_compile_error_fails(tmp_path):
    sources = write_probe(tmp_path, '        $display("failures = 0")')
    with pytest.raises(sim.SimulationError, match="iverilog failed"):
        logic.run_testbench(tmp_path, "probe", "failures", sources)


def test_fatal_run_fails(tmp_path):
    sources = write_probe(tmp_path, '        $display("failures = 0");\n        $fatal(1);')
    with pytest.raises(sim.SimulationError, match="exited with code"):
        logic.run_testbench(tmp_path, "probe", "failures", sources)
