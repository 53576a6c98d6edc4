"""Model parameters from block simulations."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .compression import read_levels
from .fourier import phasor
from .spiceout import SpiceOutputError, read_waveforms

FREQUENCY = 500e6
BAND = (100e6, 1e9)
F_NL_RANGE = (1e7, 1e13)
MINIMUM_LEVELS = 4
RESIDUAL_LIMIT = 1e-3
AC_RESIDUAL_LIMIT = 1e-2


class FitError(ValueError):
    """A sweep or response that the model cannot be fitted to."""


@dataclass(frozen=True)
class OutputPole:
    """Linear gain a1 and output pole f_out (Hz), the worst relative misfit in the band, and the
    response's own gain at FREQUENCY in dB."""

    a1: float
    f_out: float
    residual: float
    gain_db: float


@dataclass(frozen=True)
class OddTerms:
    """a3 (1/V^2), a5 (1/V^4), the nonlinear branch's pole f_nl (Hz), the sweep's small-signal gain and misfit."""

    a3: float
    a5: float
    f_nl: float
    gain: complex
    residual: float
    at_bound: bool


def pole(frequency, corner):
    """Single real pole 1 / (1 + j f / corner)."""
    return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / corner)


def linear_gain(a1, f_out, frequency=FREQUENCY):
    """The model's small-signal gain a1 / (1 + j f / f_out)."""
    return a1 * pole(frequency, f_out)


def fundamental(amplitude, a1, f_out, a3, a5, f_nl, frequency=FREQUENCY):
    """The model's complex gain of a single tone of peak amplitude at the input.

    x^3 and x^5 put 3/4 and 5/8 of amplitude^3 and amplitude^5 at the
    fundamental, and the nonlinear branch joins past the output pole.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    odd = 0.75 * a3 * amplitude**2 + 0.625 * a5 * amplitude**4
    return linear_gain(a1, f_out, frequency) + pole(frequency, f_nl) * odd


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name} holds non-finite values")


def output_pole(frequency, response, band=BAND):
    """a1 and f_out of a1 / (1 + j f / f_out) fitted to the gain of an AC response within band.

    1 / |H|^2 = (1 + (f / f_out)^2) / a1^2 is a straight line in f^2, so the
    fit is a linear one. Only the magnitude is fitted, so f_out carries the
    roll-off of the band and not the extra phase of the poles above it.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise FitError(f"frequency and response must be 1-D of equal length (got {frequency.shape} and {response.shape})")
    magnitude = np.abs(response)
    _finite("AC response", frequency, magnitude)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise FitError(f"need at least 3 AC points from {band[0]:.4g} to {band[1]:.4g} Hz (got {np.count_nonzero(inside)})")
    f = frequency[inside]
    if np.any(magnitude[inside] <= 0):
        raise FitError("AC response has a zero gain in the band")

    # fit the straight line
    slope, intercept = np.polyfit(f**2, 1 / magnitude[inside] ** 2, 1)
    if not (intercept > 0 and slope > 0):
        raise FitError(f"AC gain does not fall with frequency from {band[0]:.4g} to {band[1]:.4g} Hz, "
                       "so it has no output pole")
    a1 = 1 / math.sqrt(intercept)
    f_out = math.sqrt(intercept / slope)
    residual = float(np.max(np.abs(np.abs(linear_gain(a1, f_out, f)) / magnitude[inside] - 1)))
    gain_db = 20 * math.log10(np.interp(FREQUENCY, f, magnitude[inside]))
    return OutputPole(a1=a1, f_out=f_out, residual=residual, gain_db=gain_db)


def odd_terms(amplitude, gain, a1, f_out, frequency=FREQUENCY):
    """a3, a5 and f_nl fitted to the complex gain of one tone against its input amplitude.

    The sweep's gain is G(A) = G0 + C(A), and the model's is K + H_nl P(A)
    with K = a1 / (1 + j f / f_out), H_nl = 1 / (1 + j f / f_nl) and
    P(A) = 3/4 a3 A^2 + 5/8 a5 A^4. The odd part is matched at equal
    output amplitude, relative to the linear gain's magnitude and in phase
    against the input: C(A) / |G0| = H_nl P(A |G0| / |K|) / |K|, with the
    complex G0 fitted beside a3, a5 and f_nl. Equal output keeps the
    model's IMD3 at a given output level when |K| and |G0| differ. The
    phase is taken against the input because the transistors' linear path
    carries more lag at 500 MHz than the output pole that fits its gain,
    and their odd products do not.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if amplitude.ndim != 1 or amplitude.shape != gain.shape:
        raise FitError(f"amplitude and gain must be 1-D of equal length (got {amplitude.shape} and {gain.shape})")
    if amplitude.size < MINIMUM_LEVELS:
        raise FitError(f"need at least {MINIMUM_LEVELS} levels (got {amplitude.size})")
    _finite("tone sweep", amplitude, gain.real, gain.imag)
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise FitError("input amplitudes must be positive and increasing")
    linear = abs(linear_gain(a1, f_out, frequency))

    # start from a polynomial in amplitude^2 with complex coefficients
    powers = np.stack([np.ones_like(amplitude), amplitude**2, amplitude**4], axis=1).astype(complex)
    (g0, c3, c5), *_ = np.linalg.lstsq(powers, gain, rcond=None)
    scale = abs(g0) / linear
    share3 = c3 / abs(g0) * linear / scale**2
    lag = -math.remainder(math.atan2(share3.imag, share3.real), math.pi)
    f_nl = frequency / math.tan(lag) if 0 < lag < math.pi / 2 else F_NL_RANGE[1]
    f_nl = min(max(f_nl, F_NL_RANGE[0] * 1.001), F_NL_RANGE[1] / 1.001)
    branch = pole(frequency, f_nl)
    a3 = float((share3 / branch).real / 0.75)
    a5 = float((c5 / abs(g0) * linear / scale**4 / branch).real / 0.625)

    # fit G0, a3, a5 and log f_nl together
    def model(parameters):
        g0_re, g0_im, a3_, a5_, log_f = parameters
        g0_ = g0_re + 1j * g0_im
        output = amplitude * abs(g0_) / linear
        odd = 0.75 * a3_ * output**2 + 0.625 * a5_ * output**4
        return g0_ + abs(g0_) / linear * pole(frequency, math.exp(log_f)) * odd

    def residuals(parameters):
        error = (model(parameters) - gain) / abs(g0)
        return np.concatenate([error.real, error.imag])

    start = [g0.real, g0.imag, a3, a5, math.log(f_nl)]
    low = [-np.inf, -np.inf, -np.inf, -np.inf, math.log(F_NL_RANGE[0])]
    high = [np.inf, np.inf, np.inf, np.inf, math.log(F_NL_RANGE[1])]
    solution = least_squares(residuals, start, bounds=(low, high), x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14,
                             max_nfev=2000)
    if not solution.success:
        raise FitError(f"odd-term fit did not converge ({solution.message})")
    g0_re, g0_im, a3, a5, log_f = solution.x
    fitted = model(solution.x)
    residual = float(np.max(np.abs(fitted - gain)) / abs(g0_re + 1j * g0_im))
    at_bound = bool(log_f > math.log(F_NL_RANGE[1]) - 1e-3 or log_f < math.log(F_NL_RANGE[0]) + 1e-3)
    return OddTerms(a3=float(a3), a5=float(a5), f_nl=float(math.exp(log_f)), gain=complex(g0_re, g0_im),
                    residual=residual, at_bound=at_bound)


def tone_gains(path, t_start, t_stop, frequency=FREQUENCY, vectors=("v(in)", "v(out)")):
    """Input amplitude and complex gain of each point of a level list, by rising amplitude.

    The phasors are taken over t_start to t_stop, which must hold whole periods.
    """
    amplitudes = []
    gains = []
    for _, waveform in read_levels(path):
        time, (pin, out) = read_waveforms(waveform, vectors)
        try:
            x = phasor(time, pin, frequency, t_start, t_stop)
            y = phasor(time, out, frequency, t_start, t_stop)
        except ValueError as error:
            raise SpiceOutputError(f"{waveform}: {error}") from None
        amplitudes.append(abs(x))
        gains.append(y / x)
    order = np.argsort(amplitudes)
    return np.asarray(amplitudes)[order], np.asarray(gains)[order]


def check_residual(residual, what, limit=RESIDUAL_LIMIT):
    """Raise FitError when a fit misses its data by more than limit, relative."""
    if not residual <= limit:
        raise FitError(f"{what} misses its data by {residual:.3g} of the gain, more than {limit:.3g}")
