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

# The normal range from 25 to 125 C and the cold range from -40 to 20 C, where each serves
BENCHES = (("monotonic", 21, 25), ("monotonic_cold", 14, -40))
COLD_TOP_C = 20


def run_benches(benches):
    # Run the sweeps of the core at the typical corner, one core each, and say which view they simulated
    print(f"fit_readout: running the {' and '.join(benches)} benches at tt", file=sys.stderr)
    out = ROOT / "build" / "fit"
    result = subprocess.run(["signoff", "sim", "signoff/tsense.toml", *benches, "--corner", "tt",
                             "-j", str(len(benches)), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        sys.exit(f"fit_readout: the benches failed:\n{result.stdout}{result.stderr}")
    view = re.search(r"^Not a sign-off\. (.*?); runs in", result.stdout, re.MULTILINE)
    if not view:
        sys.exit("fit_readout: the benches did not say which view they simulated")
    return {bench: (out / "spec" / bench / "tt" / "post.log").read_text() for bench in benches}, view.group(1)


def points_from(text, count, lowest):
    points = sorted((int(celsius), float(value)) for celsius, value in re.findall(r"log_ratio_(-?\d+)\s*=\s*([-+0-9.eE]+)", text))
    if len(points) != count or points[0][0] != lowest:
        sys.exit(f"fit_readout: found {len(points)} temperatures from {points[0][0] if points else None} C, not {count} from {lowest} C")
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
    parser.add_argument("--logs", help="a finished sign-off's spec folder, whose monotonic benches at tt are read "
                                       "in place of new runs")
    arguments = parser.parse_args()
    points, views = [], []
    if arguments.logs:
        texts = {bench: (Path(arguments.logs) / bench / "tt" / "post.log").read_text() for bench, _, _ in BENCHES}
        view = f"the runs in {arguments.logs}"
    else:
        texts, view = run_benches([bench for bench, _, _ in BENCHES])
    for bench, count, lowest in BENCHES:
        found = points_from(texts[bench], count, lowest)
        if bench == "monotonic_cold":
            found = [(celsius, value) for celsius, value in found if celsius <= COLD_TOP_C]
        points += found
        views.append(f"{bench}: {view}")
    coefficients, residual = fit(points)
    print(f"fit_readout: {len(points)} points, largest residual {residual:.3f} K", file=sys.stderr)
    for view in views:
        print(f"fit_readout: view of {view}", file=sys.stderr)
    CURVE.write_text(json.dumps({
        "generator": "scripts/fit_readout.py from the monotonic bench (normal range, 25 to 125 C) and the "
                     "monotonic_cold bench (cold range, -40 to 20 C) at the tt corner; generated, do not edit",
        "view": "; ".join(views),
        "form": "T_K = sum(c_k / L**k)",
        "coefficients": coefficients,
        "fit_points": [[celsius, log_ratio] for celsius, log_ratio in points],
        "largest_residual_k": residual,
    }, indent=2) + "\n")
    print(f"fit_readout: wrote {CURVE.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
