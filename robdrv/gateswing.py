"""Gate swing against the pair overdrive."""

import math

import numpy as np

from .fourier import waveform


def peak_swing(t, v, t_start, t_stop):
    """Largest excursion max |v - mean| inside [t_start, t_stop].

    The mean is the time average over the window, with the waveform
    interpolated linearly at both edges, so uneven time steps do not bias it.
    """
    t, v = waveform(t, v, 2)
    if not t_stop > t_start:
        raise ValueError(f"need t_stop > t_start (got {t_start}, {t_stop})")
    slack = 1e-9 * (t_stop - t_start)
    if t[0] > t_start + slack or t[-1] < t_stop - slack:
        raise ValueError(
            f"data from {t[0]:.9g} s to {t[-1]:.9g} s do not cover the window {t_start:.9g} s to {t_stop:.9g} s")

    # window with interpolated edges
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))

    # time average, then the largest excursion from it
    mean = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start)
    return float(np.max(np.abs(values - mean)))


def pair_overdrive(current, g_unit):
    """Effective overdrive 4 I / g of an NMOS and PMOS pair carrying current I with g = gm_n + gm_p."""
    if not (math.isfinite(current) and math.isfinite(g_unit)) or current <= 0 or g_unit <= 0:
        raise ValueError(f"need a positive current and g_m (got {current} A and {g_unit} S)")
    return 4.0 * current / g_unit
