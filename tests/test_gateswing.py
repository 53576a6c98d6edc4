"""Gate swing and pair overdrive tests."""

import numpy as np
import pytest

from robdrv.gateswing import pair_overdrive, peak_swing


def two_tones(offset, amplitude, points=200001):
    t = np.linspace(0, 80e-9, points)
    v = offset + amplitude * (np.sin(2 * np.pi * 475e6 * t) + np.sin(2 * np.pi * 500e6 * t + 0.3))
    return t, v


def test_sine_peak_is_its_amplitude_not_twice():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.55 + 0.125 * np.sin(2 * np.pi * 500e6 * t)
    assert peak_swing(t, v, 0, 40e-9) == pytest.approx(0.125, rel=1e-4)


def test_two_tone_envelope_peak_about_the_offset():
    # two 125 mV tones reach 250 mV at the envelope peak, whatever the DC level
    t, v = two_tones(0.6, 0.125)
    assert peak_swing(t, v, 40e-9, 80e-9) == pytest.approx(0.25, rel=1e-3)


def test_one_sided_pulse_measured_from_the_mean():
    # 10% duty pulse of 1 V: mean 0.1 V, so the peak excursion is 0.9 V
    t = np.linspace(0, 100e-9, 100001)
    v = np.where((t % 10e-9) < 1e-9, 1.0, 0.0)
    assert peak_swing(t, v, 0, 100e-9) == pytest.approx(0.9, rel=2e-3)


def test_uneven_steps_do_not_bias_the_mean():
    t = np.concatenate((np.linspace(0, 20e-9, 200001), np.linspace(20e-9, 40e-9, 201)[1:]))
    v = 0.3 + 0.1 * np.sin(2 * np.pi * 500e6 * t)
    assert peak_swing(t, v, 0, 40e-9) == pytest.approx(0.1, rel=2e-3)


def test_window_outside_the_data_fails():
    t, v = two_tones(0.6, 0.125)
    with pytest.raises(ValueError, match="do not cover the window"):
        peak_swing(t, v, 40e-9, 90e-9)


@pytest.mark.parametrize("t, v", [
    ([0, 1e-9, 2e-9], [0, 1]),
    ([0, 2e-9, 1e-9], [0, 1, 0]),
    ([0, 1e-9, 2e-9], [0, float("nan"), 0]),
    ([0], [0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(ValueError):
        peak_swing(t, v, 0, 2e-9)


def test_overdrive_is_four_current_over_g():
    assert pair_overdrive(57e-6, 1.42e-3) == pytest.approx(0.16056, rel=1e-4)


@pytest.mark.parametrize("current, g_unit", [(-57e-6, 1.42e-3), (57e-6, -1.42e-3), (0, 1e-3), (float("nan"), 1e-3)])
def test_overdrive_needs_positive_inputs(current, g_unit):
    with pytest.raises(ValueError, match="positive"):
        pair_overdrive(current, g_unit)
