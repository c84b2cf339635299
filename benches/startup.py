import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, sim  # noqa: E402

# iptat 2 us ahead of enable, enable together with iptat, and everything from a supply ramp
CASES = {
    "iptat_lead": {**calibration.SETTLED_START, "t_reset": 0.5e-6, "t_enable": 2.5e-6, "t_iptat": 0.5e-6, "trace": 1},
    "enable_with_iptat": {**calibration.SETTLED_START, "t_reset": 0.5e-6, "t_enable": 2.5e-6, "t_iptat": 2.5e-6},
    "supply_ramp": {**calibration.SETTLED_START, "t_supply": 5e-6, "t_iptat": 1e-12, "t_iptat_rise": 5e-6,
                    "t_reset": 6e-6, "t_enable": 8e-6},
}
PARAMETER = re.compile(r"(\w+)=(\S+)")


def corner_of(folder):
    """Temperature and logic supply from the .param line of a header written by make blocks."""
    line = next(line for line in (folder / "header.spice").read_text().splitlines() if line.startswith(".param"))
    values = dict(PARAMETER.findall(line))
    return {"temp": values["celsius"], "vlogic": values["vlogic"]}


def main():
    folder = pathlib.Path(sys.argv[1]).resolve()
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    corner = corner_of(folder)
    for case in sys.argv[2:] or CASES:
        try:
            result = calibration.calibrate(folder, corner, CASES[case], f"{case}.sp")
        except sim.SimulationError as failure:
            print(f"{case}: stopped, {failure}")
            continue
        codes = " ".join(str(code) for code in result["codes"])
        print(f"{case}: cycles {result['cycles']:g}, codes {codes}, "
              f"replica error {calibration.replica_error_pct(result):.2f}%, power {result['power_mw']:.1f} mW")


if __name__ == "__main__":
    main()
