#!/usr/bin/env python3
"""robdrv HD2 and HD3 at 200 mV peak output."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import reference, singletone, spicerun  # noqa: E402

CIRCUIT = """
.include {root}/cells/robdrv.sp
vdd vdd 0 {{vdd}}
{source}
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p
{sense}
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/harmonics"))
    header = spicerun.signoff_header()
    circuit = CIRCUIT.format(root=spicerun.ROOT, source=singletone.tone_source("src"), sense=reference.sense_line("xdut.vbp"))

    # search the level and take the harmonics
    print(f"harmonics: level search in {folder}", flush=True)
    result = singletone.run(
        folder, "robdrv single tone", circuit, "out", header, os.environ.get("SIGNOFF_NETLIST"),
        prelude=reference.check_lines())

    print(f"unit_ua = {result.figures['unit_ua']:.4f}")
    print(f"source_mv = {result.figures['source_mv']:.4f}")
    print(f"tone_mv = {result.tone_mv:.4f}")
    print(f"hd2_dbc = {result.harmonics_dbc[2]:.3f}")
    print(f"hd3_dbc = {result.harmonics_dbc[3]:.3f}")


if __name__ == "__main__":
    main()
