import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, rf, sim  # noqa: E402

HEADER = ".include header.spice"


def at_far_end(folder, template, name, far):
    """A frozen deck whose temperature is moved to the far end after the corner's header."""
    path = sim.deck(template, folder, name, [f".param celsius={far}"])
    text = path.read_text()
    if HEADER not in text:
        raise sim.SimulationError(f"{template} includes no {HEADER}")
    # ngspice keeps the last .temp and ignores .options temp against it, so the far one follows the header
    path.write_text(text.replace(HEADER, f"{HEADER}\n.include far_temperature.spice", 1))
    figures = sim.run(path)
    used = set(sim.simulated_temperatures(path.with_suffix(".log")))
    if used != {far}:
        raise sim.SimulationError(f"{name} ran at {sorted(used)} C, not at {far} C")
    return figures


def main():
    folder, corner, _, _ = sim.environment()
    far = calibration.far_end(corner["temp"])
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])
    (folder / "far_temperature.spice").write_text(f".temp {far:g}\n")

    currents = at_far_end(folder, "hold_op.sp", "hold_op.sp", far)
    replicas = sim.need(currents, *(f"replica{stage}_op" for stage in calibration.STAGES))
    iptat, = sim.need(currents, "iptat_op")
    figures = at_far_end(folder, "rf_pass.sp", "hold_rf_pass.sp", far)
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
