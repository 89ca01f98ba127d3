"""Raw file reader."""

from pathlib import Path

import numpy
import spicelib

from restref_measure import MeasureError


def _fail(path, reason):
    return MeasureError(f"{path}: {reason}")


def _open(path):
    # Check the file before spicelib sees it
    if not path.is_file():
        raise _fail(path, "no such raw file")
    if path.stat().st_size == 0:
        raise _fail(path, "raw file is empty")
    with open(path, "rb") as stream:
        first = stream.read(6)
    if first != b"Title:":
        raise _fail(path, "not an ngspice raw file (no 'Title:' line at the start)")

    # Parse the header
    try:
        raw = spicelib.RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        raise _fail(path, f"unreadable raw file ({error})") from error
    if not raw.get_trace_names():
        raise _fail(path, "raw file holds no complete plot (truncated header?)")

    # Check that the binary data of the first plot is complete
    if raw.raw_type == "binary:":
        content = path.read_bytes()
        start = content.index(b"\n", content.index(b"Binary:")) + 1
        width = 16 if "complex" in [flag.casefold() for flag in raw.flags] else 8
        needed = raw.nPoints * raw.nVariables * width
        if len(content) - start < needed:
            raise _fail(path, f"raw file is truncated ({len(content) - start} of {needed} data bytes)")
    return raw


def _wave(path, raw, reference, complex_ok):
    # Read one vector, or the axis for no reference
    try:
        if reference is None:
            reference = raw.get_trace_names()[0]
            raw.get_trace(0)
            wave = raw.get_axis()
        else:
            wave = raw.get_trace(reference).get_wave()
    except Exception as error:
        raise _fail(path, f"cannot read data of '{reference}' ({error})") from error
    wave = numpy.array(wave)

    if numpy.iscomplexobj(wave) and not complex_ok:
        raise _fail(path, f"'{reference}' is complex, pass complex_ok=True to read it")
    if not numpy.all(numpy.isfinite(wave)):
        count = int(numpy.count_nonzero(~numpy.isfinite(wave)))
        raise _fail(path, f"'{reference}' has {count} NaN or inf sample(s)")
    return wave


def _find(path, available, name):
    # Match names case-insensitively
    if not isinstance(name, str):
        raise _fail(path, f"trace name {name!r} is not a string")
    folded = {trace.casefold(): trace for trace in available}
    wanted = name.strip().casefold()
    if wanted in folded:
        return folded[wanted]
    raise _fail(path, f"no trace '{name}' (the file has {', '.join(available)})")


def _check_axis(path, name, axis):
    # Reject an axis that is not real or not monotonic
    if numpy.iscomplexobj(axis):
        if numpy.any(axis.imag != 0.0):
            raise _fail(path, f"axis '{name}' has imaginary parts")
        axis = axis.real.copy()
    steps = numpy.diff(axis)
    if not (numpy.all(steps >= 0.0) or numpy.all(steps <= 0.0)):
        raise _fail(path, f"axis '{name}' is not monotonic (garbled data, or a nested sweep)")
    if name.casefold() == "time" and axis[0] < 0.0:
        raise _fail(path, f"time axis starts at {axis[0]:g} s (garbled data)")
    return axis


def read_traces(path, names, complex_ok=False):
    """Read the named vectors and the sweep axis of the first plot in an ngspice raw file.

    The result is keyed by the names as given, by the scale name as written in
    the file (a voltage sweep also under its bare name, e.g. "v-sweep"), and by
    "axis". Every check is made before anything is returned.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    raw = _open(path)
    available = raw.get_trace_names()
    references = {name: _find(path, available, name) for name in names}

    # Read the axis
    if not raw.has_axis:
        raise _fail(path, f"plot '{raw.get_plot_name()}' has no sweep axis")
    scale = available[0]
    axis = _check_axis(path, scale, _wave(path, raw, None, complex_ok=True))

    # Read every requested vector
    result = {}
    for name, reference in references.items():
        if reference == scale:
            result[name] = axis.copy()
        else:
            wave = _wave(path, raw, reference, complex_ok)
            if len(wave) != len(axis):
                raise _fail(path, f"'{reference}' has {len(wave)} points, the axis {len(axis)}")
            result[name] = wave

    # Key the axis by its own names
    result[scale] = axis.copy()
    folded = scale.casefold()
    if folded.startswith(("v(", "i(")) and folded.endswith(")"):
        result.setdefault(scale[2:-1], axis.copy())
    result["axis"] = axis
    return result


def device_current(device, pin):
    """The name under which ngspice writes a saved device current, such as i(@q1[ic])."""
    return f"i({device}[{pin}])"
