# ----------------------------------------------------------------------
# test_flow_bench.py  Figures read from the OpenROAD flow's reports
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = CASES / "flow_run"
REPORTS = Path("reports") / flow.DESIGN
LOGS = Path("logs") / flow.DESIGN


def test_run_gives_known_figures():
    values = flow.figures(RUN, 0)
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 4
    assert values["setup_slow_ns"] == pytest.approx(121.5)
    assert values["hold_slow_ns"] == pytest.approx(0.25)
    assert values["setup_fast_ns"] == pytest.approx(124.25)
    assert values["hold_fast_ns"] == pytest.approx(-0.03)
    assert values["cells"] == 284
    assert values["area_um2"] == pytest.approx(3919.1)


def test_corners_are_read_by_name_in_either_order():
    text = (RUN / REPORTS / "6_corner_slack.rpt").read_text()
    swapped = "\n".join(reversed(text.splitlines()))
    for report in (text, swapped):
        slacks = flow.corner_slacks(report)
        assert slacks["slow"] == pytest.approx((121.5, 0.25))
        assert slacks["fast"] == pytest.approx((124.25, -0.03))


@pytest.mark.parametrize("case", ["flow_slack_garbled.rpt", "flow_slack_extra.rpt",
                                  "flow_slack_one_corner.rpt", "empty.txt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks((CASES / case).read_text())


def test_router_report_and_metric_must_agree():
    report = (RUN / REPORTS / "5_route_drc.rpt").read_text()
    assert flow.route_violations(report, {"detailedroute__route__drc_errors": 2}) == 2
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, {"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow.FlowError):
        flow.route_violations("", {"detailedroute__route__drc_errors": 2})


def test_missing_metric_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations({"detailedroute__antenna__violating__nets": 0})
    with pytest.raises(flow.FlowError):
        flow.route_violations("", {"detailedroute__route__drc_errors": "0"})


@pytest.mark.parametrize("path", [REPORTS / "6_corner_slack.rpt", REPORTS / "5_route_drc.rpt",
                                  LOGS / "5_2_route.json", LOGS / "6_report.json"])
def test_missing_report_fails(tmp_path, path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / path).unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(tmp_path / "run", 0)


def test_garbled_metrics_fail(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / LOGS / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "run", 0)


def test_report_older_than_the_run_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    later = (tmp_path / "run" / LOGS / "6_report.json").stat().st_mtime + 60
    with pytest.raises(flow.FlowError, match="older"):
        flow.figures(tmp_path / "run", later)
