# Bench measurement tests
import math

import pytest

from tsense import measure


def test_figures_are_read_and_garbage_fails():
    figures = measure.read_figures("noise line\nt_bias_s = 2.5e-3\n  t_gnd_s=5e-2 \n")
    assert figures == {"t_bias_s": 2.5e-3, "t_gnd_s": 5e-2}
    with pytest.raises(measure.MeasureError):
        measure.read_figures("t_bias_s = banana\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures("t_gnd_s = nan\n")


def test_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.need({"t_bias_s": 1.0}, "t_gnd_s")


def test_log_ratio_known_and_swapped():
    assert measure.log_ratio(1e-3, math.e**3 * 1e-3) == pytest.approx(3.0, abs=1e-12)
    assert measure.log_ratio(2e-3, 2e-3 * 20) == pytest.approx(math.log(20))
    with pytest.raises(measure.MeasureError):
        measure.log_ratio(20e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.log_ratio(0.0, 1e-3)


def test_min_drop_in_both_orders():
    rising = [(25, 3.0), (30, 2.9), (35, 2.85), (40, 2.70)]
    assert measure.min_drop(rising) == pytest.approx(0.05)
    assert measure.min_drop(list(reversed(rising))) == pytest.approx(0.05)
    assert measure.min_drop([(25, 3.0), (30, 3.1), (35, 2.0)]) == pytest.approx(-0.1)
    with pytest.raises(measure.MeasureError):
        measure.min_drop([(25, 3.0)])
    with pytest.raises(measure.MeasureError):
        measure.min_drop([(25, 3.0), (25, 2.9)])


def test_early_edges_counts_only_above_threshold():
    times = [0, 1, 2, 3, 4, 5, 6]
    output = [0, 1.8, 0, 1.8, 1.8, 0, 1.8]
    sense = [1.8, 1.7, 1.6, 1.5, 0.3, 0.3, 0.3]
    threshold = [0.4] * 7
    assert measure.early_edges(times, output, sense, threshold, 1.8) == 2
    assert measure.early_edges(times, [0] * 7, sense, threshold, 1.8) == 0
    # An edge 5 mV above the threshold is the comparator's own trip inside a 20 mV window
    near = [1.8, 0.405, 0.405, 0.405, 0.3, 0.3, 0.3]
    assert measure.early_edges(times, output, near, threshold, 1.8, 0.02) == 0
    assert measure.early_edges(times, output, near, threshold, 1.8, 0.0) == 2
    with pytest.raises(measure.MeasureError):
        measure.early_edges(times[:3], output, sense, threshold, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.early_edges([0, 2, 1, 3, 4, 5, 6], output, sense, threshold, 1.8)


def test_first_rise_interpolates_the_first_edge_after_release():
    times = [0, 1, 2, 3, 4, 5]
    output = [1.8, 0, 0, 1.8, 0, 1.8]
    # The edge at t = 0 lies before the release and is skipped; 0.9 V is crossed half way
    assert measure.first_rise(times, output, 1.8, 0.5) == pytest.approx(2.5)
    assert measure.first_rise(times, output, 1.8, 3.5) == pytest.approx(4.5)
    # A falling edge is no end of the phase
    with pytest.raises(measure.MeasureError):
        measure.first_rise([0, 1, 2], [1.8, 0.9, 0], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(times, output, 1.8, 5.5)
    with pytest.raises(measure.MeasureError):
        measure.first_rise([0, 2, 1], [0, 0, 1.8], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(times[:3], output, 1.8)


def test_waveform_columns_and_garbage():
    values, times = measure.read_columns("0 1.0 0 2.0\n1e-3 1.5 1e-3 2.5\n", 2)
    assert times == [0.0, 1e-3]
    assert values == [[1.0, 1.5], [2.0, 2.5]]
    with pytest.raises(measure.MeasureError):
        measure.read_columns("0 1.0 0\n", 2)
    with pytest.raises(measure.MeasureError):
        measure.read_columns("0 x 0 2\n", 2)
    with pytest.raises(measure.MeasureError):
        measure.read_columns("", 2)


def sensor_run(**changes):
    # A clean conversion at 100 kHz: bias phase of 1000.5 cycles, ground phase of 20000.5 cycles
    figures = {
        "done_flag": 1, "fault_flag": 0, "under_range_flag": 0,
        "t_start_s": 50e-6, "t_done_s": 0.25,
        "t_bias_release_s": 1e-3, "t_bias_edge_s": 1e-3 + 1000.5e-5,
        "t_ground_release_s": 0.02, "t_ground_edge_s": 0.02 + 20000.5e-5,
        "bias_mantissa": 1003, "bias_exponent": 0,
        "ground_mantissa": 20003 // 8, "ground_exponent": 3,
    }
    figures.update(changes)
    return figures


def test_count_encoding():
    assert measure.count_value(1003, 0) == 1003
    assert measure.count_value(2500, 3) == 20000
    with pytest.raises(measure.MeasureError):
        measure.count_value(4096, 0)
    assert measure.expected_cycles(0.0, 1000.5e-5, 100_000, 2) == 1003


def test_clean_conversion_has_no_fault():
    results = measure.sensor_figures(sensor_run(), 27.0, 100_000, 2)
    assert results["faults"] == 0
    assert results["conversion_ms"] == pytest.approx(249.95)
    assert results["log_ratio"] == pytest.approx(math.log((2500 * 8 - 2) / 1001))


def test_each_fault_is_counted():
    assert measure.sensor_figures(sensor_run(done_flag=0), 27.0, 100_000, 2)["faults"] == 1
    assert measure.sensor_figures(sensor_run(fault_flag=1), 27.0, 100_000, 2)["faults"] == 1
    # A counter that starts three cycles late, or counts at half rate
    assert measure.sensor_figures(sensor_run(bias_mantissa=1000), 27.0, 100_000, 2)["faults"] == 1
    assert measure.sensor_figures(sensor_run(bias_mantissa=502), 27.0, 100_000, 2)["faults"] == 1
    # Under-range flagged with both edges inside 10 s
    assert measure.sensor_figures(sensor_run(under_range_flag=1), 27.0, 100_000, 2)["faults"] == 1


def test_under_range_agrees_with_a_late_edge():
    late = sensor_run(t_bias_edge_s=-1, t_ground_release_s=-1, t_ground_edge_s=-1, under_range_flag=1)
    results = measure.sensor_figures(late, -40.0, 100_000, 2)
    assert results["faults"] == 0
    assert "reading_error_c" not in results
    missing_flag = dict(late, under_range_flag=0)
    assert measure.sensor_figures(missing_flag, -40.0, 100_000, 2)["faults"] == 1


def test_sensor_needs_its_figures():
    broken = sensor_run()
    del broken["bias_mantissa"]
    with pytest.raises(measure.MeasureError):
        measure.sensor_figures(broken, 27.0, 100_000, 2)


def steps(*pairs, mode=0, cold=0):
    # Releases and edges of one conversion, numbered as the sensor bench prints them
    figures = {"range_mode": mode, "range_flag": cold}
    for step in (1, 2, 3):
        release, edge = pairs[step - 1] if step <= len(pairs) else (-1, -1)
        figures[f"t_release_{step}_s"] = release
        figures[f"t_edge_{step}_s"] = edge
    return figures


def test_warm_probe_takes_the_second_and_third_phases():
    named = measure.name_phases(steps((1e-4, 1.5e-4), (2e-4, 0.03), (0.031, 0.6)))
    assert named["t_bias_release_s"] == 2e-4 and named["t_bias_edge_s"] == 0.03
    assert named["t_ground_release_s"] == 0.031 and named["t_ground_edge_s"] == 0.6
    assert named["t_probe_ms"] == pytest.approx(0.05)


def test_cold_and_forced_ranges_take_the_first_two_phases():
    for mode, cold in ((0, 1), (3, 1), (1, 0), (2, 1)):
        named = measure.name_phases(steps((1e-4, 0.03), (0.031, 0.6), mode=mode, cold=cold))
        assert named["t_bias_edge_s"] == 0.03 and named["t_ground_edge_s"] == 0.6
        assert "t_probe_ms" not in named


def test_range_figures_are_checked():
    with pytest.raises(measure.MeasureError):
        measure.name_phases(steps((1e-4, 0.03), mode=4))
    broken = steps((1e-4, 0.03))
    del broken["range_flag"]
    with pytest.raises(measure.MeasureError):
        measure.name_phases(broken)


def test_longest_phase_in_either_order():
    results = measure.sensor_figures(sensor_run(range_flag=1), -40.0, 100_000, 2)
    assert results["longest_phase_s"] == pytest.approx(0.200005)
    assert measure.longest_phase_s(30.0, 600.0) == pytest.approx(0.6)
    assert measure.longest_phase_s(600.0, 30.0) == pytest.approx(0.6)
