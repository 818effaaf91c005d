# Flow figure tests
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASES = ROOT / "tests" / "cases"
ROUTE = CASES / "flow_route.json"
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def run_main(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


def test_known_figures():
    result = run_main(ROUTE, SLOW, FAST)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = 20.496",
        "setup_slack_fast_ns = 24.253",
        "hold_slack_slow_ns = 0.813",
        "hold_slack_fast_ns = -0.077",
    ]


def test_corners_keep_their_logs():
    # Unequal slacks in both orders, so a swapped corner shows
    forward = flow_figures.flow_figures(ROUTE, SLOW, FAST)
    reverse = flow_figures.flow_figures(ROUTE, FAST, SLOW)
    assert forward["hold_slack_slow_ns"] == reverse["hold_slack_fast_ns"] == 0.813
    assert forward["hold_slack_fast_ns"] == reverse["hold_slack_slow_ns"] == -0.077
    assert forward["setup_slack_slow_ns"] == reverse["setup_slack_fast_ns"] == 20.496


@pytest.mark.parametrize("which", ["route", "slow", "fast"])
def test_missing_report_fails(tmp_path, which):
    paths = {"route": ROUTE, "slow": SLOW, "fast": FAST}
    paths[which] = tmp_path / "absent"
    result = run_main(paths["route"], paths["slow"], paths["fast"])
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = fast\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 1e+30\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.2\n",
    "[ERROR STA-0000] read_sdc failed\n",
    "",
])
def test_garbled_slack_fails(tmp_path, text):
    log = tmp_path / "corner.log"
    log.write_text(text)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.corner_slacks(log)


@pytest.mark.parametrize("text", [
    "{",
    '{"detailedroute__route__drc_errors__iter:4": 0}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    "[]",
])
def test_garbled_route_fails(tmp_path, text):
    metrics = tmp_path / "route.json"
    metrics.write_text(text)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(metrics)
