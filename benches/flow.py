import os
import pathlib
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import flow, sim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise sim.SimulationError("SIGNOFF_DIR is not set; run the bench through signoff") from None

    work = folder / "flow"
    log = folder / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise sim.SimulationError(f"the flow stopped with exit code {done.returncode}; see {log}")

    results = flow.figures(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["wall_s"] = time.monotonic() - start
    results["cpu_s"] = usage.ru_utime + usage.ru_stime
    return results


if __name__ == "__main__":
    sim.bench_main(main, "flow")
