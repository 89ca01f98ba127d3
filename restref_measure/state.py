"""Settled circuit states from ngspice ASCII raw files"""

import pathlib

import numpy

from restref_measure import MeasureError


def read_ascii(path):
    """Return (names, values) of an ASCII raw file, values as a points-by-variables array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").split("\n")

    # parse the header
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        data = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file ({error})") from error
    names = [lines[start + index].split()[1] for index in range(count)]

    # read the values, each point led by its index
    words = " ".join(lines[data:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words of data where {points} points need {points * (count + 1)}")
    try:
        table = numpy.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data ({error})") from error
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: NaN or inf in the data")
    return names, table


def node_voltages(path, skip=()):
    """The last point's node voltages as {node: volts}, less the nodes in skip."""
    names, table = read_ascii(path)
    skip = {node.lower() for node in skip}
    state = {}
    for index, name in enumerate(names):
        if name.lower().startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node.lower() not in skip:
                state[node] = table[-1, index]
    if not state:
        raise MeasureError(f"{path}: no node voltages")
    return state


def trace(path, name):
    """One variable of an ASCII raw file, against its first variable (time)."""
    found = traces(path, [name])
    return found["time"], found[name]


def traces(path, names):
    """Several variables of an ASCII raw file as {name: values}, with the first variable under "time"."""
    found, table = read_ascii(path)
    lowered = [entry.lower() for entry in found]
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise MeasureError(f"{path}: no trace {', '.join(missing)}")
    result = {name: table[:, lowered.index(name.lower())] for name in names}
    result["time"] = table[:, 0]
    return result


def join(parts):
    """Runs that each start from the last one's final state, as one record on one time axis.

    Every run after the first loses its first point, which repeats the state that the run before ended in.
    """
    if not parts:
        raise MeasureError("no runs to join")
    names = set(parts[0])
    if "time" not in names or any(set(part) != names for part in parts):
        raise MeasureError("runs to join must hold the same traces and a time axis")
    joined = {name: [parts[0][name]] for name in names}
    end = parts[0]["time"][-1]
    for part in parts[1:]:
        if part["time"][0] != 0.0 or len(part["time"]) < 2:
            raise MeasureError("a joined run must start at 0 s and hold two points or more")
        for name in names:
            joined[name].append(part[name][1:] + (end if name == "time" else 0.0))
        end += part["time"][-1]
    return {name: numpy.concatenate(values) for name, values in joined.items()}
