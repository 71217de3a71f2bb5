import json

import pytest

from measure import flow_report
from measure.waveform import MeasureError

LOG = "read_liberty -corner slow /lib/ss.lib\nread_liberty -corner fast /lib/ff.lib\n"


def flow_logs(tmp_path, final=None, route=None, log=LOG):
    final = {"finish__timing__setup__ws": 5.48183, "finish__timing__hold__ws": 0.256477,
             **(final or {})}
    route = {"detailedroute__route__drc_errors": 0,
             "detailedroute__antenna__violating__nets": 0, **(route or {})}
    (tmp_path / "6_report.json").write_text(json.dumps(final))
    (tmp_path / "5_2_route.json").write_text(json.dumps(route))
    (tmp_path / "6_report.log").write_text(log)
    return tmp_path


def test_figures_of_a_clean_run(tmp_path, capsys):
    assert flow_report.main([str(flow_logs(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 5.482" in out
    assert "hold_slack_ns = 0.256" in out
    assert "route_violations = 0" in out


def test_setup_and_hold_are_not_swapped(tmp_path):
    result = flow_report.figures(flow_logs(tmp_path, final={"finish__timing__setup__ws": -0.3,
                                                             "finish__timing__hold__ws": 2.0}))
    assert result["setup_slack_ns"] == -0.3
    assert result["hold_slack_ns"] == 2.0


def test_drc_and_antenna_violations_add_up(tmp_path):
    result = flow_report.figures(flow_logs(tmp_path, route={
        "detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}))
    assert result["route_violations"] == 5
    result = flow_report.figures(flow_logs(tmp_path, route={
        "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}))
    assert result["route_violations"] == 2


@pytest.mark.parametrize("file_name", ["6_report.json", "5_2_route.json", "6_report.log"])
def test_missing_report_fails(tmp_path, capsys, file_name):
    (flow_logs(tmp_path) / file_name).unlink()
    assert flow_report.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert file_name in captured.err


def test_missing_metric_fails(tmp_path):
    logs = flow_logs(tmp_path)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 1.0}))
    with pytest.raises(MeasureError, match="finish__timing__hold__ws"):
        flow_report.figures(logs)


@pytest.mark.parametrize("value", ["N/A", None, float("inf"), True])
def test_garbled_slack_fails(tmp_path, value):
    logs = flow_logs(tmp_path, final={"finish__timing__setup__ws": value})
    with pytest.raises(MeasureError, match="not a number"):
        flow_report.figures(logs)


def test_garbled_count_fails(tmp_path):
    logs = flow_logs(tmp_path, route={"detailedroute__route__drc_errors": 1.5})
    with pytest.raises(MeasureError, match="not a count"):
        flow_report.figures(logs)


def test_truncated_json_fails(tmp_path):
    logs = flow_logs(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasureError, match="does not parse"):
        flow_report.figures(logs)


def test_one_corner_only_fails(tmp_path):
    logs = flow_logs(tmp_path, log="read_liberty -corner slow /lib/ss.lib\n")
    with pytest.raises(MeasureError, match="fast corner"):
        flow_report.figures(logs)
