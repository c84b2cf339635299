import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import flow, sim  # noqa: E402


def main():
    folder = sim.run_folder()
    work = folder / "flow"
    log = folder / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run([str(sim.ROOT / "flow" / "run.sh"), str(work)], stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise sim.SimulationError(f"the flow stopped with exit code {done.returncode}; see {log}")

    return flow.figures(work)


if __name__ == "__main__":
    sim.bench_main(main, "flow")
