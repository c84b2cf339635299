import numpy as np


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    rows = lines[1:]
    if any(len(row) != count for row in rows):
        raise ValueError(f"{path}: expected {count} columns on every line")
    try:
        return np.array(rows, dtype=float).T
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None


def amplitude(time, signal, frequency, periods):
    """Peak amplitude of one tone, from the last whole periods of a uniformly sampled record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    span = periods / frequency
    if time.size < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"the record covers {time[-1] - time[0]:.3g} s, less than {periods} periods")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise ValueError("the record is not uniformly sampled")
    count = int(round(span / steps.mean()))
    if count < 8 * periods:
        raise ValueError("fewer than 8 samples a period")
    phase = 2j * np.pi * frequency * time[-count:]
    return 2 * abs(np.mean(signal[-count:] * np.exp(-phase)))


def gain_db(time, source, output, frequency, periods):
    """Transducer gain of a tone from a source of emf `source` behind a matched resistance."""
    incident = amplitude(time, source, frequency, periods) / 2
    return 20 * np.log10(amplitude(time, output, frequency, periods) / incident)


def compression_point(powers_dbm, gains_db, drop_db=1.0):
    """Input power at which the gain has fallen by drop_db from its value at the lowest power."""
    powers, gains = np.asarray(powers_dbm, float), np.asarray(gains_db, float)
    if powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise ValueError("powers must rise, with at least two points")
    loss = gains[0] - gains
    beyond = np.nonzero(loss >= drop_db)[0]
    if beyond.size == 0:
        raise ValueError(f"the gain fell by only {loss.max():.2f} dB over the sweep")
    upper = beyond[0]
    lower = upper - 1
    share = (drop_db - loss[lower]) / (loss[upper] - loss[lower])
    return powers[lower] + share * (powers[upper] - powers[lower])


def incident_volts(power_dbm, resistance=50.0):
    """Peak incident wave of a source that makes power_dbm available into a matched load."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))
