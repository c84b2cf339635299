import numpy as np
import pytest

from luaten import kick

STEP = 0.5e-12
KICK_AT = 200e-12


def ringing(time, decay, frequency=40e9):
    after = np.clip(time - KICK_AT, 0, None)
    return np.where(time >= KICK_AT, np.exp(-after / decay) * np.sin(2 * np.pi * frequency * after), 0.0)


def record(length=1.3e-9):
    return np.arange(0, length + STEP / 2, STEP)


def test_decay_of_a_known_ringing():
    time = record()
    # swing of about 2 in the first window and 2 exp(-0.8 ns / tau) in the last
    tau = 100e-12
    ratio = kick.decay_ratio(time, ringing(time, tau), KICK_AT)
    assert ratio == pytest.approx(np.exp(800e-12 / tau), rel=0.05)


def test_faster_decay_gives_a_larger_ratio():
    time = record()
    slow = kick.decay_ratio(time, ringing(time, 300e-12), KICK_AT)
    fast = kick.decay_ratio(time, ringing(time, 150e-12), KICK_AT)
    assert fast > 10 * slow


def test_growing_output_reads_below_one():
    time = record()
    assert kick.decay_ratio(time, ringing(time, -400e-12), KICK_AT) < 1


def test_record_short_of_the_window_fails():
    time = record(1.0e-9)
    with pytest.raises(ValueError, match="does not cover"):
        kick.decay_ratio(time, ringing(time, 100e-12), KICK_AT)


def test_silent_output_fails():
    time = record()
    with pytest.raises(ValueError, match="does not move"):
        kick.decay_ratio(time, np.zeros_like(time), KICK_AT)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "kick.txt"
    path.write_text("time output\n0 0\n5e-13 x\n")
    with pytest.raises(ValueError, match="not a number"):
        kick.read_kick(path)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "kick.txt"
    path.write_text("time output\n0 0\n5e-13\n")
    with pytest.raises(ValueError, match="columns"):
        kick.read_kick(path)
