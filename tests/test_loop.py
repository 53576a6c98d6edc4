"""Loop gain and phase margin tests."""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from make_spice_cases import LOOP, LOOP_ORIENTATIONS, loop_expected
from robdrv.loop import gain_at, loop_gain_files, phase_margin
from robdrv.spiceout import SpiceOutputError, read_wrdata, write_wrdata

CASES = Path(__file__).parent / "cases"


def probe_case(name):
    node = f"v({LOOP_ORIENTATIONS[name]['plus']})"
    return loop_gain_files(CASES / f"{name}_run1.txt", CASES / f"{name}_run2.txt", node, "i(vprobe)")


@pytest.mark.parametrize("name", sorted(LOOP_ORIENTATIONS))
def test_probe_matches_analytic_loop(name):
    frequency, gain = probe_case(name)
    np.testing.assert_allclose(gain, loop_expected(frequency), rtol=1e-5)
    direct = LOOP["gm"] * LOOP["load_resistance"] / (1 + LOOP["buffer_resistance"] / LOOP["input_resistance"])
    assert gain[0].real > 0 and abs(gain[0]) == pytest.approx(direct, rel=1e-4)

    crossing = brentq(lambda f: abs(loop_expected(f)) - 1, 1e6, 1e11)
    margin = phase_margin(frequency, gain)
    assert margin.crossing == pytest.approx(crossing, rel=2e-3)
    assert margin.phase_margin == pytest.approx(180 + np.degrees(np.angle(loop_expected(crossing))), abs=0.05)
    assert margin.reference_gain == pytest.approx(abs(loop_expected(500e6)), rel=1e-4)
    assert margin.peak_gain == pytest.approx(direct, rel=1e-4)


def test_probe_orientation_does_not_matter():
    _, drive = probe_case("loop_drive")
    _, sense = probe_case("loop_sense")
    np.testing.assert_allclose(drive, sense, rtol=1e-5)


# Piecewise-linear |T| in dB and phase against log frequency, sampled on a
# grid that holds every knot, so interpolation between samples is exact.
# |T| crosses 0 dB downward at 10^(20/3) Hz, upward at 10^7.5 Hz and
# downward again at 10^8.25 Hz.
KNOTS = np.array([6, 7, 8, 9, 10, 11])
LEVELS = np.array([20, -10, 10, -30, -50, -70])
FREQUENCY = 10 ** np.arange(6, 11.01, 0.05)


def synthetic(levels, phases, knots=KNOTS):
    log_frequency = np.log10(FREQUENCY)
    level = np.interp(log_frequency, knots, levels)
    phase = np.interp(log_frequency, knots, phases)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# take the worse downward crossing in either order, and unwrap past -180 degrees
@pytest.mark.parametrize("phases, crossing, margin", [
    ([-150, -150, -120, -120, -180, -180], 10 ** (20 / 3), 30),
    ([-120, -120, -150, -150, -180, -180], 10**8.25, 30),
    ([-10, -90, -190, -220, -260, -300], 10**8.25, -17.5),
])
def test_worst_downward_crossing_is_taken(phases, crossing, margin):
    result = phase_margin(FREQUENCY, synthetic(LEVELS, phases))
    assert result.crossing == pytest.approx(crossing, rel=1e-9)
    assert result.phase_margin == pytest.approx(margin, abs=1e-9)
    assert result.peak_gain == pytest.approx(10, rel=1e-9)


# margins of 25 and 70 degrees, swapped between the lower and the higher crossing
@pytest.mark.parametrize("phases, crossing, margin", [
    ([-155, -155, -110, -110, -200, -200], 10 ** (20 / 3), 25),
    ([-110, -110, -155, -155, -200, -200], 10**8.25, 25),
])
def test_lower_crossing_can_be_the_worst(phases, crossing, margin):
    result = phase_margin(FREQUENCY, synthetic(LEVELS, phases))
    assert result.crossing == pytest.approx(crossing, rel=1e-9)
    assert result.phase_margin == pytest.approx(margin, abs=1e-9)


def test_upward_crossing_is_not_a_margin():
    # |T| rises through 1 at 10^7.5 Hz with its phase at -178 degrees
    knots = [6, 7, 7.5, 8, 9, 10, 11]
    levels = [20, -10, 0, 10, -30, -50, -70]
    phases = [-100, -100, -178, -110, -110, -120, -140]
    result = phase_margin(FREQUENCY, synthetic(levels, phases, knots))
    assert result.phase_margin == pytest.approx(70, abs=1e-9)
    assert result.crossing == pytest.approx(10**8.25, rel=1e-9)


# |T| peaks below 1 at two frequencies, the nearer one to -1 first or second
@pytest.mark.parametrize("phases", [
    [-100, -175, -100, -150, -100, -100],
    [-100, -150, -100, -175, -100, -100],
])
def test_near_miss_reads_180_with_small_return_difference(phases):
    knots = [6, 7, 8, 9, 10, 11]
    peak = 20 * np.log10(0.95)
    result = phase_margin(FREQUENCY, synthetic([-20, peak, -20, peak, -40, -60], phases, knots))
    assert result.phase_margin == 180
    assert result.crossing is None
    assert result.peak_gain == pytest.approx(0.95, rel=1e-9)
    assert result.min_return == pytest.approx(abs(1 + 0.95 * np.exp(-1j * np.radians(175))), rel=1e-9)
    assert result.min_return == pytest.approx(0.0986, abs=1e-4)


def test_return_difference_of_a_known_loop():
    frequency, gain = probe_case("loop_drive")
    expected = np.abs(1 + loop_expected(frequency)).min()
    assert phase_margin(frequency, gain).min_return == pytest.approx(expected, rel=1e-5)


def test_gain_at_interpolates_in_log_frequency():
    gain = synthetic(LEVELS, np.zeros(6))
    expected = 10 - 40 * np.log10(5)
    assert 20 * np.log10(gain_at(FREQUENCY, gain, 5e8)) == pytest.approx(expected, abs=1e-9)
    assert 20 * np.log10(phase_margin(FREQUENCY, gain).reference_gain) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        gain_at(FREQUENCY, gain, 2e11)


def test_no_crossing_reports_180_degrees():
    margin = phase_margin(FREQUENCY, synthetic(LEVELS - 30, [-10, -90, -170, -200, -260, -300]))
    assert margin.phase_margin == 180
    assert margin.crossing is None
    assert margin.peak_gain == pytest.approx(10 ** (-10 / 20), rel=1e-9)


def test_crossing_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="beyond the data"):
        phase_margin(FREQUENCY, synthetic(LEVELS + 80, [-10, -90, -170, -200, -260, -300]))


def test_missing_file_fails():
    with pytest.raises(SpiceOutputError, match=r"absent_run2\.txt: no such file"):
        loop_gain_files(CASES / "loop_drive_run1.txt", CASES / "absent_run2.txt", "v(drive)", "i(vprobe)")


def test_garbled_file_fails():
    with pytest.raises(SpiceOutputError, match=r"garbled_truncated\.txt: line 10 has 4 values"):
        loop_gain_files(CASES / "loop_drive_run1.txt", CASES / "garbled_truncated.txt", "v(drive)", "i(vprobe)")


def test_mismatched_sweeps_fail(tmp_path):
    frequency, vectors = read_wrdata(CASES / "loop_drive_run2.txt")
    write_wrdata(tmp_path / "short_run2.txt", "frequency", frequency[:-1],
                 {name: values[:-1] for name, values in vectors.items()})
    with pytest.raises(SpiceOutputError, match="frequency sweeps differ"):
        loop_gain_files(CASES / "loop_drive_run1.txt", tmp_path / "short_run2.txt", "v(drive)", "i(vprobe)")


def test_transient_vectors_fail():
    with pytest.raises(SpiceOutputError, match=r"'v\(out\)' is real"):
        loop_gain_files(CASES / "rc_tran.txt", CASES / "rc_tran.txt", "v(out)", "i(V1)")
