# Comparator noise
import math
import os
import re
import subprocess
import time
from pathlib import Path

from . import measure

ELECTRON_CHARGE = 1.602176634e-19
VREF = 1.2
VREF_SOURCE_OHM = 100.0
TRIM_CODE = 15
SWEEP_HALF_WIDTH = 0.02
SWEEP_STEP = 0.002
NEWTON_STEPS = 2
POINTS_PER_DECADE = 50
SPARSE_LINE = "Using SPARSE 1.3 as Direct Linear Solver"
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
RESULT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
BALANCE_LIMIT = 1e-5
NEEDED = ("vthr", "coarse_offset", "trip", "op_diff", "op_level", "gain_lf", "band_high",
          "onoise_total", "inoise_total")
PROBES = ("load_inp", "load_inm", "level", "level_n")


class NoiseError(RuntimeError):
    pass


def timing_jitter(sigma_v, current_a, capacitance_f):
    """Timing sigma of one phase: noise voltage over the sense slope I/C at the threshold."""
    if not (current_a > 0 and capacitance_f > 0 and sigma_v >= 0):
        raise ValueError("need a positive current and capacitance and a non-negative noise")
    return sigma_v * capacitance_f / current_a


def shot_noise_fraction(capacitance_f, swing_v):
    """Relative timing sigma of a full-shot-noise discharge, 1/sqrt(N) with N = C * swing / q."""
    if not (capacitance_f > 0 and swing_v > 0):
        raise ValueError("need a positive capacitance and swing")
    return 1.0 / math.sqrt(capacitance_f * swing_v / ELECTRON_CHARGE)


def read_results(text):
    # Collect "name = value" lines, whose names may hold the dots of instance paths
    try:
        return measure.read_figures(text, RESULT_LINE)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None


def check_log(text, temp_c):
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise NoiseError(f"ngspice reported: {errors[0]}")
    if SPARSE_LINE not in text:
        raise NoiseError(f"the log lacks '{SPARSE_LINE}', so .noise may have run on KLU")
    temps = [float(value) for value in TEMP_LINE.findall(text)]
    if not temps:
        raise NoiseError("the log reports no analysis temperature")
    wrong = [value for value in temps if abs(value - temp_c) > 1e-6]
    if wrong:
        raise NoiseError(f"analyses ran at {wrong[0]} C instead of {temp_c} C")


def summarize(results, band_low_hz, cells=()):
    for name in NEEDED:
        if name not in results:
            raise NoiseError(f"ngspice printed no {name}")
    if abs(results["op_diff"]) > BALANCE_LIMIT:
        raise NoiseError(f"the first stage is {results['op_diff']} V off balance at the trip point")
    gain = results["gain_lf"]
    band_high = results["band_high"]
    if not gain > 0:
        raise NoiseError(f"low-frequency gain is not positive: {gain}")
    if not band_high > band_low_hz:
        raise NoiseError(f"first-stage bandwidth {band_high} Hz is below the band start {band_low_hz} Hz")
    total = results["onoise_total"]
    if not total > 0:
        raise NoiseError(f"output noise is not positive: {total}")

    # Sum the resistors' device totals in power
    # Generator lines end in _thermal or _1overf and are left out to avoid counting twice.
    # Resistors inside a subcircuit are named r.<path>, which leaves out the bench's RREF.
    resistors = {name: value for name, value in results.items()
                 if name.startswith("onoise_total_r.")
                 and not name.endswith(("_thermal", "_1overf"))}
    if not resistors:
        raise NoiseError("ngspice reported no resistor noise")
    resistor_power = sum(value * value for value in resistors.values())
    if not resistor_power > 0:
        raise NoiseError("the resistors make no noise")

    summary = {
        "vthr_v": results["vthr"],
        "trip_v": results["trip"],
        "offset_v": results["trip"] - results["vthr"],
        "first_stage_imbalance_v": results["op_diff"],
        "level_at_trip_v": results["op_level"],
        "gain": gain,
        "band_low_hz": band_low_hz,
        "band_high_hz": band_high,
        "output_rms_v": total,
        "input_rms_v": total / gain,
        "ngspice_inoise_total_v": results["inoise_total"],
        "resistor_share": resistor_power / (total * total),
        "resistor_count": len(resistors),
    }

    # Split the resistor share by cell
    for cell, instance in cells:
        prefix = f"onoise_total_r.{instance.lower()}."
        power = sum(value * value for name, value in resistors.items() if name.startswith(prefix))
        summary[f"resistor_share_{cell}"] = power / (total * total)
    return summary


def subckt_pins(path, name):
    pattern = re.compile(rf"^\.subckt\s+{name}\s+(.*)$", re.IGNORECASE)
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            return [pin for pin in match.group(1).split() if "=" not in pin]
    raise NoiseError(f"{path} holds no subcircuit {name}")


def subckt_body(path, name):
    lines = Path(path).read_text().splitlines()
    start = re.compile(rf"^\.subckt\s+{name}\s", re.IGNORECASE)
    for index, line in enumerate(lines):
        if start.match(line.strip()):
            body = []
            for inner in lines[index + 1:]:
                if inner.strip().lower().startswith(".ends"):
                    return "\n".join(body)
                body.append(inner)
    raise NoiseError(f"{path} holds no subcircuit {name}")


def core_connections(core_file, netlist):
    # Take the divider and comparator instances as the core wires them
    instances = {}
    caps = []
    text = Path(core_file).read_text()
    body = text.split(".ends")[0]
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[-1] in ("tsense_divider", "tsense_comparator"):
            instances[words[-1]] = (words[0], words[1:-1])
        elif words[0].upper().startswith("C") and len(words) == 4:
            caps.append(words)
    connections = {}
    for cell in ("tsense_divider", "tsense_comparator"):
        if cell not in instances:
            raise NoiseError(f"{core_file} places no {cell}")
        name, nets = instances[cell]
        pins = subckt_pins(netlist, cell)
        if len(pins) != len(nets):
            raise NoiseError(f"{name} has {len(nets)} nets but {cell} has {len(pins)} pins")
        connections[cell] = (name, dict(zip(pins, nets)))
    return connections, caps


def write_deck(folder, header, netlist, core_file, vdd, temp_c, band_low_hz):
    connections, caps = core_connections(core_file, netlist)
    divider_name, divider = connections["tsense_divider"]
    comparator_name, comparator = connections["tsense_comparator"]
    if comparator["inm"] != divider["vthr"]:
        raise NoiseError("the core does not feed vthr to the comparator's inm")
    body = subckt_body(netlist, "tsense_comparator")
    for node in PROBES:
        if not re.search(rf"\s{node}\s", body + " "):
            raise NoiseError(f"the extracted comparator has no node {node}")

    stage = comparator_name.lower()
    plus, minus = f"{stage}.load_inp", f"{stage}.load_inm"
    sense = comparator["inp"]
    vthr = divider["vthr"]

    # Bench sources
    sources = [
        f"VDD {divider['vdd']} 0 {vdd}",
        f"VSS {divider['vss']} 0 0",
        f"VREF vref_source 0 {VREF}",
        f"RREF vref_source {divider['vref']} {VREF_SOURCE_OHM:g}",
        f"VDEN {divider['en']} 0 {vdd}",
        "VBASE sense_base 0 0.4",
        f"VSENSE {sense} sense_base dc 0 ac 1",
    ]
    if comparator["en"] != divider["en"]:
        sources.append(f"VCEN {comparator['en']} 0 {vdd}")
    for bit in range(5):
        level = vdd if TRIM_CODE >> bit & 1 else 0
        sources.append(f"VTRIM{bit} {divider[f'trim{bit}']} 0 {level}")

    # Wire loads on the placed nets
    placed = set(divider.values()) | set(comparator.values())
    loads = [" ".join(words) for words in caps if words[1] in placed]

    # Refine the balance point by Newton steps on the first stage's own DC gain
    step = f"""alter vsense dc=$offset
op
let diff = v({plus}) - v({minus})
set diff = "$&diff"
tf v({plus}, {minus}) vsense
let next = $offset - $diff / transfer_function
set offset = "$&next"
"""
    newton = step * NEWTON_STEPS

    deck = f"""* Comparator input noise at the trip point
.include {Path(header).resolve()}
.temp {temp_c}
.include {Path(netlist).resolve()}
.options sparse gmin=1e-18

{chr(10).join(sources)}

{divider_name} {' '.join(divider[pin] for pin in subckt_pins(netlist, 'tsense_divider'))} tsense_divider
{comparator_name} {' '.join(comparator[pin] for pin in subckt_pins(netlist, 'tsense_comparator'))} tsense_comparator
{chr(10).join(loads)}

* Hold the hysteresis switch off as it is before the trip. Left free, the comparator
* is bistable around the trip and the solver jumps between its two states.
VHOLD {stage}.level_n 0 {vdd}

* Set sense as an offset from a copy of vthr
* The offset stays small, so it keeps its precision through the six digits that
* ngspice gives a vector in a command line.
.control
set numdgt=10
op
let vthr = v({vthr})
print vthr
alter vbase dc=vthr
dc vsense {-SWEEP_HALF_WIDTH} {SWEEP_HALF_WIDTH} {SWEEP_STEP}
meas dc coarse_offset when v({plus})=v({minus}) cross=1
set offset = "$&coarse_offset"
{newton}alter vsense dc=$offset
op
let trip = v({sense})
let op_diff = v({plus}) - v({minus})
let op_level = v({stage}.level)
print trip op_diff op_level
ac dec {POINTS_PER_DECADE} {band_low_hz / 10:.6g} 1e10
let gain = mag(v({plus}) - v({minus}))
let gain_lf = gain[0]
let gain_cut = gain_lf / sqrt(2)
print gain_lf
meas ac band_high when gain=$&gain_cut fall=1
noise v({plus}, {minus}) vsense dec {POINTS_PER_DECADE} {band_low_hz:.6g} $&band_high 1
print all
.endc
.end
"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / "noise.cir"
    path.write_text(deck)
    return path


def comparator_noise(folder, header, netlist, core_file, vdd, temp_c, band_low_hz):
    if not band_low_hz > 0:
        raise ValueError("the band must start above 0 Hz")
    deck = write_deck(folder, header, netlist, core_file, vdd, temp_c, band_low_hz)

    # Run ngspice on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                         capture_output=True, text=True, timeout=300)
    elapsed = time.monotonic() - started
    log = run.stdout + run.stderr
    (deck.parent / "noise.log").write_text(log)
    if run.returncode != 0:
        raise NoiseError(f"ngspice exited with {run.returncode}, see {deck.parent / 'noise.log'}")

    check_log(log, temp_c)
    connections, _ = core_connections(core_file, netlist)
    cells = [(cell.removeprefix("tsense_"), name) for cell, (name, _) in connections.items()]
    summary = summarize(read_results(log), band_low_hz, cells)
    summary.update(vdd_v=vdd, temp_c=temp_c, run_s=elapsed)
    return summary
