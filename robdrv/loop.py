"""Loop gain and phase margin."""

from dataclasses import dataclass

import numpy as np

from .spiceout import SpiceOutputError, read_wrdata

REFERENCE = 500e6


@dataclass(frozen=True)
class Margin:
    """Worst phase margin over the downward unity crossings of |T|, and min |1 + T|.

    crossing is the frequency of the worst crossing, or None when |T| stays
    below 1 over the sweep, and the phase margin is then reported as 180
    degrees.  min_return is the least distance of T from -1 over the sweep,
    which also catches a loop that comes close to -1 without reaching |T| = 1.
    """

    phase_margin: float
    crossing: float | None
    peak_gain: float
    reference: float | None
    reference_gain: float | None
    min_return: float


# The loop is broken by Vprobe, 0 V in series, with its + terminal at node x
# and its - terminal at node y, and Iprobe injects into x ("Iprobe 0 x").
# Either side of the break can be x.  Run 1 has Vprobe AC 1 and Iprobe AC 0,
# run 2 has Vprobe AC 0 and Iprobe AC 1.  In each run v = V(x) and
# i = i(Vprobe), the current entering the + terminal.  With the rest of the
# circuit as a two-port at x and y of admittance Y, the closed loop has its
# natural frequencies at the zeros of Y11 + Y12 + Y21 + Y22, and Tian's loop
# gain is T = (Y12 + Y21) / (Y11 + Y22), so 1 + T vanishes there.  T is the
# return ratio of a unilateral loop, positive real at DC for negative
# feedback, and is the same for either direction of the loop.  The two runs give
# D = 2 (i1 v2 - v1 i2) + v1 + i2 = (Y12 + Y21) / (Y11 + Y12 + Y21 + Y22)
# and T = D / (1 - D).
def loop_gain(voltage_run1, current_run1, voltage_run2, current_run2):
    """Complex loop gain T from the probe node voltage and probe current of both runs."""
    v1, i1, v2, i2 = (np.asarray(values, dtype=complex) for values in
                      (voltage_run1, current_run1, voltage_run2, current_run2))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise ValueError("probe vectors differ in length")
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return d / (1 - d)


def loop_gain_files(path_run1, path_run2, node, probe):
    """Frequency and T from the wrdata files of both runs.

    node and probe are the vector names in the files, e.g. 'v(x)' and 'i(vprobe)'.
    """
    runs = []
    for path in (path_run1, path_run2):
        frequency, vectors = read_wrdata(path)
        for name in (node, probe):
            if name not in vectors:
                raise SpiceOutputError(f"{path}: no vector '{name}' (has {', '.join(vectors)})")
            if not np.iscomplexobj(vectors[name]):
                raise SpiceOutputError(f"{path}: vector '{name}' is real, not an AC result")
        runs.append((frequency, vectors[node], vectors[probe]))
    (frequency, v1, i1), (frequency2, v2, i2) = runs
    if frequency.shape != frequency2.shape or not np.allclose(frequency, frequency2, rtol=1e-8, atol=0):
        raise SpiceOutputError(f"{path_run1} and {path_run2}: frequency sweeps differ")
    return frequency, loop_gain(v1, i1, v2, i2)


def _check_sweep(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise ValueError(f"frequency and loop gain must be 1-D of equal length, at least 2 points "
                         f"(got {frequency.shape} and {loop_gain.shape})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("sweep holds non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is zero at some frequency")
    return frequency, loop_gain


def gain_at(frequency, loop_gain, at):
    """|T| at one frequency, interpolating dB linearly in log frequency."""
    frequency, loop_gain = _check_sweep(frequency, loop_gain)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.9g} Hz is outside the sweep {frequency[0]:.9g} Hz to {frequency[-1]:.9g} Hz")
    level = np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(loop_gain)))
    return float(10 ** (level / 20))


def phase_margin(frequency, loop_gain, reference=REFERENCE):
    """Worst phase margin, 180 degrees plus the phase of T, over every downward unity crossing.

    A crossing is downward where |T| falls through 1 going up in frequency.
    The phase is unwrapped from the lowest frequency.  Each crossing is
    interpolated linearly in log frequency.  |T| at the top of the sweep must
    be below 1, otherwise the last crossing is not in the data.
    """
    frequency, loop_gain = _check_sweep(frequency, loop_gain)
    level = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    peak = float(np.abs(loop_gain).max())
    reference_gain = None if reference is None else gain_at(frequency, loop_gain, reference)
    min_return = float(np.abs(1 + loop_gain).min())

    # report no crossing as 180 degrees
    if level.max() < 0:
        return Margin(180.0, None, peak, reference, reference_gain, min_return)
    if level[-1] >= 0:
        raise ValueError(f"|T| = {abs(loop_gain[-1]):.4g} at the top of the sweep ({frequency[-1]:.9g} Hz), "
                         "the last unity crossing is beyond the data")

    # interpolate every downward crossing in log frequency
    downward = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    fraction = level[downward] / (level[downward] - level[downward + 1])
    log_frequency = np.log(frequency[downward]) + fraction * np.log(frequency[downward + 1] / frequency[downward])
    margins = 180.0 + phase[downward] + fraction * (phase[downward + 1] - phase[downward])

    # keep the worst
    worst = int(np.argmin(margins))
    return Margin(float(margins[worst]), float(np.exp(log_frequency[worst])), peak, reference, reference_gain,
                  min_return)
