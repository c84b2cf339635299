import numpy as np

from luaten import model, sim, tone

TONE_HZ = 32e9
PERIODS = 16
POWERS_DBM = [-40, -32, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10]
STOP_DB = 1.5

# two tones 100 MHz apart from 32 GHz and their lower and upper third-order products; these, the
# harmonics and every other product sit on the 100 MHz grid of the 10 ns record that follows the
# settling, so each is orthogonal to the others over it
TONES_HZ = (32.0e9, 32.1e9)
PRODUCTS_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
SETTLE_S = 1.5e-9
RECORD_S = 10e-9


def compression(folder, corner):
    """Gain of a 32 GHz tone and the lowest collector-base voltage of the output cascode device, over input
    powers that rise until the gain has fallen STOP_DB; with the input P1dB and that voltage at it."""
    powers, gains, lowest = [], [], []
    for power in POWERS_DBM:
        lines = [f".param celsius={corner['temp']}", f".param amplitude={tone.incident_volts(power):.6g}"]
        figures = sim.run(sim.deck("tone_pass.sp", folder, f"tone_m{abs(power)}.sp", lines))
        if not powers:
            output_stage, = sim.need(figures, "rf3_op")
        time, source, output, output_cb_vcb = tone.read_columns(folder / "tone.txt", 4)
        powers.append(power)
        gains.append(tone.gain_db(time, source, output, TONE_HZ, PERIODS))
        lowest.append(float(tone.last_span(time, output_cb_vcb, PERIODS / TONE_HZ)[1].min()))
        if gains[0] - gains[-1] > STOP_DB:
            break
    p1db = tone.compression_point(powers, gains)
    results = {f"sweep_gain_m{abs(power)}": gain for power, gain in zip(powers, gains)}
    results.update({f"output_cb_vcb_low_m{abs(power)}": value for power, value in zip(powers, lowest)})
    results["output_stage_ma"] = output_stage * 1e3
    results["ip1db_dbm"] = p1db
    results["output_cb_vcb_low_at_p1db"] = float(np.interp(p1db, powers, lowest))
    return results


def two_tone(folder, corner, power_dbm):
    """Output power of each tone and each third-order product (dBm into 50 ohm) with each tone at power_dbm,
    and the input intercept from the weaker tone and the stronger product."""
    lines = [f".param celsius={corner['temp']}", f".param amplitude={tone.incident_volts(power_dbm):.6g}",
             f".param tone_low={TONES_HZ[0]:.6g} tone_high={TONES_HZ[1]:.6g}",
             f".param settle={SETTLE_S:.6g} record={RECORD_S:.6g}"]
    sim.run(sim.deck("twotone_pass.sp", folder, f"twotone_m{abs(power_dbm)}.sp", lines))
    time, _, output = tone.read_columns(folder / "twotone.txt", 3)
    fundamentals = [tone.power_dbm(peak) for peak in tone.amplitudes(time, output, TONES_HZ, RECORD_S)]
    products = [tone.power_dbm(peak) for peak in tone.amplitudes(time, output, PRODUCTS_HZ, RECORD_S)]
    return {
        "tone_low_dbm": fundamentals[0], "tone_high_dbm": fundamentals[1],
        "im3_low_dbm": products[0], "im3_high_dbm": products[1],
        "iip3_dbm": tone.intercept_dbm(power_dbm, min(fundamentals), max(products)),
    }


LAW_TERMS = ("nominal_dbm", "tc1_db_per_k", "tc2_db_per_k2")


def output_figures(record):
    """Output P1dB and output intercept of one linearity record, with the small-signal gain at 32 GHz."""
    gain = record["sweep_gain_m40"]
    return {"op1db_dbm": record["ip1db_dbm"] + gain - 1.0, "oip3_dbm": record["iip3_dbm"] + gain}


def current_term_db(currents_ma, nominal_ma):
    """The output stage's share of the law: a class-A output whose power goes as the square of its current."""
    currents_ma = np.asarray(currents_ma, float)
    if np.any(currents_ma <= 0):
        raise ValueError("an output stage current is not positive")
    return 20 * np.log10(currents_ma / nominal_ma)


def temperature_columns(celsius):
    offsets = np.asarray(celsius, float) - model.REFERENCE_CELSIUS
    return [np.ones(offsets.size), offsets, offsets ** 2]


def fit_law(records, nominal_ma):
    """Output P1dB and output intercept, each as 20 log10 of the output stage current over nominal_ma plus a
    quadratic in the temperature from model.REFERENCE_CELSIUS, with the rms residual of each fit in dB (zero
    when three records fix the three terms)."""
    if len(records) < len(LAW_TERMS):
        raise ValueError(f"the law needs records at {len(LAW_TERMS)} corners or more")
    currents = current_term_db([record["output_stage_ma"] for record in records], nominal_ma)
    columns = temperature_columns([record["celsius"] for record in records])
    law = {}
    for figure in ("op1db_dbm", "oip3_dbm"):
        values = np.array([output_figures(record)[figure] for record in records]) - currents
        terms, rms = model.least_squares(columns, values, LAW_TERMS)
        law[figure] = {**terms, "rms_db": rms}
    return law


def law_value(terms, current_ma, celsius, nominal_ma):
    columns = temperature_columns([celsius])
    return float(current_term_db([current_ma], nominal_ma)[0]
                 + sum(terms[name] * column[0] for name, column in zip(LAW_TERMS, columns)))
