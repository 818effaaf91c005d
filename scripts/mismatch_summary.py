#!/usr/bin/env python3
"""Mismatch record of the untrimmed reading."""

import csv
import math
import sys
from pathlib import Path


class SummaryError(ValueError):
    pass


def read_errors(path, row="spread_untrimmed"):
    # Take one reading error per sample; a missing or garbled value is an error
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"can't read {path}: {error}") from error
    errors = {}
    for record in csv.DictReader(text.splitlines()):
        if record.get("row") != row:
            continue
        where = record.get("where", "")
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise SummaryError(f"{path}: sample {where!r} has no number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}: sample {where!r} is not finite")
        if where in errors:
            raise SummaryError(f"{path}: sample {where!r} appears twice")
        errors[where] = value
    return list(errors.values())


def summarise(errors, expected):
    if len(errors) != expected:
        raise SummaryError(f"{len(errors)} samples gave a reading, not {expected}")
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in errors) / (len(errors) - 1))
    worst = max(errors, key=abs)
    return {"samples": len(errors), "mean_c": mean, "sigma_c": sigma, "worst_c": worst}


def main(argv):
    if len(argv) != 3:
        print("usage: mismatch_summary.py VALUES_CSV SAMPLES", file=sys.stderr)
        return 2
    print(f"mismatch_summary: reading {argv[1]}", file=sys.stderr)
    try:
        summary = summarise(read_errors(argv[1]), int(argv[2]))
    except (SummaryError, ValueError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
