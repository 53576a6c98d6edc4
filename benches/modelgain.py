#!/usr/bin/env python3
"""robdrv model small-signal gain."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import modelrun, spicerun  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/modelgain_bench"))
    header = spicerun.signoff_header()
    netlist = os.environ.get("SIGNOFF_NETLIST")

    # compile the model and fit a1 and the output pole to the transistors' AC response
    osdi, pole, ac = modelrun.prepare(folder, header, netlist, lambda text: print(f"modelgain: {text}", flush=True))

    # run the model's AC with the fitted pair
    # a3 and a5 stay at zero, since AC linearises at zero input where they add nothing
    print(f"modelgain: model AC in {folder / 'model'}", flush=True)
    gain_db = modelrun.model_gain(folder / "model", header, modelrun.Parameters(a1=pole.a1, f_out=pole.f_out), osdi)

    print(f"unit_ua = {ac['unit_ua']:.4f}")
    print(f"a1 = {pole.a1:.6g}")
    print(f"f_out_mhz = {pole.f_out / 1e6:.3f}")
    print(f"ac_fit_residual = {pole.residual:.3e}")
    print(f"transistor_gain_db = {pole.gain_db:.4f}")
    print(f"model_gain_db = {gain_db:.4f}")


if __name__ == "__main__":
    main()
