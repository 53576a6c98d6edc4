"""Enable wake and shutdown times."""

from typing import NamedTuple

import numpy as np

from robdrv import fourier

SAMPLES_PER_PERIOD = 64
PERIODS_MINIMUM = 4
STEP_TOLERANCE = 1e-6


class Wake(NamedTuple):
    """Wake time and settled instants in s from the edge, with the final values."""

    wake: float
    current_settled: float
    output_settled: float
    amplitude_settled: float
    current: float
    output: float
    amplitude: float


class Shutdown(NamedTuple):
    """Shutdown time in s from the edge, with the final current and the threshold."""

    shutdown: float
    settled: bool
    current: float
    threshold: float


def uniform(time, values, step, start=None, stop=None):
    """Resample values onto a grid of step from start to stop by linear interpolation.

    The grid runs over the whole data unless start or stop is given.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not step > 0 or not stop > start:
        raise ValueError(f"need step > 0 and stop > start (got {step}, {start}, {stop})")
    grid = start + step * np.arange(int(np.floor((stop - start) / step)) + 1)
    return grid, np.interp(grid, time, values)


def samples_per_period(time, period):
    """Whole number of uniform grid steps in one period."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("the uniform time grid must be 1-D with at least 2 points")
    step = time[1] - time[0]
    steps = np.diff(time)
    if not step > 0 or np.ptp(steps) > STEP_TOLERANCE * step:
        raise ValueError("the time grid is not uniform")
    count = round(period / step)
    if count < 2 or abs(period / step - count) > STEP_TOLERANCE * count:
        raise ValueError(f"the period {period:.9g} s is not a whole number of {step:.9g} s steps")
    if time.size < count:
        raise ValueError(f"the grid holds fewer points than one period ({time.size} of {count} points)")
    return count


def sliding_sum(values, count):
    """Sum over the count samples ending at each index, NaN where the window is short."""
    sums = np.cumsum(values)
    sums[count:] = sums[count:] - sums[:-count]
    sums[:count - 1] = np.nan
    return sums


def running_mean(time, values, period):
    """Mean over the one period ending at each point of a uniform grid.

    The first period has no full window and holds NaN.
    """
    count = samples_per_period(time, period)
    values = np.asarray(values, dtype=float)

    # subtract an offset so the cumulative sum keeps its precision
    offset = values.mean()
    return sliding_sum(values - offset, count) / count + offset


def sliding_amplitude(time, values, frequency):
    """Peak amplitude of the tone over the one period ending at each point of a uniform grid.

    A moving mean would leak into the sum and read as tone, so the linear
    trend given by the change over the period is taken out. Points less than
    one period after the first hold NaN.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    count = samples_per_period(time, 1 / frequency)
    turn = np.exp(-2j * np.pi * frequency * (time - time[0]))
    sums = sliding_sum(values * turn, count)

    # remove the sum of a ramp that rises by the one-period change
    change = np.full(values.size, np.nan)
    change[count:] = values[count:] - values[:-count]
    rotation = np.exp(-2j * np.pi / count)
    sums -= change * turn * rotation / (rotation - 1)
    return 2 / count * np.abs(sums)


def checked(time, *waveforms, edge, window_end, frequency, final_window):
    """Uniform grid from the edge to the window end, and the waveforms resampled onto it."""
    if not frequency > 0 or not final_window > 0:
        raise ValueError(f"need frequency > 0 and final_window > 0 (got {frequency}, {final_window})")
    period = 1 / frequency
    pairs = [fourier.waveform(time, values, 2) for values in waveforms]
    time, waveforms = pairs[0][0], [values for _, values in pairs]
    steps = np.diff(time)

    # keep the later of two points at one time, the value just after a breakpoint
    keep = np.append(steps > 0, True)
    time, waveforms = time[keep], [values[keep] for values in waveforms]

    # check the window
    if time.size < 2 or not time[0] <= edge < time[-1]:
        raise ValueError(f"the edge at {edge:.9g} s is outside the data")
    if window_end > time[-1]:
        raise ValueError(f"the window end at {window_end:.9g} s is after the data end at {time[-1]:.9g} s")
    if window_end - edge < PERIODS_MINIMUM * period:
        raise ValueError(f"the window holds fewer than {PERIODS_MINIMUM} periods")
    if window_end <= edge + period + final_window:
        raise ValueError("the window is shorter than one period plus the final window after the edge")

    # resample from the edge to the window end
    step = period / SAMPLES_PER_PERIOD
    resampled = [uniform(time, values, step, edge, window_end) for values in waveforms]
    return resampled[0][0], [values for _, values in resampled]


def settled_at(grid, outside, start):
    """First grid time at or after start from which outside stays false."""
    indices = np.flatnonzero(outside)
    if indices.size == 0 or grid[indices[-1]] < start:
        return start
    return grid[min(indices[-1] + 1, grid.size - 1)]


def wake_time(time, current, output, *, edge, window_end, frequency=500e6, current_share=0.02,
              output_band=0.01, amplitude_share=0.01, final_window=0.3e-6):
    """Time from the enable rising edge until current, output and tone stay settled.

    The supply current and the output are each taken as a one-period running
    mean, and the tone as the peak amplitude of a sliding one-period DFT at
    frequency. Each value at t covers [t - T, t] for a period T, so a settled
    instant is never earlier than one period after the edge. The final values are the means over
    the last final_window before window_end. The current must stay within
    current_share of its final value, the output within output_band volts and
    the amplitude within amplitude_share. The latest of the three counts.
    """
    grid, (current, output) = checked(time, current, output, edge=edge, window_end=window_end,
                                      frequency=frequency, final_window=final_window)
    period = 1 / frequency
    start = grid[SAMPLES_PER_PERIOD]
    derived = (running_mean(grid, current, period), running_mean(grid, output, period),
               sliding_amplitude(grid, output, frequency))

    # take final values over the last window
    tail = grid >= window_end - final_window
    finals = [values[tail].mean() for values in derived]
    if finals[0] == 0:
        raise ValueError("the final supply current is zero")
    if finals[2] == 0:
        raise ValueError(f"the output holds no tone at {frequency:.9g} Hz")
    bands = (current_share * abs(finals[0]), output_band, amplitude_share * finals[2])
    if any(np.ptp(values[tail]) > band for values, band in zip(derived, bands)):
        raise ValueError("the waveforms have not settled and still move in the final window")

    # find the settled instants
    settled = [settled_at(grid, np.abs(values - final) > band, start)
               for values, final, band in zip(derived, finals, bands)]
    if max(settled) >= window_end - final_window:
        raise ValueError("the waveforms have not settled before the final window")
    return Wake(max(settled) - edge, *(instant - edge for instant in settled), *finals)


def shutdown_time(time, current, *, edge, window_end, frequency=500e6, limit=10e-6, margin=10e-6,
                  final_window=0.3e-6):
    """Time from the enable falling edge until the supply current stays below a threshold.

    The current is taken as a one-period running mean. Each value at t covers
    [t - T, t] for a period T, so the instant is never earlier than one period
    after the edge.
    The threshold is the mean over the last final_window plus margin, capped
    at limit. A current that does not stay below it before the final window
    returns the whole window with settled False, so a circuit that does not
    shut down gives a failing figure rather than an error.
    """
    grid, (current,) = checked(time, current, edge=edge, window_end=window_end,
                               frequency=frequency, final_window=final_window)
    start = grid[SAMPLES_PER_PERIOD]
    mean = running_mean(grid, current, 1 / frequency)

    # set the threshold from the final current
    final = mean[grid >= window_end - final_window].mean()
    threshold = min(limit, final + margin)

    # find where the current stays below
    instant = settled_at(grid, mean >= threshold, start)
    if instant >= window_end - final_window:
        return Shutdown(window_end - edge, False, final, threshold)
    return Shutdown(instant - edge, True, final, threshold)


def level_time(time, values, *, edge, window_end, band, frequency=500e6, final_window=0.3e-6):
    """Time from an edge until the one-period running mean of values stays within band of its final value.

    The final value is the mean over the last final_window before window_end,
    as in wake_time. Used for one term of the wake at a time, such as the
    reference current or a bias voltage.
    """
    if not band > 0:
        raise ValueError(f"need band > 0 (got {band})")
    grid, (values,) = checked(time, values, edge=edge, window_end=window_end,
                              frequency=frequency, final_window=final_window)
    mean = running_mean(grid, values, 1 / frequency)
    tail = grid >= window_end - final_window
    final = mean[tail].mean()
    if np.ptp(mean[tail]) > band:
        raise ValueError("the waveform has not settled and still moves in the final window")
    instant = settled_at(grid, np.abs(mean - final) > band, grid[SAMPLES_PER_PERIOD])
    if instant >= window_end - final_window:
        raise ValueError("the waveform has not settled before the final window")
    return instant - edge, final


def edges(time, level, threshold):
    """Rising and falling instants where level crosses threshold, by linear interpolation."""
    time, level = fourier.waveform(time, level, 2)
    above = level > threshold
    found = {True: [], False: []}
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (threshold - level[index]) / (level[index + 1] - level[index])
        found[bool(above[index + 1])].append(time[index] + share * (time[index + 1] - time[index]))
    return found[True], found[False]
