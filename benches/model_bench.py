# Model bench
import csv
import dataclasses
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tsense import blockruns, model, noise, readout  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
AGREEMENT_TEMPS = (25, 85, 125)
NOISE_TEMPS = (25, 125)
READING_TEMPS = [27] + list(range(25, 126, 10))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blockruns.BlockRunError(f"{name} is not set; the bench runs under signoff")
    return value


def noise_runs(folder, header, netlist, blocks, code, coefficients):
    """3-sigma reading noise of one conversion at 25 and 125 C, from .noise and the discharge's shot noise."""
    supply_v = blocks.supply_v
    results = {}
    for temp in NOISE_TEMPS:
        t_bias, t_gnd = model.phase_times(blocks, code, temp)
        run = noise.comparator_noise(Path(folder) / f"noise_{temp}", header, netlist,
                                     str(blockruns.ROOT / "ip" / "tsense_core.spice"), supply_v, temp,
                                     1 / (2 * math.pi * t_gnd))
        results[temp] = {"input_rms_v": run["input_rms_v"], "resistor_share": run["resistor_share"],
                         "sigma3_c": model.reading_noise_3sigma(blocks, code, temp, run["input_rms_v"], coefficients)}
    return results


def main():
    started = time.time()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner_supply = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    coefficients = readout.load_curve()
    print(f"model: block runs for {corner} at {', '.join(str(value) for value in SUPPLIES)} V", flush=True)

    # Run the blocks at each supply, and the core at the corner's own
    # Each corner's bench runs beside the other benches, so it takes a quarter of the cores.
    if not Path(header).is_file() or not Path(netlist).is_file():
        raise blockruns.BlockRunError(f"missing header {header} or netlist {netlist}")
    workers = min(len(SUPPLIES), max(1, (os.cpu_count() or 1) // 4))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        core_future = pool.submit(blockruns.core_run, folder / "core", header, netlist, AGREEMENT_TEMPS)
        futures = {supply: pool.submit(blockruns.supply_blocks, folder / f"supply_{supply:.2f}", header, netlist, supply)
                   for supply in SUPPLIES}
        gathered = {supply: future.result() for supply, future in futures.items()}
        core_times = core_future.result()
    by_supply = {supply: blocks for supply, (blocks, _) in gathered.items()}
    supply_current = {supply: current for supply, (_, current) in gathered.items()}
    print(f"model: block runs done in {time.time() - started:.0f} s", flush=True)

    # Compare the model's L with the core's at the corner's own supply, code 15
    own = by_supply[min(SUPPLIES, key=lambda value: abs(value - corner_supply))]
    agreement = []
    for temp in AGREEMENT_TEMPS:
        core_l = model.log_ratio(*core_times[float(temp)])
        model_l = model.log_ratio(*model.phase_times(own, model.MIDDLE_CODE, temp))
        agreement.append(100 * (model_l - core_l) / core_l)
        print(f"log_ratio_core_{temp} = {core_l:.6f}")
        print(f"log_ratio_model_{temp} = {model_l:.6f}")

    # Trim once at 27 C and 1.8 V, then read at every supply from 25 to 125 C
    code = model.choose_code(by_supply[model.TRIM_SUPPLY_V], coefficients)
    noise_by_temp = noise_runs(folder, header, netlist, own, code, coefficients)

    def spread(temp):
        return model.linear(NOISE_TEMPS, [noise_by_temp[value]["sigma3_c"] for value in NOISE_TEMPS], temp)

    code, rows = model.trimmed_errors(by_supply, coefficients, READING_TEMPS, spread)

    # Find where each supply's ground and bias phases pass 10 s
    onsets = {}
    for supply, blocks in by_supply.items():
        ground = {temp: model.phase_times(blocks, code, temp)[1] for temp in blockruns.TEMPERATURES if temp <= 25}
        onsets[supply] = model.onset_c(ground)
    cold_bias = model.phase_times(by_supply[min(SUPPLIES)], code, -40)[0]

    # Write the tables for the datasheet's curves
    with open(folder / "model_readings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["supply_v", "temp_c", "code", "reading_c", "error_c"])
        for row in rows:
            writer.writerow([row["supply_v"], row["temp_c"], row["code"], f"{row['reading_c']:.4f}",
                             f"{row['error_c']:.4f}"])
    with open(folder / "supply_current.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["supply_v", "temp_c", "current_ua"])
        for supply in SUPPLIES:
            for temp, current in sorted(supply_current[supply].items()):
                writer.writerow([supply, temp, f"{current:.4f}"])

    # Print the figures
    print(f"trim_code = {code}")
    print(f"trim1_error_c = {model.worst(row['error_noise_c'] for row in rows):.4f}")
    print(f"trim1_error_without_noise_c = {model.worst(row['error_c'] for row in rows):.4f}")
    print(f"trim2_error_c = {model.worst(row['error2_noise_c'] for row in rows):.4f}")
    print(f"trim2_error_without_noise_c = {model.worst(row['error2_c'] for row in rows):.4f}")
    print(f"resolution_c = {max(row['resolution_c'] for row in rows):.4f}")
    print(f"log_ratio_error_pct = {max(abs(value) for value in agreement):.4f}")
    print(f"log_ratio_error_signed_pct = {model.worst(agreement):.4f}")
    for temp in NOISE_TEMPS:
        print(f"noise_estimate_3sigma_c_{temp} = {noise_by_temp[temp]['sigma3_c']:.4f}")
        print(f"comparator_noise_estimate_uv_{temp} = {1e6 * noise_by_temp[temp]['input_rms_v']:.2f}")
        print(f"resistor_noise_share_{temp} = {noise_by_temp[temp]['resistor_share']:.4f}")
    for supply, (onset, extended) in sorted(onsets.items()):
        label = f"{supply:.2f}".replace(".", "v")
        print(f"under_range_onset_c_{label} = {onset:.2f}")
        print(f"under_range_onset_extended_{label} = {int(extended)}")
    print(f"cold_bias_phase_s = {cold_bias:.4f}")

    # Show what the comparator delay costs at 125 C, at the corner's own supply
    t_bias, _ = model.phase_times(own, code, 125)
    delay = model.interpolate(own.delay["bias"], 125)
    without = dataclasses.replace(own, delay={})
    print(f"comparator_delay_bias_ns_125 = {1e9 * delay:.1f}")
    print(f"bias_to_delay_ratio_125 = {t_bias / delay:.0f}")
    print(f"delay_shift_c_125 = {model.reading(own, code, 125, coefficients) - model.reading(without, code, 125, coefficients):.4f}")
    print(f"sense_kick_mv_25 = {1e3 * model.interpolate(own.kick, 25):.3f}")
    print(f"supply_current_ua_25 = {supply_current[1.8][25]:.4f}")
    print(f"model: done in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockruns.BlockRunError, model.ModelError, noise.NoiseError, readout.ReadoutError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
