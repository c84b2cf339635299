import numpy as np

BITS = 6
FULL_SCALE_LSB = 2 ** BITS - 1
REFERENCE_CELSIUS = 27.0
NOMINAL_MA = 4.0
FREQUENCIES_GHZ = (24, 28, 32, 36, 40)


def bit_levels(code):
    if not 0 <= code <= FULL_SCALE_LSB:
        raise ValueError(f"code {code} is outside 0 to {FULL_SCALE_LSB}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def least_squares(columns, values, names):
    """Coefficients of values against the given columns, which must be independent."""
    matrix = np.column_stack([np.asarray(column, float) for column in columns])
    values = np.asarray(values, float)
    if matrix.shape[0] != values.size:
        raise ValueError("columns and values differ in length")
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(values)):
        raise ValueError("a value to fit is not finite")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"the points do not separate {', '.join(names)}")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return dict(zip(names, solution)), float(np.sqrt(np.mean(residual ** 2)))


def dac_law(codes, currents, iptat):
    """Offset and bit weights of the trim DAC in LSB, with the LSB taken as the mean step over the full scale."""
    if len(codes) != len(currents):
        raise ValueError("codes and currents differ in length")
    levels = np.array([bit_levels(code) for code in codes]).T
    names = ["fixed", *(f"bit{bit}" for bit in range(BITS))]
    weights, _ = least_squares([np.ones(len(codes)), *levels], currents, names)
    lsb = sum(weights[f"bit{bit}"] for bit in range(BITS)) / FULL_SCALE_LSB
    if lsb <= 0:
        raise ValueError("the bits carry no current")
    law = {f"{name}_lsb": value / lsb for name, value in weights.items()}
    law["lsb_ua"] = lsb * 1e6
    law["lsb_per_iptat"] = lsb / iptat
    return law


def dnl_lsb(law):
    """Largest error of a bit weight against its binary weight, in LSB."""
    return max(abs(law[f"bit{bit}_lsb"] - 2 ** bit) for bit in range(BITS))


def linear_tc(celsius, values):
    """Value at the reference temperature and relative slope per kelvin, from two or more temperatures."""
    offsets = np.asarray(celsius, float) - REFERENCE_CELSIUS
    fit, _ = least_squares([np.ones(offsets.size), offsets], values, ["value", "slope"])
    return fit["value"], fit["slope"] / fit["value"]


def rf_columns(currents_ma, celsius):
    """Columns of the RF law: a constant, the log of each stage current against NOMINAL_MA, and the temperature terms."""
    currents_ma = np.asarray(currents_ma, float)
    if currents_ma.ndim != 2 or currents_ma.shape[1] != 3:
        raise ValueError("each point needs the three stage currents")
    if np.any(currents_ma <= 0):
        raise ValueError("a stage current is not positive")
    offsets = np.asarray(celsius, float) - REFERENCE_CELSIUS
    logs = np.log(currents_ma / NOMINAL_MA)
    return [np.ones(offsets.size), logs[:, 0], logs[:, 1], logs[:, 2], offsets, offsets ** 2]


RF_TERMS = ("nominal", "stage1", "stage2", "stage3", "tc1", "tc2")


def rf_law(currents_ma, celsius, values):
    """One figure (S21 or noise figure in dB) against the stage currents and temperature, with its rms residual."""
    return least_squares(rf_columns(currents_ma, celsius), values, RF_TERMS)


def rf_value(law, currents_ma, celsius):
    columns = rf_columns(np.atleast_2d(currents_ma), np.atleast_1d(celsius))
    return sum(law[name] * column for name, column in zip(RF_TERMS, columns))


def sv_package(groups, first_line):
    """The package luaten_params, one real parameter a line, under a label for each group."""
    lines = [f"// {first_line}", "package luaten_params;"]
    for label, parameters in groups.items():
        lines += ["", f"    // {label}"]
        for name, value in parameters.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is not finite")
            lines.append(f"    parameter real {name} = {value:.8g};")
    lines += ["", "endpackage", ""]
    return "\n".join(lines)
