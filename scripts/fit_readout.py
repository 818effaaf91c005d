#!/usr/bin/env python3
# Readout curve fit
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CURVE = ROOT / "tsense" / "readout_curve.json"
KELVIN = 273.15
TERMS = 3
POST_LOG = "build/signoff/tsense.sim.monotonic/spec/monotonic/tt/post.log"


def run_bench():
    # Run the core from 25 to 125 C at the typical corner
    print("fit_readout: running the monotonic bench at tt", file=sys.stderr)
    result = subprocess.run(["signoff", "sim", "signoff/tsense.toml", "monotonic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        sys.exit(f"fit_readout: the bench failed:\n{result.stdout}{result.stderr}")
    return (ROOT / POST_LOG).read_text()


def points_from(text):
    points = sorted((int(celsius), float(value)) for celsius, value in re.findall(r"log_ratio_(\d+)\s*=\s*([-+0-9.eE]+)", text))
    if len(points) != 21:
        sys.exit(f"fit_readout: found {len(points)} temperatures, not 21")
    return points


def fit(points, terms=TERMS):
    # Least squares for T_K = sum(c_k / L**k)
    inverse = numpy.array([1.0 / log_ratio for _, log_ratio in points])
    kelvin = numpy.array([celsius + KELVIN for celsius, _ in points])
    matrix = numpy.vstack([inverse**power for power in range(terms)]).T
    coefficients, *_ = numpy.linalg.lstsq(matrix, kelvin, rcond=None)
    residual = matrix @ coefficients - kelvin
    return [float(value) for value in coefficients], float(numpy.max(numpy.abs(residual)))


def main():
    parser = argparse.ArgumentParser(description="Fit the readout curve to the typical corner")
    parser.add_argument("--log", help="a saved post.log of the monotonic bench at tt, in place of a new run")
    arguments = parser.parse_args()
    text = Path(arguments.log).read_text() if arguments.log else run_bench()
    points = points_from(text)
    coefficients, residual = fit(points)
    print(f"fit_readout: {len(points)} points, largest residual {residual:.3f} K", file=sys.stderr)
    CURVE.write_text(json.dumps({
        "generator": "scripts/fit_readout.py from the monotonic bench at the tt corner; generated, do not edit",
        "form": "T_K = sum(c_k / L**k)",
        "coefficients": coefficients,
        "fit_points": [[celsius, log_ratio] for celsius, log_ratio in points],
        "largest_residual_k": residual,
    }, indent=2) + "\n")
    print(f"fit_readout: wrote {CURVE.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
