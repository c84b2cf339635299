import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|timestep too small|simulation\(s\) aborted|"
                     r"^.*\bfailed!.*$|no such vector|^Undefined parameter.*$|Unable to open.*$")
# "name = value", or a measure's "name = value from= ... to= ..."
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:from|to|at)=\s*\S+)*\s*$")


class SimulationError(RuntimeError):
    pass


def run_folder():
    """The folder that the sign-off tool gives a command bench to work in."""
    try:
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff") from None


def environment():
    """The run folder, the corner and the netlists that the sign-off tool hands to a command bench."""
    folder = run_folder()
    try:
        corner = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "vdd", "temp", "vlogic")}
        header, netlist = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
    corner["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return folder, corner, header, netlist


def deck(template, folder, name, lines=()):
    """Copy a bench deck into the run folder, with the project root filled in and lines put after its title."""
    text = (ROOT / "benches" / template).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    path = folder / name
    path.write_text("\n".join([title, *lines, body]))
    return path


def run(path):
    """Run one deck in its own folder and return the figures that it printed."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (bad := FAILURE.search(text)):
        reason = bad.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{path.name} failed ({reason[:160]}); see {log}")
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def need(figures, *names):
    if missing := [name for name in names if name not in figures]:
        raise SimulationError(f"the simulation printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def bench_main(measure, name):
    """Run a command bench: its figures on stdout, and a non-zero exit with the reason when it fails."""
    try:
        report(measure())
    except (SimulationError, ValueError, OSError) as failure:
        print(f"{name} bench: {failure}", file=sys.stderr)
        sys.exit(1)


TEMPERATURE = re.compile(r"(?m)^Doing analysis at TEMP = ([-+]?\d+\.?\d*)")


def simulated_temperatures(log):
    """Every temperature at which ngspice reports that it ran an analysis, from its log."""
    found = [float(value) for value in TEMPERATURE.findall(pathlib.Path(log).read_text(errors="replace"))]
    if not found:
        raise SimulationError(f"{log} names no analysis temperature")
    return found


HEADER = ".include header.spice"


def run_at_temperature(folder, template, name, celsius, lines=()):
    """Run a deck at a temperature of its own, set after the corner's header, and check its log for it."""
    path = deck(template, folder, name, [f".param celsius={celsius:g}", *lines])
    text = path.read_text()
    if HEADER not in text:
        raise SimulationError(f"{template} includes no {HEADER}")
    # ngspice keeps the last .temp and ignores .options temp against it, so this one follows the header
    setting = path.with_name(f"{path.stem}_temperature.spice")
    setting.write_text(f".temp {celsius:g}\n")
    path.write_text(text.replace(HEADER, f"{HEADER}\n.include {setting.name}", 1))
    figures = run(path)
    used = set(simulated_temperatures(path.with_suffix(".log")))
    if used != {float(celsius)}:
        raise SimulationError(f"{name} ran at {sorted(used)} C, not at {celsius:g} C")
    return figures
