# Core bench figures
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tsense import measure, readout  # noqa: E402

# Controller clock in transistor runs, and its synchroniser latency in cycles
CLOCK_HZ = 100_000
SYNC_LATENCY = 2

# An edge counts as early only with sense this far above the comparator's static trip point,
# which the cold bench measures in the same run
TRIP_MARGIN_V = 0.002

# Supplies of the cold_supply bench, in units of 10 mV
SUPPLY_LABELS = ("162", "180", "198")

# Release of pre_n in core_rig.inc
RIG_RELEASE_S = 80e-6


def spread(figures, folder, temp_c, vdd):
    t_bias = measure.need(figures, "t_bias_s")
    t_gnd = measure.need(figures, "t_gnd_s")
    return {
        "log_ratio": measure.log_ratio(t_bias, t_gnd),
        "reading_error_c": measure.reading_error_c(t_bias, t_gnd, temp_c),
    }


def supply(figures, folder, temp_c, vdd):
    low = measure.log_ratio(measure.need(figures, "t_bias_low_s"), measure.need(figures, "t_gnd_low_s"))
    high = measure.log_ratio(measure.need(figures, "t_bias_high_s"), measure.need(figures, "t_gnd_high_s"))
    return {
        "reading_low_c": readout.reading_c(low),
        "reading_high_c": readout.reading_c(high),
        "shift_c": readout.reading_c(high) - readout.reading_c(low),
    }


def sweep_points(figures, count):
    points = []
    for name in figures:
        match = re.fullmatch(r"t_bias_s_(-?\d+)", name)
        if match:
            celsius = int(match[1])
            points.append((celsius, measure.log_ratio(figures[name], measure.need(figures, f"t_gnd_s_{celsius}"))))
    if len(points) != count:
        raise measure.MeasureError(f"the bench printed {len(points)} temperatures, not {count}")
    return points


def monotonic(figures, folder, temp_c, vdd):
    points = sweep_points(figures, 21)
    results = {f"log_ratio_{celsius}": value for celsius, value in sorted(points)}
    results["min_drop"] = measure.min_drop(points)
    return results


def monotonic_cold(figures, folder, temp_c, vdd):
    points = sweep_points(figures, 14)
    results = {f"log_ratio_{celsius}": value for celsius, value in sorted(points)}
    results["min_drop"] = measure.min_drop(points)
    return results


def ranges(figures, folder, temp_c, vdd):
    normal = measure.log_ratio(measure.need(figures, "t_bias_normal_s"), measure.need(figures, "t_gnd_normal_s"))
    cold = measure.log_ratio(measure.need(figures, "t_bias_cold_s"), measure.need(figures, "t_gnd_cold_s"))
    return {
        "log_ratio_normal": normal,
        "log_ratio_cold": cold,
        "difference_c": readout.reading_c(cold) - readout.reading_c(normal),
    }


def cold(figures, folder, temp_c, vdd):
    (output, sense, threshold), times = measure.read_columns((folder / "cold_waves.txt").read_text(), 3)
    if times[-1] < 10.0:
        raise measure.MeasureError(f"the discharge ran {times[-1]} s, not 10 s")
    return {
        "early_edges": measure.early_edges(times, output, sense, threshold, vdd,
                                           measure.need(figures, "trip_offset_v") + TRIP_MARGIN_V),
        "bias_end_s": measure.first_rise(times, output, vdd, RIG_RELEASE_S) - RIG_RELEASE_S,
    }


def cold_supply(figures, folder, temp_c, vdd):
    ends = {supply: measure.need(figures, f"bias_end_s_{supply}") for supply in SUPPLY_LABELS}
    return {"bias_end_worst_s": max(ends.values())}


def sensor(figures, folder, temp_c, vdd):
    named = measure.name_phases(figures)
    results = measure.sensor_figures(named, temp_c, CLOCK_HZ, SYNC_LATENCY)
    if "t_probe_ms" in named:
        results["t_probe_ms"] = named["t_probe_ms"]
    results["analog_ua"] = measure.need(figures, "analog_ua")
    return results


MODES = {"sensor": sensor, "spread": spread, "supply": supply, "monotonic": monotonic, "cold": cold,
         "monotonic_cold": monotonic_cold, "ranges": ranges, "cold_supply": cold_supply}


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"core_post: {mode} figures from {folder}", file=sys.stderr)
    try:
        if mode not in MODES:
            raise measure.MeasureError(f"unknown mode {mode!r}")
        figures = measure.read_figures((folder / "run.log").read_text())
        results = MODES[mode](figures, folder, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (OSError, KeyError, ValueError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
