#!/usr/bin/env python3
"""restref sweeps: a settled power-up at every point, side by side"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError, NotSettled  # noqa: E402
from restref_measure.figures import box_tc_ppm, emit, line_pct_per_v, settling_time  # noqa: E402
from restref_measure.state import join, node_voltages, trace, traces  # noqa: E402

# power up coarse, then settle tight from the coarse run's last state
# Once settled, the coarse run is about ten times cheaper, but VREF wanders by about 1 mV in it, so its
# state only starts the tight runs, which are the ones judged.
COARSE = ".option gmin=1e-18 abstol=1e-17 chgtol=1e-16 reltol=1e-4 method=gear rshunt=1e16 interp"
OPTIONS = ".option gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16 interp"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix", re.I | re.M)
# A singular first Newton step at the first operating point, which gmin stepping then solved, is ngspice's
# own recovery and leaves a valid start (seen at 40 C with the supply at zero); any other singular matrix
# still voids the run.
RECOVERED_OP = re.compile(r"^Warning: singular matrix:  check node \S+\n\s*\n"
                          r"Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", re.M)
DRIVEN = ("vdd", "fin")
# 10 C and about 0.4 V apart, so that a corner's sweep fits in CI
TEMPERATURES = [10.0 * step for step in range(8)]
SUPPLIES = [1.6, 1.8, 2.2, 2.6, 3.0, 3.3]
RAMP = 10e-6
EDGE = 10e-9
# a run across an edge, which comes at EDGE_AT
EDGE_AT = 0.5e-3
EDGE_RUN = 1.5e-3

# sleep settles on the 0.1 pF load, FAST on the ninefold stack
# A tight part of STEP_SECONDS spans five times the slowest sleep pole at typical (9 ms) and twice it at
# slow_cold (140 ms), which leaves about 0.1 mV of the millivolt or so that the coarse power-up leaves.
# The quiet band sits just above the 0.2 to 0.3 mV that a settled VREF still wanders in these transients.
STEP_SECONDS = {"sleep": 0.05, "fast": 0.03}
POWER_UP_SECONDS = {"sleep": 0.12, "fast": 0.06}
QUIET_VOLTS = 0.3e-3
# largest step of a tight FAST run
# A settled FAST VREF wanders with the step: at slow_cold 1.4 mV over 60 ms with the timestep control's own
# steps of about 150 us, 0.28 mV with 30 us and 0.14 mV with 10 us.
FAST_STEP = 10e-6
MORE_STEPS = 4
# Power-ups side by side: four, as many as the four walks of the previous sweep, because the sign-off runs
# several sweeps at once and counts each as one core; the main job sets SWEEP_JOBS to the core count.
JOBS = int(os.environ.get("SWEEP_JOBS", "4"))

# run lengths scale with the PMOS overlap oxide of the corner, as benches/run_length.inc does for the decks
# sf and fs move that oxide half as far as ff and ss do.
PROCESS_SCALE = {"tt": 1.0, "ss": 6.0, "ff": 0.5, "sf": 0.5 ** 0.5, "fs": 6.0 ** 0.5}


class PointStopped(MeasureError):
    """A point left off because another point had failed."""


def failures(log):
    """The log without the operating-point recoveries that leave a valid start."""
    recovered = RECOVERED_OP.match(log)
    return log[recovered.end():] if recovered else log


def progress(text):
    print(text, file=sys.stderr, flush=True)


def last_third_swing(time, vref):
    """How far VREF moves over the last third of a run, in volts."""
    tail = vref[time >= time[-1] * 2 / 3]
    return tail.max() - tail.min()


class Chain:
    """Transients that each start from the last one's final node voltages."""

    def __init__(self, folder, mode, stop=None, steps=200, currents=()):
        self.folder = pathlib.Path(folder)
        self.mode = mode
        self.stop = stop or threading.Event()
        self.steps = steps
        self.currents = list(currents)
        self.raw = None
        self.scale = PROCESS_SCALE[os.environ["SIGNOFF_PROCESS"]]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()

    def deck(self, name, temperature, supply_from, supply_to, seconds, state, options=OPTIONS, points=30,
             supply_points=None, edge=None, bleed=None, scaled=True, steps=None):
        """A deck of one run.

        supply_points lists (seconds, volts) of VDD in place of the ramp, edge is when FAST changes from the other
        mode's level to this chain's own, bleed loads the supply source, scaled=False keeps seconds as given, and
        steps replaces the chain's count of maximum steps in the run.
        """
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temperature:g}", self.header)
        fast_from, fast_to = (supply_from, supply_to) if self.mode == "fast" else (0.0, 0.0)
        if supply_points is None:
            vdd = f"vdd vdd 0 pwl(0 {supply_from:g} {RAMP:g} {supply_to:g})"
        else:
            vdd = "vdd vdd 0 pwl(" + " ".join(f"{when:.9g} {volts:.9g}" for when, volts in supply_points) + ")"
        if edge is None:
            vfast = f"vfast fin 0 pwl(0 {fast_from:g} {RAMP:g} {fast_to:g})"
        else:
            other = supply_to - fast_to
            vfast = f"vfast fin 0 pwl(0 {other:.9g} {edge:.9g} {other:.9g} {edge + EDGE:.9g} {fast_to:.9g})"
        lines = [f"* restref {name}", header, f'.include "{self.netlist}"', f'.include "{ROOT}/spice/restref.sp"', options,
                 vdd, vfast,
                 "rfast fin fast 10k",
                 "xdut vdd 0 fast vref restref",
                 "xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u"]
        if bleed:
            lines += [f"rbleed vdd 0 {bleed:g}"]
        # hold every node at the last state for the first operating point
        # Without uic, so that the devices' inner nodes are solved rather than set to zero.
        if state:
            lines += [f".ic v({node})={volts:.9g}" for node, volts in state.items()]
        # 30 printed points, and a maximum step of a two-hundredth of the run
        # A maximum step of a thirtieth let gear ring, so that VREF read -0.2 V in a FAST power-up.
        if scaled:
            seconds *= self.scale
        most = seconds / (steps or self.steps)
        if self.mode == "fast" and options == OPTIONS:
            most = min(most, FAST_STEP)
        lines += [f".tran {seconds / points:g} {seconds:g} 0 {most:g}", ".control"]
        if self.currents:
            lines += ["save all " + " ".join(self.currents)]
        lines += ["run", "rusage all", "set filetype=ascii", f"write {name}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, temperature, supply_from, supply_to, seconds, state=None, options=OPTIONS, **shape):
        if self.stop.is_set():
            raise PointStopped(f"{name}: not run, because another point failed")
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(name, temperature, supply_from, supply_to, seconds, state, options, **shape))
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        text = failures(log.read_text(errors="replace"))
        if done.returncode != 0 or ERRORS.search(text):
            found = ERRORS.search(text)
            raise MeasureError(f"ngspice failed in {deck}: {found[0] if found else f'exit code {done.returncode}'}")
        self.raw = self.folder / f"{name}.raw"
        return self.raw

    def settle(self, name, temperature, supply_from, supply_to, seconds, state=None):
        """Run until VREF moves less than the quiet band over the last third; return (vref, state).

        A run from nothing powers up with COARSE first, and only the tight runs after it are judged.
        """
        # power up coarse
        if state is None:
            raw = self.run(f"{name}_coarse", temperature, supply_from, supply_to, seconds, None, COARSE)
            state = node_voltages(raw, skip=DRIVEN)
            supply_from = supply_to
            seconds = STEP_SECONDS[self.mode]

        # settle tight from the last state
        for attempt in range(MORE_STEPS + 1):
            raw = self.run(f"{name}_{attempt}", temperature, supply_from, supply_to, seconds, state)
            time, vref = trace(raw, "v(vref)")
            state = node_voltages(raw, skip=DRIVEN)
            swing = last_third_swing(time, vref)
            if swing < QUIET_VOLTS:
                return vref[-1], state
            supply_from = supply_to
            seconds = STEP_SECONDS[self.mode]
        raise NotSettled(f"{name}: VREF still moves {1e3 * swing:.3f} mV over the last third after "
                         f"{MORE_STEPS + 1} runs")

    def follow(self, name, temperature, supply, seconds, state, vectors, coarse=0.0, least=0.0, points=300, **shape):
        """Run from a settled state across an edge of FAST or the supply, then on until VREF moves less than the
        quiet band over the last third of a tight run and passes the settled check of the time since the edge.

        coarse runs that long with COARSE right after the edge, and least holds the end state with COARSE until
        that long after the edge. Returns the joined vectors, the time at which the judged part ends, and the
        last state.
        """
        # cross the edge with every timepoint kept
        # Interpolated output fitted across the 10 ns FAST edge and printed 8.9 V and -2.6 V on VREF beside it.
        raw = self.run(f"{name}_edge", temperature, supply, supply, EDGE_RUN, state, OPTIONS.replace(" interp", ""),
                       scaled=False, steps=200, **shape)
        parts = [traces(raw, vectors)]
        state = node_voltages(raw, skip=DRIVEN)

        # follow the disturbance coarse
        if coarse:
            raw = self.run(f"{name}_coarse", temperature, supply, supply, coarse, state, COARSE, points=points)
            parts.append(traces(raw, vectors))
            state = node_voltages(raw, skip=DRIVEN)

        # settle tight, judged on the run and on the whole time since the edge
        for attempt in range(MORE_STEPS + 1):
            raw = self.run(f"{name}_{attempt}", temperature, supply, supply, seconds, state, points=points)
            parts.append(traces(raw, vectors))
            state = node_voltages(raw, skip=DRIVEN)
            time, vref = parts[-1]["time"], parts[-1]["v(vref)"]
            swing = last_third_swing(time, vref)
            record = join(parts)
            try:
                settling_time(record["time"], record["v(vref)"], EDGE_AT)
                since_edge = "settled"
            except NotSettled:
                since_edge = "not settled"
            progress(f"{name}_{attempt}: VREF {vref[-1]:.6f} V, {1e3 * swing:.3f} mV over the "
                     f"last third, {since_edge} since the edge")
            if swing < QUIET_VOLTS and since_edge == "settled":
                break
            seconds = STEP_SECONDS[self.mode]
        else:
            raise NotSettled(f"{name}: VREF still moves {1e3 * swing:.3f} mV over the last third, "
                             f"{since_edge} since the edge, after {MORE_STEPS + 1} runs")

        # hold the settled state coarse
        settled = record["time"][-1]
        rest = least * self.scale - (settled - EDGE_AT)
        if rest > 0.0:
            raw = self.run(f"{name}_hold", temperature, supply, supply, rest, state, COARSE, scaled=False)
            parts.append(traces(raw, vectors))
            state = node_voltages(raw, skip=DRIVEN)
            record = join(parts)
        return record, settled, state


def every_point(folder, label, points, value_of):
    """Power up at every point in each mode, each run from its own settled start, side by side."""
    stop = threading.Event()

    # stop the other points once one fails, since the run has no figures then
    def power_up(mode, point):
        try:
            temperature, supply = value_of(point)
            vref, _ = Chain(folder, mode, stop).settle(f"{label}_{mode}_{point:g}", temperature, 0.0, supply,
                                                        POWER_UP_SECONDS[mode])
        except Exception:
            stop.set()
            raise
        progress(f"{label}_{mode}: {point:g}, VREF = {vref:.6f} V")
        return vref

    # FAST first, because its power-ups are short and a point that cannot settle then stops the sweep early
    progress(f"{label}: {2 * len(points)} power-ups, {JOBS} at a time")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {(mode, point): pool.submit(power_up, mode, point) for mode in ("fast", "sleep") for point in points}

    # report the point that failed first, not one that it stopped
    errors = [job.exception() for job in jobs.values() if job.exception()]
    if errors:
        raise min(errors, key=lambda error: isinstance(error, PointStopped))
    return {mode: (list(points), [jobs[mode, point].result() for point in points]) for mode in ("sleep", "fast")}


def tc(folder, _temperature, supply):
    points = every_point(folder, "tc", TEMPERATURES, lambda point: (point, supply))
    for mode, (temperatures, vref) in points.items():
        emit(f"{mode}_ppm", box_tc_ppm(temperatures, vref))


def line(folder, temperature, _supply):
    points = every_point(folder, "line", SUPPLIES, lambda point: (temperature, point))
    for mode, (supplies, vref) in points.items():
        emit(f"{mode}_pct_per_v", line_pct_per_v(supplies, vref, nominal=1.8))


def psrr(folder, temperature, supply):
    chain = Chain(folder, "sleep")
    step = -0.1 if supply > 3.2 else 0.1
    vref, state = chain.settle("psrr_start", temperature, 0.0, supply, POWER_UP_SECONDS["sleep"])
    stepped, _ = chain.settle("psrr_step", temperature, supply, supply + step, STEP_SECONDS["sleep"], state)
    progress(f"psrr: VREF {vref:.6f} V at {supply:g} V, {stepped:.6f} V at {supply + step:g} V")
    gain = abs(stepped - vref) / abs(step)
    if gain == 0.0:
        raise MeasureError("VREF did not move at all, so the supply step never reached the circuit")
    emit("dc_db", 20.0 * math.log10(gain))


def main():
    global MORE_STEPS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("tc", "line", "psrr"))
    parser.add_argument("--settle-runs", type=int, default=MORE_STEPS + 1,
                        help="runs allowed at each point before it counts as not settled")
    arguments = parser.parse_args()

    # set the settling budget
    MORE_STEPS = arguments.settle_runs - 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    try:
        {"tc": tc, "line": line, "psrr": psrr}[arguments.sweep](folder, temperature, supply)
    except (MeasureError, KeyError, OSError) as error:
        print(f"sweep {arguments.sweep} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
