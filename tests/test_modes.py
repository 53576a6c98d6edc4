"""Power-down mode figure tests."""

import numpy as np
import pytest

from robdrv import modes, reference, spiceout

FREQUENCY = 500e6
STEP = 1 / FREQUENCY / 40
TIME = np.arange(0, 7.3e-6 + STEP / 2, STEP)
RISE, FALL = 2.5e-6, 6e-6


def waveforms(reference_ua=82.3):
    on = (TIME >= RISE) & (TIME < FALL)
    settle = 1 - np.exp(-np.clip(TIME - RISE, 0, None) / 0.2e-6)
    current = np.where(on, 10e-3 * settle, 0.3e-6)
    output = np.where(on, 0.6 * settle + 0.05 * settle * np.sin(2 * np.pi * FREQUENCY * TIME), 0.1e-3)
    enable = np.where(on, 1.2, 0.0)
    unit = np.where(on, reference_ua * 1e-6 * settle, 0.0)
    vbp = np.where(on, 1.2 - 0.6 * settle, 1.2)
    return {"supply_current": current, "v(out)": output, "v(en)": enable, "unit": unit, "vbp": vbp}


def write(folder, vectors):
    spiceout.write_wrdata(folder / "powerdown.txt", "time", TIME, vectors)


def test_edges_and_levels(tmp_path, monkeypatch):
    write(tmp_path, waveforms())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time, vectors, supply = modes.read("powerdown.txt")
    (rise,), (fall,) = modes.enable_edges(time, vectors["v(en)"], supply, 1, 1)
    assert rise == pytest.approx(RISE, abs=STEP) and fall == pytest.approx(FALL, abs=STEP)
    current, output = modes.power_down(time, vectors, rise - STEP)
    assert current == pytest.approx(0.3e-6) and output == pytest.approx(0.1e-3)
    settled, restart, final, vbp = modes.wake_terms(time, vectors, rise, fall)
    assert final == pytest.approx(82.3e-6, rel=1e-3)
    assert 0.2e-6 * np.log(50) < restart < 0.2e-6 * np.log(50) + 4e-9
    assert settled.wake >= restart and vbp > 0


def test_wrong_edge_count_fails(tmp_path):
    vectors = waveforms()
    with pytest.raises(ValueError, match="rising"):
        modes.enable_edges(TIME, vectors["v(en)"], 1.2, 2, 1)


def test_low_reference_fails():
    vectors = waveforms(reference_ua=0.5 * reference.MINIMUM_UA)
    (rise,), (fall,) = modes.enable_edges(TIME, vectors["v(en)"], 1.2, 1, 1)
    with pytest.raises(ValueError, match="below 80%"):
        modes.wake_terms(TIME, vectors, rise, fall)


def test_missing_vector_fails(tmp_path, monkeypatch):
    vectors = waveforms()
    del vectors["vbp"]
    write(tmp_path, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(spiceout.SpiceOutputError):
        modes.read("powerdown.txt")
