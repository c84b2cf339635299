import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, sim, tone  # noqa: E402

TONE_HZ = 32e9
PERIODS = 16
POWERS_DBM = [-40, -32, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10]


def main():
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])

    gains, results = [], {}
    for power in POWERS_DBM:
        lines = [f".param celsius={corner['temp']}", f".param amplitude={tone.incident_volts(power):.6g}"]
        path = sim.deck("tone_pass.sp", folder, f"tone_m{abs(power)}.sp", lines)
        sim.run(path)
        time, source, output = tone.read_columns(folder / "tone.txt", 3)
        gains.append(tone.gain_db(time, source, output, TONE_HZ, PERIODS))
        results[f"sweep_gain_m{abs(power)}"] = gains[-1]
        if gains[0] - gains[-1] > 1.5:
            break

    results["ip1db_dbm"] = tone.compression_point(POWERS_DBM[:len(gains)], gains)
    return results


if __name__ == "__main__":
    sim.bench_main(main, "p1db")
