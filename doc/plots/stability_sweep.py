"""Writes doc/plots/stability_sweep.png from the rf bench folders of a sign-off run.

Run after `make check`: .venv/bin/python doc/plots/stability_sweep.py build/signoff/luaten/spec/rf
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from luaten import rf  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "crossed_slow_hot", "crossed_fast_cold")
DETAIL = "crossed_fast_cold"


def sweep(folder):
    return {name: rf.two_port(folder / f"{stem}_forward.txt", folder / f"{stem}_reverse.txt")
            for name, stem in rf.sweep_cases()}


def main(runs):
    figure, (lowest, cases) = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        networks = sweep(runs / corner)
        frequency = networks["nominal"].f / 1e9
        lowest.plot(frequency, np.min([network.stability for network in networks.values()], axis=0), label=corner)
        if corner == DETAIL:
            for name, network in networks.items():
                style = "-" if name in ("nominal", "package_half", "package_double") else ":"
                cases.plot(frequency, network.stability, ls=style, lw=1, label=name if style == "-" else None)

    for axes in (lowest, cases):
        axes.axhline(1, color="k", lw=0.8)
        axes.axvspan(24, 40, color="0.92")
        axes.set(xscale="log", yscale="log", xlabel="frequency (GHz)", xlim=(0.05, 200), ylim=(0.5, 1e5))
    lowest.set(ylabel="Rollett K", title="lowest K over the 17 passes")
    cases.set(title=f"each pass at {DETAIL} (groups dotted)")
    lowest.legend(fontsize=7)
    cases.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=110)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]))
