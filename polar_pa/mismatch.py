"""Mismatch of one unit cell in its array context, at fixed seeds.

We run the reduced circuit with one enabled cell apart from the two groups and compare the fundamental
of that cell's differential drain current with the on group's current per cell in the same run. Only
the cell apart draws mismatch. Every other MOS line carries the kit's per-instance switch mm_ok=0,
because the copies of a grouped instance share one draw and would move the reference with the seed.
"""

import concurrent.futures
import re
import subprocess
from pathlib import Path

import numpy as np

from polar_pa import measure, raw, reduced

CODE = 32
STOP_CLOCKS = 1.5
WINDOW_CLOCKS = 0.5
SEEDS = tuple(range(1, 41))
APART = "pa_unit_mismatch"
CURRENTS = ("i(vcellp)", "i(vcelln)", "i(vonp)", "i(vonn)")
FAILURES = ("simulation interrupted", "timestep too small", "doanalyses", "error:", "fatal")


class SimulationError(RuntimeError):
    pass


def mismatch_header(text, seed):
    """The corner header with each mos_X section swapped for mos_X_mismatch, and .option seed fixed."""
    sections = 0

    def swap(found):
        nonlocal sections
        sections += 1
        name = found[2]
        return found[1] + (name if name.lower().endswith("_mismatch") else name + "_mismatch")

    text = re.sub(r"(?mi)^(\s*\.lib\s+\S*cornermos(?:lv|hv)\.lib\s+)(mos_[a-z]{2}(?:_mismatch)?)\s*$", swap, text)
    if sections != 2:
        raise measure.MeasureError(f"the header holds {sections} MOS sections of the kit, not the lv and hv pair")
    text, seeds = re.subn(r"(?mi)^(\s*\.options?\b.*?\bseed\s*=\s*)\S+", rf"\g<1>{int(seed)}", text)
    if not seeds:
        text += f"\n.option seed={int(seed)}\n"
    return text


def nominal(text):
    """Every MOS instance switched out of the mismatch draw (continuation lines are joined first)."""
    lines = re.sub(r"\n[ \t]*\+", " ", text).split("\n")
    model = re.compile(r"(?i)^\s*x\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b")
    return "\n".join(line + " mm_ok=0" if model.match(line) and "mm_ok" not in line.lower() else line
                     for line in lines)


def cells(text):
    """The cell netlist for the run: nominal copies for the groups and a pa_unit_mismatch for the cell apart."""
    found = re.search(r"(?msi)^\.subckt\s+pa_unit\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise measure.MeasureError("the cell netlist holds no pa_unit")
    apart = re.sub(r"(?i)^\.subckt\s+pa_unit\b", f".subckt {APART}", found[0])
    return f"{nominal(reduced.grouped_cells(text))}\n\n* the cell apart, with its own draw\n{apart}\n"


def contribution(vectors, code, stop_clocks=STOP_CLOCKS, window_clocks=WINDOW_CLOCKS):
    """The cell's fundamental against the on group's per cell: amplitude ratio and phase difference."""
    if code < 2:
        raise measure.MeasureError("the on group is empty below code 2, so there is no mean cell")
    time = raw.vector(vectors, "time")
    stop = stop_clocks * reduced.CLOCK_S
    start = stop - window_clocks * reduced.CLOCK_S
    cycles = round(window_clocks * reduced.CLOCK_S * reduced.CARRIER_HZ)
    cell = raw.vector(vectors, "i(vcellp)") - raw.vector(vectors, "i(vcelln)")
    group = (raw.vector(vectors, "i(vonp)") - raw.vector(vectors, "i(vonn)")) / (code - 1)
    cell_a, cell_deg = measure.fundamental(time, cell, reduced.CARRIER_HZ, start, cycles)
    group_a, group_deg = measure.fundamental(time, group, reduced.CARRIER_HZ, start, cycles)
    if not group_a > 0:
        raise measure.MeasureError("the on group carries no current at the carrier")
    return {"amplitude": cell_a / group_a, "phase_deg": measure.phase_difference(cell_deg, group_deg),
            "cell_a": cell_a, "group_a": group_a}


def summary(results):
    """Spread over seeds of {seed: contribution}, and the seeds furthest from the mean."""
    if len(results) < 2:
        raise measure.MeasureError(f"a spread needs two or more seeds, not {len(results)}")
    seeds = sorted(results)
    amplitude = np.array([100 * (results[seed]["amplitude"] - 1) for seed in seeds])
    phase = np.array([results[seed]["phase_deg"] for seed in seeds])
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(phase))):
        raise measure.MeasureError("a seed gave no finite amplitude or phase")
    figures = {}
    for name, values, unit in (("amplitude", amplitude, "pct"), ("phase", phase, "deg")):
        offsets = values - np.mean(values)
        worst = int(np.argmax(np.abs(offsets)))
        figures[f"unit_{name}_sigma_{unit}"] = float(np.std(values, ddof=1))
        figures[f"unit_{name}_mean_{unit}"] = float(np.mean(values))
        figures[f"unit_{name}_worst_{unit}"] = float(offsets[worst])
        figures[f"unit_{name}_worst_seed"] = seeds[worst]
    return figures


def simulate(folder, deck, header, seed):
    """One seed in its own folder; the contribution of the cell apart, or SimulationError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(header, seed))
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace").lower()
    failed = [word for word in FAILURES if word in text]
    if done.returncode != 0 or failed:
        raise SimulationError(f"seed {seed}: ngspice failed in {folder} (exit {done.returncode}, {', '.join(failed)})")
    return raw.read(folder / "reduced.raw")


def run(header, netlist, folder, seeds=SEEDS, code=CODE, jobs=3, stop_clocks=STOP_CLOCKS):
    """{seed: contribution} of the cell apart at one corner, each seed in folder/seedK, jobs at a time.

    header and netlist are the corner's files from signoff ($SIGNOFF_HEADER and $SIGNOFF_NETLIST).
    The cell starts at its code from the operating point and the last half clock is measured.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = Path(header).read_text()
    netlist_copy = folder / "cells_mismatch.spice"
    netlist_copy.write_text(cells(Path(netlist).read_text()))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {}
        for seed in seeds:
            place = folder / f"seed{seed:02d}"
            deck = nominal(reduced.deck(place / "header.spice", netlist_copy, code, stop_clocks, 0, single=True,
                                        save=CURRENTS, ammeters=True, apart=APART))
            runs[pool.submit(simulate, place, deck, corner, seed)] = seed
        try:
            for done in concurrent.futures.as_completed(runs):
                results[runs[done]] = contribution(done.result(), code, stop_clocks)
        except Exception:
            for waiting in runs:
                waiting.cancel()
            raise
    return results
