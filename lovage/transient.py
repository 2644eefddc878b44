"""Transient measurements"""

import numpy as np
from scipy.integrate import trapezoid

from lovage import MeasureError

US = 1e-6


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not increasing")


def value_at(time, signal, instant):
    """Signal at an instant, interpolated linearly."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, not {instant:.6g} s")
    return float(np.interp(instant, time, signal))


def window_mean(time, signal, start, stop):
    """Time average over [start, stop], correct for uneven steps."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    edges_time = np.concatenate(([start], time[inside], [stop]))
    edges_value = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(trapezoid(edges_value, edges_time) / (stop - start))


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level, interpolated."""
    below = signal < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_reach(time, signal, level):
    """First time the signal reaches the level."""
    reached = np.flatnonzero(signal >= level)
    if reached.size == 0:
        raise MeasureError(f"signal never reaches {level:.6g}")
    index = reached[0]
    if index == 0:
        return float(time[0])
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settle_error_pct(time, current, start):
    """Deviation 1 us after start from the value 10 us after, in percent."""
    early = value_at(time, current, start + 1 * US)
    final = value_at(time, current, start + 10 * US)
    if final == 0:
        raise MeasureError(f"current is zero {start + 10 * US:.6g} s, so no settling error")
    return abs(early - final) / abs(final) * 100


def settling_time(time, signal, start, band):
    """Time after start from which the signal stays within band (a fraction) of its value 10 us after start."""
    final = value_at(time, signal, start + 10 * US)
    if final == 0:
        raise MeasureError(f"signal is zero {start + 10 * US:.6g} s, so it has no settling band")
    window = (time > start) & (time <= start + 10 * US)
    outside = np.flatnonzero(window & (np.abs(signal - final) > band * abs(final)))
    if outside.size == 0:
        return 0.0

    # the last sample outside the band, interpolated to the band's edge
    index = outside[-1]
    edge = final + np.sign(signal[index] - final) * band * abs(final)
    fraction = (edge - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def fall_time(time, signal, start, level):
    """Time after start at which the signal first falls under level, within 10 us."""
    # check that the record reaches 10 us after start
    value_at(time, signal, start + 10 * US)
    window = (time >= start) & (time <= start + 10 * US)
    under = np.flatnonzero(window & (signal < level))
    if under.size == 0:
        raise MeasureError(f"signal never falls under {level:.6g} within 10 us of {start:.6g} s")
    index = under[0]
    if index == 0 or time[index - 1] < start:
        return 0.0
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start)


def tone_phasor(time, signal, frequency, span):
    """Complex amplitude at one frequency by a single-bin DFT over the end of the record."""
    periods = int(np.floor(span * frequency + 1e-9))
    if periods < 1:
        raise MeasureError(f"span {span:.4g} s holds no whole period at {frequency:.6g} Hz")
    window = periods / frequency
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"record is {time[-1] - time[0]:.4g} s long, shorter than {window:.4g} s")

    # resample onto a uniform grid, end point excluded
    count = 64 * periods
    uniform = start + np.arange(count) * (window / count)
    samples = np.interp(uniform, time, signal)

    # take one DFT bin
    return complex(np.sum(samples * np.exp(-2j * np.pi * frequency * uniform)) * 2 / count)


def tone_amplitude(time, signal, frequency, span):
    """Amplitude at one frequency over the whole periods at the end of the record."""
    return abs(tone_phasor(time, signal, frequency, span))
