#!/usr/bin/env python3
"""Decoder logic bench: the self-checking testbench and the reset test of therm_dec in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "therm_dec.sv"
BENCH_DIR = ROOT / "benches" / "logic"

# top module, source, figures it must print
RUNS = [
    ("therm_dec_tb", BENCH_DIR / "therm_dec_tb.sv", ("checks", "failures")),
    ("therm_dec_reset_tb", BENCH_DIR / "therm_dec_reset_tb.sv", ("checks", "failures", "unknown_outputs")),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Read each named figure from 'name = N' lines; every name must appear exactly once as a count."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed more than once")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} has no count: {line.strip()!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no line for " + ", ".join(missing))
    return found


def simulate(top, source, names, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(source), str(RTL)]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog: {error}")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"vvp: {error}")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {top} (see {log})")

    figures = parse_figures(run.stdout, names)
    if figures["checks"] == 0:
        raise BenchError(f"{top} made no checks")
    reports = [line for line in run.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in reports[:20]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(reports) > 20:
        print(f"{top}: {len(reports) - 20} more in {log}", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder when run without signoff (SIGNOFF_DIR takes precedence)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        print("logic: set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        for top, source, names in RUNS:
            results[top] = simulate(top, source, names, folder)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {sum(figures['failures'] for figures in results.values())}")
    print(f"unknown_outputs = {results['therm_dec_reset_tb']['unknown_outputs']}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
