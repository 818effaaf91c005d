#!/usr/bin/env python3
"""Summary of one conversion."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tsense import measure, readout  # noqa: E402

CLOCK_LINE = re.compile(r"CLOCK_HZ = (\d+), SYNC_LATENCY = (\d+) cycles")

# The sensor bench prints the release and the edge of up to three steps; a step
# that did not happen keeps the marker -1
STEPS = (1, 2, 3)
MISSING = -1.0
FLAGS = ("done_flag", "fault_flag", "under_range_flag", "range_flag")
RANGES = {0: "normal", 1: "cold"}


class SummaryError(ValueError):
    pass


def read_run(folder):
    # Take the controller's clock and the bench's figures from the sensor run's log
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise SummaryError(f"can't read {path}: {error}") from error
    clock = CLOCK_LINE.search(text)
    if not clock:
        raise SummaryError(f"{path} names no controller clock; the controller did not start")
    try:
        figures = measure.read_figures(text)
    except measure.MeasureError as error:
        raise SummaryError(f"{path}: {error}") from error
    return figures, int(clock[1]), int(clock[2])


def need_flag(figures, name):
    # The bench prints each flag as 0 or 1; any other value is garbled
    value = measure.need(figures, name)
    if value not in (0.0, 1.0):
        raise measure.MeasureError(f"{name} is {value:g}, not 0 or 1")
    return int(value)


def need_step(figures, step):
    # Release and edge of one step, each a time or the marker -1
    times = []
    for kind in ("release", "edge"):
        name = f"t_{kind}_{step}_s"
        value = measure.need(figures, name)
        if value != MISSING and value < 0:
            raise measure.MeasureError(f"{name} is {value:g}, neither a time nor the marker -1")
        times.append(value)
    return tuple(times)


def step_ms(release, edge):
    # A step without a release, or without an edge after it, has no time
    return 1e3 * (edge - release) if 0 <= release < edge else None


def name_steps(figures, mode, range_flag):
    # Number the probe, bias and ground steps as the controller runs them:
    # auto range starts with a probe in the cold range, which stays the bias phase
    # when the die is cold and is followed by bias and ground in the normal range
    # when it is warm; a forced range has no probe and holds its range
    if mode == "auto":
        warm = range_flag == 0
        return (2, 3) if warm else (1, 2), 1 if warm else None
    forced = {"normal": 0, "cold": 1}[mode]
    if range_flag != forced:
        raise measure.MeasureError(f"range_flag {range_flag} contradicts range_mode {mode}")
    return (1, 2), None


def read_count(figures, phase):
    mantissa = measure.need(figures, f"{phase}_mantissa")
    exponent = measure.need(figures, f"{phase}_exponent")
    value = measure.count_value(mantissa, exponent)
    # The mantissa restarts at 2^11 when the exponent grows, so a grown count has its top bit set
    if exponent > 0 and mantissa < 2048:
        raise measure.MeasureError(f"{phase} count {int(mantissa)} x 2^{int(exponent)} has a grown exponent "
                                   f"under a mantissa below 2048")
    return int(mantissa), int(exponent), value


def summarise(figures, clock_hz, latency):
    try:
        flags = {name: need_flag(figures, name) for name in FLAGS}
        mode_value = measure.need(figures, "range_mode")
        if mode_value not in measure.RANGE_MODES:
            raise measure.MeasureError(f"range_mode {mode_value:g} is not one of {sorted(measure.RANGE_MODES)}")
        mode = measure.RANGE_MODES[mode_value]
        steps = {step: need_step(figures, step) for step in STEPS}
        summary = {
            "clock_hz": clock_hz,
            "latency": latency,
            "range_mode": mode,
            "done": flags["done_flag"] == 1,
            "fault": flags["fault_flag"] == 1,
            "under_range": flags["under_range_flag"] == 1,
        }

        # Each phase with its step, time and range; the range output holds the range of both phases
        (bias_step, ground_step), probe_step = name_steps(figures, mode, flags["range_flag"])
        for step in STEPS[ground_step:]:
            if steps[step] != (MISSING, MISSING):
                raise measure.MeasureError(f"step {step} has a release or an edge, but a conversion in "
                                           f"range_mode {mode} with range_flag {flags['range_flag']} "
                                           f"ends with step {ground_step}")
        summary["probe"] = None
        if probe_step is not None:
            probe_ms = step_ms(*steps[probe_step])
            if probe_ms is None:
                raise measure.MeasureError(f"range_flag 0 says the probe found the die warm, "
                                           f"but step {probe_step} has no edge after its release")
            summary["probe"] = {"step": probe_step, "ms": probe_ms, "range": "cold"}

        counts = {}
        for phase, step in (("bias", bias_step), ("ground", ground_step)):
            mantissa, exponent, counts[phase] = read_count(figures, phase)
            release, edge = steps[step]
            summary[phase] = {
                "step": step,
                "ms": step_ms(release, edge),
                "released": release >= 0,
                "range": RANGES[flags["range_flag"]],
                "count": (mantissa, exponent, counts[phase]),
            }

        # Read the temperature from the counts less the synchroniser latency; a
        # conversion that ends clean must have seen the edge of both phases
        summary["log_ratio"] = summary["reading_c"] = None
        if summary["done"] and not summary["fault"] and not summary["under_range"]:
            for phase in ("bias", "ground"):
                if summary[phase]["ms"] is None:
                    raise measure.MeasureError(f"the conversion ended without fault or under_range, "
                                               f"but its {phase} phase, step {summary[phase]['step']}, "
                                               f"has no edge after its release")
            ratio = measure.log_ratio(counts["bias"] - latency, counts["ground"] - latency)
            summary["log_ratio"] = ratio
            summary["reading_c"] = readout.reading_c(ratio)
    except (measure.MeasureError, readout.ReadoutError) as error:
        raise SummaryError(str(error)) from error
    return summary


def format_time(entry):
    if entry["ms"] is not None:
        return f"{entry['ms']:10.3f} ms"
    return "   no edge   " if entry["released"] else " no release  "


def format_summary(summary):
    lines = [f"Conversion, controller at {summary['clock_hz'] / 1e3:g} kHz, latency {summary['latency']} cycles, "
             f"range_mode {summary['range_mode']}"]
    probe = summary["probe"]
    if probe is not None:
        lines.append(f"  probe  step {probe['step']} {probe['ms']:10.3f} ms   {probe['range']:6} range, "
                     f"found the die warm")
    elif summary["range_mode"] == "auto":
        lines.append(f"  probe  step {summary['bias']['step']}   ran on as the bias phase, found the die cold")
    else:
        lines.append(f"  probe  none, range forced {summary['range_mode']}")
    for phase in ("bias", "ground"):
        entry = summary[phase]
        mantissa, exponent, value = entry["count"]
        lines.append(f"  {phase:6} step {entry['step']} {format_time(entry)}   {entry['range']:6} range   "
                     f"count {mantissa} x 2^{exponent} = {value} cycles")
    if summary["log_ratio"] is None:
        lines.append("  L and reading: none")
    else:
        lines.append(f"  L = {summary['log_ratio']:.5f}, reading {summary['reading_c']:.2f} C")
    flags = ", ".join(f"{name} {int(summary[name])}" for name in ("done", "under_range", "fault"))
    lines.append(f"  {flags}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: convert_summary.py RUN_FOLDER", file=sys.stderr)
        return 2
    print(f"convert_summary: reading {argv[1]}", file=sys.stderr)
    try:
        summary = summarise(*read_run(argv[1]))
    except SummaryError as error:
        print(f"convert_summary: {error}", file=sys.stderr)
        return 1
    print(format_summary(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
