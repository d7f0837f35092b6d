import json

import pytest

from sram_meas import flow

REPORT = """slow setup_slack_ns = 3.6605
slow hold_slack_ns = 0.8483
fast setup_slack_ns = 4.9910
fast hold_slack_ns = 0.1871
die_um = 79.33 x 79.33
"""

METRICS = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 1,
}


def run(tmp_path, report=REPORT, metrics=METRICS):
    metrics_path = tmp_path / "5_2_route.json"
    report_path = tmp_path / "sequencer_slack.txt"
    if metrics is not None:
        metrics_path.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    if report is not None:
        report_path.write_text(report)
    return flow.main([str(metrics_path), str(report_path)])


def test_known_answer(tmp_path, capsys):
    assert run(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3",
        "setup_slack_ns = 3.6605",
        "hold_slack_ns = 0.1871",
    ]


@pytest.mark.parametrize("report", [
    REPORT.replace("fast hold_slack_ns = 0.1871\n", ""),
    REPORT.replace("0.1871", "nan"),
    REPORT.replace("0.1871", "1e+30"),
    REPORT.replace("0.1871", "0.18.71"),
    REPORT + "slow setup_slack_ns = 9.0\n",
    REPORT + "Error: STA-0001 no liberty\n",
    REPORT.replace("slow setup", "typical setup"),
    "",
])
def test_garbled_report_fails(tmp_path, capsys, report):
    assert run(tmp_path, report=report) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {**METRICS, "detailedroute__route__drc_errors": "0"},
    {**METRICS, "detailedroute__route__drc_errors": -1},
    {**METRICS, "detailedroute__antenna__violating__nets": None},
    "{ not json",
    "[]",
])
def test_garbled_metrics_fail(tmp_path, capsys, metrics):
    assert run(tmp_path, metrics=metrics) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["metrics", "report"])
def test_missing_file_fails(tmp_path, capsys, missing):
    assert run(tmp_path, **{missing: None}) == 1
    assert capsys.readouterr().out == ""
