"""Writes doc/plots/rf_curves.png from the rf bench folders of a sign-off run.

Run after `make check` or `make tt`: .venv/bin/python doc/plots/rf_curves.py build/signoff/luaten/spec/rf
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from luaten import rf  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "crossed_slow_hot", "crossed_fast_cold")


def main(runs):
    figure, (gain, noise) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        folder = runs / corner
        network = rf.two_port(folder / "forward.txt", folder / "reverse.txt")
        frequency, noise_db = rf.noise_figure_db(folder / "noise.txt")
        line, = gain.plot(network.f / 1e9, network.s_db[:, 1, 0], label=f"S21 {corner}")
        gain.plot(network.f / 1e9, network.s_db[:, 0, 0], ls="--", color=line.get_color())
        noise.plot(frequency / 1e9, noise_db, label=corner)

    gain.axvspan(24, 40, color="0.92")
    gain.set(xlabel="frequency (GHz)", ylabel="dB", title="S21 (solid) and S11 (dashed)", ylim=(-30, 30))
    noise.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="noise figure, 50 ohm source")
    gain.legend(fontsize=7)
    noise.legend(fontsize=7)
    for axis in (gain, noise):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]))
