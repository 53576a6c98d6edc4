#!/usr/bin/env python3
"""Datasheet gain curve."""

import argparse
import io
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import reference, spicerun  # noqa: E402
from robdrv.spiceout import SpiceOutputError, read_wrdata  # noqa: E402

ROOT = spicerun.ROOT
BAND_MHZ = (40, 1000)
GAIN_MIN_DB = 12
PLOT_HZ = (1e6, 10e9)
PRINTING = threading.Lock()

# The sweep runs from 10 kHz to 20 GHz as in the ac bench, so the peak and the
# band edges are taken over the same range as the CI figures.
DECK = """* robdrv datasheet gain curve
{header}
.include {netlist}

vdd vdd 0 {{vdd}}
vsrc src 0 dc 0 ac 1
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p
{sense}

.control
* check the unit current at the DC point
op
{check}

* sweep the gain
set wr_singlescale
set wr_vecnames
ac dec 50 10k 20g
wrdata gain.txt v(out) v(in)
.endc
.end
"""


class CurveError(RuntimeError):
    """A gain curve with no band edge."""


def report(text):
    """Print one whole line from any corner's thread."""
    with PRINTING:
        print(text, flush=True)


def header(name):
    """Corner lines with the simulator options that signoff gives the benches."""
    with open(ROOT / "signoff" / "robdrv.toml", "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    return f"{spicerun.corner_lines(name)}\n.option {options}"


def crossing(frequency, gain_db, level, index):
    """Frequency where the curve passes level between points index and index + 1, linear in frequency."""
    f0, f1 = frequency[index], frequency[index + 1]
    g0, g1 = gain_db[index], gain_db[index + 1]
    return f0 + (level - g0) * (f1 - f0) / (g1 - g0)


def figures(frequency, gain_db):
    """Gain at 500 MHz and the edges 3 dB below the peak, as the ac bench measures them."""
    edge = gain_db.max() - 3
    above = gain_db >= edge
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if not rising.size or not falling.size:
        raise CurveError("the gain does not cross 3 dB below its peak on both sides")
    return {
        "gain_db": float(np.interp(500e6, frequency, gain_db)),
        "f_low_mhz": crossing(frequency, gain_db, edge, rising[0]) / 1e6,
        "f_high_mhz": crossing(frequency, gain_db, edge, falling[-1]) / 1e6,
    }


def run_corner(name, folder, netlist):
    """Sweep one corner and return its curve and figures."""
    report(f"datasheet gain: {name} started in {folder}")
    values = spicerun.run_deck(folder, DECK.format(header=header(name), netlist=netlist, sense=reference.sense_line("xdut.vbp"),
                                                   check=reference.check_lines()))
    frequency, vectors = read_wrdata(folder / "gain.txt")
    gain_db = 20 * np.log10(abs(vectors["v(out)"] / vectors["v(in)"]))
    result = figures(frequency, gain_db)
    report(f"datasheet gain: {name} gain {result['gain_db']:.2f} dB at 500 MHz, "
           f"-3 dB edges {result['f_low_mhz']:.2f} and {result['f_high_mhz']:.0f} MHz, "
           f"unit current {values['unit_ua']:.2f} uA")
    return frequency, gain_db, result


def plot(curves, corners, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    # mark the band and the 12 dB line
    axes.axvspan(BAND_MHZ[0] * 1e6, BAND_MHZ[1] * 1e6, color="0.9", label="40 MHz to 1 GHz")
    axes.axhline(GAIN_MIN_DB, color="0.3", linestyle="--", linewidth=1, label=f"{GAIN_MIN_DB} dB")

    # draw one curve a corner
    for name, (frequency, gain_db, _) in curves.items():
        corner = corners[name]
        shown = (frequency >= PLOT_HZ[0]) & (frequency <= PLOT_HZ[1])
        axes.semilogx(frequency[shown], gain_db[shown], linewidth=1.5,
                      label=f"{name} ({corner['vdd']} V, {corner['temp']} C)")

    # label the axes in MHz and GHz
    ticks = [1e6, 1e7, 1e8, 1e9, 1e10]
    axes.set_xticks(ticks, ["1 MHz", "10 MHz", "100 MHz", "1 GHz", "10 GHz"])
    axes.set_xlim(*PLOT_HZ)
    axes.set_ylim(0, 18)
    axes.yaxis.set_major_locator(MultipleLocator(2))
    axes.set_xlabel("frequency")
    axes.set_ylabel("gain, v(OUT) / v(IN) (dB)")
    axes.grid(True, which="major", color="0.8", linewidth=0.5)
    axes.legend(loc="lower center", fontsize=8, ncol=2, framealpha=0.9)
    axes.set_title("robdrv small-signal gain, whole driver extracted with wire resistance, ngspice", fontsize=10)
    figure.text(0.01, 0.01, "make datasheet, outside CI, 50 ohm source, 1 pF load",
                fontsize=7, color="0.4")
    save_png(figure, out)


def save_png(figure, out):
    """Save a figure as a palette PNG and close it.

    A 64-colour palette keeps the committed file at about a quarter of the RGBA size.
    """
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    out.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/robdrv.spice",
                        help="the whole driver's extraction with wire resistance (make extracted-driver)")
    parser.add_argument("--out", default="doc/datasheet_gain.png")
    parser.add_argument("--workdir", default="build/datasheet")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, at most 3")
    args = parser.parse_args()
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"datasheet gain: FAIL, no extracted driver netlist {netlist} (run make extracted-driver)")
        return 1
    corners = spicerun.corners()

    # sweep every corner, one ngspice thread each
    # A failed corner is reported when it ends and the others are let finish,
    # so one run shows every corner that fails.
    jobs = max(1, min(args.jobs, 3))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_corner, name, Path(args.workdir) / name, netlist) for name in corners}
    curves = {}
    failed = []
    for name, future in futures.items():
        try:
            curves[name] = future.result()
        except (spicerun.SimulationError, SpiceOutputError, CurveError) as error:
            failed.append(name)
            print(f"datasheet gain: {name} failed, {error}")
    if failed:
        print(f"datasheet gain: FAIL at {', '.join(failed)}, {args.out} not written")
        return 1

    # print the figures in corner order
    print("datasheet gain: corner, gain at 500 MHz (dB), f_low (MHz), f_high (MHz)")
    for name, (_, _, result) in curves.items():
        print(f"  {name:8s} {result['gain_db']:6.2f} {result['f_low_mhz']:6.2f} {result['f_high_mhz']:6.0f}")

    # draw the curve
    out = Path(args.out)
    plot(curves, corners, out)
    print(f"datasheet gain: wrote {out}, {out.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
