"""Writes doc/plots/linearity.png from the runs of make linearity.

Run after `make linearity`: .venv/bin/python doc/plots/linearity.py build/linearity
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from luaten import linearity, sim  # noqa: E402

CORNERS = ("slow_cold", "tt", "slow_hot", "fast_cold")


def record(runs, corner):
    text = (runs / corner / "spec" / "linearity" / corner / "command.log").read_text()
    return {name.lower(): float(value) for name, value in sim.FIGURE.findall(text)}


def main(runs):
    figure, (gain, swing) = plt.subplots(1, 2, figsize=(9, 3.4), sharex=True)
    for corner in CORNERS:
        figures = record(runs, corner)
        powers = [power for power in linearity.POWERS_DBM if f"sweep_gain_m{abs(power)}" in figures]
        line, = gain.plot(powers, [figures[f"sweep_gain_m{abs(power)}"] for power in powers], "o-", ms=3, label=corner)
        gain.axvline(figures["ip1db_dbm"], color=line.get_color(), ls=":", lw=1)
        swing.plot(powers, [figures[f"output_cb_vcb_low_m{abs(power)}"] for power in powers], "o-", ms=3,
                   color=line.get_color(), label=corner)
    gain.set(xlabel="input power (dBm)", ylabel="gain at 32 GHz (dB)", title="gain, input P1dB dotted")
    swing.axhline(0, color="k", lw=0.8)
    swing.set(xlabel="input power (dBm)", ylabel="volts", title="output cascode collector-base, lowest")
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=110)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]))
