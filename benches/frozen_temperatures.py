import csv
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luaten import frozen, model, sim  # noqa: E402

CODES = (34, 34, 34)
TEMPERATURES = (-40.0, -6.5, 27.0, 66.0, 105.0)


def main():
    """S21 at 32 GHz with every code at 34, at temperatures across the range, from the netlists of a model bench run.

    usage: frozen_temperatures.py MODEL_RUN OUTPUT_FOLDER, where MODEL_RUN holds the header.spice and cells.spice
    that signoff wrote for the model bench at one corner (the extracted core among them)"""
    source, output = (pathlib.Path(argument).resolve() for argument in sys.argv[1:3])
    output.mkdir(parents=True, exist_ok=True)
    if not (pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit").is_file():
        raise sim.SimulationError("SPICE_USERINIT_DIR names no folder with a .spiceinit; run make frozen-points")
    netlists = (source / "header.spice", source / "cells.spice")
    rows = []
    for celsius in TEMPERATURES:
        point, = frozen.simulate(output, netlists, f"frozen_{celsius:g}", celsius, [(CODES, True)])
        rows.append({"celsius": celsius, "s21_32g_db": float(point["s21_db"][model.FREQUENCIES_GHZ.index(32)])})
    with open(output / "frozen.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['celsius']:g} C: S21 at 32 GHz {row['s21_32g_db']:.3f} dB")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"frozen temperatures: {failure}", file=sys.stderr)
        sys.exit(1)
