import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

POWER_REPORT = """Annotated 4895 pin activities.
vcd          4895
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.361e-05  3.520e-06  1.750e-09  3.720e-05  10.3%
Combinational          2.130e-05  3.910e-05  3.820e-09  6.050e-05  16.7%
Clock                  2.080e-04  5.630e-05  9.900e-10  2.650e-04  73.1%
Macro                  0.000e+00  0.000e+00  0.000e+00  0.000e+00   0.0%
Pad                    0.000e+00  0.000e+00  0.000e+00  0.000e+00   0.0%
----------------------------------------------------------------
Total                  2.630e-04  9.900e-05  6.550e-09  3.620e-04 100.0%
"""

RECORD = """25625 1x000 000 000 000 000 0000 36 0 0 00
41250 11000 000 000 000 000 0000 36 0 0 00
56875 11000 1fc 200 1d1 3fc 0000 30 0 0 00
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


def test_missing_drc_report_fails(folders):
    _, logs = folders
    route_metrics(logs, 0, 0)
    with pytest.raises(SystemExit):
        flow_run.violations()


def test_clean_drc_report_passes(folders):
    reports, logs = folders
    route_metrics(logs, 0, 0)
    (reports / "5_route_drc.rpt").write_text("")
    assert flow_run.violations() == 0


def test_power_groups_in_microwatts():
    parts = flow_run.power_groups(POWER_REPORT, "a test")
    assert parts["register"] == pytest.approx(37.2)
    assert parts["combinational"] == pytest.approx(60.5)
    assert parts["clock"] == pytest.approx(265.0)
    assert parts["total"] == pytest.approx(362.0)


def test_power_groups_fail_on_an_error_or_a_missing_row():
    with pytest.raises(SystemExit):
        flow_run.power_groups("[ERROR STA-0001] no design\n" + POWER_REPORT, "a test")
    with pytest.raises(SystemExit):
        flow_run.power_groups(POWER_REPORT.replace("Clock ", "Clocks "), "a test")
    with pytest.raises(SystemExit):
        flow_run.power_groups("Group Internal Switching\n", "a test")


def test_only_antenna_diodes_may_lack_activity():
    assert flow_run.unannotated(POWER_REPORT, "a test") == []
    diodes = POWER_REPORT.replace("unannotated     0\n",
                                  "unannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n ANTENNA_2/DIODE\n")
    assert flow_run.unannotated(diodes, "a test") == []
    flop = POWER_REPORT.replace("unannotated     0\n",
                                "unannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n _0123_/Q\n")
    assert flow_run.unannotated(flop, "a test") == ["_0123_/Q"]


def test_unlisted_or_missing_annotation_fails():
    with pytest.raises(SystemExit):
        flow_run.unannotated(POWER_REPORT.replace("unannotated     0", "unannotated   807"), "a test")
    with pytest.raises(SystemExit):
        flow_run.unannotated("Annotated 88 pin activities.\n", "a test")


def test_identical_records_do_not_differ_after_the_reset_lines():
    gate = RECORD.replace("1x000", "11000", 1)
    assert flow_run.differences(RECORD, gate) == 0


def test_each_differing_or_missing_line_counts():
    one = RECORD.replace("1fc 200", "1f8 204")
    assert flow_run.differences(RECORD, one) == 1
    assert flow_run.differences(one, RECORD) == 1
    assert flow_run.differences(RECORD, RECORD + "72500 11000 000 000 1d1 3fc 1000 30 0 0 00\n") == 1
    assert flow_run.differences(RECORD, RECORD.replace("3fc 0000 30", "3fc 0000 3x")) == 1


def test_empty_or_unknown_records_fail():
    with pytest.raises(SystemExit):
        flow_run.differences(RECORD, "")
    with pytest.raises(SystemExit):
        flow_run.differences("", RECORD)
    with pytest.raises(SystemExit):
        flow_run.differences("25625 1x000\n", "25625 11000\n")


def test_sine_is_coherent_near_half_the_rate_at_minus_1_dbfs():
    runs = flow_run.stimuli(1.8)
    sine = runs["conversion"]
    assert float(sine["amp"]) == pytest.approx(1.6043, abs=1e-4)
    assert float(sine["freq"]) == pytest.approx(992187.5)
    assert sine["cal"] == 0 and runs["calibration"]["cal"] == 1


def test_vdda_of_the_parameters():
    assert flow_run.params_vdda("# tt\nvdda 1.8\nw9 0.8160\n") == pytest.approx(1.8)
    with pytest.raises(SystemExit):
        flow_run.params_vdda("vdd 1.8\n")
