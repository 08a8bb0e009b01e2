import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

POWER_REPORT = """finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.44e-04   5.88e-06   2.11e-10   1.50e-04  25.8%
----------------------------------------------------------------
Total                  3.74e-04   2.08e-04   9.79e-10   5.81e-04 100.0%
"""


@pytest.fixture
def folders(tmp_path, monkeypatch):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    monkeypatch.setattr(flow_run, "REPORTS", reports)
    monkeypatch.setattr(flow_run, "LOGS", logs)
    return reports, logs


def route_metrics(logs, drc, antenna):
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))


def test_power_is_the_slow_corner_total_in_microwatts(folders):
    reports, _ = folders
    (reports / "6_finish.rpt").write_text(POWER_REPORT)
    assert flow_run.power() == pytest.approx(581.0)


def test_power_from_another_corner_only_fails(folders):
    reports, _ = folders
    (reports / "6_finish.rpt").write_text(POWER_REPORT.replace("Corner: slow", "Corner: fast"))
    with pytest.raises(SystemExit):
        flow_run.power()


def test_violations_add_drc_markers_and_antenna_nets(folders):
    reports, logs = folders
    route_metrics(logs, 2, 1)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  x\nviolation type: Cut\n")
    assert flow_run.violations() == 3


def test_report_that_disagrees_with_the_metrics_fails(folders):
    reports, logs = folders
    route_metrics(logs, 0, 0)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n")
    with pytest.raises(SystemExit):
        flow_run.violations()


def test_missing_or_garbled_metrics_fail(folders):
    _, logs = folders
    with pytest.raises(SystemExit):
        flow_run.violations()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(SystemExit):
        flow_run.violations()


def test_power_total_of_a_report_power_printout():
    assert flow_run.power_total(POWER_REPORT, "a test") == pytest.approx(581.0)


def test_power_total_fails_on_an_error_or_no_total():
    with pytest.raises(SystemExit):
        flow_run.power_total("[ERROR STA-0001] no design\n" + POWER_REPORT, "a test")
    with pytest.raises(SystemExit):
        flow_run.power_total("Group Internal Switching\n", "a test")
