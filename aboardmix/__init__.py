# ==============================================================================
# __init__.py   aboard-mixer measurement, fitting and plots
# ==============================================================================
"""Measurement code for the aboard-mixer benches."""


class MeasurementError(Exception):
    """A figure cannot be taken from the data given."""
