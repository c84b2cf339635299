import numpy as np
import pytest

from luaten import model, rf

CODES = [0, 1, 2, 4, 8, 16, 32, 34, 63]


def dac_currents(offset, bits, codes=CODES, lsb=0.6e-6):
    return [lsb * (offset + sum(weight for bit, weight in enumerate(bits) if code >> bit & 1)) for code in codes]


def test_dac_law_of_an_exact_dac():
    law = model.dac_law(CODES, dac_currents(170, [1, 2, 4, 8, 16, 32]), 10e-6)
    assert law["fixed_lsb"] == pytest.approx(170)
    assert [law[f"bit{bit}_lsb"] for bit in range(6)] == pytest.approx([1, 2, 4, 8, 16, 32])
    assert law["lsb_per_iptat"] == pytest.approx(0.06)
    assert model.dnl_lsb(law) == pytest.approx(0, abs=1e-9)


def test_a_bit_of_half_its_weight_is_found():
    law = model.dac_law(CODES, dac_currents(170, [1, 2, 4, 4, 16, 32]), 10e-6)
    lsb = 59 / 63
    assert law["bit3_lsb"] == pytest.approx(4 / lsb)
    assert law["fixed_lsb"] == pytest.approx(170 / lsb)
    assert model.dnl_lsb(law) == pytest.approx(8 - 4 / lsb)


def test_dnl_takes_the_worst_bit_in_either_order():
    low = {f"bit{bit}_lsb": 2 ** bit for bit in range(6)}
    high = dict(low)
    low.update(bit1_lsb=2.3, bit4_lsb=15.6)
    high.update(bit1_lsb=1.6, bit4_lsb=16.3)
    assert model.dnl_lsb(low) == pytest.approx(0.4)
    assert model.dnl_lsb(high) == pytest.approx(0.4)


def test_dac_law_needs_every_bit_separated():
    codes = [0, 3, 4, 8, 16, 32, 63]
    with pytest.raises(ValueError, match="separate"):
        model.dac_law(codes, dac_currents(170, [1, 2, 4, 8, 16, 32], codes), 10e-6)


def test_dac_law_refuses_a_missing_current():
    with pytest.raises(ValueError):
        model.dac_law(CODES, dac_currents(170, [1, 2, 4, 8, 16, 32])[:-1], 10e-6)
    with pytest.raises(ValueError):
        model.bit_levels(64)


def test_linear_temperature_coefficient():
    value, slope = model.linear_tc([-40, 27, 105], [1.0 * (1 + 0.003 * (t - 27)) for t in (-40, 27, 105)])
    assert value == pytest.approx(1.0)
    assert slope == pytest.approx(0.003)


def rf_points(law, seed=5):
    generator = np.random.default_rng(seed)
    currents = 4.0 * np.exp(generator.uniform(-0.2, 0.15, size=(12, 3)))
    celsius = generator.choice([-40.0, 27.0, 105.0], size=12)
    return currents, celsius, model.rf_value(law, currents, celsius)


def test_rf_law_recovers_its_terms():
    law = dict(nominal=22.7, stage1=2.1, stage2=0.7, stage3=1.6, tc1=-0.001, tc2=-6e-6)
    currents, celsius, values = rf_points(law)
    fitted, rms = model.rf_law(currents, celsius, values)
    assert [fitted[name] for name in model.RF_TERMS] == pytest.approx([law[name] for name in model.RF_TERMS])
    assert rms == pytest.approx(0, abs=1e-9)


def test_rf_law_tells_the_stages_apart():
    law = dict(nominal=22.7, stage1=2.1, stage2=0.7, stage3=1.6, tc1=0.0, tc2=0.0)
    currents, celsius, values = rf_points(law)
    fitted, _ = model.rf_law(currents[:, ::-1], celsius, values)
    assert fitted["stage1"] == pytest.approx(1.6)
    assert fitted["stage3"] == pytest.approx(2.1)


def test_rf_law_needs_three_temperatures_and_positive_currents():
    law = dict(nominal=22.7, stage1=2.1, stage2=0.7, stage3=1.6, tc1=0.0, tc2=0.0)
    currents, _, _ = rf_points(law)
    celsius = np.where(np.arange(12) % 2, 27.0, 105.0)
    with pytest.raises(ValueError, match="separate"):
        model.rf_law(currents, celsius, model.rf_value(law, currents, celsius))
    currents[3, 1] = 0.0
    with pytest.raises(ValueError, match="positive"):
        model.rf_law(currents, celsius, np.zeros(12))


def write_gain(path, rows, header="frequency onoise_spectrum inoise_spectrum"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_gain_from_a_noise_run(tmp_path):
    path = write_gain(tmp_path / "gain.txt", [(24e9, 5e-9, 1e-9), (32e9, 1.6e-9, 1e-9)])
    frequency, gain = rf.noise_gain_db(path)
    assert frequency == pytest.approx([24e9, 32e9])
    assert gain == pytest.approx([20.0, 20 * np.log10(3.2)])


def test_gain_from_a_garbled_noise_run_fails(tmp_path):
    with pytest.raises(ValueError):
        rf.noise_gain_db(write_gain(tmp_path / "swapped.txt", [(24e9, 5e-9, 1e-9), (32e9, 5e-9, 1e-9)],
                                    "frequency inoise_spectrum onoise_spectrum"))
    with pytest.raises(ValueError):
        rf.noise_gain_db(write_gain(tmp_path / "truncated.txt", [(24e9, 5e-9, 1e-9), (32e9, 5e-9)]))
    with pytest.raises(ValueError):
        rf.noise_gain_db(write_gain(tmp_path / "zero.txt", [(24e9, 5e-9, 1e-9), (32e9, 5e-9, 0.0)]))


def test_package_text():
    text = model.sv_package({"trim dac": {"FIXED_LSB": 172.5, "BIT0_LSB": 1.01}}, "written at tt")
    lines = text.split("\n")
    assert lines[0] == "// written at tt"
    assert "package luaten_params;" in lines and "endpackage" in lines
    assert "    parameter real FIXED_LSB = 172.5;" in lines
    with pytest.raises(ValueError, match="BIT0_LSB"):
        model.sv_package({"trim dac": {"BIT0_LSB": float("nan")}}, "written at tt")
