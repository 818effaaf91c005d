#!/usr/bin/env python3
"""Controller testbench runner."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "ctrl_test"
SOURCES = [ROOT / "rtl" / "tsense_ctrl.sv", ROOT / "tests" / "ctrl" / "tsense_ctrl_tb.sv"]

CASES = [
    "reset_defined",
    "normal",
    "float_boundaries",
    "short_phase",
    "late_recharge_edge",
    "fault_at_release",
    "under_range",
    "dead_comparator",
    "stuck_comparator",
    "reset_mid_phase",
    "start_while_busy",
    "probe_warm",
    "probe_cold",
    "probe_boundary",
    "forced_normal",
    "forced_cold_long",
    "forced_cold_short",
    "ratio_low",
    "ratio_high",
    "ratio_inside",
    "probe_fault",
]

# The 10 s cases run at 32 MHz against a shortened limit, because 3.2e8
# cycles take tens of minutes in Icarus. At 100 kHz they run the full 10 s.
LIMIT_CASES = ["under_range", "dead_comparator", "stuck_comparator", "probe_fault"]
BUILDS = [
    ("100kHz", 100_000, None, CASES),
    ("32MHz", 32_000_000, None, [c for c in CASES if c not in LIMIT_CASES]),
    ("32MHz_limit50001", 32_000_000, 50_001, LIMIT_CASES),
]


def compile_build(name, clock_hz, limit):
    """Compile the testbench for one clock and limit."""
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"tsense_ctrl_tb_{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "tsense_ctrl_tb",
               "-P", f"tsense_ctrl_tb.CLOCK_HZ={clock_hz}", "-o", str(output)]
    if limit is not None:
        command += ["-P", f"tsense_ctrl_tb.TIMEOUT_CYCLES={limit}"]
    result = subprocess.run(command + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, end="")
        return None
    return output


def run_case(vvp_file, case):
    """Run one case and return its verdict, unknown output and range switch counts, and log."""
    result = subprocess.run(["vvp", "-n", str(vvp_file), f"+case={case}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    verdict = re.search(rf"^CASE {re.escape(case)} (PASS|FAIL)$", log, re.MULTILINE)
    unknown = re.search(r"unknown output samples = (\d+)", log)
    switches = re.search(r"range switch errors = (\d+)", log)
    passed = result.returncode == 0 and verdict is not None and verdict.group(1) == "PASS"
    return (passed, int(unknown.group(1)) if unknown else None,
            int(switches.group(1)) if switches else None, log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only this case (repeatable)")
    parser.add_argument("--verbose", action="store_true", help="print every log")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case fails")
    arguments = parser.parse_args()
    selected = set(arguments.case or CASES)

    passed = failed = unknown_outputs = switch_errors = 0
    unread = False
    for name, clock_hz, limit, cases in BUILDS:
        cases = [c for c in cases if c in selected]
        if not cases:
            continue
        print(f"compiling {name}", flush=True)
        vvp_file = compile_build(name, clock_hz, limit)
        if vvp_file is None:
            print(f"  compile failed, {len(cases)} cases not run")
            failed += len(cases)
            unread = True
            continue

        # Run each case in its own simulator
        for case in cases:
            before = time.monotonic()
            ok, unknown, switches, log = run_case(vvp_file, case)
            seconds = time.monotonic() - before
            if unknown is None or switches is None:
                unread = True
            else:
                unknown_outputs += unknown
                switch_errors += switches
            print(f"  {name:17s} {case:19s} {'PASS' if ok else 'FAIL'}  {seconds:6.1f} s",
                  flush=True)
            if not ok or arguments.verbose:
                for line in log.splitlines():
                    if line.startswith(("ERROR", "  ")) or arguments.verbose:
                        print(f"    {case}: {line.strip()}")
            passed += ok
            failed += not ok

    print(f"failures = {failed}")
    if unread:
        print("unknown_outputs and range_switch_errors could not be read from every run")
    else:
        print(f"unknown_outputs = {unknown_outputs}")
        print(f"range_switch_errors = {switch_errors}")
    print(f"{passed} passed, {failed} failed")

    # A failed case is a measured figure, so only --strict turns it into an exit status
    return 1 if unread or (failed and arguments.strict) else 0


if __name__ == "__main__":
    sys.exit(main())
