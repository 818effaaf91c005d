# Comparator noise tests
import math
from pathlib import Path

import pytest

from tsense import noise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
RUN_LOG = (CASES / "noise_run.log").read_text()
CELLS = [("divider", "XDIV"), ("comparator", "XCMP")]


def test_timing_jitter_known_answer():
    # 1 nA into 1 pF is 1 V/ms, so 1 mV of noise is 1 us
    assert noise.timing_jitter(1e-3, 1e-9, 1e-12) == pytest.approx(1e-6, rel=1e-12)
    assert noise.timing_jitter(2e-3, 4e-9, 1e-12) == pytest.approx(0.5e-6, rel=1e-12)
    with pytest.raises(ValueError):
        noise.timing_jitter(1e-3, 0.0, 1e-12)


def test_shot_noise_known_answer():
    # 1 pF over q * 1e7 / 1 pF volts holds exactly 1e7 electrons
    swing = noise.ELECTRON_CHARGE * 1e7 / 1e-12
    assert noise.shot_noise_fraction(1e-12, swing) == pytest.approx(1 / math.sqrt(1e7), rel=1e-12)
    assert noise.shot_noise_fraction(4e-12, swing) == pytest.approx(0.5 / math.sqrt(1e7), rel=1e-12)
    with pytest.raises(ValueError):
        noise.shot_noise_fraction(1e-12, -1.0)


def test_run_log_known_answer():
    noise.check_log(RUN_LOG, 27)
    summary = noise.summarize(noise.read_results(RUN_LOG), 1.0, CELLS)
    assert summary["trip_v"] == pytest.approx(0.401)
    assert summary["offset_v"] == pytest.approx(1e-3)
    assert summary["gain"] == pytest.approx(5.0)
    assert summary["band_low_hz"] == 1.0
    assert summary["band_high_hz"] == pytest.approx(1e6)
    assert summary["input_rms_v"] == pytest.approx(1e-4)

    # Only the device totals of the cells' resistors count, in power
    assert summary["resistor_count"] == 2
    assert summary["resistor_share"] == pytest.approx(0.36)
    assert summary["resistor_share_divider"] == pytest.approx(0.36)
    assert summary["resistor_share_comparator"] == 0.0


def test_log_without_sparse_or_at_wrong_temperature_fails():
    with pytest.raises(noise.NoiseError, match="SPARSE"):
        noise.check_log(RUN_LOG.replace("SPARSE 1.3", "KLU"), 27)
    with pytest.raises(noise.NoiseError, match="125"):
        noise.check_log(RUN_LOG, 125)
    with pytest.raises(noise.NoiseError):
        noise.check_log("", 27)
    failed = RUN_LOG + "Error: measure  coarse_offset  when(WHEN) : out of interval\n"
    with pytest.raises(noise.NoiseError, match="out of interval"):
        noise.check_log(failed, 27)


def test_unbalanced_first_stage_fails():
    text = RUN_LOG.replace("op_diff = 1.0000000000e-09", "op_diff = 1.0000000000e-03")
    with pytest.raises(noise.NoiseError, match="balance"):
        noise.summarize(noise.read_results(text), 1.0, CELLS)


@pytest.mark.parametrize("bad", ["5.0.0", "nan", "inf", "-"])
def test_garbled_value_fails(bad):
    text = RUN_LOG.replace("gain_lf = 5.0000000000e+00", f"gain_lf = {bad}")
    with pytest.raises(noise.NoiseError, match="gain_lf"):
        noise.read_results(text)


@pytest.mark.parametrize("name", ["onoise_total", "gain_lf", "band_high", "trip", "coarse_offset"])
def test_missing_figure_fails(name):
    lines = [line for line in RUN_LOG.splitlines() if not line.startswith(f"{name} ")]
    with pytest.raises(noise.NoiseError, match=name):
        noise.summarize(noise.read_results("\n".join(lines)), 1.0, CELLS)


def test_silent_resistors_fail():
    missing = "\n".join(line for line in RUN_LOG.splitlines() if "_r." not in line)
    with pytest.raises(noise.NoiseError, match="no resistor noise"):
        noise.summarize(noise.read_results(missing), 1.0, CELLS)
    silent = RUN_LOG.replace("= 3.0000000000e-04", "= 0.0000000000e+00")
    with pytest.raises(noise.NoiseError, match="no noise"):
        noise.summarize(noise.read_results(silent), 1.0, CELLS)


def test_band_below_start_fails():
    with pytest.raises(noise.NoiseError, match="bandwidth"):
        noise.summarize(noise.read_results(RUN_LOG), 2e6, CELLS)


def test_deck_follows_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "ip/tsense_divider.spice").read_text()
                       + (ROOT / "ip/tsense_comparator.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    deck = noise.write_deck(tmp_path / "run", header, netlist, ROOT / "ip/tsense_core.spice",
                            1.62, -40, 0.5).read_text()
    lines = deck.splitlines()

    # Temperature after the header, sparse solver, one thread
    assert lines.index(f".include {header.resolve()}") < lines.index(".temp -40")
    assert ".options sparse gmin=1e-18" in lines
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text()

    # Trim code 15, enable, divider tap on inm
    for bit, level in enumerate((1.62, 1.62, 1.62, 1.62, 0)):
        assert f"VTRIM{bit} trim{bit}_b 0 {level}" in lines
    assert "VDEN en_b 0 1.62" in lines
    assert "XCMP sense vthr en_b cmp_out vdd vss tsense_comparator" in lines
    assert "CW_VTHR vthr vss 8f" in lines
    assert any(line.startswith("noise v(xcmp.load_inp, xcmp.load_inm) vsense dec 50 0.5 ")
               for line in lines)
