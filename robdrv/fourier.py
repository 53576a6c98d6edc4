"""Single-frequency phasor of a transient waveform."""

import numpy as np
from scipy.interpolate import CubicSpline

PERIOD_TOLERANCE = 1e-6
GRID_MINIMUM = 1 << 14
GRID_OVERSAMPLING = 8


def waveform(t, v, minimum):
    """Time and value as float arrays, checked for shape, finite entries and order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < minimum:
        raise ValueError(f"time and value must be 1-D of equal length, at least {minimum} points "
                         f"(got {t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds non-finite entries")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    return t, v


def phasor(t, v, frequency, t_start, t_stop):
    """Complex peak amplitude X of one frequency, v = Re(X exp(j 2 pi f t)).

    The phase refers to t = 0.  The window [t_start, t_stop] must hold a
    whole number of periods of the frequency.
    """
    t, v = waveform(t, v, 4)
    if not frequency > 0 or not t_stop > t_start:
        raise ValueError(f"need frequency > 0 and t_stop > t_start (got {frequency}, {t_start}, {t_stop})")

    # check the window
    cycles = (t_stop - t_start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE * cycles:
        raise ValueError(
            f"window {t_start:.9g} s to {t_stop:.9g} s holds {cycles:.9g} periods "
            f"of {frequency:.9g} Hz, not a whole number")
    slack = 1e-9 * (t_stop - t_start)
    if t[0] > t_start + slack or t[-1] < t_stop - slack:
        raise ValueError(
            f"data from {t[0]:.9g} s to {t[-1]:.9g} s do not cover the window "
            f"{t_start:.9g} s to {t_stop:.9g} s")

    # merge repeated time points, which rounding in the output file can create
    t, index = np.unique(t, return_inverse=True)
    v = np.bincount(index, weights=v) / np.bincount(index)

    # keep a few points beyond each edge so the spline ends are outside the window
    first = max(np.searchsorted(t, t_start, side="right") - 4, 0)
    last = min(np.searchsorted(t, t_stop, side="left") + 4, t.size)
    spline = CubicSpline(t[first:last], v[first:last])

    # resample onto a uniform grid by cubic spline, then project on exp(-j w t)
    count = max(GRID_MINIMUM, GRID_OVERSAMPLING * (last - first))
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    samples = spline(np.clip(grid, t[0], t[-1]))
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
