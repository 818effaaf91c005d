# Bench measurements
import math
import re

from . import readout

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w-]*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def read_figures(text, pattern=FIGURE_LINE):
    # Collect "name = value" lines; a garbled value under a known name is an error
    figures = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"figure {name} has no number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    return figures


def need(figures, name):
    if name not in figures:
        raise MeasureError(f"the bench printed no {name}")
    return figures[name]


def log_ratio(t_bias, t_gnd):
    if not (t_bias > 0 and t_gnd > 0):
        raise MeasureError(f"discharge times must be positive: t_bias={t_bias}, t_gnd={t_gnd}")
    if t_gnd <= t_bias:
        raise MeasureError(f"the ground phase ({t_gnd} s) is not longer than the bias phase ({t_bias} s)")
    return math.log(t_gnd / t_bias)


def reading_error_c(t_bias, t_gnd, temp_c):
    return readout.reading_c(log_ratio(t_bias, t_gnd)) - temp_c


def min_drop(points):
    # Smallest fall of L between neighbouring temperatures, taken in temperature order
    ordered = sorted(points)
    if len(ordered) < 2:
        raise MeasureError("a drop needs at least two temperatures")
    temps = [temp for temp, _ in ordered]
    if len(set(temps)) != len(temps):
        raise MeasureError("a temperature appears twice")
    return min(ordered[index][1] - ordered[index + 1][1] for index in range(len(ordered) - 1))


def early_edges(times, output, sense, threshold, vdd, window=0.0):
    # Count rising output edges through vdd/2 while sense is still above the threshold by more than window
    if not (len(times) == len(output) == len(sense) == len(threshold)) or len(times) < 2:
        raise MeasureError("waveforms of unequal or too short length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time is not increasing")
    count = 0
    for index in range(1, len(times)):
        rising = output[index - 1] < vdd / 2 <= output[index]
        if rising and sense[index] > threshold[index] + window:
            count += 1
    return count


def first_rise(times, output, vdd, after=0.0):
    # Time of the first rising output edge through vdd/2 at or after a given time, interpolated
    if not (len(times) == len(output)) or len(times) < 2:
        raise MeasureError("waveforms of unequal or too short length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time is not increasing")
    level = vdd / 2
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        if output[index - 1] < level <= output[index]:
            share = (level - output[index - 1]) / (output[index] - output[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the output never rose through {level:.3g} V after {after:.6g} s")


def read_columns(text, columns):
    # Parse a wrdata file: pairs of (time, value) columns, one pair per vector
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"line {number} of the waveform is garbled: {line!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"line {number} has {len(values)} values, not {2 * columns}")
        rows.append(values)
    if not rows:
        raise MeasureError("the waveform file is empty")
    return [[row[2 * column + 1] for row in rows] for column in range(columns)], [row[0] for row in rows]


def count_value(mantissa, exponent):
    if mantissa != int(mantissa) or exponent != int(exponent) or not (0 <= mantissa < 4096 and 0 <= exponent < 32):
        raise MeasureError(f"count {mantissa} x 2^{exponent} is not a 12-bit mantissa with a 5-bit exponent")
    return int(mantissa) * 2 ** int(exponent)


def expected_cycles(release_s, edge_s, clock_hz, latency):
    return math.ceil((edge_s - release_s) * clock_hz) + latency


def count_agrees(value, exponent, expected):
    # Within one cycle, or one step of the mantissa once the exponent has grown
    return abs(value - expected) <= max(1, 2 ** int(exponent))


RANGE_MODES = {0: "auto", 1: "normal", 2: "cold", 3: "auto"}


def name_phases(figures):
    # Map the releases and edges of a conversion onto its bias and ground phases
    mode = need(figures, "range_mode")
    if mode not in RANGE_MODES:
        raise MeasureError(f"range_mode {mode} is not one of {sorted(RANGE_MODES)}")
    cold = need(figures, "range_flag") > 0.5
    first = 2 if RANGE_MODES[mode] == "auto" and not cold else 1
    named = dict(figures)
    for phase, step in (("bias", first), ("ground", first + 1)):
        named[f"t_{phase}_release_s"] = need(figures, f"t_release_{step}_s")
        named[f"t_{phase}_edge_s"] = need(figures, f"t_edge_{step}_s")
    if first == 2:
        named["t_probe_ms"] = 1e3 * (need(figures, "t_edge_1_s") - need(figures, "t_release_1_s"))
    return named


def sensor_figures(figures, temp_c, clock_hz, latency, limit_s=10.0):
    # Faults: a missing done, the fault flag, a count off its comparator edge, a wrong under-range flag
    faults = 0
    done = need(figures, "done_flag") > 0.5
    under_range = need(figures, "under_range_flag") > 0.5
    faults += not done
    faults += need(figures, "fault_flag") > 0.5
    results = {}

    values = {}
    phases = (("bias", "t_bias_release_s", "t_bias_edge_s"), ("ground", "t_ground_release_s", "t_ground_edge_s"))
    late_phase = False
    for phase, release_name, edge_name in phases:
        release, edge = need(figures, release_name), need(figures, edge_name)
        if release < 0:
            break
        exponent = need(figures, f"{phase}_exponent")
        value = count_value(need(figures, f"{phase}_mantissa"), exponent)
        if edge > release and edge - release < limit_s:
            faults += not count_agrees(value, exponent, expected_cycles(release, edge, clock_hz, latency))
            values[phase] = value
            results[f"t_{phase}_ms"] = 1e3 * (edge - release)
        else:
            late_phase = True
            break
    faults += under_range != late_phase
    results["faults"] = faults

    # Reading from the counts, less the fixed latency, when both phases ended
    if done and not under_range and len(values) == 2:
        reading = readout.reading_c(log_ratio(values["bias"] - latency, values["ground"] - latency))
        results["log_ratio"] = log_ratio(values["bias"] - latency, values["ground"] - latency)
        results["reading_c"] = reading
        results["reading_error_c"] = reading - temp_c
    if done:
        results["conversion_ms"] = 1e3 * (need(figures, "t_done_s") - need(figures, "t_start_s"))
    if "range_flag" in figures:
        results["range_flag"] = figures["range_flag"]
        results["fault_flag"] = need(figures, "fault_flag")
        if all(f"t_{phase}_ms" in results for phase in ("bias", "ground")):
            results["longest_phase_s"] = longest_phase_s(results["t_bias_ms"], results["t_ground_ms"])
    return results


def longest_phase_s(bias_ms, ground_ms):
    return max(bias_ms, ground_ms) / 1e3
