import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, linearity, sim  # noqa: E402


def main():
    folder, corner, _, _ = sim.environment()
    first = calibration.calibrate(folder, corner)
    calibration.tie_codes(folder, first["codes"])
    return linearity.compression(folder, corner)


if __name__ == "__main__":
    sim.bench_main(main, "p1db")
