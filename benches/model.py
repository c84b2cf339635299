import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import calibration, frozen, model, sim  # noqa: E402

MID, LOW, HIGH = frozen.MID, 0, 63
RF_SETS = [(LOW, LOW, LOW), (MID, MID, MID), (HIGH, HIGH, HIGH),
           (LOW, MID, MID), (HIGH, MID, MID), (MID, LOW, MID), (MID, HIGH, MID), (MID, MID, LOW), (MID, MID, HIGH)]
FAR_SETS = RF_SETS[:3]
# every bit alone on one of the three dacs
DAC_SETS = [(1, 2, 4), (8, 16, 32), (MID, MID, MID)]
CHECK_CODES = (22, 41, 53)
MODEL_SOURCES = ["model/luaten_model.sv", "model/model_check.sv"]


def second_temperature(celsius):
    """The other end of the range at the ends, and the hot end at the typical temperature."""
    celsius = float(celsius)
    return calibration.far_end(celsius) if celsius in (-40.0, 105.0) else 105.0


def fit(points, corner_celsius):
    """Every parameter of luaten_params, in SystemVerilog names, and the figures of the fit."""
    iptat = {point["celsius"]: point["iptat"] for point in points if "iptat" in point}
    measured = [point for point in points if point["celsius"] in iptat]
    at_corner = [point for point in measured if point["celsius"] == corner_celsius]
    operating = [point for point in measured if "vs" in point]
    if corner_celsius not in iptat or len(set(iptat)) < 2:
        raise sim.SimulationError("the fit needs operating points at two temperatures")

    # dac law at the corner, in units of iptat
    codes = [code for point in at_corner for code in point["codes"]]
    currents = [current / iptat[corner_celsius] for point in at_corner for current in point["idac"]]
    law = model.dac_law(codes, currents, 1.0)
    at_corner_mean = lambda quantity: float(np.mean([quantity(point) for point in at_corner]))
    sense_ratio = at_corner_mean(lambda point: np.mean(point["isense"] / point["idac"]))
    vb_ratio = at_corner_mean(lambda point: np.mean(point["ivb"] / point["idac"]))

    # temperature terms
    celsius = [point["celsius"] for point in measured]
    per_lsb = [np.mean(point["idac"] / (iptat[point["celsius"]] * dac_lsb(law, point["codes"])))
               for point in measured]
    lsb_per_iptat, lsb_tc = model.linear_tc(celsius, per_lsb)
    rf_to_replica, rf_tc = model.linear_tc(celsius, [np.mean(point["irf"] / (8 * point["irep"])) for point in measured])
    rsense, rsense_tc = model.linear_tc([point["celsius"] for point in operating],
                                        [np.mean(point["vs"] / point["isense"]) for point in operating])

    # the target as the dac current whose sense voltage equals vt
    target_lsb = float(np.mean([np.mean(point["vt"] * point["isense"] / point["vs"]) / sense_ratio
                                / (law["lsb_per_iptat"] * iptat[point["celsius"]])
                                for point in operating if point["celsius"] == corner_celsius]))

    groups = {
        "ptat reference": {"IPTAT_UA": 10.0, "TAU_VGN_NS": 170.0},
        "trim dac, in lsb of the dac": {
            "LSB_PER_IPTAT": lsb_per_iptat, "LSB_TC": lsb_tc, "FIXED_LSB": law["fixed_lsb"],
            **{f"BIT{bit}_LSB": law[f"bit{bit}_lsb"] for bit in range(model.BITS)}, "TARGET_LSB": target_lsb},
        "mirrors and sense resistors": {
            "SENSE_RATIO": sense_ratio, "VB_RATIO": vb_ratio, "RF_TO_REPLICA": rf_to_replica, "RF_TC": rf_tc,
            "RSENSE_OHM": rsense, "RSENSE_TC": rsense_tc, "TAU_SENSE_NS": 16.5},
        "comparator": {"DECISION_NS": 4.0},
    }

    radio = [point for point in points if "s21_db" in point]
    stage_ma = [point["irf"] * 1e3 for point in radio]
    temperatures = [point["celsius"] for point in radio]
    rms = {}
    for figure, label in (("s21", "gain"), ("nf", "noise figure")):
        terms = {}
        for column, ghz in enumerate(model.FREQUENCIES_GHZ):
            law_here, rms[f"{figure}_{ghz}g_fit_rms_db"] = model.rf_law(
                stage_ma, temperatures, [point[f"{figure}_db"][column] for point in radio])
            terms.update({f"{figure.upper()}_{ghz}G_{term.upper()}": value for term, value in law_here.items()})
        groups[f"{label} in dB against the log of each stage current over {model.NOMINAL_MA:g} mA "
               f"and the temperature from {model.REFERENCE_CELSIUS:g} C"] = terms

    figures = {
        "lsb_per_iptat": lsb_per_iptat, "lsb_tc_ppm": lsb_tc * 1e6, "fixed_lsb": law["fixed_lsb"],
        **{f"bit{bit}_lsb": law[f"bit{bit}_lsb"] for bit in range(model.BITS)},
        "target_lsb": target_lsb, "dac_dnl_max_lsb": model.dnl_lsb(law),
        "sense_ratio": sense_ratio, "vb_ratio": vb_ratio, "rf_to_replica": rf_to_replica,
        "rf_tc_ppm": rf_tc * 1e6, "rsense_ohm": rsense, "rsense_tc_ppm": rsense_tc * 1e6,
    }
    for figure in ("s21", "nf"):
        for term in model.RF_TERMS:
            figures[f"{figure}_32g_{term}"] = groups_value(groups, f"{figure.upper()}_32G_{term.upper()}")
    figures.update(rms)
    return groups, figures


def dac_lsb(law, codes):
    return np.array([law["fixed_lsb"] + sum(law[f"bit{bit}_lsb"] * level for bit, level in
                                             enumerate(model.bit_levels(code))) for code in codes])


def groups_value(groups, name):
    return next(parameters[name] for parameters in groups.values() if name in parameters)


def icarus(folder, codes, celsius):
    """S21 at 32 GHz from the model in Icarus, with the fitted package."""
    binary = folder / "model_check.vvp"
    sources = [str(folder / "luaten_params.sv"), *(str(sim.ROOT / source) for source in MODEL_SOURCES)]
    for command in (["iverilog", "-g2012", "-s", "model_check", "-o", str(binary), *sources],
                    ["vvp", "-n", str(binary), *(f"+code{stage}={code}" for stage, code in zip((1, 2, 3), codes)),
                     f"+celsius={celsius:g}"]):
        done = subprocess.run(command, capture_output=True, text=True)
        with open(folder / "icarus.log", "a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise sim.SimulationError(f"{command[0]} failed; see {folder / 'icarus.log'}")
    return {name.lower(): float(value) for name, value in sim.FIGURE.findall(done.stdout)}


def main():
    folder, corner, header, netlist = sim.environment()
    netlists = (header, netlist)
    corner_celsius = float(corner["temp"])
    far = second_temperature(corner_celsius)
    third = 27.0 if corner_celsius != 27.0 else -40.0
    check_celsius = (model.REFERENCE_CELSIUS + far) / 2

    points = frozen.simulate(folder, netlists, "fit_corner", corner_celsius,
                      [(codes, False) for codes in DAC_SETS] + [(codes, True) for codes in RF_SETS])
    points += frozen.simulate(folder, netlists, "fit_far", far,
                       [((MID, MID, MID), False)] + [(codes, True) for codes in FAR_SETS])
    points += frozen.simulate(folder, netlists, "fit_third", third, [((MID, MID, MID), True)])
    groups, figures = fit(points, corner_celsius)
    first_line = (f"generated by the model bench (benches/model.py) at {corner['corner']} "
                  f"({corner['vdd']} V, {corner_celsius:g} C); make model-params writes it again")
    (folder / "luaten_params.sv").write_text(model.sv_package(groups, first_line))

    check, = frozen.simulate(folder, netlists, "check", check_celsius, [(CHECK_CODES, True)])
    transistors = float(check["s21_db"][model.FREQUENCIES_GHZ.index(32)])
    modelled, = sim.need(icarus(folder, CHECK_CODES, check_celsius), "s21_32g_model_db")
    figures.update({"check_celsius": check_celsius, "s21_32g_transistors_db": transistors,
                    "s21_32g_model_db": modelled, "s21_error_db": abs(modelled - transistors)})
    return figures


if __name__ == "__main__":
    sim.bench_main(main, "model")
