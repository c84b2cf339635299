import numpy as np
import pytest

from luaten import linearity


def record(current_ma, celsius, op1db_dbm, oip3_dbm, gain_db=25.0):
    return {"output_stage_ma": current_ma, "celsius": celsius, "sweep_gain_m40": gain_db,
            "ip1db_dbm": op1db_dbm - gain_db + 1.0, "iip3_dbm": oip3_dbm - gain_db}


def known(current_ma, celsius, nominal, tc1, tc2):
    return nominal + 20 * np.log10(current_ma / 4) + tc1 * (celsius - 27) + tc2 * (celsius - 27) ** 2


POINTS = [(3.0, -40.0), (4.0, 27.0), (5.0, 105.0)]


def test_output_figures_undo_the_gain():
    figures = linearity.output_figures(record(4.0, 27.0, 0.5, 10.2, gain_db=22.0))
    assert figures["op1db_dbm"] == pytest.approx(0.5)
    assert figures["oip3_dbm"] == pytest.approx(10.2)


def test_law_of_known_terms():
    records = [record(i, t, known(i, t, 1.0, -0.01, 2e-4), known(i, t, 11.0, 0.02, -1e-4), gain_db=20 + i)
               for i, t in POINTS]
    law = linearity.fit_law(records, 4.0)
    assert law["op1db_dbm"]["nominal_dbm"] == pytest.approx(1.0)
    assert law["op1db_dbm"]["tc1_db_per_k"] == pytest.approx(-0.01)
    assert law["op1db_dbm"]["tc2_db_per_k2"] == pytest.approx(2e-4)
    assert law["oip3_dbm"]["tc1_db_per_k"] == pytest.approx(0.02)
    assert linearity.law_value(law["oip3_dbm"], 3.5, 0.0, 4.0) == pytest.approx(known(3.5, 0.0, 11.0, 0.02, -1e-4))


def test_law_residual_is_reported_beyond_three_records():
    records = [record(i, t, known(i, t, 1.0, -0.01, 2e-4), 10.0) for i, t in POINTS]
    records.append(record(4.5, -40.0, 6.0, 10.0))
    assert linearity.fit_law(records, 4.0)["op1db_dbm"]["rms_db"] > 0.1


def test_law_from_two_records_fails():
    with pytest.raises(ValueError, match="3 corners"):
        linearity.fit_law([record(3.0, -40.0, 0.0, 10.0), record(4.0, 27.0, 1.0, 11.0)], 4.0)


def test_law_at_one_temperature_fails():
    with pytest.raises(ValueError, match="separate"):
        linearity.fit_law([record(3.0, 27.0, 0.0, 10.0), record(4.0, 27.0, 0.0, 10.0), record(5.0, 27.0, 0.0, 10.0)], 4.0)


def test_law_with_no_current_fails():
    with pytest.raises(ValueError, match="not positive"):
        linearity.fit_law([record(0.0, -40.0, 0.0, 10.0), record(4.0, 27.0, 1.0, 11.0), record(5.0, 105.0, 1.0, 11.0)], 4.0)
