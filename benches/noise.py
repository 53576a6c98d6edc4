#!/usr/bin/env python3
"""robdrv output noise and noise figure at 500 MHz."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import noise, reference, spicerun  # noqa: E402

FREQUENCY = 500e6
SOURCE = "rsrc"
RESISTANCE = 50.0
PARTS = "noise_parts.txt"

# KLU breaks .noise in ngspice 45, so the deck asks for the sparse solver
# itself rather than trust the build's default.
DECK = """* robdrv output noise
.include {header}
{netlist}
.option method=gear reltol=1e-4
.options sparse
.include {root}/cells/robdrv.sp
vdd vdd 0 {{vdd}}
vsrc src 0 dc 0 ac 1
{source} src in {resistance}
xdut vdd 0 in out vdd robdrv
cload out 0 1p
{sense}

.control
set numdgt=12
op
{check}

* gain from the source EMF
ac lin 1 {frequency:.0f} {frequency:.0f}
let source_gain = mag(v(out) / v(src))
let source_temp_c = @{source}[temp]
echo "source_gain = $&source_gain"
echo "source_temp_c = $&source_temp_c"

* every generator's share at OUT
noise v(out) vsrc lin 1 {frequency:.0f} {frequency:.0f} 1
setplot noise1
print all > {parts}
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/noise"))
    header = spicerun.signoff_header()
    netlist = os.environ.get("SIGNOFF_NETLIST")

    # run the noise analysis
    print(f"noise: noise analysis in {folder}", flush=True)
    deck = DECK.format(
        header=header, netlist=f".include {netlist}" if netlist else "", root=spicerun.ROOT,
        source=SOURCE, resistance=RESISTANCE, frequency=FREQUENCY, parts=PARTS,
        sense=reference.sense_line("xdut.vbp"), check=reference.check_lines())
    figures = spicerun.run_deck(folder, deck)
    for name in ("unit_ua", "source_gain", "source_temp_c"):
        if name not in figures:
            raise spicerun.SimulationError(f"{folder}: the run printed no {name}")

    # check the solver and the source's own noise
    noise.check_solver((folder / "run.log").read_text(), str(folder))
    print("noise: sparse solver in every analysis", flush=True)
    parts = noise.read_parts(folder / PARTS)
    result = noise.analyse(parts, SOURCE, figures["source_gain"], figures["source_temp_c"], RESISTANCE)
    print(f"noise: {len(result.resistors)} kit resistors, each with thermal noise", flush=True)

    print(f"unit_ua = {figures['unit_ua']:.4f}")
    print(f"output_noise_nv = {result.output_nv:.4f}")
    print(f"source_noise_nv = {result.source_nv:.4f}")
    print(f"source_noise_ratio = {result.source_ratio:.6f}")
    print(f"resistor_noise_pct = {100 * result.resistor_share:.3f}")
    print(f"nf_db = {result.nf_db:.4f}")


if __name__ == "__main__":
    main()
