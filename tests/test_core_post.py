# Core bench post-script tests
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_post", ROOT / "benches" / "core_post.py")
core_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_post)


def run(tmp_path, monkeypatch, mode, log, temp="27", vdd="1.8"):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return core_post.main(["core_post.py", mode])


def test_spread_prints_the_log_ratio(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, "spread", "t_bias_s = 0.03\nt_gnd_s = 0.6\n") == 0
    printed = capsys.readouterr().out
    assert f"log_ratio = {math.log(20):.6g}" in printed
    assert "reading_error_c = " in printed


def test_supply_shift_sign(tmp_path, monkeypatch, capsys):
    # A larger log-ratio at the high supply reads colder, so the shift is negative
    log = "t_bias_low_s = 0.03\nt_gnd_low_s = 0.6\nt_bias_high_s = 0.03\nt_gnd_high_s = 0.63\n"
    assert run(tmp_path, monkeypatch, "supply", log) == 0
    shift = float(capsys.readouterr().out.split("shift_c = ")[1].split()[0])
    assert shift < 0
    swapped = "t_bias_low_s = 0.03\nt_gnd_low_s = 0.63\nt_bias_high_s = 0.03\nt_gnd_high_s = 0.6\n"
    assert run(tmp_path, monkeypatch, "supply", swapped) == 0
    assert float(capsys.readouterr().out.split("shift_c = ")[1].split()[0]) == pytest.approx(-shift)


def test_monotonic_needs_every_temperature(tmp_path, monkeypatch, capsys):
    lines = []
    for index, celsius in enumerate(range(25, 130, 5)):
        lines.append(f"t_bias_s_{celsius} = 0.01")
        lines.append(f"t_gnd_s_{celsius} = {0.01 * math.exp(3.0 - 0.04 * index)}")
    assert run(tmp_path, monkeypatch, "monotonic", "\n".join(lines)) == 0
    assert "min_drop = 0.04" in capsys.readouterr().out
    assert run(tmp_path, monkeypatch, "monotonic", "\n".join(lines[:-2])) == 1


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, "spread", "t_bias_s = 0.03\n") == 1
    assert run(tmp_path, monkeypatch, "spread", "t_bias_s = 0.03\nt_gnd_s = oops\n") == 1
    assert run(tmp_path, monkeypatch, "unknown", "t_bias_s = 0.03\nt_gnd_s = 0.6\n") == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert core_post.main(["core_post.py", "spread"]) == 1


def test_cold_counts_early_edges(tmp_path, monkeypatch, capsys):
    rows = [f"{t} {out} {t} {sense} {t} 0.4" for t, out, sense in
            ((0, 0, 1.8), (5, 1.8, 1.0), (6, 0, 1.0), (10.0001, 1.8, 0.3))]
    (tmp_path / "cold_waves.txt").write_text("\n".join(rows) + "\n")
    assert run(tmp_path, monkeypatch, "cold", "sense_end_v = 0.3\ntrip_offset_v = 0.0003\n", temp="-40") == 0
    assert "early_edges = 1" in capsys.readouterr().out
    assert run(tmp_path, monkeypatch, "cold", "sense_end_v = 0.3\n", temp="-40") == 1
    (tmp_path / "cold_waves.txt").write_text("0 0 0 1.8 0 0.4\n1 0 1 1.8 1 0.4\n")
    assert run(tmp_path, monkeypatch, "cold", "sense_end_v = 1.8\ntrip_offset_v = 0\n", temp="-40") == 1


def test_cold_window_follows_the_trip_point(tmp_path, monkeypatch, capsys):
    # An edge 5 mV above vthr is early against a trip point at vthr, and normal against one 4 mV above it
    rows = [f"{t} {out} {t} {sense} {t} 0.4" for t, out, sense in
            ((0, 0, 1.8), (5, 1.8, 0.405), (6, 0, 0.405), (10.0001, 0, 0.3))]
    (tmp_path / "cold_waves.txt").write_text("\n".join(rows) + "\n")
    assert run(tmp_path, monkeypatch, "cold", "trip_offset_v = 0\n", temp="-40") == 0
    assert "early_edges = 1" in capsys.readouterr().out
    assert run(tmp_path, monkeypatch, "cold", "trip_offset_v = 0.004\n", temp="-40") == 0
    assert "early_edges = 0" in capsys.readouterr().out


def test_monotonic_cold_takes_negative_temperatures(tmp_path, monkeypatch, capsys):
    lines = []
    for index, celsius in enumerate(range(-40, 30, 5)):
        lines.append(f"t_bias_s_{celsius} = 0.01")
        lines.append(f"t_gnd_s_{celsius} = {0.01 * math.exp(4.0 - 0.05 * index + (0.07 if celsius == 0 else 0))}")
    assert run(tmp_path, monkeypatch, "monotonic_cold", "\n".join(lines)) == 0
    printed = capsys.readouterr().out
    assert "min_drop = -0.02" in printed
    assert "log_ratio_-40 = 4" in printed
    assert run(tmp_path, monkeypatch, "monotonic_cold", "\n".join(lines[2:])) == 1


def test_ranges_difference_sign(tmp_path, monkeypatch, capsys):
    # A larger log-ratio in the cold range reads colder there, so the difference is negative
    log = "t_bias_normal_s = 0.05\nt_gnd_normal_s = 0.8\nt_bias_cold_s = 0.0002\nt_gnd_cold_s = 0.0033\n"
    assert run(tmp_path, monkeypatch, "ranges", log, temp="20") == 0
    difference = float(capsys.readouterr().out.split("difference_c = ")[1].split()[0])
    assert difference < -0.5
    swapped = "t_bias_normal_s = 0.0002\nt_gnd_normal_s = 0.0033\nt_bias_cold_s = 0.05\nt_gnd_cold_s = 0.8\n"
    assert run(tmp_path, monkeypatch, "ranges", swapped, temp="20") == 0
    assert float(capsys.readouterr().out.split("difference_c = ")[1].split()[0]) == pytest.approx(-difference)
    assert run(tmp_path, monkeypatch, "ranges", "t_bias_normal_s = 0.05\nt_gnd_normal_s = 0.8\n", temp="20") == 1


def test_cold_supply_takes_the_longest_phase(tmp_path, monkeypatch, capsys):
    rising = "bias_end_s_162 = 6.5\nbias_end_s_180 = 7.25\nbias_end_s_198 = 8.0\n"
    assert run(tmp_path, monkeypatch, "cold_supply", rising, temp="-40") == 0
    assert "bias_end_worst_s = 8" in capsys.readouterr().out
    falling = "bias_end_s_162 = 8.0\nbias_end_s_180 = 7.25\nbias_end_s_198 = 6.5\n"
    assert run(tmp_path, monkeypatch, "cold_supply", falling, temp="-40") == 0
    assert "bias_end_worst_s = 8" in capsys.readouterr().out


def test_cold_supply_needs_every_supply(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, "cold_supply", "bias_end_s_162 = 6.5\nbias_end_s_198 = 8.0\n") == 1
    assert run(tmp_path, monkeypatch, "cold_supply", "bias_end_s_162 = 6.5\nbias_end_s_180 = x\n"
                                                     "bias_end_s_198 = 8.0\n") == 1
