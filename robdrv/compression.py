"""Output 1 dB compression point."""

from pathlib import Path

import numpy as np

from .fourier import phasor
from .spiceout import SpiceOutputError, read_waveforms

FREQUENCY = 500e6
PERIODS = 5
VECTORS = ("v(in)", "v(out)")


def p1db(input_amplitudes, output_amplitudes):
    """Output amplitude where the gain first falls 1 dB below small-signal.

    The small-signal gain is the gain at the smallest input.  Between sweep
    points the gain in dB is interpolated linearly against input in dB, so a
    sweep that expands first is handled by the first fall to 1 dB below.
    """
    inputs = np.asarray(input_amplitudes, dtype=float)
    outputs = np.asarray(output_amplitudes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ValueError(f"input and output must be 1-D of equal length (got {inputs.shape} and {outputs.shape})")
    if inputs.size < 3:
        raise ValueError(f"need at least 3 sweep points (got {inputs.size})")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("sweep holds non-finite amplitudes")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ValueError("amplitudes must be positive")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("input amplitudes are not increasing")

    # find the first point 1 dB below the small-signal gain
    input_db = 20 * np.log10(inputs)
    gain_db = 20 * np.log10(outputs) - input_db
    drop = gain_db[0] - gain_db
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise ValueError(f"gain falls at most {drop.max():.3f} dB below small-signal, the sweep never compresses by 1 dB")
    index = beyond[0]

    # interpolate the input level in dB
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    level_db = input_db[index - 1] + fraction * (input_db[index] - input_db[index - 1])
    return 10 ** ((level_db + gain_db[0] - 1.0) / 20)


def read_levels(path):
    """Source level and waveform file of each sweep point, in sweep order.

    Each line of the list holds a level in volts and the name of a wrdata
    file in the list's folder. Lines starting with '#' are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no level list") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    levels = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a level and a file name, got '{line.strip()}'")
        try:
            level = float(fields[0])
        except ValueError:
            raise ValueError(f"{path}:{number}: level '{fields[0]}' is not a number") from None
        if not (np.isfinite(level) and level > 0):
            raise ValueError(f"{path}:{number}: level {fields[0]} is not a positive number")
        levels.append((level, path.parent / fields[1]))
    if not levels:
        raise ValueError(f"{path}: no sweep points")
    return levels


def fundamentals(path, frequency=FREQUENCY, periods=PERIODS, vectors=VECTORS):
    """Peak amplitude of the fundamental of each vector over the last whole periods of a wrdata file."""
    time, waveforms = read_waveforms(path, vectors)

    # take the window back from the end of the record
    t_stop = time[-1]
    t_start = t_stop - periods / frequency
    try:
        return [float(abs(phasor(time, waveform, frequency, t_start, t_stop))) for waveform in waveforms]
    except ValueError as error:
        raise SpiceOutputError(f"{path}: {error}") from None


def sweep(path, frequency=FREQUENCY, periods=PERIODS):
    """Source levels and fundamental amplitudes at the input and output, from a level list."""
    rows = []
    for level, waveform in read_levels(path):
        rows.append([level, *fundamentals(waveform, frequency, periods)])
    rows = np.array(rows)
    return rows[:, 0], rows[:, 1], rows[:, 2]
