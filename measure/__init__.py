"""Measurement code of tabard-upmix: reads what the ngspice benches write and prints their figures.

Product code, with tests in tests/test_measure.py. Every function raises MeasureError on input it
cannot read or a signal it cannot measure, so a bench never prints a figure it did not compute.
"""


class MeasureError(Exception):
    """A missing, garbled or unmeasurable input."""
