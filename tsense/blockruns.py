# Block runs for the model
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from .model import Blocks

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

TEMPERATURES = [-40, -30, -20, -10, 0, 10, 20, 25, 27, 35, 45, 55, 65, 75, 85, 95, 105, 115, 125]
CAPACITANCE_TEMPERATURES = [-40, 25, 75, 125]
EDGE_TEMPERATURES = [25, 75, 125]
RELEASE_TEMPERATURES = [-40, 25, 75, 125]
OFF_GATE_V = -0.5
GATE_LEVELS = [0.0, 0.08, 0.085, 0.09, 0.095, 0.1, 0.105, 0.11, 0.115, 0.12, 0.125]
SENSE_LOW_V = 0.3
SENSE_STEP_V = 0.01
SENSE_MARGIN_V = 0.03
CAPACITANCE_STEP_V = 0.02
CODES = 32

# Nodes that only off devices hold in a block run
FLOATING_NODES = {"wide", "mirror"}

# Ramps for the comparator: the slow one gives the static trip point
# Each ramp starts 20 mV above the threshold, outside the hysteresis, so that the operating
# point finds the comparator low.
EDGE_START_V = 0.02
EDGE_WINDOW_V = 0.006
SLOW_RAMP_FACTOR = 10


class BlockRunError(RuntimeError):
    pass


def sense_grid(supply_v):
    count = int(round((supply_v + SENSE_MARGIN_V - SENSE_LOW_V) / SENSE_STEP_V)) + 1
    return SENSE_LOW_V + SENSE_STEP_V * np.arange(count)


def spice_list(values):
    return "( " + " ".join(f"{value:g}" for value in values) + " )"


def run_deck(folder, name, title, header, netlist, supply_v, variables, body, control="", params=None):
    """Write a deck around a committed body, run ngspice on one thread, return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = [f"Model block run: {title}", f".include {header}", f".include {netlist}",
             f".param supply = {supply_v}"]
    lines += [f".param {key} = {value}" for key, value in (params or {}).items()]
    lines += [".control", f"set supply = {supply_v}"]
    lines += [f"set {key} = {value}" for key, value in variables.items()]
    lines += [".endc", f".include {DECKS / body}"]
    if control:
        lines += [".control", control, ".endc"]
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, ROOT=str(ROOT))
    print(f"model: running {name} at {supply_v} V", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockRunError(f"ngspice failed on {deck} (exit {result.returncode})")
    check_log(deck, log)
    return log


def check_log(deck, log):
    """Fail on any ngspice error, and on an open net.

    An open net shows as a singular matrix that no DC method gets past. wide is exempt: in the
    normal range it is held only by the off width switch and by fingers whose gate is at
    OFF_GATE_V, both thick-oxide or off, so its level moves sense by far less than abstol, and
    the transient operating point that settles it is the core's own state. mirror, the replica
    mirror's input, is exempt too: it carries femtoamperes, goes singular while source stepping
    lowers the supply (seen at 125 C on ff), and the transient operating point settles it.
    """
    singular = None
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered and "no error" not in lowered:
            raise BlockRunError(f"{deck}: {line.strip()}")
        if "singular matrix" in lowered and lowered.split()[-1] in FLOATING_NODES:
            continue
        if "singular matrix" in lowered:
            singular = line.strip()
        elif "stepping completed" in lowered:
            singular = None
        elif "source stepping failed" in lowered and singular:
            raise BlockRunError(f"{deck}: {singular}, and no DC method converged")


def records(log, tag, fields):
    """Rows of a tagged echo line, each with exactly `fields` numbers."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 1:
            raise BlockRunError(f"garbled {tag} line: {line.strip()!r}")
        try:
            numbers = [float(part) for part in parts[1:]]
        except ValueError:
            raise BlockRunError(f"garbled {tag} line: {line.strip()!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BlockRunError(f"non-finite {tag} line: {line.strip()!r}")
        rows.append(numbers)
    if not rows:
        raise BlockRunError(f"the run printed no {tag} lines")
    return rows


def read_sweep(path, grid):
    """One wrdata file of a DC sweep: sense level and current, on the expected grid."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"missing sweep file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockRunError(f"garbled sweep file {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] != len(grid) or not np.allclose(data[:, 0], grid, atol=1e-6):
        raise BlockRunError(f"sweep file {path} is not on the sense grid")
    if not np.all(np.isfinite(data[:, 1])):
        raise BlockRunError(f"sweep file {path} holds a non-finite current")
    return data[:, 1]


def channel_run(folder, header, netlist, supply_v):
    grid = sense_grid(supply_v)
    levels = [OFF_GATE_V] + GATE_LEVELS
    run_deck(folder, "channel", "channel", header, netlist, supply_v, {
        "temperatures": spice_list(TEMPERATURES), "gate_levels": spice_list(levels),
        "sense_low": f"{grid[0]:.4f}", "sense_high": f"{grid[-1]:.4f}", "sense_step": SENSE_STEP_V,
    }, "channel.inc")
    channel, net = {}, {}
    for temp in TEMPERATURES:
        curves = [read_sweep(Path(folder) / f"channel_{temp}_{index}.txt", grid) for index in range(len(levels))]
        net[temp] = curves[0]
        channel[temp] = np.array([curve - curves[0] for curve in curves[1:]])
    return grid, channel, net


def capacitance_run(folder, header, netlist, supply_v, threshold_v):
    grid = sense_grid(supply_v)
    log = run_deck(folder, "capacitance", "capacitance", header, netlist, supply_v, {
        "cap_temperatures": spice_list(CAPACITANCE_TEMPERATURES),
        "sense_low": f"{grid[0]:.4f}", "sense_high": f"{grid[-1]:.4f}", "sense_step": CAPACITANCE_STEP_V,
    }, "capacitance.inc", params={"threshold": f"{threshold_v:.6f}"})
    return parse_capacitance(log)


def parse_capacitance(log):
    table = {}
    for temp, level, farads in records(log, "capacitance", 3):
        if farads <= 0:
            raise BlockRunError(f"capacitance {farads} F at {level} V is not positive")
        table.setdefault(temp, []).append((level, farads))
    curves = {}
    for temp, points in table.items():
        points.sort()
        if len(points) < 10:
            raise BlockRunError(f"only {len(points)} capacitance points at {temp} C")
        curves[temp] = (np.array([level for level, _ in points]), np.array([farads for _, farads in points]))
    missing = set(CAPACITANCE_TEMPERATURES) - set(curves)
    if missing:
        raise BlockRunError(f"no capacitance at {sorted(missing)} C")
    return curves


def gate_run(folder, header, netlist, supply_v):
    log = run_deck(folder, "gate", "gate path", header, netlist, supply_v,
                   {"temperatures": spice_list(TEMPERATURES)}, "gate.inc")
    return parse_gate(log)


def parse_gate(log):
    tap, error, threshold, ground = {}, {}, {}, {}
    for temp, code, tap_uv, error_uv, threshold_uv in records(log, "gate_bias", 5):
        tap.setdefault(temp, [None] * CODES)[int(code)] = tap_uv * 1e-6
        error.setdefault(temp, [None] * CODES)[int(code)] = error_uv * 1e-6
        threshold[temp] = threshold_uv * 1e-6
    for temp, ground_uv in records(log, "gate_ground", 2):
        ground[temp] = ground_uv * 1e-6
    for temp in TEMPERATURES:
        if temp not in tap or None in tap[temp] or temp not in ground:
            raise BlockRunError(f"the gate run is incomplete at {temp} C")
    return ({temp: np.array(values) for temp, values in tap.items()},
            {temp: np.array(values) for temp, values in error.items()}, threshold, ground)


def edge_run(folder, header, netlist, supply_v, ramps):
    """Comparator ramps: each (temp, phase, slope V/s, threshold V); returns the edge levels."""
    control = []
    for temp, phase, slope, threshold in ramps:
        above = EDGE_START_V + slope * 5e-6
        below = EDGE_WINDOW_V + slope * 5e-6
        ramp_time = (above + below) / slope
        control += [f"set celsius = {temp}", f"set phase = {phase}",
                    f"set ramp_start = {threshold + above:.6f}", f"set ramp_end = {threshold - below:.6f}",
                    f"set ramp_time = {ramp_time:.6e}", f"set tran_step = {ramp_time / 4000:.4e}",
                    f".include {DECKS / 'edge.ctl'}"]
    log = run_deck(folder, "edge", "comparator edge", header, netlist, supply_v, {}, "edge.inc",
                   control="\n".join(control))
    return parse_edges(log, len(ramps))


PHASES = {"slow": 0, "ground": 1, "bias": 2}


def parse_edges(log, expected):
    edges = {}
    for line in log.splitlines():
        parts = line.split()
        if not parts or parts[0] != "comparator":
            continue
        if len(parts) != 5 or parts[2] not in PHASES:
            raise BlockRunError(f"garbled comparator line: {line.strip()!r}")
        try:
            temp, threshold_uv, edge_uv = float(parts[1]), float(parts[3]), float(parts[4])
        except ValueError:
            raise BlockRunError(f"garbled comparator line: {line.strip()!r}") from None
        edges[(temp, parts[2])] = (threshold_uv * 1e-6, edge_uv * 1e-6)
    if len(edges) != expected:
        raise BlockRunError(f"the comparator run printed {len(edges)} edges, not {expected}")
    return edges


def release_run(folder, header, netlist, supply_v):
    control = []
    for temp in RELEASE_TEMPERATURES:
        control += [f"set celsius = {temp}", f".include {DECKS / 'release.ctl'}"]
    log = run_deck(folder, "release", "release", header, netlist, supply_v, {}, "release.inc",
                   control="\n".join(control))
    return parse_release(log)


def parse_release(log):
    rows = records(log, "release", 6)
    result = {}
    for temp, supply_ua, kick_bias_uv, kick_ground_uv, bias_uvs, ground_uvs in rows:
        result[temp] = {"supply_ua": supply_ua, "kick_v": 0.5e-6 * (kick_bias_uv + kick_ground_uv),
                        "settle_bias_vs": bias_uvs * 1e-12, "settle_ground_vs": ground_uvs * 1e-12}
    missing = set(RELEASE_TEMPERATURES) - set(result)
    if missing:
        raise BlockRunError(f"no release run at {sorted(missing)} C")
    return result


def core_run(folder, header, netlist, temps):
    """The whole core at the corner's own supply and code 15, as the core benches convert."""
    control = []
    for temp in temps:
        control += [f"set run_temp = {temp}", f".include {ROOT / 'benches' / 'core_conversion.ctl'}",
                    f'echo "core {temp} $t_bias $t_gnd"']
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "core.sp"
    deck.write_text("\n".join(["Model block run: core", f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}",
                               f".include {ROOT / 'benches' / 'core_rig.inc'}",
                               ".control", *control, ".endc", ".end"]) + "\n")
    print("model: running the core", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, ROOT=str(ROOT)),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "core.log").write_text(log)
    if result.returncode != 0:
        raise BlockRunError(f"ngspice failed on {deck} (exit {result.returncode})")
    check_log(deck, log)
    rows = records(log, "core", 3)
    times = {temp: (t_bias, t_gnd) for temp, t_bias, t_gnd in rows}
    if sorted(times) != sorted(float(temp) for temp in temps):
        raise BlockRunError(f"the core run converted at {sorted(times)} C, not {temps}")
    return times


def slope_at(blocks_partial, gate_v, temp_c, threshold_v):
    grid, channel, net, capacitance = blocks_partial
    table = np.log(np.maximum(channel[temp_c], 1e-30))
    levels = np.array(GATE_LEVELS)
    current = np.exp(np.array([np.interp(gate_v, levels, table[:, index]) for index in range(len(grid))]))
    current = np.interp(threshold_v, grid, current + net[temp_c])
    temps = sorted(capacitance)
    nearest = min(temps, key=lambda value: abs(value - temp_c))
    farads = np.interp(threshold_v, *capacitance[nearest])
    return current / farads


def supply_blocks(folder, header, netlist, supply_v):
    """Every block run at one supply, gathered into the model's Blocks."""
    folder = Path(folder)
    grid, channel, net = channel_run(folder, header, netlist, supply_v)
    tap, gate_error, threshold, ground = gate_run(folder, header, netlist, supply_v)
    capacitance = capacitance_run(folder, header, netlist, supply_v, threshold[27])

    # Ramp the comparator at each phase's slope, and ten times slower for its static trip point
    ramps = []
    for temp in EDGE_TEMPERATURES:
        partial = (grid, channel, net, capacitance)
        bias_slope = slope_at(partial, tap[temp][15] + gate_error[temp][15], temp, threshold[temp])
        ground_slope = slope_at(partial, ground[temp], temp, threshold[temp])
        ramps += [(temp, "slow", ground_slope / SLOW_RAMP_FACTOR, threshold[temp]),
                  (temp, "ground", ground_slope, threshold[temp]), (temp, "bias", bias_slope, threshold[temp])]
    edges = edge_run(folder, header, netlist, supply_v, ramps)
    offset, delay = {}, {"bias": {}, "ground": {}}
    for temp, phase, slope, _ in ramps:
        ramp_threshold, edge_v = edges[(float(temp), phase)]
        if phase == "slow":
            offset[temp] = edge_v
    for temp, phase, slope, _ in ramps:
        if phase != "slow":
            delay[phase][temp] = max(0.0, (offset[temp] - edges[(float(temp), phase)][1]) / slope)

    release = release_run(folder, header, netlist, supply_v)
    blocks = Blocks(
        supply_v=supply_v, sense_v=grid, gate_levels=np.array(GATE_LEVELS), channel=channel, net=net,
        capacitance=capacitance, tap=tap, gate_error=gate_error, gate_ground=ground, threshold=threshold,
        offset=offset, delay=delay,
        kick={temp: values["kick_v"] for temp, values in release.items()},
        settle={"bias": {temp: values["settle_bias_vs"] for temp, values in release.items()},
                "ground": {temp: values["settle_ground_vs"] for temp, values in release.items()}})
    supply_ua = {temp: values["supply_ua"] for temp, values in release.items()}
    return blocks, supply_ua

