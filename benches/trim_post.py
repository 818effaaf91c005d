# Trim code reading shifts
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tsense import readout  # noqa: E402

CODES = 32
MIDDLE_CODE = 15
TRIM_TEMP_C = 27.0
CODES_FILE = "vbias_codes.txt"
LINE = re.compile(r"^vbias_code_(\d+)\s*=\s*(\S+)$")


class TrimDataError(ValueError):
    pass


def read_codes(path):
    # Parse one "vbias_code_N = value" line per code
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimDataError(f"can't read {path}: {error}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise TrimDataError(f"{path}:{number}: not a VBIAS line: {line!r}")
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise TrimDataError(f"{path}:{number}: bad number {match.group(2)!r}") from error
        if code >= CODES:
            raise TrimDataError(f"{path}:{number}: code {code} is out of range")
        if code in values:
            raise TrimDataError(f"{path}:{number}: code {code} appears twice")
        if not math.isfinite(value) or value <= 0:
            raise TrimDataError(f"{path}:{number}: VBIAS {value} is not a positive voltage")
        values[code] = value

    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise TrimDataError(f"{path}: codes missing: {missing}")
    return [values[code] for code in range(CODES)]


def trim_figures(vbias, coefficients=None):
    # Convert each tap to a reading shift at 27 C against the middle code
    if len(vbias) != CODES:
        raise TrimDataError(f"expected {CODES} VBIAS values, got {len(vbias)}")
    log_ratio = readout.log_ratio_at(TRIM_TEMP_C, coefficients)
    middle = vbias[MIDDLE_CODE]
    shifts = [readout.trim_shift_c(value / middle, log_ratio, coefficients) for value in vbias]
    steps = [abs(upper - lower) for lower, upper in zip(shifts, shifts[1:])]
    return {
        "low_c": min(shifts),
        "high_c": max(shifts),
        "max_step_c": max(steps),
        "step_pct": 100 * (vbias[-1] - vbias[0]) / (CODES - 1) / middle,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / CODES_FILE
    print(f"trim_post: reading {path} (run at {os.environ.get('SIGNOFF_TEMP', '?')} C)")

    try:
        vbias = read_codes(path)
        figures = trim_figures(vbias)
    except (TrimDataError, readout.ReadoutError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1

    print(f"trim_post: middle code VBIAS {vbias[MIDDLE_CODE] * 1e3:.4f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
