#!/usr/bin/env python3
"""robdrv IMD3 with and without the active load at equal output level."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import levelsearch, reference, spicerun  # noqa: E402

SUPPLY = """
vdd vdd 0 {vdd}
rsrc src in 50
cload out 0 1p
"""

# LOAD and LF tied together away from OUT2: the load idles on its own bias
WITH_LOAD = """
.include {root}/cells/robdrv.sp
xdut vdd 0 in out vdd robdrv
"""

WITHOUT_LOAD = """
xinput vdd 0 in x x vbp robdrv_input
xcore vdd 0 x x out2 lf lf vbp vbpl vbnl robdrv_core
xfollower vdd 0 out2 out vbn vdd 0 robdrv_follower
xbias vdd 0 vbn 0 robdrv_bias
xgmref vdd 0 vbp vbpl vbnl vdd 0 robdrv_gmref
"""

FOLLOWER = """
xfollower vdd 0 in out vbn vdd 0 robdrv_follower
xbias vdd 0 vbn 0 robdrv_bias
"""

AC_CONTROL = """
vsrc src 0 dc 0 ac 1
.control
op
{check}
ac dec 50 10meg 20g
let gain = db(v(out) / v(in))
meas ac gain_noload_db find gain at=500e6
meas ac peak_db max gain from=10e6 to=20e9
let peaking_noload_db = peak_db - gain_noload_db
echo "peaking_noload_db = $&peaking_noload_db"
.endc
.end
"""

# signoff already runs the corners and points side by side, so the bench's
# own runs are bounded by ROBDRV_BENCH_WORKERS (2 unless set).
WORKERS = int(os.environ.get("ROBDRV_BENCH_WORKERS", "2"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loadbenefit"))
    header = spicerun.signoff_header()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    sources = levelsearch.tone_sources("src")

    # search the level in each circuit and run the AC without the load side by side
    # Each run has its own folder and deck, so the figures are those of running them in turn.
    circuits = (("load", WITH_LOAD, "xdut.vbp"), ("noload", WITHOUT_LOAD, "vbp"), ("follower", FOLLOWER, None))
    lines = ["* robdrv without the active load"]
    lines += [f".include {header}"]
    lines += [f".include {netlist}"] if netlist else []
    lines += [WITHOUT_LOAD, reference.sense_line("vbp"), SUPPLY, AC_CONTROL.format(check=reference.check_lines(figure="unit_ac_ua"))]
    with ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool:
        searches = {}
        for name, circuit, vbp in circuits:
            print(f"loadbenefit: level search {name} in {folder / name}", flush=True)
            sense = reference.sense_line(vbp) + "\n" if vbp else ""
            text = circuit.format(root=spicerun.ROOT) + sense + SUPPLY + sources
            prelude = reference.check_lines(figure=f"unit_{name}_ua") if vbp else ""
            searches[name] = pool.submit(
                levelsearch.run, folder / name, f"robdrv {name}", text, "out", header, netlist, prelude=prelude)
        print(f"loadbenefit: AC without the load in {folder / 'ac'}", flush=True)
        ac_run = pool.submit(spicerun.run_deck, folder / "ac", "\n".join(lines))
        results = {name: search.result() for name, search in searches.items()}
        ac = ac_run.result()

    for name in ("load", "noload"):
        print(f"unit_{name}_ua = {results[name].figures[f'unit_{name}_ua']:.4f}")
    for name, result in results.items():
        print(f"imd3_{name}_dbc = {result.imd3_dbc:.3f}")
        print(f"tone_{name}_mv = {min(result.tone_low_mv, result.tone_high_mv):.4f}")
    print(f"gain_noload_db = {ac['gain_noload_db']:.3f}")
    print(f"peaking_noload_db = {ac['peaking_noload_db']:.3f}")
    print(f"improvement_db = {results['noload'].imd3_dbc - results['load'].imd3_dbc:.3f}")


if __name__ == "__main__":
    main()
