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


def last_span(time, signal, span):
    """The last `span` seconds of a uniformly sampled record, as times and values."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"the record covers {time[-1] - time[0]:.3g} s, less than {span:.3g} s")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise ValueError("the record is not uniformly sampled")
    count = int(round(span / steps.mean()))
    return time[-count:], signal[-count:]


def correlate(time, signal, frequency):
    """Peak amplitude of the component at `frequency`, over a record that holds a whole number of its periods."""
    return 2 * abs(np.mean(signal * np.exp(-2j * np.pi * frequency * time)))


def amplitude(time, signal, frequency, periods):
    """Peak amplitude of one tone, from the last whole periods of a uniformly sampled record."""
    time, signal = last_span(time, signal, periods / frequency)
    if time.size < 8 * periods:
        raise ValueError("fewer than 8 samples a period")
    return correlate(time, signal, frequency)


def amplitudes(time, signal, frequencies, span):
    """Peak amplitudes of several components over the last `span` seconds, each of which must hold a whole
    number of their periods, so that they, the offset and every harmonic and product are orthogonal."""
    time, signal = last_span(time, signal, span)
    if time.size < 8 * max(frequencies) * span:
        raise ValueError("fewer than 8 samples a period of the highest component")
    for frequency in frequencies:
        if abs(frequency * span - round(frequency * span)) > 1e-6:
            raise ValueError(f"{frequency / 1e9:g} GHz holds no whole number of periods in {span:.3g} s")
    return [correlate(time, signal, frequency) for frequency in frequencies]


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


def power_dbm(peak_volts, resistance=50.0):
    """Power of a sine of that peak voltage across the resistance."""
    return 10 * np.log10(peak_volts ** 2 / (2 * resistance) / 1e-3)


def intercept_dbm(input_dbm, fundamental_dbm, product_dbm):
    """Input third-order intercept of a two-tone run: each tone's input power plus half the ratio of the
    output fundamental to the output third-order product."""
    return input_dbm + (fundamental_dbm - product_dbm) / 2
