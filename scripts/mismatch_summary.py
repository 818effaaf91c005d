#!/usr/bin/env python3
"""Mismatch record of the untrimmed reading."""

import math
import re
import sys
from pathlib import Path

SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
READING_LINE = re.compile(r"^reading_error_c\s*=\s*(\S+)\s*$", re.MULTILINE)


class SummaryError(ValueError):
    pass


def read_errors(spec_folder, expected):
    # Take each sample's reading error from its post-processing log; a sample without one failed
    folders = {}
    for folder in Path(spec_folder).glob("*_sample_*"):
        match = SAMPLE_FOLDER.search(folder.name)
        if match:
            folders[int(match[1])] = folder
    if not folders:
        raise SummaryError(f"no sample folders in {spec_folder}")
    errors, failed = {}, []
    for sample in range(1, expected + 1):
        folder = folders.get(sample)
        log = folder / "post.log" if folder else None
        text = log.read_text() if log and log.is_file() else ""
        found = READING_LINE.findall(text)
        if not found:
            failed.append(sample)
            continue
        try:
            value = float(found[-1])
        except ValueError:
            raise SummaryError(f"sample {sample}: reading {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"sample {sample}: reading {found[-1]!r} is not finite")
        errors[sample] = value
    return errors, failed


def summarise(errors):
    values = list(errors.values())
    if len(values) < 2:
        raise SummaryError(f"{len(values)} samples gave a reading, too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return {"readings": len(values), "mean_c": mean, "sigma_c": sigma, "worst_c": worst}


def main(argv):
    if len(argv) != 3:
        print("usage: mismatch_summary.py SPEC_FOLDER SAMPLES", file=sys.stderr)
        return 2
    print(f"mismatch_summary: reading {argv[1]}", file=sys.stderr)
    try:
        errors, failed = read_errors(argv[1], int(argv[2]))
        summary = summarise(errors)
    except (SummaryError, ValueError, OSError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.4g}")
    print(f"failed_samples = {len(failed)}")
    if failed:
        print(f"mismatch_summary: samples without a reading: {' '.join(map(str, failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
