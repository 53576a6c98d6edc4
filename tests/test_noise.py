"""Noise summary tests."""

import math
import re
from pathlib import Path

import pytest

import make_noise_case as case
from robdrv import noise

CASES = Path(__file__).resolve().parent / "cases"
PARTS = CASES / case.NAME


def parts():
    return noise.read_parts(PARTS)


def analyse(entries=None, gain=case.GAIN, temp_c=case.TEMP_C, source="rsrc"):
    return noise.analyse(parts() if entries is None else entries, source, gain, temp_c, case.RESISTANCE)


def test_known_case():
    print("noise: known case")
    result = analyse()
    total = case.total()
    others = total**2 - case.SOURCE**2
    kelvin = case.TEMP_C + noise.KELVIN
    assert result.output_nv == pytest.approx(total * 1e9, rel=1e-9)
    assert result.source_nv == pytest.approx(case.SOURCE * 1e9, rel=1e-9)
    assert result.source_ratio == pytest.approx(1, abs=1e-9)
    assert result.nf_db == pytest.approx(10 * math.log10(1 + others * kelvin / (case.SOURCE**2 * 290)), abs=1e-9)

    # the source at 290 K reads 0.04 dB above the plain ratio at 27 C
    assert result.nf_db == pytest.approx(1.459, abs=0.002)
    assert 20 * math.log10(total / case.SOURCE) == pytest.approx(1.417, abs=0.002)


def test_resistor_share():
    result = analyse()
    resistor = case.device(case.DEVICES["n.xdut.xcore.x14.nr1"])
    assert list(result.resistors) == ["n.xdut.xcore.x14.nr1"]
    assert result.resistor_share == pytest.approx(resistor**2 / case.total() ** 2, rel=1e-9)


def test_repeated_generator_names_are_kept():
    names = [name for name, _ in parts()]
    assert names.count("onoise_n.xdut.xs1u1.xn.nsg13_lv_nmos_flicker") == 2
    own = noise.devices(parts())
    assert set(own) == set(case.DEVICES)


@pytest.mark.parametrize("gain", [2 * case.GAIN, case.GAIN / 2, case.GAIN * 1.03])
def test_source_off_from_4ktr_fails(gain):
    with pytest.raises(noise.NoiseError, match="times 4kTR"):
        analyse(gain=gain)


def test_source_in_celsius_taken_as_kelvin_fails():
    with pytest.raises(noise.NoiseError, match="times 4kTR"):
        analyse(temp_c=case.TEMP_C + noise.KELVIN)


def test_missing_source_fails():
    with pytest.raises(noise.NoiseError, match="no noise from the source resistor rload"):
        analyse(source="rload")


def test_devices_short_of_the_total_fail():
    entries = [(name, value) for name, value in parts() if not name.startswith("onoise_n.xdut.xs1u1")]
    with pytest.raises(noise.NoiseError, match="add up to"):
        analyse(entries)


def test_silent_resistor_fails():
    entries = [(name, 0.0 if name.endswith("body thermal noise") else value) for name, value in parts()]
    with pytest.raises(noise.NoiseError, match="without thermal noise: n.xdut.xcore.x14.nr1"):
        analyse(entries)


def test_no_kit_resistor_fails():
    entries = [(name, value) for name, value in parts() if ".nr1" not in name]
    total = math.sqrt(sum(value**2 for name, value in entries
                          if name in {f"onoise_{device}" for device in case.DEVICES}))
    entries = [(name, total if name == noise.TOTAL else value) for name, value in entries]
    with pytest.raises(noise.NoiseError, match="no kit resistor"):
        analyse(entries)


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.read_parts(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(PARTS.read_text().replace("onoise_rsrc = 5.", "onoise_rsrc = 5.x", 1))
    with pytest.raises(noise.NoiseError, match=r"parts.txt:\d+: cannot read 'onoise_rsrc = 5.x"):
        noise.read_parts(path)


@pytest.mark.parametrize("value", ["nan", "-1.0e-09"])
def test_bad_density_fails(tmp_path, value):
    path = tmp_path / "parts.txt"
    path.write_text(re.sub(r"^onoise_rsrc = \S+$", f"onoise_rsrc = {value}", PARTS.read_text(), flags=re.MULTILINE))
    with pytest.raises(noise.NoiseError):
        noise.read_parts(path)


def test_missing_total_fails(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("".join(line for line in PARTS.read_text().splitlines(keepends=True)
                            if not line.startswith(noise.TOTAL)))
    with pytest.raises(noise.NoiseError, match="no onoise_spectrum"):
        noise.read_parts(path)


def test_sparse_log_passes():
    noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nx = 1\nUsing SPARSE 1.3 as Direct Linear Solver\n")


@pytest.mark.parametrize("log, message", [
    ("Using KLU as Direct Linear Solver\n", "names KLU"),
    ("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n", "names KLU"),
    ("No. of Data Rows : 1\n", "names no linear solver"),
    ("", "names no linear solver"),
])
def test_other_solver_or_none_fails(log, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.check_solver(log, "case")
