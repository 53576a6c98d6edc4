#!/usr/bin/env python3
"""robdrv phase margins of the active load's two bias loops."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import loop, reference, spicerun  # noqa: E402

# Each loop is opened inside a copy of robdrv_gmref, at the one wire that
# closes it: the VBPL loop between DPL and the follower's gate, the VBNL loop
# between DN and the divider. The two open ends become ports of the copy. The
# copy may be the schematic or the extraction, whose devices have other names
# and either terminal order, so each break is found by its model and nets.
BREAKS = {
    "vbpl": ("sg13_lv_nmos", "DPL", {"VDD", "VBPL"}),
    "vbnl": ("rppd", "DN", {"VBNL"}),
}
DRIVEN = {"vbpl": "DPL", "vbnl": "DN"}

DECK = """* robdrv bias loops
.include {header}
.include {netlist}
{copies}
vdd vdd 0 {{vdd}}
{instances}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
{checks}
ac dec 20 1k 100g
wrdata probe_run1.txt {vectors}
{alters}
ac dec 20 1k 100g
wrdata probe_run2.txt {vectors}
.endc
.end
"""


class BenchError(RuntimeError):
    """The netlist cannot be opened at the loop breaks."""


def subckt(netlist, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def break_line(line, name):
    """The line with the loop's driven net moved to LOOPB, or None when the line is not the break."""
    model, driven, others = BREAKS[name]
    words = line.split()
    if model not in words or not words[0].lower().startswith("x"):
        return None
    nets = words[1:words.index(model)]
    upper = [net.upper() for net in nets]
    if model == "rppd":
        ends = upper[:2]
        if sorted(ends) != sorted([driven] + list(others)):
            return None
        position = ends.index(driven)
    else:
        if len(nets) != 4 or upper[1] != driven or {upper[0], upper[2]} != others:
            return None
        position = 1
    nets[position] = "LOOPB"
    return " ".join([words[0]] + nets + words[words.index(model):])


def opened(text, name):
    """The reference with one loop opened, as robdrv_gmref_NAME with the driven node and LOOPB as ports."""
    lines = text.splitlines()
    found = [n for n, line in enumerate(lines) if break_line(line, name)]
    if len(found) != 1:
        raise BenchError(f"robdrv_gmref holds {len(found)} devices at the {name} break, expected one")
    lines[found[0]] = break_line(lines[found[0]], name)
    header = lines[0]
    if header.split() != [".subckt", "robdrv_gmref", "VDD", "VSS", "VBP", "VBPL", "VBNL", "ENI", "ENB"]:
        raise BenchError(f"unexpected robdrv_gmref ports: {header}")
    lines[0] = f".subckt robdrv_gmref_{name} VDD VSS VBP VBPL VBNL ENI ENB {DRIVEN[name]} LOOPB"
    text = "\n".join(lines)
    return re.sub(r"^\.ends robdrv_gmref\s*$", f".ends robdrv_gmref_{name}", text, flags=re.MULTILINE | re.IGNORECASE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/biasloops"))
    header = spicerun.signoff_header()
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not netlist_path or not Path(netlist_path).is_file():
        raise BenchError("SIGNOFF_NETLIST does not name a netlist")
    gmref = subckt(Path(netlist_path).read_text(), "robdrv_gmref")

    # one copy of the reference per loop, probed by Tian's two runs
    copies, instances, checks, vectors, alters = [], [], [], [], []
    for name in BREAKS:
        copies.append(opened(gmref, name))
        instances += [
            f"xref{name} vdd 0 vbp{name} vbpl{name} vbnl{name} vdd 0 a{name} b{name} robdrv_gmref_{name}",
            f"vp{name} b{name} a{name} dc 0 ac 1",
            f"ip{name} 0 b{name} dc 0 ac 0",
            reference.sense_line(f"vbp{name}", f"sense{name}"),
        ]
        checks.append(reference.check_lines(f"sense{name}", f"unit_{name}_ua"))
        vectors += [f"v(b{name})", f"i(vp{name})"]
        alters += [f"alter vp{name} acmag=0", f"alter ip{name} acmag=1"]
    deck = DECK.format(header=header, netlist=netlist_path, copies="\n".join(copies),
                       instances="\n".join(instances), checks="\n".join(checks), vectors=" ".join(vectors),
                       alters="\n".join(alters))
    print(f"biasloops: two probe runs in {folder}", flush=True)
    figures = spicerun.run_deck(folder, deck)

    for name in BREAKS:
        print(f"unit_{name}_ua = {figures[f'unit_{name}_ua']:.4f}")
        frequency, gain = loop.loop_gain_files(
            folder / "probe_run1.txt", folder / "probe_run2.txt", f"v(b{name})", f"i(vp{name})")
        margin = loop.phase_margin(frequency, gain)
        crossing = 0.0 if margin.crossing is None else margin.crossing / 1e6
        print(f"pm_{name}_deg = {margin.phase_margin:.3f}")
        print(f"min_return_{name} = {margin.min_return:.4f}")
        print(f"loop_{name}_peak = {margin.peak_gain:.4f}")
        print(f"crossing_{name}_mhz = {crossing:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError, ValueError) as error:
        print(f"biasloops: {error}", file=sys.stderr)
        sys.exit(1)
