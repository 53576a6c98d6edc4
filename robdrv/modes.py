"""Figures of the power-down mode benches: levels with EN low, wake and shutdown."""

import os
from pathlib import Path

import numpy as np

from robdrv import reference, spiceout, wake

# the last stretch of each window whose means are its final values
FINAL_WINDOW = 0.3e-6
# bands of the wake's terms printed apart: the unit current within 2%, VBP within
# 2 mV (about 2% of the unit current)
REFERENCE_SHARE = 0.02
VBP_BAND = 2e-3


# the waveforms that both mode benches write
VECTORS = ("supply_current", "v(out)", "v(en)", "unit", "vbp")


def read(name, vectors=VECTORS):
    """Time, the named vectors by name and the supply level of a bench's wrdata file in $SIGNOFF_DIR."""
    time, found = spiceout.read_waveforms(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, vectors)
    return time, dict(zip(vectors, found)), float(os.environ["SIGNOFF_VDD"])


def enable_edges(time, enable, supply, rising, falling):
    """EN's rising and falling instants at half the supply, checked against the counts the deck sets."""
    found = wake.edges(time, enable, supply / 2)
    if (len(found[0]), len(found[1])) != (rising, falling):
        raise ValueError(f"EN has {len(found[0])} rising and {len(found[1])} falling edges, "
                         f"the deck sets {rising} and {falling}")
    return found


def window(time, values, stop):
    """Values in the final window that ends at stop."""
    inside = (time >= stop - FINAL_WINDOW) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no data in the window ending at {stop:.9g} s")
    return values[inside]


def power_down(time, vectors, stop):
    """Mean supply current and largest |OUT| over the final window ending at stop."""
    return window(time, vectors["supply_current"], stop).mean(), np.abs(window(time, vectors["v(out)"], stop)).max()


def wake_terms(time, vectors, edge, stop):
    """The wake and its terms from a rising edge to stop: the settling code's Wake,
    the reference's restart and final current, and VBP's settling."""
    settled = wake.wake_time(time, vectors["supply_current"], vectors["v(out)"], edge=edge, window_end=stop,
                             final_window=FINAL_WINDOW)
    current = vectors["unit"]
    final_reference = window(time, current, stop).mean()
    if not final_reference * 1e6 >= reference.MINIMUM_UA:
        raise ValueError(f"the replica unit carries {final_reference * 1e6:.3g} uA after the wake at {edge:.9g} s, "
                         f"below 80% of the unit current's lowest design value")
    restart, final_reference = wake.level_time(time, current, edge=edge, window_end=stop,
                                               band=REFERENCE_SHARE * final_reference,
                                               final_window=FINAL_WINDOW)
    vbp, _ = wake.level_time(time, vectors["vbp"], edge=edge, window_end=stop, band=VBP_BAND,
                             final_window=FINAL_WINDOW)
    return settled, restart, final_reference, vbp


def shutdown(time, vectors, edge, stop):
    """Shutdown from a falling edge to stop, under 10 uA absolute."""
    return wake.shutdown_time(time, vectors["supply_current"], edge=edge, window_end=stop,
                              final_window=FINAL_WINDOW)


def show(name, value):
    """Print a figure for signoff to read."""
    print(f"{name} = {value:.6g}")
