#!/usr/bin/env python3
"""robdrv two-tone IMD3 at 100 mV per tone."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import gateswing, levelsearch, reference, spicerun  # noqa: E402
from robdrv.spiceout import SpiceOutputError, read_wrdata  # noqa: E402

CIRCUIT = """
.include {root}/cells/robdrv.sp
vdd vdd 0 {{vdd}}
{sources}
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p
{sense}
"""

# The replica unit on VBP carries the unit current at the unit's bias, and
# keeps its device names when every block is extracted, so it gives the pair overdrive.
UNIT = """let unit_current = abs(@n.xsensen.nsg13_lv_nmos[ids])
let unit_gm = @n.xsensen.nsg13_lv_nmos[gm] + @n.xsensep.nsg13_lv_pmos[gm]
echo "unit_current = $&unit_current"
echo "unit_gm = $&unit_gm"
"""



def gate_probes(netlist):
    """Stage 2's and the load's gate nets, GL inside the core or in the whole driver's flat extraction."""
    flat = netlist and re.search(r"^\.subckt robdrv\s", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    return {"stage2": "v(xdut.x)", "load": "v(xdut.xcore_gl)" if flat else "v(xdut.xcore.gl)"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/twotone"))
    header = spicerun.signoff_header()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    gates = gate_probes(netlist)
    circuit = CIRCUIT.format(root=spicerun.ROOT, sources=levelsearch.tone_sources("src"), sense=reference.sense_line("xdut.vbp"))

    # search the level and measure
    print(f"twotone: level search in {folder}", flush=True)
    result = levelsearch.run(
        folder, "robdrv two-tone", circuit, "out", header, netlist,
        prelude=reference.check_lines() + "\n" + UNIT, probes=list(gates.values()))

    # gate swings against the pair overdrive
    overdrive = gateswing.pair_overdrive(result.figures["unit_current"], result.figures["unit_gm"])
    time, vectors = read_wrdata(result.data)
    swings = {}
    for name, vector in gates.items():
        if vector not in vectors:
            raise SpiceOutputError(f"{result.data}: no vector '{vector}'")
        swings[name] = gateswing.peak_swing(time, vectors[vector], levelsearch.SETTLE, time[-1])

    print(f"unit_ua = {result.figures['unit_ua']:.4f}")
    print(f"tone_low_mv = {result.tone_low_mv:.4f}")
    print(f"tone_high_mv = {result.tone_high_mv:.4f}")
    print(f"imd3_dbc = {result.imd3_dbc:.3f}")
    print(f"overdrive_v = {overdrive:.4f}")
    for name, swing in swings.items():
        print(f"swing_{name}_mv = {1e3 * swing:.2f}")
        print(f"swing_{name}_over_overdrive = {swing / overdrive:.3f}")


if __name__ == "__main__":
    main()
