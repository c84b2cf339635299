import pytest

from luaten import calibration, sim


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


def frozen(ratios, cascodes=(0.5, 0.5, 0.5), drop=None):
    figures = {}
    for stage, ratio, cascode in zip((1, 2, 3), ratios, cascodes):
        figures[f"replica{stage}_op"] = 500e-6
        figures[f"rf{stage}_op"] = 8 * 500e-6 * ratio
        figures[f"replica_cascode{stage}_vce"] = cascode
        figures[f"replica{stage}_vce"] = 0.55
    figures.pop(drop, None)
    first = {"codes": [32, 32, 32], "replicas": [500e-6] * 3}
    return calibration.frozen_figures(first, figures)


def test_rf_to_replica_error_known_answer():
    lines = frozen([1.02, 1.02, 1.02])
    assert lines["rf_to_replica1"] == pytest.approx(1.02)
    assert lines["rf_to_replica_error_pct"] == pytest.approx(2)


def test_rf_to_replica_error_takes_the_worst_stage_in_either_order():
    assert frozen([1.01, 0.96, 1.03])["rf_to_replica_error_pct"] == pytest.approx(4)
    assert frozen([0.96, 1.03, 1.01])["rf_to_replica_error_pct"] == pytest.approx(4)
    assert frozen([1.03, 1.01, 1.045])["rf_to_replica_error_pct"] == pytest.approx(4.5)


def test_replica_cascode_takes_the_lowest_in_either_order():
    assert frozen([1, 1, 1], cascodes=(0.62, 0.41, 0.55))["replica_cascode_vce_min"] == pytest.approx(0.41)
    assert frozen([1, 1, 1], cascodes=(0.41, 0.55, 0.62))["replica_cascode_vce_min"] == pytest.approx(0.41)


@pytest.mark.parametrize("missing", ["rf2_op", "replica3_op", "replica_cascode1_vce", "replica2_vce"])
def test_missing_operating_point_fails(missing):
    with pytest.raises(sim.SimulationError, match=missing):
        frozen([1, 1, 1], drop=missing)


def test_far_end_of_the_temperature_range():
    assert calibration.far_end(-40) == 105
    assert calibration.far_end("105.0") == -40
    with pytest.raises(ValueError):
        calibration.far_end(27)


def device_figures(output_vcb):
    figures = {}
    for stage in calibration.STAGES:
        for index, term in enumerate(calibration.DEVICE_TERMS):
            figures[term.format(stage)] = stage + index / 10
    figures["cascode3_vcb"] = output_vcb
    return figures


def test_device_points_name_every_device_and_the_output_cascode():
    points = calibration.device_points(device_figures(-0.012))
    assert len(points) == 3 * len(calibration.DEVICE_TERMS) + 1
    assert points["output_cb_vcb"] == -0.012
    assert points["rf2_vce"] == pytest.approx(2.1)


def test_device_points_with_a_device_missing_fail():
    figures = device_figures(0.3)
    del figures["cascode2_vce"]
    with pytest.raises(sim.SimulationError, match="cascode2_vce"):
        calibration.device_points(figures)
