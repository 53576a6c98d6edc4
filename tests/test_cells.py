"""Cell netlist consistency tests."""

import re
from pathlib import Path

import pytest

from robdrv import reference

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OWN = {path.stem for path in CELLS.glob("*.sp")}


def instances(path, subckt):
    pattern = re.compile(rf"^x\S*\s+(.*?)\s+{subckt}\b(.*)$", re.IGNORECASE)
    return [pattern.match(line) for line in path.read_text().splitlines() if pattern.match(line)]


def test_core_unit_counts_match_layout():
    # the schematic and the layout script must draw the same N2 stage-2 units and NL load units
    core = CELLS / "robdrv_core.sp"
    stage2 = [m for m in instances(core, "robdrv_unit") if m.group(1).split()[2:] == ["X", "XP", "OUT2"]]
    load = [m for m in instances(core, "robdrv_unit") if m.group(1).split()[2:] == ["GLN", "GLP", "LOAD"]]
    script = (ROOT / "layout" / "robdrv_core.py").read_text()
    n2 = re.search(r"^N2 = (\d+)$", script, re.MULTILINE)
    nl = re.search(r"^NL = (\d+)$", script, re.MULTILINE)
    assert n2 and nl
    assert len(stage2) == int(n2.group(1)) and len(load) == int(nl.group(1)) > 0


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.sp")), ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    # ngspice can drop m= on a subcircuit silently; units are repeated instead
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if names and names[-1] in OWN:
                assert not any(field.lower().startswith("m=") for field in fields), line


def test_unit_instances_are_distinct():
    for path in (CELLS / "robdrv_input.sp", CELLS / "robdrv_core.sp"):
        names = [line.split()[0] for line in path.read_text().splitlines() if line.endswith("robdrv_unit")]
        assert len(names) == len(set(names)) > 0


def test_reference_threshold_is_one_value():
    # every bench that starts from the DC point fails below the same unit current
    limits = set()
    for path in sorted((ROOT / "benches").glob("*.sp")):
        limits.update(re.findall(r"^if unit\w*_ua < ([0-9.]+)$", path.read_text(), re.MULTILINE))
    assert limits == {f"{reference.MINIMUM_UA}"}
    assert reference.MINIMUM_UA == pytest.approx(0.8 * reference.LOWEST_DESIGN_UA, rel=1e-3)


def test_wired_blocks_match_the_top_level():
    # the benches that read each block's current wire the blocks as the top level does
    top = [line.split() for line in (CELLS / "robdrv.sp").read_text().splitlines() if line.lower().startswith("x")]
    bench = (ROOT / "benches" / "wired.sp").read_text().splitlines()
    wired = {fields[-1]: fields for fields in (line.split() for line in bench) if fields and fields[-1] in OWN
             and fields[0].lower().startswith("x") and fields[-1] != "robdrv_unit"}
    names = {"VDD": None, "VSS": "0", "IN": "in", "OUT": "out", "EN": "en"}
    assert sorted(wired) == sorted(fields[-1] for fields in top)
    for fields in top:
        ours = wired[fields[-1]]
        assert ours[1] == f"vdd{ours[0][1:]}" and ours[2] == "0"
        for net, bench_net in zip(fields[3:-1], ours[3:-1]):
            assert bench_net == (names.get(net) or net.lower()), (fields, ours)
