# Conversion summary tests, on the sensor run logs of one `make convert` at tt
import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "convert_summary.py"
# 27 C: the probe finds the die warm, so bias and ground run in the normal range
CASE = ROOT / "tests" / "cases" / "convert_run.log"
# -40 C: the probe finds the die cold and runs on as the bias phase
COLD_CASE = ROOT / "tests" / "cases" / "convert_run_cold.log"

spec = importlib.util.spec_from_file_location("convert_summary", SCRIPT)
convert_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert_summary)

from tsense import readout  # noqa: E402

# Every figure line that the summary reads
FIGURES = ("t_release_1_s", "t_edge_1_s", "t_release_2_s", "t_edge_2_s", "t_release_3_s", "t_edge_3_s",
           "range_mode", "range_flag", "done_flag", "fault_flag", "under_range_flag",
           "bias_mantissa", "bias_exponent", "ground_mantissa", "ground_exponent")


def figure_line(name):
    return re.compile(rf"^{name} = \S+$", re.MULTILINE)


def write_run(folder, case=CASE, figures=None, drop=()):
    # Copy a case into folder/run.log, with figures set to new values and lines dropped
    text = case.read_text()
    for name, value in (figures or {}).items():
        text, found = figure_line(name).subn(f"{name} = {value}", text)
        assert found == 1, name
    for name in drop:
        text, found = figure_line(name).subn("", text)
        assert found == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def summarise(folder):
    return convert_summary.summarise(*convert_summary.read_run(folder))


def fails(folder, capsys):
    # The script must stop with exit 1 and a message of its own
    assert convert_summary.main(["convert_summary.py", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def test_known_conversion(tmp_path):
    # Counts 3303 x 2^0 and 3330 x 2^4 less the 2-cycle latency give L = ln(53278 / 3301)
    summary = summarise(write_run(tmp_path))
    log_ratio = math.log((3330 * 2**4 - 2) / (3303 - 2))
    assert summary["clock_hz"] == 100_000 and summary["latency"] == 2
    assert summary["range_mode"] == "auto"
    assert summary["probe"] == {"step": 1, "ms": pytest.approx(0.229728), "range": "cold"}
    assert summary["bias"]["step"] == 2 and summary["bias"]["range"] == "normal"
    assert summary["ground"]["step"] == 3 and summary["ground"]["range"] == "normal"
    assert summary["bias"]["count"] == (3303, 0, 3303)
    assert summary["ground"]["count"] == (3330, 4, 53280)
    assert summary["bias"]["ms"] == pytest.approx(1e3 * (0.0337242 - 0.000715105))
    assert summary["ground"]["ms"] == pytest.approx(1e3 * (0.566631 - 0.0337851))
    assert summary["log_ratio"] == pytest.approx(log_ratio)
    assert summary["reading_c"] == pytest.approx(readout.reading_c(log_ratio))
    assert summary["done"] and not summary["under_range"] and not summary["fault"]
    printed = convert_summary.format_summary(summary)
    assert "range_mode auto" in printed
    assert "probe  step 1      0.230 ms   cold   range, found the die warm" in printed
    assert "bias   step 2     33.009 ms   normal range   count 3303 x 2^0 = 3303 cycles" in printed
    assert "ground step 3    532.846 ms   normal range   count 3330 x 2^4 = 53280 cycles" in printed
    assert f"L = {log_ratio:.5f}" in printed
    assert "done 1, under_range 0, fault 0" in printed


def test_cold_die_runs_both_phases_in_the_cold_range(tmp_path):
    # Counts 2089 x 2^0 and 2334 x 2^5 less the 2-cycle latency give L = ln(74686 / 2087)
    summary = summarise(write_run(tmp_path, COLD_CASE))
    log_ratio = math.log((2334 * 2**5 - 2) / (2089 - 2))
    assert summary["probe"] is None
    assert summary["bias"]["step"] == 1 and summary["bias"]["range"] == "cold"
    assert summary["ground"]["step"] == 2 and summary["ground"]["range"] == "cold"
    assert summary["bias"]["count"] == (2089, 0, 2089)
    assert summary["ground"]["count"] == (2334, 5, 74688)
    assert summary["log_ratio"] == pytest.approx(log_ratio)
    assert summary["reading_c"] == pytest.approx(readout.reading_c(log_ratio))
    assert "ran on as the bias phase, found the die cold" in convert_summary.format_summary(summary)


def test_forced_range_has_no_probe(tmp_path):
    summary = summarise(write_run(tmp_path, COLD_CASE, {"range_mode": 2}))
    assert summary["range_mode"] == "cold" and summary["probe"] is None
    assert summary["bias"]["range"] == summary["ground"]["range"] == "cold"
    assert "probe  none, range forced cold" in convert_summary.format_summary(summary)


def test_under_range_has_no_reading(tmp_path):
    folder = write_run(tmp_path, figures={"t_edge_3_s": -1, "under_range_flag": 1})
    summary = summarise(folder)
    assert summary["under_range"]
    assert summary["ground"]["ms"] is None
    assert summary["log_ratio"] is None and summary["reading_c"] is None
    printed = convert_summary.format_summary(summary)
    assert "no edge" in printed and "L and reading: none" in printed


def test_fault_has_no_reading(tmp_path):
    summary = summarise(write_run(tmp_path, figures={"fault_flag": 1}))
    assert summary["fault"] and summary["reading_c"] is None


def test_unreadable_run_fails(tmp_path, capsys):
    assert "can't read" in fails(tmp_path / "absent", capsys)
    text = CASE.read_text().replace("CLOCK_HZ = 100000", "CLOCK = 100000")
    (tmp_path / "run.log").write_text(text)
    assert "no controller clock" in fails(tmp_path, capsys)


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_fails(tmp_path, capsys, name):
    assert f"printed no {name}" in fails(write_run(tmp_path, drop=[name]), capsys)


@pytest.mark.parametrize("name", FIGURES)
def test_garbled_figure_fails(tmp_path, capsys, name):
    assert f"figure {name} has no number" in fails(write_run(tmp_path, figures={name: "0.03x7"}), capsys)


@pytest.mark.parametrize("case, figures, message", [
    (CASE, {"range_flag": 0.5}, "range_flag is 0.5, not 0 or 1"),
    (CASE, {"done_flag": 2}, "done_flag is 2, not 0 or 1"),
    (CASE, {"range_mode": 4}, "range_mode 4 is not one of"),
    (CASE, {"t_edge_2_s": -2}, "t_edge_2_s is -2, neither a time nor the marker -1"),
    (CASE, {"ground_mantissa": 5000}, "not a 12-bit mantissa"),
    (CASE, {"ground_mantissa": 1000}, "mantissa below 2048"),
    (CASE, {"t_edge_1_s": -1}, "step 1 has no edge after its release"),
    (CASE, {"range_flag": 1}, "step 3 has a release or an edge"),
    (CASE, {"range_mode": 1}, "step 3 has a release or an edge"),
    (COLD_CASE, {"range_mode": 1}, "range_flag 1 contradicts range_mode normal"),
    (COLD_CASE, {"range_flag": 0}, "ground phase, step 3, has no edge after its release"),
    (CASE, {"t_release_2_s": -1}, "bias phase, step 2, has no edge after its release"),
])
def test_inconsistent_figures_fail(tmp_path, capsys, case, figures, message):
    assert message in fails(write_run(tmp_path, case, figures), capsys)


def test_good_run_prints_the_summary(tmp_path, capsys):
    assert convert_summary.main(["convert_summary.py", str(write_run(tmp_path))]) == 0
    assert "reading 26.99 C" in capsys.readouterr().out
