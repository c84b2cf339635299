import numpy as np
import pytest

from luaten import linearity


def record(current_ma, celsius, op1db_dbm, oip3_dbm, gain_db=25.0):
    return {"output_stage_ma": current_ma, "celsius": celsius, "sweep_gain_m40": gain_db,
            "ip1db_dbm": op1db_dbm - gain_db + 1.0, "iip3_dbm": oip3_dbm - gain_db}


def known(current_ma, celsius, nominal, slope, tc):
    return nominal + slope * 20 * np.log10(current_ma / 4) + tc * (celsius - 27)


POINTS = [(3.0, -40.0), (4.0, 27.0), (5.0, 105.0)]


def test_output_figures_undo_the_gain():
    figures = linearity.output_figures(record(4.0, 27.0, 0.5, 10.2, gain_db=22.0))
    assert figures["op1db_dbm"] == pytest.approx(0.5)
    assert figures["oip3_dbm"] == pytest.approx(10.2)


def test_law_of_known_terms():
    records = [record(i, t, known(i, t, 1.0, 0.8, -0.01), known(i, t, 11.0, 1.2, 0.02), gain_db=20 + i)
               for i, t in POINTS]
    law = linearity.fit_law(records, 4.0)
    assert law["op1db_dbm"]["nominal_dbm"] == pytest.approx(1.0)
    assert law["op1db_dbm"]["slope"] == pytest.approx(0.8)
    assert law["op1db_dbm"]["tc_db_per_k"] == pytest.approx(-0.01)
    assert law["oip3_dbm"]["slope"] == pytest.approx(1.2)
    assert linearity.law_value(law["oip3_dbm"], 3.5, 0.0, 4.0) == pytest.approx(known(3.5, 0.0, 11.0, 1.2, 0.02))


def test_law_residual_is_reported_beyond_three_records():
    records = [record(i, t, known(i, t, 1.0, 0.8, -0.01), 10.0) for i, t in POINTS]
    records.append(record(4.5, -40.0, 6.0, 10.0))
    assert linearity.fit_law(records, 4.0)["op1db_dbm"]["rms_db"] > 0.1


def test_law_from_two_records_fails():
    with pytest.raises(ValueError, match="3 corners"):
        linearity.fit_law([record(3.0, -40.0, 0.0, 10.0), record(4.0, 27.0, 1.0, 11.0)], 4.0)


def test_law_at_one_current_and_temperature_fails():
    with pytest.raises(ValueError, match="separate"):
        linearity.fit_law([record(4.0, 27.0, 0.0, 10.0)] * 3, 4.0)


def test_law_with_no_current_fails():
    with pytest.raises(ValueError, match="not positive"):
        linearity.fit_law([record(0.0, -40.0, 0.0, 10.0), record(4.0, 27.0, 1.0, 11.0), record(5.0, 105.0, 1.0, 11.0)], 4.0)
