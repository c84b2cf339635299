import numpy as np
import pytest

from luaten import tone

TONE = 32e9
STEP = 0.5e-12


def record(length=2e-9):
    return np.arange(0, length + STEP / 2, STEP)


def test_amplitude_of_a_known_tone():
    time = record()
    signal = 0.25 * np.sin(2 * np.pi * TONE * time + 0.7) + 0.1
    assert tone.amplitude(time, signal, TONE, 16) == pytest.approx(0.25, rel=1e-6)


def test_harmonic_and_offset_are_rejected():
    time = record()
    signal = 0.01 * np.cos(2 * np.pi * TONE * time) + 0.5 * np.cos(4 * np.pi * TONE * time) + 1.0
    assert tone.amplitude(time, signal, TONE, 16) == pytest.approx(0.01, rel=1e-6)


def test_gain_against_a_matched_source():
    time = record()
    source = 2e-3 * np.sin(2 * np.pi * TONE * time)
    output = 10e-3 * np.sin(2 * np.pi * TONE * time + 1.0)
    assert tone.gain_db(time, source, output, TONE, 16) == pytest.approx(20 * np.log10(10), abs=1e-6)


def test_gain_sign_follows_the_order_of_the_signals():
    time = record()
    small = 1e-3 * np.sin(2 * np.pi * TONE * time)
    large = 20e-3 * np.sin(2 * np.pi * TONE * time)
    assert tone.gain_db(time, small, large, TONE, 16) == pytest.approx(20 * np.log10(40), abs=1e-6)
    assert tone.gain_db(time, large, small, TONE, 16) == pytest.approx(20 * np.log10(0.1), abs=1e-6)


def test_only_the_last_periods_count():
    time = record()
    signal = np.where(time < 1e-9, 1.0, 0.1) * np.sin(2 * np.pi * TONE * time)
    assert tone.amplitude(time, signal, TONE, 16) == pytest.approx(0.1, rel=1e-6)


def test_short_record_fails():
    time = record(0.2e-9)
    with pytest.raises(ValueError, match="less than"):
        tone.amplitude(time, np.sin(2 * np.pi * TONE * time), TONE, 16)


def test_uneven_steps_fail():
    time = np.sort(np.random.default_rng(7).uniform(0, 2e-9, 4000))
    with pytest.raises(ValueError, match="uniformly"):
        tone.amplitude(time, np.sin(2 * np.pi * TONE * time), TONE, 16)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("time v(rf_src) v(rf_out)\n0 0 0\n1e-12 1e-3\n")
    with pytest.raises(ValueError, match="columns"):
        tone.read_columns(path, 3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("time v(rf_src) v(rf_out)\n0 0 0\n1e-12 1e-3 nonsense\n")
    with pytest.raises(ValueError, match="not a number"):
        tone.read_columns(path, 3)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="no data"):
        tone.read_columns(path, 3)


def test_compression_point_interpolates():
    powers = [-40, -30, -25, -20, -15]
    gains = [20.0, 20.0, 19.6, 18.6, 16.0]
    assert tone.compression_point(powers, gains) == pytest.approx(-22.0)


def test_compression_point_of_expanding_then_compressing_gain():
    powers = [-40, -30, -20, -10]
    gains = [20.0, 20.5, 19.5, 18.0]
    assert tone.compression_point(powers, gains) == pytest.approx(-20 + 10 * 0.5 / 1.5)


def test_compression_point_needs_compression():
    with pytest.raises(ValueError, match="fell by only"):
        tone.compression_point([-40, -30], [20.0, 19.8])


def test_compression_point_needs_rising_powers():
    with pytest.raises(ValueError, match="rise"):
        tone.compression_point([-30, -40], [20.0, 18.0])


def test_incident_wave_of_a_source():
    assert tone.incident_volts(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    assert tone.incident_volts(0) == pytest.approx(0.31623, rel=1e-4)


TONES = (32.0e9, 32.1e9)
PRODUCTS = (31.9e9, 32.2e9)
SPAN = 10e-9


def two_tone_record(levels, settle=1.5e-9):
    """Two tones and their third-order products at the given peak amplitudes, after a settling start."""
    time = np.arange(0, settle + SPAN + STEP / 2, STEP)
    signal = sum(level * np.cos(2 * np.pi * frequency * time + phase)
                 for level, frequency, phase in zip(levels, TONES + PRODUCTS, (0.1, 0.9, 2.0, -1.3)))
    return time, signal + 0.05


def test_two_tones_and_products_are_told_apart():
    time, signal = two_tone_record((0.2, 0.19, 2e-4, 3e-4))
    found = tone.amplitudes(time, signal, TONES + PRODUCTS, SPAN)
    assert found == pytest.approx([0.2, 0.19, 2e-4, 3e-4], rel=1e-6)


def test_a_second_harmonic_leaks_little_into_the_products():
    time, signal = two_tone_record((0.2, 0.2, 0, 0))
    signal = signal + 0.02 * np.cos(2 * np.pi * 2 * TONES[0] * time)
    assert max(tone.amplitudes(time, signal, PRODUCTS, SPAN)) < 1e-5


def test_a_component_off_the_half_period_grid_fails():
    time, signal = two_tone_record((0.2, 0.2, 0, 0))
    with pytest.raises(ValueError, match="whole number of periods"):
        tone.amplitudes(time, signal, (32.02e9,), SPAN)


def test_power_of_a_known_sine():
    assert tone.power_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_intercept_of_a_memoryless_cubic():
    # y = a x - b x^3 with two tones of amplitude v: IM3 at 3 b v^3 / 4, fundamentals at about a v
    a, b, v = 10.0, 4.0, 2e-3
    fundamental = tone.power_dbm(a * v)
    product = tone.power_dbm(0.75 * b * v ** 3)
    input_dbm = tone.power_dbm(v)
    # the intercept's amplitude is sqrt(4 a / (3 b))
    assert tone.intercept_dbm(input_dbm, fundamental, product) == pytest.approx(
        tone.power_dbm(np.sqrt(4 * a / (3 * b))), abs=1e-9)
