#!/usr/bin/env python3
"""robdrv model fit and IMD3 agreement."""

import cmath
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import modelfit, modelrun, spicerun  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_bench"))
    header = spicerun.signoff_header()
    netlist = os.environ.get("SIGNOFF_NETLIST")

    # compile the model and fit a1 and the output pole to the AC response
    osdi, pole, ac = modelrun.prepare(folder, header, netlist, lambda text: print(f"model: {text}", flush=True))

    # run the single-tone sweep and the transistors' two-tone side by side
    # The two-tone result is read only after the fit, which never sees it.
    print(f"model: single-tone sweep in {folder / 'sweep'}, transistor two-tone in {folder / 'transistors'}",
          flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep_run = pool.submit(modelrun.odd_terms, folder / "sweep", header, pole, netlist)
        twotone_run = pool.submit(modelrun.transistor_twotone, folder / "transistors", header, netlist)
        odd, _ = sweep_run.result()
        transistors = twotone_run.result()

    # fit a3, a5 and the nonlinear branch's pole
    modelfit.check_residual(odd.residual, "the odd-term fit")
    parameters = modelrun.Parameters(a1=pole.a1, f_out=pole.f_out, a3=odd.a3, a5=odd.a5, f_nl=odd.f_nl)

    # two tones on the model
    print(f"model: model two-tone in {folder / 'model'}", flush=True)
    model = modelrun.model_twotone(folder / "model", header, parameters, osdi)

    print(f"unit_ua = {ac['unit_ua']:.4f}")
    print(f"a1 = {pole.a1:.6g}")
    print(f"f_out_mhz = {pole.f_out / 1e6:.3f}")
    print(f"ac_fit_residual = {pole.residual:.3e}")
    print(f"a3 = {odd.a3:.6g}")
    print(f"a5 = {odd.a5:.6g}")
    print(f"f_nl_mhz = {odd.f_nl / 1e6:.3f}")
    print(f"f_nl_at_bound = {int(odd.at_bound)}")
    print(f"odd_lag_deg = {math.degrees(math.atan(modelfit.FREQUENCY / odd.f_nl)):.3f}")
    linear = modelfit.linear_gain(pole.a1, pole.f_out)
    print(f"linear_phase_error_deg = {math.degrees(cmath.phase(linear / odd.gain)):.3f}")
    print(f"sweep_gain_db = {20 * math.log10(abs(odd.gain)):.4f}")
    print(f"sweep_fit_residual = {odd.residual:.3e}")
    print(f"imd3_model_dbc = {model.imd3_dbc:.3f}")
    print(f"imd3_transistor_dbc = {transistors.imd3_dbc:.3f}")
    print(f"imd3_error_db = {abs(model.imd3_dbc - transistors.imd3_dbc):.3f}")


if __name__ == "__main__":
    main()
