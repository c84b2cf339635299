import pathlib
import shutil

import pytest

from luaten import flow
from luaten.sim import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"

# reports and metrics of the flow bench's run at commit time (signoff sim signoff/luaten.toml flow), cut down
# to the router's optimisation iterations and to the rules that the KLayout database lists items for
RUN = pathlib.Path(__file__).parent / "fixtures" / "flow_cal_sar"
LOGS = pathlib.PurePath("logs") / flow.DESIGN
REPORTS = pathlib.PurePath("reports") / flow.DESIGN


def test_the_recorded_run_reads_to_its_figures():
    figures = flow.figures(RUN)
    assert figures["violations"] == 0
    assert figures["density_violations"] == 13
    assert figures["slack_slow_ns"] == pytest.approx(0.3226)
    assert figures["slack_fast_ns"] == pytest.approx(0.1030)
    assert figures["setup_slack_slow_ns"] == pytest.approx(8.8433)
    assert figures["core_area_um2"] == pytest.approx(9434.88)
    assert figures["cells"] == 266


def test_the_router_count_is_its_last_iteration():
    # the recorded iterations end 53, 10, 19, 0
    assert flow.route_violations(RUN / LOGS / "5_2_route.log") == 0


def test_rule_and_density_errors_are_counted_apart():
    assert flow.drc_counts(CASES / "drc_spacing_and_density.lyrdb") == (2, 1)


def test_the_worst_check_of_each_corner_is_taken():
    slacks = flow.corner_slacks(CASES / "corner_slack_setup_worst_slow.rpt")
    assert flow.worst_slacks(slacks) == {"slow": -0.05, "fast": 0.01}


@pytest.mark.parametrize("reader, case", [
    (flow.corner_slacks, "corner_slack_garbled.rpt"),
    (flow.corner_slacks, "corner_slack_no_fast_hold.rpt"),
    (flow.drc_counts, "drc_truncated.lyrdb"),
    (flow.drc_counts, "drc_unknown_rule.lyrdb"),
    (flow.route_violations, "route_log_unfinished.log"),
])
def test_a_garbled_report_fails(reader, case):
    with pytest.raises(SimulationError):
        reader(CASES / case)


@pytest.mark.parametrize("missing", [
    LOGS / "5_2_route.log",
    LOGS / "5_2_route.json",
    LOGS / "6_report.json",
    REPORTS / "6_corner_slack.rpt",
    REPORTS / "6_drc.lyrdb",
])
def test_a_missing_report_fails(tmp_path, missing):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(SimulationError):
        flow.figures(tmp_path / "run")


def test_metrics_without_the_figure_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__design__core__area": 9434.88, "finish__design__instance__count__stdcell": "266"}')
    with pytest.raises(SimulationError):
        flow.metrics(metrics, "finish__design__core__area", "finish__design__instance__count__stdcell")
