"""Measurement code for the Kalvar benches."""


class MeasurementError(RuntimeError):
    """A bench output that is missing, garbled or does not hold what the measurement needs."""
