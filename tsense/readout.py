# Readout curve
import json
import math
from pathlib import Path

CURVE_FILE = Path(__file__).with_name("readout_curve.json")
KELVIN = 273.15


class ReadoutError(ValueError):
    pass


def load_curve(path=CURVE_FILE):
    try:
        data = json.loads(Path(path).read_text())
        coefficients = [float(value) for value in data["coefficients"]]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ReadoutError(f"readout curve {path} can't be read: {error}") from error
    if not coefficients:
        raise ReadoutError(f"readout curve {path} has no coefficients")
    return coefficients


def reading_c(log_ratio, coefficients=None):
    # Evaluate T_K = sum(c_k / L**k), k = 0, 1, 2, ...
    if coefficients is None:
        coefficients = load_curve()
    if not isinstance(log_ratio, (int, float)) or not math.isfinite(log_ratio) or log_ratio <= 0:
        raise ReadoutError(f"log-ratio {log_ratio!r} is not a positive number")
    inverse = 1.0 / log_ratio
    kelvin = sum(coefficient * inverse**power for power, coefficient in enumerate(coefficients))
    return kelvin - KELVIN


def log_ratio_at(temp_c, coefficients=None):
    # Invert the curve by bisection over the working range of L
    if coefficients is None:
        coefficients = load_curve()
    low, high = 0.5, 10.0
    rising = reading_c(low, coefficients) < reading_c(high, coefficients)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (reading_c(middle, coefficients) < temp_c) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trim_shift_c(vbias_ratio, log_ratio, coefficients=None):
    # Shift the reading by scaling L with VBIAS_code / VBIAS_mid
    if not isinstance(vbias_ratio, (int, float)) or not math.isfinite(vbias_ratio) or vbias_ratio <= 0:
        raise ReadoutError(f"VBIAS ratio {vbias_ratio!r} is not a positive number")
    return reading_c(log_ratio * vbias_ratio, coefficients) - reading_c(log_ratio, coefficients)
