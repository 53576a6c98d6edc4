"""Single-tone harmonic tests."""

import re
from pathlib import Path

import numpy as np
import pytest

import make_singletone_case as case
from robdrv import singletone
from robdrv.spiceout import SpiceOutputError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name", sorted(case.CASES))
def test_known_harmonics(name):
    print(f"singletone: {name}")
    tone, levels = singletone.measure(CASES / name, case.VECTOR)
    assert tone == pytest.approx(case.CASES[name]["tone"], rel=1e-5)
    for order, level in case.expected(case.CASES[name]).items():
        assert levels[order] == pytest.approx(level, abs=0.01)


def test_start_up_burst_is_outside_the_window():
    t, v = case.waveform(case.CASES["singletone_hd3.txt"])
    _, early = singletone.harmonics(t, v, case.FREQUENCY, 0.0, 10e-9)
    _, late = singletone.harmonics(t, v, case.FREQUENCY, singletone.SETTLE, singletone.STOP)
    assert early[2] > late[2] + 20


def test_second_order_only_reads_no_third():
    t = np.linspace(0, 20e-9, 4001)
    x = 0.1 * np.cos(2 * np.pi * case.FREQUENCY * t)
    _, levels = singletone.harmonics(t, 2 * x + 3 * x**2, case.FREQUENCY, 10e-9, 20e-9)
    # 3 x^2 puts 0.015 V at 2f against 0.2 V at f
    assert levels[2] == pytest.approx(20 * np.log10(0.015 / 0.2), abs=1e-3)
    assert levels[3] < -100


def test_fundamental_order_is_refused():
    t, v = case.waveform(case.CASES["singletone_hd2.txt"])
    with pytest.raises(ValueError, match="not a harmonic"):
        singletone.harmonics(t, v, case.FREQUENCY, 10e-9, 20e-9, orders=(1, 3))


@pytest.mark.parametrize("tone", [0.2, 0.2018, 0.1982])
def test_level_within_one_percent_passes(tone):
    singletone.check_level(tone, "case")


@pytest.mark.parametrize("tone", [0.1975, 0.2025, 0.1, 0.4, float("nan")])
def test_level_off_by_more_than_one_percent_fails(tone):
    with pytest.raises(singletone.LevelError):
        singletone.check_level(tone, "case")


def test_level_off_in_a_file_fails():
    with pytest.raises(singletone.LevelError, match="more than 1%"):
        singletone.measure(CASES / "singletone_hd2.txt", case.VECTOR, target=0.1)


def test_garbled_file_fails():
    with pytest.raises(SpiceOutputError):
        singletone.measure(CASES / "garbled_text.txt", "v(out)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError, match="no such file"):
        singletone.measure(tmp_path / "absent.txt", "v(out)")


def test_short_file_fails(tmp_path):
    # a run that stopped at 15 ns does not cover the window
    lines = (CASES / "singletone_hd2.txt").read_text().splitlines()
    kept = lines[:2] + [line for line in lines[2:] if float(line.split()[0]) < 15e-9]
    (tmp_path / "short.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(SpiceOutputError, match="do not cover the window"):
        singletone.measure(tmp_path / "short.txt", case.VECTOR)


def test_deck_keeps_one_sample_of_devices():
    # reset would parse the netlist again and draw new mismatch
    text = singletone.deck("case", singletone.tone_source("src"), "out", "tone.txt", header="h.spice")
    control = text[text.index(".control"):]
    assert not re.search(r"^\s*reset\b", control, re.MULTILINE)
    assert len(re.findall(r"^\s*alter @vtone\[sin\]", control, re.MULTILINE)) == 1
    assert re.search(r"^\s*repeat 2$", control, re.MULTILINE)
    assert len(re.findall(r"^\s*tran\s", control, re.MULTILINE)) == 1


def test_deck_without_header_fails():
    with pytest.raises(ValueError, match="case: no corner header"):
        singletone.deck("case", singletone.tone_source("src"), "out", "tone.txt", header=None)


def test_run_with_missing_header_fails(tmp_path):
    with pytest.raises(Exception, match="corner header .*absent.spice does not exist"):
        singletone.run(tmp_path, "case", singletone.tone_source("src"), "out", tmp_path / "absent.spice")
    assert not (tmp_path / "run.sp").exists()
