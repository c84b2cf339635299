import pytest

from luaten import calibration


def result(replicas, iptat=10e-6):
    return {"replicas": replicas, "iptat": iptat}


def test_replica_error_against_fifty_times_iptat():
    assert calibration.replica_error_pct(result([500e-6, 500e-6, 500e-6])) == pytest.approx(0)
    assert calibration.replica_error_pct(result([510e-6, 500e-6, 500e-6])) == pytest.approx(2)


def test_replica_error_takes_the_worst_stage_in_either_order():
    assert calibration.replica_error_pct(result([490e-6, 515e-6, 500e-6])) == pytest.approx(3)
    assert calibration.replica_error_pct(result([515e-6, 490e-6, 500e-6])) == pytest.approx(3)
    assert calibration.replica_error_pct(result([500e-6, 497e-6, 480e-6])) == pytest.approx(4)


def test_agreement_of_the_two_passes():
    assert calibration.agreement_pct([500e-6, 400e-6, 600e-6], [501e-6, 400e-6, 600e-6]) == pytest.approx(0.2)
    assert calibration.agreement_pct([500e-6, 400e-6], [500e-6, 398e-6]) == pytest.approx(0.5)


def test_tied_codes_are_written_bit_by_bit(tmp_path):
    calibration.tie_codes(tmp_path, [0b100101, 0, 63])
    lines = (tmp_path / "codes.spice").read_text().split("\n")
    assert ".param c1_0=1" in lines and ".param c1_1=0" in lines and ".param c1_5=1" in lines
    assert ".param c2_3=0" in lines and ".param c3_4=1" in lines


def test_far_end_of_the_temperature_range():
    assert calibration.far_end(-40) == 105
    assert calibration.far_end("105.0") == -40
    with pytest.raises(ValueError):
        calibration.far_end(27)
