import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, rf, sim  # noqa: E402


def main():
    folder, corner, _, _ = sim.environment()
    far = calibration.far_end(corner["temp"])
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])

    currents = sim.run_at_temperature(folder, "hold_op.sp", "hold_op.sp", far)
    replicas = sim.need(currents, *(f"replica{stage}_op" for stage in calibration.STAGES))
    iptat, = sim.need(currents, "iptat_op")
    figures = sim.run_at_temperature(folder, "rf_pass.sp", "hold_rf_pass.sp", far)
    network = rf.two_port(folder / "forward.txt", folder / "reverse.txt")

    results = calibration.frozen_figures(first, figures)
    results["replica_change_pct"] = results.pop("pass_agreement_pct")
    results["calibration_temp_c"] = float(corner["temp"])
    results["far_temp_c"] = far
    results["calibration_error_pct"] = calibration.replica_error_pct(first)
    results["replica_error_pct"] = calibration.replica_error_pct({"replicas": replicas, "iptat": iptat})
    radio = rf.figures(network, *rf.noise_figure_db(folder / "noise.txt"))
    results.update({name: radio[name] for name in ("s21_min_db", "s21_32g_db", "nf_max_db", "s11_max_db")})
    return results


if __name__ == "__main__":
    sim.bench_main(main, "hold")
