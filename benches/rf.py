import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, rf, sim  # noqa: E402


def main():
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])

    figures = sim.run(sim.deck("rf_pass.sp", folder, "rf_pass.sp", [f".param celsius={corner['temp']}"]))
    network = rf.two_port(folder / "forward.txt", folder / "reverse.txt")
    network.write_touchstone(str(folder / "lna"))

    results = calibration.frozen_figures(first, figures)
    results.update(rf.figures(network, *rf.noise_figure_db(folder / "noise.txt")))
    margin = rf.stability_figures(rf.two_port(folder / "margin_forward.txt", folder / "margin_reverse.txt"))
    results.update({f"ground_margin_{name}": value for name, value in margin.items()})
    return results


if __name__ == "__main__":
    sim.bench_main(main, "rf")
