"""Antenna check tests: the kit's deck through scripts/antenna.py on two one-transistor layouts."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "python3")
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def layouts(tmp_path):
    if not DECK.is_file() or shutil.which(PYTHON) is None:
        pytest.fail(f"the antenna deck ({DECK}) or {PYTHON} is missing, so the check cannot run")
    folder = tmp_path / "layouts"
    folder.mkdir()
    for name, plate in (("small", 0.3), ("large", 12.0)):
        subprocess.run([PYTHON, str(ROOT / "tests/cases/make_antenna_case.py"), str(folder / f"{name}.gds"), str(plate)],
                       check=True)
    return folder


def run(tmp_path, *cells):
    folder = layouts(tmp_path)
    command = [sys.executable, str(ROOT / "scripts/antenna.py"), *cells, "--layouts", str(folder),
               "--runs", str(tmp_path / "runs")]
    return subprocess.run(command, capture_output=True, text=True, timeout=600)


def test_small_pad_passes(tmp_path):
    # 0.09 um2 of Metal1 on a 0.13 um2 gate is far inside the ratio of 200
    result = run(tmp_path, "small")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "small passed" in result.stdout


def test_large_plate_fails(tmp_path):
    # 144 um2 of Metal1 on a 0.13 um2 gate is over 1,000 times its area
    result = run(tmp_path, "large")
    assert result.returncode == 1
    assert "Ant.b_Metal1" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path, "small", "nokit_block")
    assert result.returncode == 1
    assert "nokit_block: no layout" in result.stdout
