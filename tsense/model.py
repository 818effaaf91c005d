# Model of errors and noise
import math
from dataclasses import dataclass, field

import numpy as np

from . import noise, readout

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
CLOCK_HZ = 32_000_000
SYNC_LATENCY = 2
MANTISSA_BITS = 12
TIMEOUT_S = 10.0
MIDDLE_CODE = 15
TRIM_TEMP_C = 27.0
GAIN_TEMP_C = 125.0
SENSE_GRID_TOLERANCE = 0.0101
TRIM_SUPPLY_V = 1.8


class ModelError(ValueError):
    pass


@dataclass
class Blocks:
    """Block runs at one process corner and one supply.

    Tables keyed by temperature (C). Currents are in A on the sense grid, one row per gate level.
    """

    supply_v: float
    sense_v: np.ndarray
    gate_levels: np.ndarray
    channel: dict
    net: dict
    capacitance: dict
    tap: dict
    gate_error: dict
    gate_ground: dict
    threshold: dict
    offset: dict
    delay: dict = field(default_factory=dict)
    kick: dict = field(default_factory=dict)
    settle: dict = field(default_factory=dict)


def interpolate(table, temp_c):
    """Linear in temperature between the temperatures that a block ran at, held at the ends."""
    if not table:
        raise ModelError("an empty block table")
    temps = sorted(table)
    if temp_c in table:
        return table[temp_c]
    if temp_c <= temps[0]:
        return table[temps[0]]
    if temp_c >= temps[-1]:
        return table[temps[-1]]
    upper = next(index for index, value in enumerate(temps) if value > temp_c)
    low, high = temps[upper - 1], temps[upper]
    weight = (temp_c - low) / (high - low)
    return (1 - weight) * np.asarray(table[low]) + weight * np.asarray(table[high])


def channel_current(blocks, gate_v, temp_c):
    """M1's channel current on the sense grid, log-linear in the gate level (exact in subthreshold)."""
    if temp_c not in blocks.channel:
        raise ModelError(f"no channel run at {temp_c} C")
    table = np.log(np.maximum(blocks.channel[temp_c], 1e-30))
    levels = blocks.gate_levels
    upper = int(np.clip(np.searchsorted(levels, gate_v), 1, len(levels) - 1))
    low, high = levels[upper - 1], levels[upper]
    weight = (gate_v - low) / (high - low)
    return np.exp((1 - weight) * table[upper - 1] + weight * table[upper])


def discharge_time(blocks, gate_v, temp_c, phase):
    """t = integral of C dV / (I_channel + I_net) from the trip point to the kicked start, plus t_d.

    A node whose current reaches zero before the trip point never trips, and its time is infinite.
    """
    trip, start = swing(blocks, temp_c)
    if not blocks.sense_v[0] < trip < start <= blocks.sense_v[-1]:
        raise ModelError(f"the swing {trip:.4f} to {start:.4f} V at {blocks.supply_v} V and {temp_c} C "
                         f"lies outside the sense grid {blocks.sense_v[0]:.2f} to {blocks.sense_v[-1]:.2f} V")
    current = channel_current(blocks, gate_v, temp_c) + blocks.net[temp_c]

    # Stop on a node that settles above the trip point, where the switch's leakage meets M1's
    span = (blocks.sense_v >= trip - SENSE_GRID_TOLERANCE) & (blocks.sense_v <= start + SENSE_GRID_TOLERANCE)
    if np.any(current[span] <= 0):
        return math.inf
    capacitance = np.interp(blocks.sense_v, *interpolate_curve(blocks.capacitance, temp_c))
    levels = np.linspace(trip, start, 2001)
    integrand = np.interp(levels, blocks.sense_v, capacitance / current)
    seconds = float(np.trapezoid(integrand, levels))
    if blocks.delay:
        seconds += float(interpolate(blocks.delay[phase], temp_c))
    return seconds


def interpolate_curve(table, temp_c):
    # Each entry is (levels, values) on its own grid; blend two temperatures on the first grid
    temps = sorted(table)
    if temp_c <= temps[0] or len(temps) == 1:
        return table[temps[0]]
    if temp_c >= temps[-1]:
        return table[temps[-1]]
    if temp_c in table:
        return table[temp_c]
    upper = next(index for index, value in enumerate(temps) if value > temp_c)
    low, high = temps[upper - 1], temps[upper]
    weight = (temp_c - low) / (high - low)
    levels = np.asarray(table[low][0])
    values = (1 - weight) * np.asarray(table[low][1]) + weight * np.interp(levels, *table[high])
    return levels, values


def gate_levels(blocks, code, temp_c, times=None):
    """Gate voltage of each phase: the tap plus its error, and the ground-phase offset.

    The multiplexer's settling after each switch adds its area over the phase.
    """
    bias = float(interpolate(blocks.tap, temp_c)[code]) + float(interpolate(blocks.gate_error, temp_c)[code])
    ground = float(interpolate(blocks.gate_ground, temp_c))
    if times and blocks.settle:
        bias += float(interpolate(blocks.settle["bias"], temp_c)) / times[0]
        ground += float(interpolate(blocks.settle["ground"], temp_c)) / times[1]
    return bias, ground


def phase_times(blocks, code, temp_c):
    bias_v, ground_v = gate_levels(blocks, code, temp_c)
    times = (discharge_time(blocks, bias_v, temp_c, "bias"), discharge_time(blocks, ground_v, temp_c, "ground"))
    bias_v, ground_v = gate_levels(blocks, code, temp_c, times)
    return discharge_time(blocks, bias_v, temp_c, "bias"), discharge_time(blocks, ground_v, temp_c, "ground")


def log_ratio(t_bias, t_gnd):
    """L = ln(t_gnd / t_bias)."""
    if not (0 < t_bias < t_gnd < math.inf):
        raise ModelError(f"need 0 < t_bias < t_gnd, got {t_bias} and {t_gnd}")
    return math.log(t_gnd / t_bias)


def ideal_log_ratio(vbias, ideality, temp_c):
    """L = VBIAS / (n kT/q)."""
    return vbias / (ideality * BOLTZMANN_OVER_Q * (temp_c + KELVIN))


def counted_cycles(seconds, clock_hz=CLOCK_HZ):
    """Cycles from the release to the synchronised edge: the release sits on a clock edge."""
    return math.ceil(seconds * clock_hz - 1e-9) + SYNC_LATENCY


def float_count(cycles):
    """The controller's count, mantissa x 2^exponent: the mantissa keeps the top 12 bits."""
    exponent = max(0, cycles.bit_length() - MANTISSA_BITS)
    return (cycles >> exponent) << exponent, exponent


def count_seconds(count, clock_hz=CLOCK_HZ):
    """The readout's time: the count less the fixed latency."""
    return (count - SYNC_LATENCY) / clock_hz


def reading_from_counts(bias_count, ground_count, coefficients, clock_hz=CLOCK_HZ):
    return readout.reading_c(log_ratio(count_seconds(bias_count, clock_hz), count_seconds(ground_count, clock_hz)),
                             coefficients)


def reading(blocks, code, temp_c, coefficients, clock_hz=CLOCK_HZ):
    """Reading of one conversion: both times counted at the clock, truncated, through the curve."""
    t_bias, t_gnd = phase_times(blocks, code, temp_c)
    bias_count, _ = float_count(counted_cycles(t_bias, clock_hz))
    ground_count, _ = float_count(counted_cycles(t_gnd, clock_hz))
    return reading_from_counts(bias_count, ground_count, coefficients, clock_hz)


def resolution(blocks, code, temp_c, coefficients, clock_hz=CLOCK_HZ):
    """Largest reading change for one step of either count's last mantissa bit."""
    t_bias, t_gnd = phase_times(blocks, code, temp_c)
    bias_count, bias_exponent = float_count(counted_cycles(t_bias, clock_hz))
    ground_count, ground_exponent = float_count(counted_cycles(t_gnd, clock_hz))
    base = reading_from_counts(bias_count, ground_count, coefficients, clock_hz)
    steps = (reading_from_counts(bias_count + (1 << bias_exponent), ground_count, coefficients, clock_hz),
             reading_from_counts(bias_count, ground_count + (1 << ground_exponent), coefficients, clock_hz))
    return max(abs(step - base) for step in steps)


def worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("nothing to pick the worst of")
    return max(values, key=abs)


def choose_code(trim_blocks, coefficients, temp_c=TRIM_TEMP_C, codes=range(32)):
    """One-point trim: the code whose reading at 27 C lies nearest 27 C."""
    readings = {code: reading(trim_blocks, code, temp_c, coefficients) for code in codes}
    return min(readings, key=lambda code: (abs(readings[code] - temp_c), code))


def two_point(value, reading_low, reading_high, low_c=TRIM_TEMP_C, high_c=GAIN_TEMP_C):
    """Two-point trim: a second point corrects the gain of the readout."""
    if reading_high == reading_low:
        raise ModelError("the two trim points read the same")
    return low_c + (value - reading_low) * (high_c - low_c) / (reading_high - reading_low)


def trimmed_errors(by_supply, coefficients, temps, noise_c=None):
    """Errors after one-point and two-point trim at every supply and temperature.

    The code is chosen once, at 27 C and 1.8 V, and held at every supply. noise_c(temp) widens each
    error by the 3-sigma noise of one conversion, away from zero.
    """
    trim_blocks = by_supply[TRIM_SUPPLY_V]
    code = choose_code(trim_blocks, coefficients)
    low = reading(trim_blocks, code, TRIM_TEMP_C, coefficients)
    high = reading(trim_blocks, code, GAIN_TEMP_C, coefficients)
    rows = []
    for supply, blocks in sorted(by_supply.items()):
        for temp_c in temps:
            value = reading(blocks, code, temp_c, coefficients)
            spread = noise_c(temp_c) if noise_c else 0.0
            one = value - temp_c
            two = two_point(value, low, high) - temp_c
            rows.append({
                "supply_v": supply, "temp_c": temp_c, "code": code, "reading_c": value,
                "error_c": one, "error_noise_c": one + math.copysign(spread, one),
                "error2_c": two, "error2_noise_c": two + math.copysign(spread, two),
                "resolution_c": resolution(blocks, code, temp_c, coefficients),
            })
    return code, rows


def onset_c(times_by_temp, limit_s=TIMEOUT_S):
    """Temperature below which a phase passes the limit, from ln(t) linear in temperature.

    Past the coldest run the two coldest points are extended, and the answer says so. Next to a
    phase that never ends, the warmer temperature is given.
    """
    temps = sorted(times_by_temp)
    if len(temps) < 2:
        raise ModelError("need two temperatures to find the under-range onset")
    logs = [math.log(times_by_temp[temp]) if math.isfinite(times_by_temp[temp]) else math.inf for temp in temps]
    target = math.log(limit_s)
    for index in range(len(temps) - 1):
        if logs[index] >= target >= logs[index + 1]:
            if not math.isfinite(logs[index]):
                return temps[index + 1], False
            weight = (logs[index] - target) / (logs[index] - logs[index + 1])
            return temps[index] + weight * (temps[index + 1] - temps[index]), False
    if logs[0] < target:
        if not all(math.isfinite(value) for value in logs[:2]):
            raise ModelError("the two coldest phases can't be extended")
        slope = (logs[1] - logs[0]) / (temps[1] - temps[0])
        return temps[0] + (target - logs[0]) / slope, True
    raise ModelError("the phase passes the limit across the whole range")


def linear(temps, values, temp_c):
    return float(np.interp(temp_c, temps, values))


def swing(blocks, temp_c):
    """The trip point, threshold plus offset, and the start, the supply plus the switch's kick."""
    start = blocks.supply_v + (float(interpolate(blocks.kick, temp_c)) if blocks.kick else 0.0)
    trip = float(interpolate(blocks.threshold, temp_c)) + float(interpolate(blocks.offset, temp_c))
    return trip, start


def sense_at_trip(blocks, gate_v, temp_c):
    """Sense current and capacitance where the comparator trips."""
    trip, _ = swing(blocks, temp_c)
    current = channel_current(blocks, gate_v, temp_c) + blocks.net[temp_c]
    farads = np.interp(trip, *interpolate_curve(blocks.capacitance, temp_c))
    return float(np.interp(trip, blocks.sense_v, current)), float(farads)


def reading_noise_3sigma(blocks, code, temp_c, comparator_rms_v, coefficients):
    """3-sigma reading noise of one conversion: comparator noise over the slope, and shot noise.

    Both phases add in power. The comparator's noise is an estimate from .noise.
    """
    t_bias, t_gnd = phase_times(blocks, code, temp_c)
    bias_v, ground_v = gate_levels(blocks, code, temp_c, (t_bias, t_gnd))
    trip, start = swing(blocks, temp_c)
    variance = 0.0
    for gate_v, seconds in ((bias_v, t_bias), (ground_v, t_gnd)):
        current, farads = sense_at_trip(blocks, gate_v, temp_c)
        jitter = noise.timing_jitter(comparator_rms_v, current, farads)
        variance += (jitter / seconds) ** 2 + noise.shot_noise_fraction(farads, start - trip) ** 2
    value = log_ratio(t_bias, t_gnd)
    step = 1e-4
    gain = abs(readout.reading_c(value + step, coefficients) - readout.reading_c(value - step, coefficients)) / (2 * step)
    return 3 * math.sqrt(variance) * gain
