# Datasheet plot reader tests
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASES = ROOT / "tests" / "cases" / "datasheet_spec"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)

from tsense import readout  # noqa: E402


def test_log_ratios_known_answer():
    points = datasheet_plots.read_log_ratios(CASES / "monotonic" / "tt" / "post.log")
    assert [temp for temp, _ in points] == list(range(25, 130, 5))
    assert points[0] == (25, pytest.approx(3.0))
    assert points[-1] == (125, pytest.approx(2.2))


def test_log_ratios_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet_plots.PlotDataError):
        datasheet_plots.read_log_ratios(tmp_path / "post.log")
    lines = (CASES / "monotonic" / "tt" / "post.log").read_text().splitlines()
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(line.replace("log_ratio_60 = 2.72", "log_ratio_60 = 2.7x2") for line in lines))
    with pytest.raises(datasheet_plots.PlotDataError, match="not a number"):
        datasheet_plots.read_log_ratios(garbled)
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in lines if not line.startswith("log_ratio_125")))
    with pytest.raises(datasheet_plots.PlotDataError, match="125"):
        datasheet_plots.read_log_ratios(short)


def test_trim_shifts_known_answer():
    # VBIAS rises with the code, so codes above 15 read colder
    path = CASES / "trim" / "tt_temp_27" / "vbias_codes.txt"
    shifts = datasheet_plots.trim_shifts(path)
    assert len(shifts) == 32
    assert shifts[15] == 0
    assert shifts[31] < 0 < shifts[0]
    log_ratio = readout.log_ratio_at(27.0)
    assert shifts[31] == pytest.approx(readout.trim_shift_c(1 + 16 * 0.0029, log_ratio))
    assert shifts[0] == pytest.approx(readout.trim_shift_c(1 - 15 * 0.0029, log_ratio))


def test_trim_shifts_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet_plots.PlotDataError):
        datasheet_plots.trim_shifts(tmp_path / "vbias_codes.txt")
    garbled = tmp_path / "garbled.txt"
    text = (CASES / "trim" / "tt_temp_27" / "vbias_codes.txt").read_text()
    garbled.write_text(text.replace("vbias_code_7 =", "vbias_code_7 :"))
    with pytest.raises(datasheet_plots.PlotDataError):
        datasheet_plots.trim_shifts(garbled)


def test_model_readings_known_answer():
    rows = datasheet_plots.read_model_readings(CASES / "model" / "ff_hot" / "model_readings.csv")
    assert len(rows) == 36
    curves = datasheet_plots.by_supply(rows, "error_c")
    assert list(curves) == [1.62, 1.8, 1.98]
    assert curves[1.8][0] == (25, pytest.approx(0.04))
    assert curves[1.98][-1] == (125, pytest.approx(-2.06))


def test_supply_current_known_answer():
    rows = datasheet_plots.read_supply_current(CASES / "model" / "tt" / "supply_current.csv")
    curves = datasheet_plots.by_supply(rows, "current_ua")
    assert curves[1.62][0] == (25, pytest.approx(1.32))
    assert curves[1.98][-1] == (125, pytest.approx(2.68))


@pytest.mark.parametrize("name, reader", [("model_readings.csv", "read_model_readings"),
                                          ("supply_current.csv", "read_supply_current")])
def test_tables_missing_or_garbled(tmp_path, name, reader):
    read = getattr(datasheet_plots, reader)
    with pytest.raises(datasheet_plots.PlotDataError):
        read(tmp_path / name)
    lines = (CASES / "model" / "tt" / name).read_text().splitlines()
    cases = {
        "header": ["supply,temp,value"] + lines[1:],
        "value": lines[:3] + [lines[3].replace(",", ",x", 1)] + lines[4:],
        "fields": lines[:3] + [lines[3] + ",1"] + lines[4:],
        "empty": lines[:1],
    }
    for case, text in cases.items():
        path = tmp_path / f"{case}.csv"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(datasheet_plots.PlotDataError):
            read(path)


def test_repeated_temperature_fails():
    rows = [{"supply_v": 1.8, "temp_c": 27.0, "error_c": 0.1}, {"supply_v": 1.8, "temp_c": 27.0, "error_c": 0.2}]
    with pytest.raises(datasheet_plots.PlotDataError, match="twice"):
        datasheet_plots.by_supply(rows, "error_c")


def test_missing_model_run_fails_before_drawing(tmp_path):
    # Copy the monotonic and trim runs only, so the model plots have no input
    spec_folder = tmp_path / "spec"
    for bench in ("monotonic", "trim"):
        shutil.copytree(CASES / bench, spec_folder / bench)
    out = tmp_path / "img"
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec_folder), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "model" in result.stderr
    assert not out.exists() or not any(out.iterdir())
