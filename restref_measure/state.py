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
    names, table = read_ascii(path)
    lowered = [entry.lower() for entry in names]
    if name.lower() not in lowered:
        raise MeasureError(f"{path}: no trace {name}")
    return table[:, 0], table[:, lowered.index(name.lower())]
