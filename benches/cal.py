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
    path = sim.deck("tone_pass.sp", folder, "tone_pass.sp", lines)
    figures = sim.run(path)
    frozen = sim.need(figures, "replica1_op", "replica2_op", "replica3_op")
    ratios = [rf / (8 * replica) for rf, replica in zip(sim.need(figures, "rf1_op", "rf2_op", "rf3_op"), frozen)]
    time, source, output = tone.read_columns(folder / "tone.txt", 3)

    for stage, code in zip(calibration.STAGES, first["codes"]):
        print(f"code{stage} = {code}")
    for stage, ratio in zip(calibration.STAGES, ratios):
        print(f"rf_to_replica{stage} = {ratio:.5f}")
    print(f"cycles = {first['cycles']:.0f}")
    print(f"replica_error_pct = {calibration.replica_error_pct(first):.4f}")
    print(f"pass_agreement_pct = {calibration.agreement_pct(first['replicas'], frozen):.4f}")
    print(f"power_mw = {first['power_mw']:.4f}")
    print(f"gain_32g_db = {tone.gain_db(time, source, output, TONE_HZ, PERIODS):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"cal bench: {failure}", file=sys.stderr)
        sys.exit(1)
