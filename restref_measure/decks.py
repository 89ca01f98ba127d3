"""Simulator options that every restref deck must set"""

import re

from restref_measure import MeasureError

# The defaults of 1e-12 corrupt picoampere HBT currents
LIMITS = {"gmin": 1e-18, "abstol": 1e-17}


def check_options(text, label="deck"):
    """Raise unless the deck's .option lines set gmin and abstol at or below their limits."""
    found = {}
    for line in re.findall(r"(?im)^\s*\.options?\b(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
            found[name.lower()] = float(value)
    for name, limit in LIMITS.items():
        if name not in found:
            raise MeasureError(f"{label}: no {name} in its .option lines")
        if found[name] > limit:
            raise MeasureError(f"{label}: {name} = {found[name]:g}, above {limit:g}")
