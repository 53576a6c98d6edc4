"""Antenna check of every drawn block and of the whole driver with the kit's deck."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
PASSED = "No DRC violations detected"


def violations(report):
    """Items in a KLayout report database, counted by rule."""
    root = ElementTree.parse(report).getroot()
    counts = {}
    for item in root.iter("item"):
        rule = item.findtext("category", default="?").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    if root.find("categories") is None:
        raise ValueError(f"{report} lists no rule categories")
    return counts


def check(cell, layouts, runs, python):
    gds = layouts / f"{cell}.gds"
    if not gds.is_file():
        return f"{cell}: no layout at {gds}"
    run_dir = runs / cell
    subprocess.run(["rm", "-rf", str(run_dir)], check=True)
    command = [python, str(DECK), f"--path={gds}", "--antenna_only", f"--run_dir={run_dir}", "--mp=1"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    (runs / f"{cell}.log").write_text(result.stdout + result.stderr)
    # the deck exits with status 1 when it finds violations, so read its report first
    log = f"log in {runs / f'{cell}.log'}"
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        return f"{cell}: expected one antenna report in {run_dir}, found {len(reports)} (exit status {result.returncode}, {log})"
    try:
        counts = violations(reports[0])
    except (ElementTree.ParseError, ValueError) as error:
        return f"{cell}: unreadable report: {error}"
    if counts:
        listed = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        return f"{cell}: {sum(counts.values())} antenna violations ({listed})"
    if result.returncode != 0:
        return f"{cell}: the antenna deck exited with status {result.returncode} and an empty report, {log}"
    lines = (result.stdout + result.stderr).strip().splitlines()
    if not any(PASSED in line for line in lines[-5:]):
        return f"{cell}: the report is empty but the log does not say that the check passed"
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--layouts", default="build/layout")
    parser.add_argument("--runs", default="build/antenna")
    args = parser.parse_args()
    python = os.environ.get("PYTHON_EXE", "python3")
    if not DECK.is_file():
        print(f"antenna: no deck at {DECK}")
        return 1
    runs = Path(args.runs)
    runs.mkdir(parents=True, exist_ok=True)
    failures = []
    for cell in args.cells:
        print(f"antenna: {cell}", flush=True)
        failure = check(cell, Path(args.layouts), runs, python)
        print(f"antenna: {cell} {'FAIL: ' + failure if failure else 'passed'}", flush=True)
        if failure:
            failures.append(failure)
    print(f"antenna: {len(args.cells) - len(failures)} of {len(args.cells)} layouts passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
