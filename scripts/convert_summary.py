#!/usr/bin/env python3
"""Summary of one conversion."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tsense import measure, readout  # noqa: E402

CLOCK_LINE = re.compile(r"CLOCK_HZ = (\d+), SYNC_LATENCY = (\d+) cycles")
PHASES = (("bias", "t_bias_release_s", "t_bias_edge_s"), ("ground", "t_ground_release_s", "t_ground_edge_s"))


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


def summarise(figures, clock_hz, latency):
    try:
        summary = {
            "clock_hz": clock_hz,
            "latency": latency,
            "done": measure.need(figures, "done_flag") > 0.5,
            "fault": measure.need(figures, "fault_flag") > 0.5,
            "under_range": measure.need(figures, "under_range_flag") > 0.5,
        }

        # Count and comparator time of each phase; a phase without an edge has no time
        counts = {}
        for phase, release_name, edge_name in PHASES:
            mantissa = measure.need(figures, f"{phase}_mantissa")
            exponent = measure.need(figures, f"{phase}_exponent")
            counts[phase] = measure.count_value(mantissa, exponent)
            release, edge = measure.need(figures, release_name), measure.need(figures, edge_name)
            summary[f"{phase}_count"] = (int(mantissa), int(exponent), counts[phase])
            summary[f"{phase}_ms"] = 1e3 * (edge - release) if 0 <= release < edge else None

        # Read the temperature from the counts less the synchroniser latency
        summary["log_ratio"] = summary["reading_c"] = None
        if summary["done"] and not summary["fault"] and not summary["under_range"]:
            ratio = measure.log_ratio(counts["bias"] - latency, counts["ground"] - latency)
            summary["log_ratio"] = ratio
            summary["reading_c"] = readout.reading_c(ratio)
    except (measure.MeasureError, readout.ReadoutError) as error:
        raise SummaryError(str(error)) from error
    return summary


def format_summary(summary):
    lines = [f"Conversion, controller at {summary['clock_hz'] / 1e3:g} kHz, latency {summary['latency']} cycles"]
    for phase in ("bias", "ground"):
        mantissa, exponent, value = summary[f"{phase}_count"]
        time_ms = summary[f"{phase}_ms"]
        shown = f"{time_ms:10.3f} ms" if time_ms is not None else "   no edge   "
        lines.append(f"  {phase:6} phase {shown}   count {mantissa} x 2^{exponent} = {value} cycles")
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
