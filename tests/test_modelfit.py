"""Model fit tests."""

import numpy as np
import pytest

import make_model_case as case
from robdrv import modelfit
from robdrv.spiceout import SpiceOutputError


def fit_sweep(folder, **parameters):
    path = case.write_sweep(folder, **parameters)
    amplitude, gain = modelfit.tone_gains(path, case.SETTLE, case.STOP)
    return modelfit.odd_terms(amplitude, gain, parameters.get("a1", case.A1), parameters.get("f_out", case.F_OUT))


def test_output_pole_recovered():
    frequency = np.linspace(100e6, 1e9, 37)
    pole = modelfit.output_pole(frequency, modelfit.linear_gain(6.39, 2.85e9, frequency))
    assert pole.a1 == pytest.approx(6.39, rel=1e-9)
    assert pole.f_out == pytest.approx(2.85e9, rel=1e-9)
    assert pole.residual < 1e-9


def test_output_pole_ignores_extra_phase():
    # a delay turns the phase but leaves the gain, so the pole stays
    frequency = np.linspace(100e6, 1e9, 37)
    delayed = modelfit.linear_gain(6.39, 2.85e9, frequency) * np.exp(-2j * np.pi * frequency * 70e-12)
    assert modelfit.output_pole(frequency, delayed).f_out == pytest.approx(2.85e9, rel=1e-9)


def test_output_pole_outside_band_fails():
    frequency = np.linspace(1e9, 5e9, 9)
    with pytest.raises(modelfit.FitError, match="at least 3"):
        modelfit.output_pole(frequency, modelfit.linear_gain(6.39, 2.85e9, frequency))


def test_rising_gain_has_no_pole():
    frequency = np.linspace(100e6, 1e9, 37)
    with pytest.raises(modelfit.FitError, match="no output pole"):
        modelfit.output_pole(frequency, 6.0 * (1 + frequency / 5e9))


@pytest.mark.parametrize("a3, a5, f_nl", [
    (case.A3, case.A5, case.F_NL),
    (-case.A3, -case.A5, case.F_NL),
    (case.A3, -case.A5, 1.5e9),
    (2 * case.A3, case.A5, case.F_NL),
])
def test_odd_terms_recovered_from_waveforms(tmp_path, a3, a5, f_nl):
    odd = fit_sweep(tmp_path, a3=a3, a5=a5, f_nl=f_nl)
    assert odd.a3 == pytest.approx(a3, rel=1e-3)
    assert odd.a5 == pytest.approx(a5, rel=2e-2)
    assert odd.f_nl == pytest.approx(f_nl, rel=2e-2)
    assert not odd.at_bound
    assert odd.residual < 1e-6


def test_linear_phase_does_not_enter_odd_terms():
    # a delay on the linear path alone leaves a3, a5 and f_nl
    amplitude = np.array(case.AMPLITUDES)
    exact = modelfit.fundamental(amplitude, case.A1, case.F_OUT, case.A3, case.A5, case.F_NL)
    delayed = exact + modelfit.linear_gain(case.A1, case.F_OUT) * (np.exp(-0.2j) - 1)
    odd = modelfit.odd_terms(amplitude, delayed, case.A1, case.F_OUT)
    assert odd.a3 == pytest.approx(case.A3, rel=1e-6)
    assert odd.f_nl == pytest.approx(case.F_NL, rel=1e-6)


def test_gain_offset_keeps_imd3_at_equal_output():
    # the sweep's gain is 1 dB above the model's, and the odd share must
    # still match at equal output, where the level search compares them
    amplitude = np.array(case.AMPLITUDES)
    linear = modelfit.linear_gain(case.A1, case.F_OUT)
    higher = 10 ** (1 / 20)
    gain = higher * linear + modelfit.pole(case.FREQUENCY, case.F_NL) * 0.75 * case.A3 * amplitude**2
    odd = modelfit.odd_terms(amplitude, gain, case.A1, case.F_OUT)
    output = 0.1
    sweep_share = abs(0.75 * case.A3 * (output / abs(higher * linear)) ** 2) / abs(higher * linear)
    model_share = abs(0.75 * odd.a3 * (output / abs(linear)) ** 2) / abs(linear)
    assert 20 * np.log10(model_share / sweep_share) == pytest.approx(0, abs=0.01)


def test_odd_products_leading_the_input_rest_on_bound():
    # a pole can only lag, so a lead leaves f_nl at its upper bound
    amplitude = np.array(case.AMPLITUDES)
    linear = modelfit.linear_gain(case.A1, case.F_OUT)
    gain = linear + np.exp(0.3j) * 0.75 * case.A3 * amplitude**2
    assert modelfit.odd_terms(amplitude, gain, case.A1, case.F_OUT).at_bound


def test_fundamental_matches_waveform(tmp_path):
    path = case.write_sweep(tmp_path)
    amplitude, gain = modelfit.tone_gains(path, case.SETTLE, case.STOP)
    expected = modelfit.fundamental(amplitude, case.A1, case.F_OUT, case.A3, case.A5, case.F_NL)
    assert np.max(np.abs(gain / expected - 1)) < 1e-6


def test_missing_level_list_fails(tmp_path):
    with pytest.raises(ValueError, match="no level list"):
        modelfit.tone_gains(tmp_path / "tone_levels.txt", case.SETTLE, case.STOP)


def test_missing_waveform_fails(tmp_path):
    path = case.write_sweep(tmp_path)
    (tmp_path / f"tone_{case.AMPLITUDES[2]:g}.txt").unlink()
    with pytest.raises(SpiceOutputError, match="no such file"):
        modelfit.tone_gains(path, case.SETTLE, case.STOP)


def test_garbled_waveform_fails(tmp_path):
    path = case.write_sweep(tmp_path)
    waveform = tmp_path / f"tone_{case.AMPLITUDES[3]:g}.txt"
    lines = waveform.read_text().splitlines()
    lines[400] = lines[400][:20]
    waveform.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceOutputError, match="line"):
        modelfit.tone_gains(path, case.SETTLE, case.STOP)


def test_short_waveform_fails(tmp_path):
    path = case.write_sweep(tmp_path)
    waveform = tmp_path / f"tone_{case.AMPLITUDES[0]:g}.txt"
    lines = waveform.read_text().splitlines()
    waveform.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SpiceOutputError, match="do not cover"):
        modelfit.tone_gains(path, case.SETTLE, case.STOP)


@pytest.mark.parametrize("amplitude, gain, message", [
    ([0.01, 0.02, 0.03], [6, 6, 6], "at least 4"),
    ([0.01, 0.02, 0.04, 0.03], [6, 6, 6, 6], "increasing"),
    ([0.01, 0.02, 0.03, 0.04], [6, np.nan, 6, 6], "non-finite"),
    ([0.01, 0.02, 0.03, 0.04], [6, 6, 6], "equal length"),
])
def test_bad_sweep_fails(amplitude, gain, message):
    with pytest.raises(modelfit.FitError, match=message):
        modelfit.odd_terms(np.array(amplitude), np.array(gain, dtype=complex), case.A1, case.F_OUT)


def test_residual_check():
    modelfit.check_residual(5e-4, "fit")
    with pytest.raises(modelfit.FitError, match="misses its data"):
        modelfit.check_residual(2e-3, "fit")
    with pytest.raises(modelfit.FitError, match="misses its data"):
        modelfit.check_residual(float("nan"), "fit")
