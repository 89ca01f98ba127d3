"""Figures of merit."""

import math

import numpy

from restref_measure import MeasureError, NotSettled


def _vector(label, values):
    try:
        array = numpy.asarray(values)
    except Exception as error:
        raise MeasureError(f"{label}: not a numeric vector ({error})") from error
    if numpy.iscomplexobj(array):
        raise MeasureError(f"{label}: complex values")
    if array.ndim > 1:
        raise MeasureError(f"{label}: expected a 1-D vector, got shape {array.shape}")
    try:
        array = array.astype(float).reshape(-1)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label}: not a numeric vector ({error})") from error
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{label}: contains NaN or inf")
    return array


def _pair(x_label, x_values, y_label, y_values, minimum):
    x = _vector(x_label, x_values)
    y = _vector(y_label, y_values)
    if len(x) != len(y):
        raise MeasureError(f"{x_label} has {len(x)} points but {y_label} has {len(y)}")
    if len(x) < minimum:
        raise MeasureError(f"need at least {minimum} points, got {len(x)}")
    return x, y


def _scalar(label, value):
    if isinstance(value, (str, bytes)):
        raise MeasureError(f"{label}: not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise MeasureError(f"{label}: {number}")
    return number


def box_tc_ppm(temperature, voltage):
    """Box-method temperature coefficient in ppm/C."""
    temperature, voltage = _pair("temperature", temperature, "voltage", voltage, 3)

    span = temperature.max() - temperature.min()
    if span < 1.0:
        raise MeasureError(f"temperature span {span:g} C is under 1 C")
    mean = voltage.mean()
    if mean <= 0.0:
        raise MeasureError(f"mean voltage {mean:g} V is not positive")

    return (voltage.max() - voltage.min()) / (mean * span) * 1e6


def line_pct_per_v(vdd, voltage, nominal=1.8):
    """Line sensitivity in %/V, relative to the voltage at the nominal supply."""
    vdd, voltage = _pair("vdd", vdd, "voltage", voltage, 2)
    nominal = _scalar("nominal", nominal)

    # Sort a falling sweep so that interpolation sees a rising one
    steps = numpy.diff(vdd)
    if numpy.all(steps < 0.0):
        vdd, voltage = vdd[::-1], voltage[::-1]
    elif not numpy.all(steps > 0.0):
        raise MeasureError("vdd sweep is not strictly monotonic")
    if not vdd[0] <= nominal <= vdd[-1]:
        raise MeasureError(f"nominal {nominal:g} V lies outside the sweep {vdd[0]:g} to {vdd[-1]:g} V")

    at_nominal = numpy.interp(nominal, vdd, voltage)
    if at_nominal <= 0.0:
        raise MeasureError(f"voltage at nominal is {at_nominal:g} V, not positive")
    return (voltage.max() - voltage.min()) / (at_nominal * (vdd[-1] - vdd[0])) * 100.0


def settling_time(time, voltage, start, band=0.01, quiet_fraction=1 / 3, quiet_tolerance=0.001):
    """Time from start until the voltage stays within band of its last sample.

    NotSettled is raised when the voltage still moves by more than
    quiet_tolerance of the final value over the last quiet_fraction of the run.
    """
    time, voltage = _pair("time", time, "voltage", voltage, 2)
    start = _scalar("start", start)
    band = _scalar("band", band)
    quiet_fraction = _scalar("quiet_fraction", quiet_fraction)
    quiet_tolerance = _scalar("quiet_tolerance", quiet_tolerance)
    if numpy.any(numpy.diff(time) < 0.0):
        raise MeasureError("time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s is outside the run {time[0]:g} to {time[-1]:g} s")
    if band <= 0.0 or not 0.0 < quiet_fraction <= 1.0 or quiet_tolerance <= 0.0:
        raise MeasureError("band and quiet_tolerance must be positive, quiet_fraction in (0, 1]")

    final = voltage[-1]
    if final == 0.0:
        raise MeasureError("final value is 0, so a relative band is undefined")

    # Cut the run at start
    after = time > start
    segment_time = numpy.concatenate(([start], time[after]))
    segment_voltage = numpy.concatenate(([numpy.interp(start, time, voltage)], voltage[after]))

    # Prove that the end of the run is quiet
    quiet_start = time[-1] - quiet_fraction * (time[-1] - start)
    inside = segment_time > quiet_start
    quiet = numpy.concatenate(([numpy.interp(quiet_start, time, voltage)], segment_voltage[inside]))
    ripple = quiet.max() - quiet.min()
    limit = quiet_tolerance * abs(final)
    if ripple > limit:
        raise NotSettled(
            f"voltage moves {ripple:.4g} V peak to peak after {quiet_start:.4g} s, "
            f"limit {limit:.4g} V (final {final:.6g} V), so the run is too short"
        )

    # Find the last sample outside the band
    half_width = band * abs(final)
    outside = numpy.flatnonzero(numpy.abs(segment_voltage - final) > half_width)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # Interpolate the crossing of the edge on the side of that sample
    edge = final + half_width if segment_voltage[last] > final else final - half_width
    time_0, time_1 = segment_time[last], segment_time[last + 1]
    voltage_0, voltage_1 = segment_voltage[last], segment_voltage[last + 1]
    crossing = time_0 + (edge - voltage_0) * (time_1 - time_0) / (voltage_1 - voltage_0)
    return float(crossing - start)


def average(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    time, value = _pair("time", time, "value", value, 2)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if numpy.any(numpy.diff(time) < 0.0):
        raise MeasureError("time is not increasing")
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < stop)
    window_time = numpy.concatenate(([start], time[inside], [stop]))
    window_value = numpy.concatenate(
        ([numpy.interp(start, time, value)], value[inside], [numpy.interp(stop, time, value)])
    )
    return float(numpy.trapezoid(window_value, window_time) / (stop - start))


def worst(values, kind):
    """Worst entry as (value, index); kind is "max", "min" or "abs"."""
    values = _vector("values", values)
    if len(values) == 0:
        raise MeasureError("no values to pick from")

    pickers = {"max": numpy.argmax, "min": numpy.argmin, "abs": lambda array: numpy.argmax(numpy.abs(array))}
    if kind not in pickers:
        raise MeasureError(f"unknown kind {kind!r}, expected 'max', 'min' or 'abs'")
    index = int(pickers[kind](values))
    return float(values[index]), index


def emit(name, value, unit_digits=6):
    """Print one figure as "name = value"."""
    if not isinstance(name, str) or not name or any(character.isspace() or character == "=" for character in name):
        raise MeasureError(f"figure name {name!r} is empty or holds a space or '='")
    if isinstance(unit_digits, bool) or not isinstance(unit_digits, int) or unit_digits < 1:
        raise MeasureError(f"{name}: unit_digits must be a positive integer, got {unit_digits!r}")
    if numpy.iscomplexobj(value):
        raise MeasureError(f"{name}: complex value {value!r}")
    number = _scalar(name, value)

    print(f"{name} = {number:.{unit_digits}g}", flush=True)
