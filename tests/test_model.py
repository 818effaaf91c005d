# Model tests
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tsense import blockruns, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

IDEALITY = 1.4
VBIAS = 0.1
STEP = 0.0029
CURRENT_AT_ZERO = 2e-12
SENSE_FARADS = 1e-12
TEMPS = [-40, 25, 27, 35, 45, 55, 65, 75, 85, 95, 105, 115, 125]


def thermal_voltage(temp_c):
    return model.BOLTZMANN_OVER_Q * (temp_c + model.KELVIN)


def ideal_blocks(supply_v=1.8, vbias=VBIAS):
    # An ideal subthreshold device: I = I0 exp(Vg / (n kT/q)) (1 - exp(-Vds / (kT/q)))
    grid = blockruns.sense_grid(supply_v)
    levels = np.array(blockruns.GATE_LEVELS)
    channel, net, tap, error, ground, threshold, offset = {}, {}, {}, {}, {}, {}, {}
    for temp in TEMPS:
        thermal = thermal_voltage(temp)
        channel[temp] = np.array([CURRENT_AT_ZERO * np.exp(level / (IDEALITY * thermal))
                                  * (1 - np.exp(-grid / thermal)) for level in levels])
        net[temp] = np.zeros_like(grid)
        tap[temp] = vbias * (1 + STEP * (np.arange(32) - 15))
        error[temp] = np.zeros(32)
        ground[temp] = 0.0
        threshold[temp] = 0.4
        offset[temp] = 0.0
    capacitance = {temp: (grid, np.full_like(grid, SENSE_FARADS)) for temp in (-40, 125)}
    return model.Blocks(supply_v=supply_v, sense_v=grid, gate_levels=levels, channel=channel, net=net,
                        capacitance=capacitance, tap=tap, gate_error=error, gate_ground=ground,
                        threshold=threshold, offset=offset)


def ideal_curve():
    # T_K = VBIAS q / (n k L) reads the ideal device exactly
    return [0.0, VBIAS / (IDEALITY * model.BOLTZMANN_OVER_Q)]


def test_known_log_ratio():
    print("model: ideal device, L against VBIAS / (n kT/q)")
    blocks = ideal_blocks()
    for temp in (25, 27, 85, 125):
        expected = model.ideal_log_ratio(VBIAS, IDEALITY, temp)
        value = model.log_ratio(*model.phase_times(blocks, 15, temp))
        assert value == pytest.approx(expected, rel=1e-6)


def test_known_reading_after_counting():
    print("model: ideal device, the reading through the counter and the curve")
    blocks = ideal_blocks()
    for temp in (25, 27, 85, 125):
        assert model.reading(blocks, 15, temp, ideal_curve()) == pytest.approx(temp, abs=0.05)


def test_factor_of_two_in_thermal_voltage_is_seen():
    blocks = ideal_blocks()
    doubled = [0.0, 2 * ideal_curve()[1]]
    assert abs(model.reading(blocks, 15, 27, doubled) - 27) > 100


def test_exchanged_phases_fail():
    blocks = ideal_blocks()
    t_bias, t_gnd = model.phase_times(blocks, 15, 27)
    with pytest.raises(model.ModelError):
        model.log_ratio(t_gnd, t_bias)


def test_counter_matches_the_controller():
    # A sensor run at 100 kHz: 30.620 ms read 3064 x 2^0, 606.768 ms read 3792 x 2^4
    assert model.float_count(model.counted_cycles(30.620e-3, 100_000)) == (3064, 0)
    assert model.float_count(model.counted_cycles(606.768e-3, 100_000)) == (3792 << 4, 4)
    assert model.float_count(4095) == (4095, 0)
    assert model.float_count(4097) == (4096, 1)


def test_supply_dependence_survives_one_code():
    print("model: L that moves with supply, trimmed once at 1.8 V")
    by_supply = {1.62: ideal_blocks(1.62, VBIAS * 0.996), 1.8: ideal_blocks(1.8), 1.98: ideal_blocks(1.98, VBIAS * 1.004)}
    _, rows = model.trimmed_errors(by_supply, ideal_curve(), [25, 27, 125])
    worst = model.worst(row["error_c"] for row in rows)
    assert abs(worst) > 1.0

    # A code chosen at each supply would have hidden it
    for supply, blocks in by_supply.items():
        code = model.choose_code(blocks, ideal_curve())
        assert abs(model.reading(blocks, code, 27, ideal_curve()) - 27) < 0.6


def test_worst_in_both_orders():
    assert model.worst([0.5, -2.0]) == -2.0
    assert model.worst([-2.0, 0.5]) == -2.0
    assert model.worst([2.0, -0.5]) == 2.0
    assert model.worst([-0.5, 2.0]) == 2.0
    with pytest.raises(model.ModelError):
        model.worst([])


def test_onset_in_both_orders():
    times = {-40: 20.0, -20: 5.0, 0: 1.0}
    reversed_times = dict(reversed(list(times.items())))
    expected = -20 - 20 * math.log(10 / 5) / math.log(20 / 5)
    assert model.onset_c(times)[0] == pytest.approx(expected)
    assert model.onset_c(reversed_times)[0] == pytest.approx(expected)
    onset, extended = model.onset_c({-40: 2.0, -20: 1.0})
    assert extended and onset < -40
    assert model.onset_c({-40: math.inf, -30: math.inf, -20: 4.0}) == (-20, False)
    assert model.onset_c({-20: 4.0, -30: math.inf, -40: math.inf}) == (-20, False)


def test_resolution_of_the_ideal_device():
    blocks = ideal_blocks()
    assert 0 < model.resolution(blocks, 15, 125, ideal_curve()) < 0.5


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_sweep(tmp_path / "channel_27_0.txt", blockruns.sense_grid(1.8))


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "channel_27_0.txt"
    path.write_text((CASES / "model_sweep_garbled.txt").read_text())
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_sweep(path, blockruns.sense_grid(1.8))


def test_short_sweep_file_fails(tmp_path):
    path = tmp_path / "channel_27_0.txt"
    path.write_text(" 3.0e-01 1.8e-12\n 3.1e-01 1.9e-12\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_sweep(path, blockruns.sense_grid(1.8))


def gate_log():
    # Type out a gate run: every temperature, every code
    lines = []
    for temp in blockruns.TEMPERATURES:
        for code in range(32):
            tap = 100153 if code == 15 else 95783.1 + 145.48 * code
            error = -0.0267 if temp == 125 else -6.3e-05
            lines.append(f"gate_bias {temp} {code} {tap} {error} 396645")
        lines.append(f"gate_ground {temp} 0.0457161")
    return "\n".join(lines) + "\n"


def test_gate_run_known_answer_and_garble():
    log = gate_log()
    taps, errors, thresholds, grounds = blockruns.parse_gate(log)
    assert taps[27][15] == pytest.approx(100.153e-3)
    assert errors[125][0] == pytest.approx(-0.0267e-6)
    assert thresholds[27] == pytest.approx(0.396645)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_gate(log.replace("gate_bias 27 15 100153", "gate_bias 27 15 1OO153"))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_gate("\n".join(line for line in log.splitlines() if not line.startswith("gate_ground 125")))


def test_edge_and_release_runs_fail_when_garbled():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_edges("comparator 125 bias 396582 -1387 331\n", 1)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_edges("comparator 125 bias 396582 -1387\n", 2)
    assert blockruns.parse_edges("comparator 125 bias 396582 -1387\n", 1)[(125.0, "bias")][1] == pytest.approx(-1.387e-3)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_release("release 27 1.80 5318 5316 0.74\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse_capacitance("")


def test_bench_outside_signoff_fails():
    print("model: the bench without its run folder must fail")
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_start_above_the_sense_grid_fails():
    print("model: a release kick past the grid's margin must stop the model")
    blocks = ideal_blocks()
    blocks.kick = {temp: 0.005 for temp in TEMPS}
    assert model.phase_times(blocks, 15, 27)[0] > 0
    blocks.kick = {temp: 0.14 for temp in TEMPS}
    with pytest.raises(model.ModelError, match="outside the sense grid"):
        model.phase_times(blocks, 15, 27)
