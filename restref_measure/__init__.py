"""Restref measurement figures."""


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


class NotSettled(MeasureError):
    """The run ends before the waveform has settled."""
