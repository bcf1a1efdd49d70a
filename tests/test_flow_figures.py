import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

METRICS = json.dumps({
    "detailedroute__route__wirelength": 31250,
    flow_figures.DRC_METRIC: 2,
    flow_figures.ANTENNA_METRIC: 1,
})
TIMING = "slow setup 96.1234\nslow hold 0.4120\nfast setup 97.0051\nfast hold 0.2318\n"


def test_known_answer():
    lines = dict(flow_figures.figures(METRICS, TIMING, ["slow", "fast"]))
    assert lines["violations"] == 3
    assert lines["setup_slack_ns"] == pytest.approx(96.1234)
    assert lines["hold_slack_ns"] == pytest.approx(0.2318)
    assert lines["hold_slack_slow_ns"] == pytest.approx(0.4120)


def test_negative_slack_is_kept():
    timing = TIMING.replace("fast hold 0.2318", "fast hold -0.0150")
    assert dict(flow_figures.figures(METRICS, timing, ["slow", "fast"]))["hold_slack_ns"] == pytest.approx(-0.015)


def test_missing_reports_fail(tmp_path, capsys):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(METRICS)
    assert flow_figures.main(["--metrics", str(metrics), "--timing", str(tmp_path / "none.rpt")]) == 1
    assert flow_figures.main(["--metrics", str(tmp_path / "none.json"), "--timing", str(metrics)]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_entries_fail():
    with pytest.raises(FlowError):
        flow_figures.figures(json.dumps({flow_figures.DRC_METRIC: 0}), TIMING, ["slow", "fast"])
    with pytest.raises(FlowError):
        flow_figures.figures(METRICS, "slow setup 96.1\nslow hold 0.4\nfast setup 97.0\n", ["slow", "fast"])
    with pytest.raises(FlowError):
        flow_figures.figures(METRICS, "", ["slow", "fast"])


@pytest.mark.parametrize("timing", [
    TIMING.replace("0.2318", "INF"),
    TIMING.replace("fast hold", "fast hold:"),
    TIMING + "slow setup 90.0\n",
    TIMING + "typical setup 90.0\ntypical hold 1.0\n",
])
def test_garbled_timing_fails(timing):
    with pytest.raises(FlowError):
        flow_figures.figures(METRICS, timing, ["slow", "fast"])


@pytest.mark.parametrize("metrics", [
    "{not json",
    "[0, 0]",
    json.dumps({flow_figures.DRC_METRIC: "0", flow_figures.ANTENNA_METRIC: 0}),
    json.dumps({flow_figures.DRC_METRIC: -1, flow_figures.ANTENNA_METRIC: 0}),
])
def test_garbled_metrics_fail(metrics):
    with pytest.raises(FlowError):
        flow_figures.figures(metrics, TIMING, ["slow", "fast"])
