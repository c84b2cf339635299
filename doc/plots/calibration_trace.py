"""Writes doc/plots/calibration_trace.png from the trace of a start-up pass.

Run after `make startup`: .venv/bin/python doc/plots/calibration_trace.py build/startup/tt/trace.txt
"""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BITS = [f"v(code1_{bit})" for bit in range(6)]


def read_trace(path):
    lines = [line.split() for line in open(path) if line.strip()]
    names, rows = lines[0], np.array(lines[1:], dtype=float)
    return {name: rows[:, column] for column, name in enumerate(names)}


def main(path):
    trace = read_trace(path)
    time = trace["time"]
    half = 0.5 * trace["v(enable)"].max()
    enable = time[np.argmax(trace["v(enable)"] > half)]
    shown = time > enable - 0.2e-6
    cycles = (time[shown] - enable) / 20e-9
    code = sum((trace[name][shown] > half).astype(int) << bit for bit, name in enumerate(BITS))

    figure, (volts, codes) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    volts.plot(cycles, 1e3 * trace["v(xana.vs1)"][shown], label="vs1")
    volts.plot(cycles, 1e3 * trace["v(xana.vt1)"][shown], label="vt1")
    strobes = cycles[np.flatnonzero(np.diff((trace["v(cmp_clk)"][shown] > half).astype(int)) > 0)]
    for strobe in strobes:
        volts.axvline(strobe, color="0.8", lw=0.8)
    volts.set(ylabel="mV", title="stage 1 sense and target, strobes in grey")
    volts.legend(fontsize=8)
    codes.step(cycles, code, where="post")
    done = cycles[np.argmax(trace["v(done)"][shown] > half)]
    codes.axvline(done, color="k", ls="--", lw=0.8)
    codes.set(xlabel="clock cycles after enable", ylabel="code1", ylim=(-2, 66))
    for axis in (volts, codes):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]))
