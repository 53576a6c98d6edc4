#!/usr/bin/env python3
"""robdrv phase margins from the two probe runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import loop  # noqa: E402

LOOPS = {"main": "pm", "input": "pi", "load": "pl"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, node in LOOPS.items():
        frequency, gain = loop.loop_gain_files(
            folder / "probe_run1.txt", folder / "probe_run2.txt", f"v({node})", f"i(v{node})")
        margin = loop.phase_margin(frequency, gain)
        crossing = 0.0 if margin.crossing is None else margin.crossing / 1e6
        print(f"pm_{name}_deg = {margin.phase_margin:.3f}")
        print(f"min_return_{name} = {margin.min_return:.4f}")
        print(f"loop_{name}_500m = {margin.reference_gain:.4f}")
        print(f"loop_{name}_peak = {margin.peak_gain:.4f}")
        print(f"crossing_{name}_mhz = {crossing:.3f}")


if __name__ == "__main__":
    main()
