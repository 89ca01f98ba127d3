#!/usr/bin/env python3
"""restref spread by device group"""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError  # noqa: E402
from restref_measure.rawfile import read_traces  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
MODELS = KIT / "models"
OPTIONS = "gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16"
CELL_FILES = ["restref_core.sp", "restref_stack.sp", "restref_arrays.sp", "restref_startup.sp",
              "restref_modebuf.sp", "restref.sp"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NPN = ("npn13G2",)

# sign-off samples row of the clean-clone CI run of 2026-12-25 at commit e6d8274: mean and sigma/mean
SAMPLES_MEAN_V = 0.9792
SAMPLES_SIGMA_PCT = 0.79

# device groups: name, subcircuit, instance pattern
GROUPS = [
    ("Q1", "restref_q1", r"xq\d+"),
    ("Q2", "restref_q2", r"xq\d+"),
    ("Q3", "restref_stack", r"xq3u\d"),
    ("stack", "restref_stack", r"xu\d+"),
    ("ML", "restref_core", r"xml\d+"),
    ("P3", "restref_stack", r"xp3[a-g]"),
    ("P1", "restref_core", r"xp1[a-d]"),
    ("P2", "restref_core", r"xp2[a-d]"),
    ("N1", "restref_core", r"xn1"),
    ("N2", "restref_core", r"xn2"),
]
REST = "rest"

# mismatch parameters of the kit, and the instance parameter that shifts each
MOS_SHIFTS = {"delvto": "vt_shift", "l": "l_shift", "factuo": "u_shift", "w": "w_shift"}
NPN_SHIFTS = {"qarea": "area_shift"}
PARAMETERS = {"vt_shift": "vt", "u_shift": "u", "w_shift": "w", "l_shift": "l", "area_shift": "area"}


# Numeric helpers

def instance_shift(count):
    """Shift of each of count equal instances, in their own sigma, that moves the group by one sigma."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"instance count must be a positive integer, not {count!r}")
    return 1.0 / math.sqrt(count)


def root_sum_square(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"root sum of squares needs finite values, not {values!r}")
    return math.sqrt(sum(value * value for value in values))


def variance_shares(sigmas):
    """Each entry's share of the summed variance, in percent."""
    total = root_sum_square(sigmas.values()) ** 2
    if total == 0.0:
        raise ValueError("every sigma is zero, so no share can be given")
    return {name: 100.0 * float(sigma) ** 2 / total for name, sigma in sigmas.items()}


def sample_sigma(values):
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"a sample sigma needs two or more finite values, not {values!r}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# Kit models with shifts

def library_section(path, name):
    match = re.search(rf"(?ims)^\.lib\s+{name}\s*$(.*?)^\.endl", path.read_text(errors="replace"))
    if not match:
        raise RuntimeError(f"{path} has no section {name}")
    return match[1]


def absolute_includes(text, folder, swap=None):
    swap = swap or {}

    def place(match):
        name = match[1].strip("'\"")
        return f".include {swap.get(name, folder / name)}"

    return re.sub(r"(?im)^\s*\.include\s+(\S+)", place, text)


def shifted_mos(text):
    """The kit's mismatch subcircuits, each draw centred on its nominal plus a shift in its own sigma."""

    def centre(match):
        key, nominal, sigma, switch = match[1], match[2], match[3], match[4]
        return f"+ {key}='agauss({nominal} + {MOS_SHIFTS[key]}*{sigma}, {sigma}, {switch})'"

    text, count = re.subn(r"\+ (w|l|delvto|factuo)='agauss\((\w+), ([^,]+), (\(mm_ok != 1 \? 0 : 1\))\)'", centre, text)
    defaults = " ".join(f"{name}=0" for name in MOS_SHIFTS.values())
    text, subckts = re.subn(r" mm_ok=1 ", f" mm_ok=0 {defaults} ", text)
    if count == 0 or subckts == 0 or re.search(r"agauss\((?!\w+ \+ \w+_shift\*)", text):
        raise RuntimeError("the MOS mismatch library no longer has the form this script rewrites")
    return text


def shifted_npn(text):
    text, count = re.subn(r"agauss\(1, 0\.1, ", "agauss(1 + area_shift*0.1, 0.1, ", text)
    text, subckts = re.subn(r"(?m)^\+mm_ok=1\s*$", "+mm_ok=0 area_shift=0", text)
    if count == 0 or count != subckts:
        raise RuntimeError("the HBT mismatch library no longer has the form this script rewrites")
    return text


def write_models(folder):
    """Model lines for a deck: the kit's typical mismatch sections, with mismatch off until an instance sets mm_ok=1."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for corner, section, library, rewrite in [
        ("cornerMOSlv.lib", "mos_tt_mismatch", "sg13g2_moslv_mod_mismatch.lib", shifted_mos),
        ("cornerMOShv.lib", "mos_tt_mismatch", "sg13g2_moshv_mod_mismatch.lib", shifted_mos),
        ("cornerHBT.lib", "hbt_typ_mismatch", "sg13g2_hbt_mod_mismatch.lib", shifted_npn),
    ]:
        own = folder / library
        own.write_text(absolute_includes(rewrite((MODELS / library).read_text(errors="replace")), MODELS))
        body = absolute_includes(library_section(MODELS / corner, section), MODELS, {library: own})
        target = folder / f"{corner[:-4]}_{section}.lib"
        target.write_text(body)
        lines.append(f".include {target}")
    lines += [f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerCAP.lib cap_typ",
              f".lib {MODELS}/cornerDIO.lib dio_tt", f".include {MODELS}/sg13g2_bondpad.lib"]
    return "\n".join(lines)


# Circuit with per-instance settings

def kit_instances():
    """(subcircuit, instance, device) of every kit device in the cells."""
    found = []
    for name in CELL_FILES:
        subckt = None
        for line in (ROOT / "spice" / name).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                subckt = words[1]
            elif words[0].lower().startswith("x"):
                device = next((word for word in words[1:] if word in MOS + NPN), None)
                if device:
                    found.append((subckt, words[0], device))
    return found


def group_of(subckt, instance):
    for name, where, pattern in GROUPS:
        if subckt == where and re.fullmatch(pattern, instance):
            return name
    return REST


def members(group):
    return [(subckt, instance, device) for subckt, instance, device in kit_instances() if group_of(subckt, instance) == group]


def write_cells(folder, settings):
    """Copies of the cells with extra instance parameters: settings maps (subcircuit, instance) to text."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELL_FILES:
        subckt, lines = None, []
        for line in (ROOT / "spice" / name).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1]
            extra = settings.get((subckt, words[0])) if words else None
            lines.append(f"{line} {extra}" if extra else line)

            # Point the includes at these copies. With a bare name, ngspice read the project's own arrays
            # in place of the copy beside this file, so the shifts on Q1 and Q2 were lost.
            if words and words[0].lower() == ".include" and words[1] in CELL_FILES:
                lines[-1] = f".include {folder / words[1]}"
        (folder / name).write_text("\n".join(lines) + "\n")


def bench_body():
    """benches/vref.sp without its include, options and control block."""
    text = (ROOT / "benches" / "vref.sp").read_text()
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\s*$", "", text)

    # inline the run length, which the deck includes from the project
    run_length = (ROOT / "benches" / "run_length.inc").read_text().split("\n", 1)[1]
    text = re.sub(r'(?im)^\.include\s+"?\$ROOT/benches/run_length\.inc"?\s*$', lambda _: run_length, text)
    kept = [line for line in text.splitlines()[1:]
            if not re.match(r"(?i)\s*\.(include|option|end)\b", line)]
    return "\n".join(kept)


# Experiments

def experiments(seeds):
    """(name, group, parameter, settings, seed) for every run."""
    runs = [("nominal", None, None, {}, 1)]
    for group, _, _ in GROUPS:
        devices = members(group)
        if not devices:
            raise RuntimeError(f"group {group} matches no instance in the cells")
        shift = instance_shift(len(devices))
        kinds = MOS_SHIFTS.values() if devices[0][2] in MOS else NPN_SHIFTS.values()
        for parameter in kinds:
            settings = {(subckt, instance): f"{parameter}={shift:.6g}" for subckt, instance, _ in devices}
            runs.append((f"{group}_{PARAMETERS[parameter]}", group, PARAMETERS[parameter], settings, 1))
    rest = {(subckt, instance): "mm_ok=1" for subckt, instance, _ in members(REST)}
    runs += [(f"{REST}_seed{seed}", REST, "all", rest, seed) for seed in seeds]
    return runs


def write_deck(folder, name, models, settings, seed):
    write_cells(folder / "cells", settings)
    deck = [f"* restref spread {name}", models, f".option seed={seed} {OPTIONS}", ".temp 27", ".param vdd=1.8",
            f".include {ROOT}/spice/restref_wires.sp"]
    deck += [f".include cells/{cell}" for cell in ("restref_core.sp", "restref_startup.sp", "restref_modebuf.sp", "restref.sp")]
    deck += [bench_body(), ".control", "save v(vref) v(xdut.xcore.e2) v(xdut.xcore.xstack.s0)", "run",
             "write spread.raw", ".endc", ".end"]
    (folder / "spread.sp").write_text("\n".join(deck) + "\n")


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, init):
    started = time.monotonic()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "spread.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", text):
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode}), see run.log")
    traces = read_traces(folder / "spread.raw", ["v(vref)", "v(xdut.xcore.e2)", "v(xdut.xcore.xstack.s0)"])
    times, vref = traces["time"], traces["v(vref)"]
    late = float(numpy.interp(0.9 * times[-1], times, vref))
    return {"vref": float(vref[-1]), "dvbe": float(traces["v(xdut.xcore.e2)"][-1]),
            "vbe3": float(traces["v(xdut.xcore.xstack.s0)"][-1]), "drift": float(vref[-1]) - late,
            "seconds": time.monotonic() - started}


# Table

def summarize(results, runs):
    nominal = results["nominal"]
    rows, details = {}, []
    for group, _, _ in GROUPS:
        deltas = {parameter: 1e3 * (results[name]["vref"] - nominal["vref"])
                  for name, member, parameter, _, _ in runs if member == group}
        if deltas:
            details.append((group, deltas))
            rows[group] = root_sum_square(deltas.values())
    rest = [results[name]["vref"] for name, member, _, _, _ in runs if member == REST]
    if len(rest) >= 2:
        rows[REST] = 1e3 * sample_sigma(rest)
    return rows, details


def table(rows, details, nominal):
    shares = variance_shares(rows)
    total = root_sum_square(rows.values())
    lines = [f"{'group':<8} {'sigma mV':>9} {'share %':>8}"]
    lines += [f"{name:<8} {sigma:9.3f} {shares[name]:8.1f}" for name, sigma in sorted(rows.items(), key=lambda item: -item[1])]
    lines.append(f"{'total':<8} {total:9.3f} {100.0:8.1f}")
    lines.append(f"sigma/mean {100 * total / (1e3 * nominal['vref']):.3f} % of {nominal['vref']:.4f} V "
                 f"(30 samples gave {SAMPLES_SIGMA_PCT} % of {SAMPLES_MEAN_V} V)")
    lines.append("")
    lines.append("Vref move of a one-sigma group shift, mV")
    for group, deltas in details:
        lines.append(f"{group:<8} " + "  ".join(f"{parameter} {delta:+.3f}" for parameter, delta in deltas.items()))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "spread")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=4, help="mismatch samples of the remaining devices")
    parser.add_argument("--only", help="run only experiments whose name matches this pattern")
    args = parser.parse_args()

    # Write models and decks
    out = args.out.resolve()
    models = write_models(out / "models")
    spiceinit(out / "init")
    runs = experiments(range(1, args.seeds + 1))
    if args.only:
        runs = [run for run in runs if run[0] == "nominal" or re.search(args.only, run[0])]
    for name, _, _, settings, seed in runs:
        write_deck(out / name, name, models, settings, seed)
    print(f"spread: {len(runs)} runs in {out}, {args.jobs} at a time, started {datetime.datetime.now():%Y-%m-%d %H:%M}",
          flush=True)

    # Run them
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(simulate, out / name, out / "init"): name for name, *_ in runs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except MeasureError as error:
                failed.append(name)
                print(f"spread: {name} failed: {error}", flush=True)
                continue
            result = results[name]
            print(f"spread: {name:<14} vref {result['vref']:.6f} V  drift {1e6 * result['drift']:+.1f} uV  "
                  f"{result['seconds']:.0f} s  ({len(results) + len(failed)}/{len(runs)})", flush=True)
    (out / "results.json").write_text(json.dumps(results, indent=1))
    if failed or "nominal" not in results:
        print(f"spread: {len(failed)} runs failed: {', '.join(failed)}")
        return 1

    # Print the table
    rows, details = summarize(results, runs)
    report = table(rows, details, results["nominal"])
    (out / "table.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
