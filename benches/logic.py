import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import sim  # noqa: E402

SOURCES = ["model/luaten_params.sv", "model/luaten_model.sv", "rtl/cal_sar.sv"]
TESTBENCHES = {"cal_sar_tb": "failures", "cal_sar_reset_tb": "unknown_outputs"}


def run_testbench(folder, top, figure, sources):
    """Compile one testbench from source into the run folder, run it and return its figure."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    with open(log, "w") as out:
        built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                               stdout=out, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise sim.SimulationError(f"iverilog failed on {top}; see {log}")
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")

    # the testbench's own lines, so that each failing check is printed with the figure
    for line in text.splitlines():
        if not sim.FIGURE.match(line):
            print(f"{top}: {line}")

    if ran.returncode != 0:
        raise sim.SimulationError(f"{top} exited with code {ran.returncode}; see {log}")
    values = [float(value) for name, value in sim.FIGURE.findall(text) if name == figure]
    if len(values) != 1:
        raise sim.SimulationError(f"{top} printed {figure} {len(values)} times; see {log}")
    return values[0]


def main():
    folder = sim.run_folder()
    figures = {}
    for top, figure in TESTBENCHES.items():
        sources = [sim.ROOT / path for path in [*SOURCES, f"rtl/{top}.sv"]]
        figures[figure] = run_testbench(folder, top, figure, sources)
    return figures


if __name__ == "__main__":
    sim.bench_main(main, "logic")
