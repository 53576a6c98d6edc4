"""1 dB compression tests."""

from pathlib import Path

import numpy as np
import pytest

from make_compression_case import SOURCE_LEVELS, expected
from robdrv.compression import fundamentals, p1db, read_levels, sweep
from robdrv.spiceout import SpiceOutputError

CASES = Path(__file__).resolve().parent / "cases"

LINEAR = 10.0
CUBIC = 2.0


def cubic_output(amplitude):
    # fundamental of LINEAR x - CUBIC x^3 driven by amplitude cos(w t)
    return LINEAR * amplitude - 0.75 * CUBIC * amplitude**3


def test_cubic_compressor_matches_analytic():
    level = np.sqrt(4 / 3 * LINEAR / CUBIC * (1 - 10 ** (-1 / 20)))
    inputs = level * 10 ** (np.arange(-40, 3, 0.1) / 20)
    assert p1db(inputs, cubic_output(inputs)) == pytest.approx(LINEAR * level * 10 ** (-1 / 20), rel=1e-4)


def piecewise(knots_db, gains_db, inputs_db):
    inputs_db = np.asarray(inputs_db, dtype=float)
    gains = np.interp(inputs_db, knots_db, gains_db)
    return 10 ** (inputs_db / 20), 10 ** ((inputs_db + gains) / 20)


def test_expansion_before_compression():
    # gain rises 0.5 dB, then falls to 1 dB below small-signal at -2.5 dB input
    inputs, outputs = piecewise([-40, -20, -10, 0, 10], [20, 20, 20.5, 18.5, 15], np.arange(-40, 10.1, 5))
    assert 20 * np.log10(p1db(inputs, outputs)) == pytest.approx(-2.5 + 19, abs=1e-9)


@pytest.mark.parametrize("gains_db, level_db", [
    ([20, 18.8, 20, 18, 16], -65 / 3 + 19),
    ([20, 19.4, 20, 18, 16], -5 + 19),
])
def test_first_fall_to_one_db_is_taken(gains_db, level_db):
    # take an early dip past 1 dB, skip one that stops short of it
    inputs, outputs = piecewise([-30, -20, -10, 0, 10], gains_db, np.arange(-30, 10.1, 5))
    assert 20 * np.log10(p1db(inputs, outputs)) == pytest.approx(level_db, abs=1e-9)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.01, 0.1, 0.2], [0.1, 1.0, 1.95], "never compresses"),
    ([0.01, 0.1], [0.1, 0.5], "at least 3"),
    ([0.01, 0.2, 0.1], [0.1, 1.0, 0.5], "not increasing"),
    ([0.01, 0.1, 0.2], [0.1, np.nan, 0.5], "non-finite"),
    ([0.01, 0.1, 0.2], [0.1, 0.0, 0.5], "positive"),
    ([0.01, 0.1, 0.2], [0.1, 1.0], "equal length"),
])
def test_bad_sweep_fails(inputs, outputs, message):
    with pytest.raises(ValueError, match=message):
        p1db(inputs, outputs)


@pytest.mark.parametrize("level", SOURCE_LEVELS)
def test_fundamentals_match_known_amplitudes(level):
    pin, out = fundamentals(CASES / f"compression_{level}.txt")
    expected_pin, expected_out = expected(level)
    assert pin == pytest.approx(expected_pin, rel=1e-5)
    assert out == pytest.approx(expected_out, rel=1e-5)


def test_sweep_reads_every_level_in_order():
    levels, inputs, outputs = sweep(CASES / "compression_levels.txt")
    np.testing.assert_allclose(levels, [float(level) for level in SOURCE_LEVELS], rtol=1e-12)
    analytic = np.array([expected(level) for level in SOURCE_LEVELS])
    np.testing.assert_allclose(inputs, analytic[:, 0], rtol=1e-5)
    np.testing.assert_allclose(outputs, analytic[:, 1], rtol=1e-5)
    assert p1db(inputs, outputs) == pytest.approx(p1db(analytic[:, 0], analytic[:, 1]), rel=1e-5)


def test_window_reaching_into_the_start_fails_to_match():
    # ten periods take in the burst before 8 ns
    pin, out = fundamentals(CASES / "compression_0.1.txt", periods=10)
    assert pin != pytest.approx(expected("0.1")[0], rel=1e-3)


def test_record_shorter_than_the_window_fails():
    with pytest.raises(SpiceOutputError, match="compression_0.1.txt: .*do not cover the window"):
        fundamentals(CASES / "compression_0.1.txt", periods=11)


def test_missing_vector_fails():
    with pytest.raises(SpiceOutputError, match=r"no vector 'v\(missing\)'"):
        fundamentals(CASES / "compression_0.1.txt", vectors=("v(in)", "v(missing)"))


def test_missing_level_list_fails():
    with pytest.raises(ValueError, match="no level list"):
        sweep(CASES / "absent_levels.txt")


def test_missing_waveform_file_fails():
    with pytest.raises(SpiceOutputError, match=r"compression_0\.12\.txt: no such file"):
        sweep(CASES / "compression_levels_missing.txt")


def test_garbled_level_list_fails():
    with pytest.raises(ValueError, match=r"compression_levels_garbled\.txt:5: level '0\.l' is not a number"):
        sweep(CASES / "compression_levels_garbled.txt")


def test_garbled_waveform_file_fails():
    with pytest.raises(SpiceOutputError, match=r"garbled_text\.txt: line 10: .* is not a number"):
        sweep(CASES / "compression_levels_garbled_waveform.txt")


@pytest.mark.parametrize("text, message", [
    ("# source_v file\n", "no sweep points"),
    ("0.01\n", "expected a level and a file name"),
    ("0.01 a.txt b.txt\n", "expected a level and a file name"),
    ("-0.01 a.txt\n", "not a positive number"),
    ("nan a.txt\n", "not a positive number"),
])
def test_bad_level_list_fails(tmp_path, text, message):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_levels(path)
