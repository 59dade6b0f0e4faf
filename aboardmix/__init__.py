# ==============================================================================
# __init__.py   aboard-mixer measurement, fitting and plots
# ==============================================================================
"""Measurement code for the aboard-mixer benches."""

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "fast_hot": "#d62728"}


class MeasurementError(Exception):
    """A figure cannot be taken from the data given."""
