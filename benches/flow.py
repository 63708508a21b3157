"""Runs therm_dec through the stock OpenROAD flow and prints its violations, slack and CPU time."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"

CORNER_LIBERTY = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log is not None and log.exists():
        tail = log.read_text(errors="replace").splitlines()[-40:]
        print("\n".join(tail), file=sys.stderr)
    sys.exit(1)


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    return result.returncode


def openroad(script, log, **variables):
    env = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    code = run_logged(["openroad", "-no_init", "-exit", str(script)], log, env)
    if code != 0:
        fail(f"openroad {script.name} exited with {code}", log)
    return log.read_text(errors="replace")


def read_number(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{name} not found once in {source}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{name} in {source} is not a number: {found[0]}")
    # An unconstrained design reports an infinite slack
    if not math.isfinite(value) or abs(value) > 1e3:
        fail(f"{name} in {source} is out of range: {found[0]}")
    return value


def main():
    run_root = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else PROJECT / "build" / "flow"
    work = run_root.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    results = work / "results" / "ihp-sg13g2" / "therm_dec" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "therm_dec" / "base"
    start = time.monotonic()

    # Place and route up to the filled, extracted final database. The stock `make lvs` fails as
    # installed here, so it is left out.
    make_log = work / "make.log"
    make = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={FLOW_HOME}",
        "NUM_CORES=2",
        "finish",
    ]
    code = run_logged(make, make_log, dict(os.environ, FLOW_HOME=str(FLOW_HOME)))
    if code != 0:
        fail(f"make finish exited with {code}", make_log)
    final_odb = results / "6_final.odb"
    final_spef = results / "6_final.spef"
    for path in (final_odb, final_spef):
        if not path.is_file():
            fail(f"{path} is missing after make finish", make_log)

    # Router violations
    route_metrics = logs / "5_2_route.json"
    try:
        router_count = json.loads(route_metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no detailed-route violation count in {route_metrics}: {error}")
    if not isinstance(router_count, int):
        fail(f"detailed-route violation count in {route_metrics} is not an integer: {router_count}")
    marker_text = openroad(FLOW / "drc_markers.tcl", work / "drc_markers.log", ODB_FILE=final_odb)
    markers = re.findall(r"^drc_markers \S+ = (\d+)\s*$", marker_text, re.MULTILINE)
    if not markers:
        fail(f"no DRC marker count from {final_odb}")
    violations = router_count + sum(int(count) for count in markers)

    # Slack, one corner at a time
    # The platform has a single, nominal OpenRCX rules file, so 6_final.spef carries nominal
    # parasitics, and both corners are timed with them.
    corner_slack = {}
    for corner, liberty in CORNER_LIBERTY.items():
        log = work / f"slack_{corner}.log"
        text = openroad(
            FLOW / "corner_slack.tcl", log,
            LIBERTY_FILE=liberty, ODB_FILE=final_odb,
            SDC_FILE=FLOW / "therm_dec.sdc", SPEF_FILE=final_spef,
        )
        setup = read_number(text, "setup_slack_ns", log)
        hold = read_number(text, "hold_slack_ns", log)
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
        corner_slack[corner] = min(setup, hold)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.monotonic() - start) / 60

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {corner_slack['slow']:.4f}")
    print(f"slack_fast_ns = {corner_slack['fast']:.4f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    print(f"wall time {wall_minutes:.2f} min, work in {work}", file=sys.stderr)


if __name__ == "__main__":
    main()
