#!/usr/bin/env python3
"""Drawn cells at the crossings of the specification's ranges."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"

# Slow and cold with the passives low, fast and hot at low supply with the passives either way
CROSSINGS = [
    ("ss_cold_low_rc", "ss", 1.62, -40, "low"),
    ("ff_hot_low_vdd", "ff", 1.62, 125, "low"),
    ("ff_hot_low_vdd_high_rc", "ff", 1.62, 125, "high"),
]

# Shortest bench of each drawn cell
CELLS = {
    "tsense_leak": "leak",
    "tsense_precharge": "precharge",
    "tsense_gate_mux": "gatemux",
    "tsense_comparator": "startup",
}


def corner_block(name, process, vdd, temp, passives):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nparams = {{vref = 1.2}}\n\n')


def crossing_config(cell):
    # Replace the configuration's corners by the crossings, keeping everything else
    text = (ROOT / "signoff" / f"{cell}.toml").read_text()
    start = text.index("[[corner]]")
    end = text.index("[library]")
    corners = "".join(corner_block(*crossing) for crossing in CROSSINGS)
    path = BUILD / f"{cell}.toml"
    path.write_text(text[:start] + corners + text[end:])
    return path


def main(argv):
    BUILD.mkdir(parents=True, exist_ok=True)
    cells = argv[1:] or list(CELLS)
    failures = 0
    rows = []
    for cell in cells:
        bench = CELLS[cell]
        config = crossing_config(cell)
        for crossing in CROSSINGS:
            print(f"crossings: {cell} {bench} at {crossing[0]}", flush=True)
            result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", crossing[0]],
                                    cwd=ROOT, capture_output=True, text=True)
            log = result.stdout + result.stderr
            (BUILD / f"{cell}.{crossing[0]}.log").write_text(log)
            verdicts = re.findall(r"^row (\S+), ([^:]+): (.*)$", log, re.MULTILINE)
            if result.returncode != 0 or not verdicts:
                failures += 1
                rows.append((cell, crossing[0], "run failed", ""))
                continue
            for row, status, detail in verdicts:
                failures += not status.startswith("met")
                rows.append((cell, crossing[0], row, f"{status}: {detail}"))

    for row in rows:
        print(" | ".join(row))
    print(f"crossings: {failures} rows missed or not run")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
