"""Error raised when a figure cannot be measured."""


class MeasurementError(Exception):
    """An input is missing or unusable, or a figure cannot be decided."""
