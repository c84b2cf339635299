import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, kick, sim  # noqa: E402

# cascode bases of stages 1 to 3, then the cold ends of interstage, interstage2 and match_out
KICKS = ("cascode1", "cascode2", "cascode3", "feed1", "feed2", "feed3")
KICK_AT = 200e-12


def main():
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])

    results = {}
    for number, name in enumerate(KICKS, 1):
        lines = [f".param celsius={corner['temp']}", f".param kick={number}", f".param kick_at={KICK_AT:g}"]
        (folder / "kick.txt").unlink(missing_ok=True)
        sim.run(sim.deck("kick_pass.sp", folder, f"kick_{name}.sp", lines))
        time, output = kick.read_kick(folder / "kick.txt")
        results[f"kick_decay_{name}"] = kick.decay_ratio(time, output, KICK_AT)
    results["kick_decay_min"] = min(results.values())
    return results


if __name__ == "__main__":
    sim.bench_main(main, "kick")
