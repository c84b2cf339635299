import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, sim, tone  # noqa: E402

TONE_HZ = 32e9
PERIODS = 16
SOURCE_DBM = -40


def main():
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])

    lines = [f".param celsius={corner['temp']}", f".param amplitude={tone.incident_volts(SOURCE_DBM):.6g}"]
    figures = sim.run(sim.deck("tone_pass.sp", folder, "tone_pass.sp", lines))
    time, source, output, _ = tone.read_columns(folder / "tone.txt", 4)

    results = calibration.frozen_figures(first, figures)
    results["cycles"] = first["cycles"]
    results["replica_error_pct"] = calibration.replica_error_pct(first)
    results["power_mw"] = first["power_mw"]
    results["gain_32g_db"] = tone.gain_db(time, source, output, TONE_HZ, PERIODS)
    return results


if __name__ == "__main__":
    sim.bench_main(main, "cal")
