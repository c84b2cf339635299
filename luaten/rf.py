import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0
PORT_OHMS = 50.0
SOURCE_VOLTS = 2.0

PORT_COLUMNS = ("frequency", "v1_re", "v1_im", "v2_re", "v2_im")
NOISE_COLUMNS = ("frequency", "inoise_spectrum")
GAIN_COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) whose header is exactly `names`."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != tuple(names):
        raise ValueError(f"{path}: expected the columns {' '.join(names)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a line does not have {len(names)} columns")
    try:
        table = np.array(rows, dtype=float).T
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(table[0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return dict(zip(names, table))


def two_port(forward_path, reverse_path):
    """S-parameters from two AC runs, each driving one port with SOURCE_VOLTS behind PORT_OHMS."""
    forward = read_table(forward_path, PORT_COLUMNS)
    reverse = read_table(reverse_path, PORT_COLUMNS)
    if not np.array_equal(forward["frequency"], reverse["frequency"]):
        raise ValueError("the two AC runs have different frequencies")

    incident = SOURCE_VOLTS / 2
    s = np.empty((forward["frequency"].size, 2, 2), complex)
    for column, run in enumerate((forward, reverse)):
        v1 = (run["v1_re"] + 1j * run["v1_im"]) / incident
        v2 = (run["v2_re"] + 1j * run["v2_im"]) / incident
        s[:, 0, column] = v1 - (column == 0)
        s[:, 1, column] = v2 - (column == 1)
    return skrf.Network(frequency=skrf.Frequency.from_f(forward["frequency"], unit="hz"), s=s, z0=PORT_OHMS)


def noise_figure_db(noise_path):
    """Frequencies and noise figure from the input-referred noise of a run with a noiseless source resistor."""
    table = read_table(noise_path, NOISE_COLUMNS)
    excess = table["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * STANDARD_KELVIN * PORT_OHMS)
    return table["frequency"], 10 * np.log10(1 + excess)


def noise_gain_db(noise_path):
    """Frequencies and |S21| in dB from a noise run between 50 ohm ports, as output over input-referred noise."""
    table = read_table(noise_path, GAIN_COLUMNS)
    if np.any(table["inoise_spectrum"] <= 0):
        raise ValueError(f"{noise_path}: an input noise is not positive")
    # the ratio is the gain from the source EMF, and the incident wave is half of that EMF
    return table["frequency"], 20 * np.log10(2 * table["onoise_spectrum"] / table["inoise_spectrum"])


def in_band(frequency, values, low, high):
    frequency, values = np.asarray(frequency), np.asarray(values)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9) or inside.sum() < 2:
        raise ValueError(f"the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    return values[inside]


def at(frequency, values, point):
    frequency = np.asarray(frequency)
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"the sweep does not reach {point / 1e9:g} GHz")
    return float(np.interp(point, frequency, values))


def delta(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def stability_figures(network, stability=(1e9, 60e9)):
    extremes = stability_extremes(network, stability)
    return {"k_min": extremes["k_min"], "delta_max": extremes["delta_max"]}


def stability_extremes(network, span):
    """Lowest K and highest |delta| over span, each with its frequency in GHz."""
    frequency = in_band(network.f, network.f, *span)
    k = in_band(network.f, network.stability, *span)
    magnitude = in_band(network.f, delta(network), *span)
    return {
        "k_min": float(k.min()),
        "k_ghz": float(frequency[k.argmin()] / 1e9),
        "delta_max": float(magnitude.max()),
        "delta_ghz": float(frequency[magnitude.argmax()] / 1e9),
    }


# the cases of the parasitic sweep: every inductance together (package_scale), then each group
SWEEP_SCALES = ("package", "bump", "wire", "plane", "bus", "return", "emitter", "strap")
SWEEP_FACTORS = {0.5: "half", 2: "double"}
SWEEP_SPAN = (50e6, 200e9)


def sweep_cases():
    """Name and file stem of each pass of the parasitic sweep, as benches/sweep_pass.sp writes them."""
    cases = [("nominal", "sweep_nominal")]
    for scale in SWEEP_SCALES:
        for factor, word in SWEEP_FACTORS.items():
            cases.append((f"{scale}_{word}", f"sweep_{scale}_scale_{factor:g}"))
    return cases


def sweep_figures(folder, span=SWEEP_SPAN):
    """Lowest K and highest |delta| of every sweep case, and the worst of all with its case and frequency."""
    results, worst_k, worst_delta = {}, None, None
    for name, stem in sweep_cases():
        network = two_port(folder / f"{stem}_forward.txt", folder / f"{stem}_reverse.txt")
        extremes = stability_extremes(network, span)
        results[f"sweep_k_{name}"] = extremes["k_min"]
        results[f"sweep_delta_{name}"] = extremes["delta_max"]
        if worst_k is None or extremes["k_min"] < worst_k[1]["k_min"]:
            worst_k = (name, extremes)
        if worst_delta is None or extremes["delta_max"] > worst_delta[1]["delta_max"]:
            worst_delta = (name, extremes)
    results["stability_sweep_k_min"] = worst_k[1]["k_min"]
    results["stability_sweep_k_ghz"] = worst_k[1]["k_ghz"]
    results["stability_sweep_delta_max"] = worst_delta[1]["delta_max"]
    results["stability_sweep_delta_ghz"] = worst_delta[1]["delta_ghz"]
    return results, worst_k[0], worst_delta[0]


def board_figures(network, band=(24e9, 40e9), span=SWEEP_SPAN):
    """Match in band and stability over the whole sweep, with the ports on the board."""
    extremes = stability_extremes(network, span)
    return {
        "s11_board_max_db": float(in_band(network.f, network.s_db[:, 0, 0], *band).max()),
        "k_board_min": extremes["k_min"],
        "k_board_ghz": extremes["k_ghz"],
        "delta_board_max": extremes["delta_max"],
    }


def figures(network, noise_frequency, noise_db, band=(24e9, 40e9), stability=(1e9, 60e9), tone=32e9):
    f = network.f
    s21_db, s11_db = network.s_db[:, 1, 0], network.s_db[:, 0, 0]
    s21_band = in_band(f, s21_db, *band)
    return {
        "s21_min_db": float(s21_band.min()),
        "s21_max_db": float(s21_band.max()),
        "s21_ripple_db": float(s21_band.max() - s21_band.min()) / 2,
        "s11_max_db": float(in_band(f, s11_db, *band).max()),
        "s22_max_db": float(in_band(f, network.s_db[:, 1, 1], *band).max()),
        "nf_max_db": float(in_band(noise_frequency, noise_db, *band).max()),
        **stability_figures(network, stability),
        "s21_32g_db": at(f, s21_db, tone),
        "nf_32g_db": at(noise_frequency, noise_db, tone),
    }

