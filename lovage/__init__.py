"""Lovage-lna measurements"""


class MeasureError(Exception):
    """A figure that cannot be read or computed from a bench's rawfiles."""
