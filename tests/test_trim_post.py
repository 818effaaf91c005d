# Trim post-processing tests
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "trim_post.py"

spec = importlib.util.spec_from_file_location("trim_post", SCRIPT)
trim_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_post)

# A pure 1/L curve makes every shift T_K x (VBIAS_mid / VBIAS - 1), with T_K = 300.15 K at 27 C.
INVERSE_CURVE = [0.0, 885.9]
STEP = 0.0029


def uniform_vbias(step=STEP, middle=0.1):
    return [middle * (1 + (code - 15) * step) for code in range(32)]


def write_codes(path, values, order=None):
    codes = order if order is not None else range(len(values))
    path.write_text("".join(f"vbias_code_{code} = {values[code]:.10e}\n" for code in codes))
    return path


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_known_uniform_window():
    figures = trim_post.trim_figures(uniform_vbias(), INVERSE_CURVE)

    assert figures["low_c"] == pytest.approx(-13.3094, abs=2e-3)
    assert figures["high_c"] == pytest.approx(13.6503, abs=2e-3)
    assert figures["max_step_c"] == pytest.approx(0.94853, abs=2e-4)
    assert figures["step_pct"] == pytest.approx(0.29, abs=1e-6)


def test_shift_independent_of_curve_scale():
    # Scale only moves L at 27 C, so the shifts of a pure 1/L curve stay put
    figures = trim_post.trim_figures(uniform_vbias(), [0.0, 500.0])

    assert figures["low_c"] == pytest.approx(-13.3094, abs=2e-3)


def test_offset_curve_shrinks_window():
    # A positive offset term leaves less of T_K to scale with 1/L
    plain = trim_post.trim_figures(uniform_vbias(), INVERSE_CURVE)
    offset = trim_post.trim_figures(uniform_vbias(), [30.0, 800.0])

    assert offset["low_c"] == pytest.approx(plain["low_c"] * 270.15 / 300.15, rel=1e-3)
    assert offset["max_step_c"] < plain["max_step_c"]


@pytest.mark.parametrize("wide_code", [3, 27])
def test_picks_largest_step_in_either_half(wide_code):
    # Double one step, early in the window or late
    steps = [STEP] * 31
    steps[wide_code] = 2 * STEP
    ratios = [1.0]
    for step in steps:
        ratios.append(ratios[-1] + step)
    middle = ratios[15]
    vbias = [0.1 * ratio / middle for ratio in ratios]

    figures = trim_post.trim_figures(vbias, INVERSE_CURVE)

    expected = 300.15 * (vbias[15] / vbias[wide_code] - vbias[15] / vbias[wide_code + 1])
    assert figures["max_step_c"] == pytest.approx(expected, rel=1e-4)
    assert figures["max_step_c"] > 1.5


def test_reads_codes_in_any_line_order(tmp_path):
    values = uniform_vbias()
    path = write_codes(tmp_path / trim_post.CODES_FILE, values, order=list(range(31, -1, -1)))

    assert trim_post.read_codes(path) == pytest.approx(values, rel=1e-9)


def test_main_prints_figures(tmp_path):
    write_codes(tmp_path / trim_post.CODES_FILE, uniform_vbias())

    result = run_main(tmp_path)

    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names == ["low_c", "high_c", "max_step_c", "step_pct"]


def test_missing_file_fails(tmp_path):
    result = run_main(tmp_path)

    assert result.returncode != 0
    assert "low_c" not in result.stdout


@pytest.mark.parametrize("damage", ["drop_code", "duplicate", "not_a_number", "negative", "out_of_range", "stray_text", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    lines = [f"vbias_code_{code} = {value:.10e}" for code, value in enumerate(uniform_vbias())]
    if damage == "drop_code":
        del lines[20]
    elif damage == "duplicate":
        lines[20] = lines[19]
    elif damage == "not_a_number":
        lines[7] = "vbias_code_7 = nan-ish"
    elif damage == "negative":
        lines[7] = "vbias_code_7 = -9.6e-02"
    elif damage == "out_of_range":
        lines.append("vbias_code_32 = 1.0e-01")
    elif damage == "stray_text":
        lines.insert(4, "Error: op failed")
    elif damage == "empty":
        lines = []
    path = tmp_path / trim_post.CODES_FILE
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(trim_post.TrimDataError):
        trim_post.read_codes(path)
    assert run_main(tmp_path).returncode != 0


def test_wrong_count_rejected():
    with pytest.raises(trim_post.TrimDataError):
        trim_post.trim_figures(uniform_vbias()[:31], INVERSE_CURVE)


def test_missing_folder_variable_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)

    assert result.returncode != 0
