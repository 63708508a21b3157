#!/usr/bin/env python3
"""Reduced circuit at one corner: codes 63 and 32 for output and AM-PM, and the 0 to 62 step for stress."""

import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import array, measure, raw, reduced  # noqa: E402

# (code, stop in clocks); the step from code 0 comes at one clock
RUNS = {"full": (63, 4.0), "half": (32, 4.0), "step": (62, 2.5)}
GROUPS = ("xon", "xoff")
SHARED = {"vdd": "v(vdd)", "vss": "v(vsscell)", "vpre": "v(vpre)", "lop": "v(lopcell)", "lon": "v(loncell)",
          "prp": "v(prpcell)", "prn": "v(prncell)"}


def probes():
    names = [f"v({group}.{name}{side})" for group in GROUPS for name in array.INNER for side in "pn"]
    return names + list(SHARED.values()) + ["v(en)", "v(dpcell)", "v(dncell)"]


def run(folder, header, cells, code, stop):
    folder.mkdir(parents=True, exist_ok=True)
    cells = reduced.prepare(folder, cells)
    (folder / "reduced.sp").write_text(reduced.deck(header, cells, code, stop_clocks=stop, save=probes()))
    with open(folder / "reduced.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "reduced.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "reduced.log").read_text(errors="replace")
    if done.returncode != 0 or "timestep too small" in text.lower():
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode})")
    return raw.read(folder / "reduced.raw")


def stress(vectors):
    """Cascode, switch and every thin-oxide pair of both groups over the whole run."""
    time = raw.vector(vectors, "time")
    node = lambda name: raw.vector(vectors, SHARED[name] if name in SHARED else f"v({name})")
    ground = node("vss")
    cascode, switch, thin = [], [], []
    for group, enable in (("xon", raw.vector(vectors, "v(en)")), ("xoff", ground)):
        for side in "pn":
            source, gate = node(f"{group}.source{side}"), node(f"{group}.gate{side}")
            cascode.append((raw.vector(vectors, f"v(d{side}cell)"), source))
            switch += [(gate, ground), (source, ground), (gate, source)]
            thin += [pair[1:] for pair in array.lv_pairs(group, side, node, enable, separator=".")]
    return {"hv_vds_max_v": measure.largest_difference(time, cascode),
            "lv_v_max_v": measure.largest_difference(time, switch),
            "lv_all_v_max_v": measure.largest_difference(time, thin)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"reduced: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        jobs = {name: pool.submit(run, folder / name, header, cells, code, stop) for name, (code, stop) in RUNS.items()}
        try:
            waves = {name: job.result() for name, job in jobs.items()}
            full = reduced.figures(waves["full"], RUNS["full"][1])
            half = reduced.figures(waves["half"], RUNS["half"][1])
            worst = {}
            for vectors in waves.values():
                for name, value in stress(vectors).items():
                    worst[name] = max(worst.get(name, 0.0), value)
        except (RuntimeError, OSError, raw.RawError, measure.MeasureError) as error:
            print(f"reduced: {error}", file=sys.stderr)
            return 1
    pout_w = full["amplitude_v"] ** 2 / (2 * measure.LOAD_OHM)
    figures = {
        "pout_dbm": measure.power_dbm(full["amplitude_v"]),
        "de_pct": 100 * pout_w / full["drain_w"],
        "de_all_pct": 100 * pout_w / (full["drain_w"] + full["core_w"]),
        "pdc_total_mw": 1e3 * (full["drain_w"] + full["core_w"]),
        "ampm_32_63_deg": abs(measure.phase_difference(half["phase_deg"], full["phase_deg"])),
        **worst,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
