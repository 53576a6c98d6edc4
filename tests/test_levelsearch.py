"""Two-tone level search tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from robdrv import levelsearch, spicerun

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("low, high", [(0.1, 0.1), (0.1009, 0.0991), (0.0991, 0.1009)])
def test_levels_within_one_percent_pass(low, high):
    levelsearch.check_levels(low, high, "case")


@pytest.mark.parametrize("low, high", [(0.0985, 0.1), (0.1, 0.0985), (0.094, 0.1), (0.1, 0.1015), (0.05, 0.1)])
def test_levels_off_by_more_than_one_percent_fail(low, high):
    with pytest.raises(levelsearch.LevelError, match="more than 1%"):
        levelsearch.check_levels(low, high, "case")


def test_level_not_a_number_fails():
    with pytest.raises(levelsearch.LevelError):
        levelsearch.check_levels(float("nan"), 0.1, "case")


def test_deck_keeps_one_sample_of_devices():
    # reset would parse the netlist again and draw new mismatch
    text = levelsearch.deck("case", levelsearch.tone_sources("src"), "out", "tones.txt", header="h.spice")
    control = text[text.index(".control"):]
    assert not re.search(r"^\s*reset\b", control, re.MULTILINE)
    assert len(re.findall(r"^\s*alter @vtone_(low|high)\[sin\]", control, re.MULTILINE)) == 2
    assert re.search(r"^\s*repeat 2$", control, re.MULTILINE)
    assert len(re.findall(r"^\s*tran\s", control, re.MULTILINE)) == 1


def test_deck_without_header_fails():
    with pytest.raises(ValueError, match="case: no corner header"):
        levelsearch.deck("case", levelsearch.tone_sources("src"), "out", "tones.txt", header=None)


def test_deck_includes_the_header_first():
    text = levelsearch.deck("case", levelsearch.tone_sources("src"), "out", "tones.txt", header="/h/tt.spice")
    assert text.splitlines()[:2] == ["* case", ".include /h/tt.spice"]
    assert ".lib" not in text


def test_run_with_missing_header_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="corner header .*absent.spice does not exist"):
        levelsearch.run(tmp_path, "case", levelsearch.tone_sources("src"), "out", tmp_path / "absent.spice")
    assert not (tmp_path / "run.sp").exists()


def test_signoff_header_unset_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.SimulationError, match="SIGNOFF_HEADER is not set"):
        spicerun.signoff_header()


def test_signoff_header_naming_no_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(spicerun.SimulationError, match="absent.spice, which does not exist"):
        spicerun.signoff_header()


def test_signoff_header_is_read(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spicerun.signoff_header() == str(header)


@pytest.mark.parametrize("bench", ["twotone", "loadbenefit"])
def test_bench_without_header_fails(bench, tmp_path):
    # the check comes before any ngspice run, so this is quick
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"{bench}: exit {result.returncode}")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert not list(tmp_path.rglob("run.sp"))
