# Conversion summary tests
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "convert_summary.py"
CASE = ROOT / "tests" / "cases" / "convert_run.log"

spec = importlib.util.spec_from_file_location("convert_summary", SCRIPT)
convert_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert_summary)

from tsense import readout  # noqa: E402


def write_run(folder, replace=None):
    text = CASE.read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_known_conversion(tmp_path):
    # Counts 3002 x 2^0 and 3750 x 2^4 less the 2-cycle latency give L = ln(59998 / 3000)
    summary = convert_summary.summarise(*convert_summary.read_run(write_run(tmp_path)))
    assert summary["clock_hz"] == 100_000 and summary["latency"] == 2
    assert summary["bias_count"] == (3002, 0, 3002)
    assert summary["ground_count"] == (3750, 4, 60000)
    assert summary["bias_ms"] == pytest.approx(30.0)
    assert summary["ground_ms"] == pytest.approx(600.0)
    assert summary["log_ratio"] == pytest.approx(math.log(59998 / 3000))
    assert summary["reading_c"] == pytest.approx(readout.reading_c(math.log(59998 / 3000)))
    assert not summary["under_range"] and not summary["fault"]
    printed = convert_summary.format_summary(summary)
    assert "count 3750 x 2^4 = 60000 cycles" in printed
    assert "under_range 0, fault 0" in printed


def test_under_range_has_no_reading(tmp_path):
    folder = write_run(tmp_path, {"t_ground_edge_s = 0.6305": "t_ground_edge_s = -1",
                                  "under_range_flag = 0": "under_range_flag = 1"})
    summary = convert_summary.summarise(*convert_summary.read_run(folder))
    assert summary["under_range"]
    assert summary["ground_ms"] is None
    assert summary["log_ratio"] is None and summary["reading_c"] is None
    assert "no edge" in convert_summary.format_summary(summary)


def test_fault_has_no_reading(tmp_path):
    folder = write_run(tmp_path, {"fault_flag = 0": "fault_flag = 1"})
    summary = convert_summary.summarise(*convert_summary.read_run(folder))
    assert summary["fault"] and summary["reading_c"] is None


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    assert convert_summary.main(["convert_summary.py", str(tmp_path / "absent")]) == 1
    cases = {
        "garbled": {"ground_mantissa = 3750": "ground_mantissa = 37x0"},
        "missing": {"bias_exponent = 0\n": ""},
        "clock": {"CLOCK_HZ = 100000": "CLOCK = 100000"},
        "mantissa": {"ground_mantissa = 3750": "ground_mantissa = 5000"},
    }
    for name, replace in cases.items():
        assert convert_summary.main(["convert_summary.py", str(write_run(tmp_path / name, replace))]) == 1, name
    assert convert_summary.main(["convert_summary.py", str(write_run(tmp_path / "good"))]) == 0
