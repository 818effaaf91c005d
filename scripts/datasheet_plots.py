#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import trim_post  # noqa: E402
from tsense import readout  # noqa: E402

MONOTONIC_TEMPS = list(range(25, 130, 5))
LOG_RATIO_LINE = re.compile(r"^log_ratio_(\d+)\s*=\s*(\S+)\s*$")
READINGS_HEADER = ["supply_v", "temp_c", "code", "reading_c", "error_c"]
CURRENT_HEADER = ["supply_v", "temp_c", "current_ua"]
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
PLOTS = ("monotonic", "trim", "error", "current")

# Figure size in inches at 100 dpi, so 640 x 400 px at most
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class PlotDataError(ValueError):
    pass


def corner_folders(folder):
    # List a bench's corner folders, the lock's corners first
    if not folder.is_dir():
        raise PlotDataError(f"no run folder {folder}")
    folders = [path for path in folder.iterdir() if path.is_dir()]
    if not folders:
        raise PlotDataError(f"{folder} holds no corner folders")
    rank = {name: index for index, name in enumerate(CORNER_ORDER)}
    return sorted(folders, key=lambda path: (rank.get(corner_name(path.name), len(rank)), path.name))


def corner_name(folder_name):
    return re.sub(r"_temp_-?\d+$", "", folder_name)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotDataError(f"can't read {path}: {error}") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotDataError(f"{where}: {text!r} is not finite")
    return value


def read_log_ratios(path):
    # Parse the monotonic bench's "log_ratio_T = value" lines, one per temperature
    points = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line.startswith("log_ratio_"):
            continue
        match = LOG_RATIO_LINE.match(line)
        where = f"{path}:{line_number}"
        if not match:
            raise PlotDataError(f"{where}: garbled line {line!r}")
        temp = int(match[1])
        if temp in points:
            raise PlotDataError(f"{where}: {temp} C appears twice")
        points[temp] = number(match[2], where)
    missing = [temp for temp in MONOTONIC_TEMPS if temp not in points]
    if missing:
        raise PlotDataError(f"{path}: no log-ratio at {missing} C")
    return [(temp, points[temp]) for temp in MONOTONIC_TEMPS]


def trim_shifts(path, coefficients=None):
    # Shift of the reading at 27 C for every code against the middle code, as the trim bench judges it
    try:
        vbias = trim_post.read_codes(path)
        log_ratio = readout.log_ratio_at(trim_post.TRIM_TEMP_C, coefficients)
        middle = vbias[trim_post.MIDDLE_CODE]
        return [readout.trim_shift_c(value / middle, log_ratio, coefficients) for value in vbias]
    except (trim_post.TrimDataError, readout.ReadoutError) as error:
        raise PlotDataError(str(error)) from error


def read_table(path, header):
    # Read a CSV with exactly the given header and numbers in every field
    rows = []
    reader = csv.reader(read_text(path).splitlines())
    found = next(reader, None)
    if found is None or [field.strip() for field in found] != header:
        raise PlotDataError(f"{path}: header is {found}, not {header}")
    for line_number, fields in enumerate(reader, start=2):
        if not fields or not "".join(fields).strip():
            continue
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise PlotDataError(f"{where}: {len(fields)} fields, not {len(header)}")
        rows.append({name: number(field.strip(), where) for name, field in zip(header, fields)})
    if not rows:
        raise PlotDataError(f"{path}: no rows")
    return rows


def read_model_readings(path):
    rows = read_table(path, READINGS_HEADER)
    for line_number, row in enumerate(rows, start=2):
        code = row["code"]
        if code != int(code) or not 0 <= code < trim_post.CODES:
            raise PlotDataError(f"{path}: trim code {code} of row {line_number} is not 0 to 31")
    return rows


def read_supply_current(path):
    rows = read_table(path, CURRENT_HEADER)
    if any(row["current_ua"] < 0 for row in rows):
        raise PlotDataError(f"{path}: a negative supply current")
    return rows


def by_supply(rows, value_name):
    # Group rows into one temperature-ordered curve per supply
    curves = {}
    for row in rows:
        curves.setdefault(row["supply_v"], []).append((row["temp_c"], row[value_name]))
    for supply, points in curves.items():
        temps = [temp for temp, _ in points]
        if len(set(temps)) != len(temps):
            raise PlotDataError(f"a temperature appears twice at {supply} V")
        points.sort()
    return dict(sorted(curves.items()))


def collect(spec, plots):
    # Read every input before anything is drawn
    data = {}
    if "monotonic" in plots:
        data["monotonic"] = {corner_name(folder.name): read_log_ratios(folder / "post.log")
                             for folder in corner_folders(spec / "monotonic")}
    if "trim" in plots:
        data["trim"] = {corner_name(folder.name): trim_shifts(folder / trim_post.CODES_FILE)
                        for folder in corner_folders(spec / "trim")}
    if "error" in plots:
        data["error"] = {corner_name(folder.name): by_supply(read_model_readings(folder / "model_readings.csv"), "error_c")
                         for folder in corner_folders(spec / "model")}
    if "current" in plots:
        data["current"] = {corner_name(folder.name): by_supply(read_supply_current(folder / "supply_current.csv"), "current_ua")
                           for folder in corner_folders(spec / "model")}
    return data


def new_axes(title, xlabel, ylabel):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as pyplot

    pyplot.close(figure)
    print(f"datasheet_plots: wrote {path}")


def draw_monotonic(curves, path):
    figure, axes = new_axes("Log-ratio L against temperature (extracted cells)", "Temperature (C)", "L = ln(t_gnd / t_bias)")
    for corner, points in curves.items():
        axes.plot([temp for temp, _ in points], [value for _, value in points], marker=".", label=corner)
    axes.legend(fontsize=8)
    save(figure, path)


def draw_trim(curves, path):
    figure, axes = new_axes("Reading shift of each trim code at 27 C", "Trim code", "Shift against code 15 (C)")
    for corner, shifts in curves.items():
        axes.plot(range(len(shifts)), shifts, marker=".", label=corner)
    axes.axvline(trim_post.MIDDLE_CODE, color="grey", linewidth=0.6)
    axes.legend(fontsize=8)
    save(figure, path)


def draw_by_supply(data, path, title, ylabel):
    figure, axes = new_axes(title, "Temperature (C)", ylabel)
    styles = ["--", "-", ":"]
    for corner_index, (corner, curves) in enumerate(data.items()):
        colour = f"C{corner_index}"
        for supply_index, (supply, points) in enumerate(curves.items()):
            axes.plot([temp for temp, _ in points], [value for _, value in points], color=colour,
                      linestyle=styles[supply_index % len(styles)], marker=".", label=f"{corner}, {supply:g} V")
    axes.legend(fontsize=7, ncol=len(data))
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run's spec folder")
    parser.add_argument("spec", type=Path, help="the run's spec folder, for example build/signoff/tsense/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"some of {', '.join(PLOTS)}, with commas between")
    arguments = parser.parse_args(argv[1:])
    plots = [name.strip() for name in arguments.plots.split(",") if name.strip()]
    unknown = [name for name in plots if name not in PLOTS]
    if unknown or not plots:
        print(f"datasheet_plots: unknown plots {unknown}; choose from {', '.join(PLOTS)}", file=sys.stderr)
        return 2

    print(f"datasheet_plots: reading {', '.join(plots)} from {arguments.spec}")
    try:
        data = collect(arguments.spec, plots)
    except PlotDataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    if "monotonic" in data:
        draw_monotonic(data["monotonic"], arguments.out / "log_ratio.png")
    if "trim" in data:
        draw_trim(data["trim"], arguments.out / "trim_shift.png")
    if "error" in data:
        draw_by_supply(data["error"], arguments.out / "trim1_error.png",
                       "Reading error after one-point trim at 27 C (model)", "Error (C)")
    if "current" in data:
        draw_by_supply(data["current"], arguments.out / "supply_current.png",
                       "Analog supply current, core enabled (extracted)", "Current (uA)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
