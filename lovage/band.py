"""Worst case over a frequency band"""

import numpy as np

from lovage import MeasureError


def in_band(frequency, low, high):
    """Mask of the points within [low, high], edges included."""
    # Allow for rounding in the simulator's sweep, so a point written as 2.4800000001 GHz counts.
    slack = 1e-9 * max(abs(low), abs(high))
    return (frequency >= low - slack) & (frequency <= high + slack)


def worst_in_band(frequency, value, band, worst):
    """Largest (worst="max") or smallest (worst="min") value within the band."""
    frequency = np.real(np.asarray(frequency)).ravel()
    value = np.asarray(value, dtype=float).ravel()
    low, high = band
    if frequency.shape != value.shape:
        raise MeasureError(f"{len(frequency)} frequencies but {len(value)} values")
    if worst not in ("max", "min"):
        raise ValueError(f"worst must be 'max' or 'min', not {worst!r}")

    # select the band
    selected = value[in_band(frequency, low, high)]
    if selected.size == 0:
        raise MeasureError(f"no point within {low / 1e9:g} to {high / 1e9:g} GHz")
    if not np.all(np.isfinite(selected)):
        raise MeasureError(f"NaN or infinite value within {low / 1e9:g} to {high / 1e9:g} GHz")
    return float(selected.max() if worst == "max" else selected.min())
