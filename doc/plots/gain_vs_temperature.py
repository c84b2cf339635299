"""Writes doc/plots/gain_vs_temperature.png: S21 at 32 GHz with frozen codes, model against transistors.

The model curves come from the records of `make records` (build/records/CORNER.csv). The filled transistor points
are typed in from the hold bench, which calibrates the whole circuit at one end of the temperature range and runs the
S-parameter pass at the other with the extracted stage cells, in the whole sign-off run on commit 3fd3101
(rows hold_s21_32g_lowest and hold_s21_32g_highest at slow_cold and fast_cold, temp=-40 and 105).
The open points are the frozen runs of `make frozen-points` (build/frozen/CORNER/frozen.csv), every code at 34 and
the extracted stage cells, at five temperatures.

Run: .venv/bin/python doc/plots/gain_vs_temperature.py build/records build/frozen doc/plots/gain_vs_temperature.png
"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# process and supply of the records, and the hold bench's S21 at 32 GHz at the far temperature (dB)
CURVES = {
    "tt": ("tt, 1.5 V", {}),
    "slow_cold": ("ss, 1.425 V", {105.0: 23.677, -40.0: 22.058}),
    "fast_cold": ("ff, 1.575 V", {105.0: 23.637, -40.0: 21.102}),
}


def read_records(path):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{path}: no records")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def main(records, frozen, output):
    figure, axis = plt.subplots(figsize=(7.6, 3.4))
    for corner, (label, transistors) in CURVES.items():
        table = read_records(records / f"{corner}.csv")
        line, = axis.plot(table["celsius"], table["s21_32g_cold_db"],
                          label=f"model {label}, codes of -40 C ({int(table['cold_code'][0])})")
        axis.plot(table["celsius"], table["s21_32g_hot_db"], ls="--", color=line.get_color(),
                  label=f"model {label}, codes of 105 C ({int(table['hot_code'][0])})")
        if transistors:
            axis.plot(list(transistors), list(transistors.values()), "o", color=line.get_color(),
                      label=f"hold bench {label}, calibrated at the other end")
        points = read_records(frozen / corner / "frozen.csv")
        axis.plot(points["celsius"], points["s21_32g_db"], "o", mfc="none", ms=7, color=line.get_color(),
                  label=f"transistors {label}, codes tied at 34")

    axis.set(xlabel="temperature (C)", ylabel="S21 at 32 GHz (dB)", title="frozen codes over temperature")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*(pathlib.Path(argument) for argument in sys.argv[1:4]))
