import numpy as np

from luaten import tone

WINDOW = 200e-12
RECORD = 1e-9


def swing(time, signal, start, stop, least=8):
    """Peak-to-peak of a signal between two times, from at least `least` samples."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < least:
        raise ValueError(f"fewer than {least} samples from {start:.3g} to {stop:.3g} s")
    return float(np.ptp(signal[inside]))


def decay_ratio(time, output, kick_at, window=WINDOW, record=RECORD):
    """Output swing in the first window after a kick over its swing in the last window of the record."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("the times do not rise")
    if time[0] > kick_at or time[-1] < kick_at + record * (1 - 1e-9):
        raise ValueError(f"the record does not cover {record:.3g} s after the kick")
    early = swing(time, output, kick_at, kick_at + window)
    late = swing(time, output, kick_at + record - window, kick_at + record)
    if early == 0 or late == 0:
        raise ValueError("the output does not move in one of the windows")
    return early / late


def read_kick(path):
    return tone.read_columns(path, 2)
