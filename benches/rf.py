import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, rf, sim  # noqa: E402


def main():
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])

    temperature = [f".param celsius={corner['temp']}"]
    figures = sim.run(sim.deck("rf_pass.sp", folder, "rf_pass.sp", temperature))
    network = rf.two_port(folder / "forward.txt", folder / "reverse.txt")
    network.write_touchstone(str(folder / "lna"))

    results = calibration.frozen_figures(first, figures)
    results.update(rf.figures(network, *rf.noise_figure_db(folder / "noise.txt")))
    results.update(calibration.device_points(figures))

    sim.run(sim.deck("sweep_pass.sp", folder, "sweep_pass.sp", temperature))
    sweep, worst_k, worst_delta = rf.sweep_figures(folder)
    results.update(sweep)
    print(f"lowest K of the sweep in case {worst_k}, highest |delta| in case {worst_delta}")

    # every inductance doubled, judged over the band of the locked stability rows
    doubled = rf.two_port(folder / "sweep_package_scale_2_forward.txt", folder / "sweep_package_scale_2_reverse.txt")
    margin = rf.stability_figures(doubled)
    results.update({f"ground_margin_{name}": value for name, value in margin.items()})

    sim.run(sim.deck("board_pass.sp", folder, "board_pass.sp", temperature))
    results.update(rf.board_figures(rf.two_port(folder / "board_forward.txt", folder / "board_reverse.txt")))
    return results


if __name__ == "__main__":
    sim.bench_main(main, "rf")
