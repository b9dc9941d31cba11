"""Measurements and offset-yield benches for the Glevo flash ADC."""


class MeasureError(Exception):
    """A measurement that cannot be made from the record it was given."""
