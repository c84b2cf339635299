import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, linearity, sim  # noqa: E402

# each tone's input power: the lower in the range where the products rise three times as fast as the
# tones, the higher to show the slope
TWO_TONE_DBM = (-46, -40)


def main():
    """Input P1dB and two-tone IIP3 at 32 GHz into 50 ohm, on transistors, with the codes that the
    calibration pass finds at the corner frozen."""
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])
    results = {f"code{stage}": code for stage, code in zip(calibration.STAGES, first["codes"])}
    results["celsius"] = float(corner["temp"])
    results.update(linearity.compression(folder, corner))
    runs = [linearity.two_tone(folder, corner, power) for power in TWO_TONE_DBM]
    for power, run in zip(TWO_TONE_DBM, runs):
        results.update({f"{name}_m{abs(power)}": value for name, value in run.items()})
    low, high = runs
    results["iip3_dbm"] = low["iip3_dbm"]
    step = TWO_TONE_DBM[1] - TWO_TONE_DBM[0]
    results["im3_slope"] = (max(high["im3_low_dbm"], high["im3_high_dbm"])
                            - max(low["im3_low_dbm"], low["im3_high_dbm"])) / step
    results["iip3_over_ip1db_db"] = results["iip3_dbm"] - results["ip1db_dbm"]
    return results


if __name__ == "__main__":
    sim.bench_main(main, "linearity")
