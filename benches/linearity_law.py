import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from luaten import linearity, model, sim  # noqa: E402

SHOWN = ("celsius", "code1", "code2", "code3", "output_stage_ma", "sweep_gain_m40", "ip1db_dbm",
         "output_cb_vcb_low_at_p1db", "iip3_dbm", "iip3_dbm_m40", "im3_slope", "iip3_over_ip1db_db")


def read_record(folder, corner):
    log = folder / corner / "spec" / "linearity" / corner / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise sim.SimulationError(f"{log}: {error.strerror}") from None
    figures = {name.lower(): float(value) for name, value in sim.FIGURE.findall(text)}
    return dict(zip(SHOWN, sim.need(figures, *SHOWN)))


def main():
    """The records of make linearity, the fit of the model's linearity law to some of them, and the law
    against the others.

    usage: linearity_law.py FOLDER FIT CHECK, where FIT and CHECK are comma-separated corners and
    FOLDER/CORNER holds the run of the linearity bench at CORNER"""
    folder = pathlib.Path(sys.argv[1])
    fit, check = (argument.split(",") if argument else [] for argument in sys.argv[2:4])
    records = {corner: read_record(folder, corner) for corner in fit + check}
    print("corner," + ",".join(SHOWN) + ",op1db_dbm,oip3_dbm")
    for corner, record in records.items():
        derived = linearity.output_figures(record)
        print(",".join([corner, *(f"{record[name]:.4g}" for name in SHOWN),
                        f"{derived['op1db_dbm']:.4g}", f"{derived['oip3_dbm']:.4g}"]))
    law = linearity.fit_law([records[corner] for corner in fit], model.NOMINAL_MA)
    print(f"law fitted at {', '.join(fit)}: 20 log10 of the output stage current over {model.NOMINAL_MA:g} mA "
          f"and a quadratic in the temperature from {model.REFERENCE_CELSIUS:g} C")
    for figure, terms in law.items():
        print(f"{figure}: " + ", ".join(f"{name} {terms[name]:.5g}" for name in (*linearity.LAW_TERMS, "rms_db")))
    for corner in check:
        record = records[corner]
        for figure, terms in law.items():
            lawful = linearity.law_value(terms, record["output_stage_ma"], record["celsius"], model.NOMINAL_MA)
            measured = linearity.output_figures(record)[figure]
            print(f"{corner} {figure}: law {lawful:.2f} dBm, transistors {measured:.2f} dBm")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as failure:
        print(f"linearity law: {failure}", file=sys.stderr)
        sys.exit(1)
