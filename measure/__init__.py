"""Measurements on ngspice vectors for the hagstone-cache benches."""


class MeasureError(Exception):
    """A measurement that cannot be made from the vectors it was given."""
