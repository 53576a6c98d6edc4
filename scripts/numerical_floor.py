#!/usr/bin/env python3
"""Two-tone numerical floor on a resistive divider."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import levelsearch, spicerun  # noqa: E402

# rppd divider in place of the driver, same source, load and level search
CIRCUIT = """
{sources}
rsrc src in 50
xrtop in out 0 rppd w=2e-6 l=8e-6 b=0
xrbottom out 0 0 rppd w=2e-6 l=8e-6 b=0
cload out 0 1p
"""

LIMIT = -80.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/numerical_floor")
    parser.add_argument("--corner", default="tt", help="corner of signoff/robdrv.limits.toml")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()

    # write the corner header that signoff would give a bench
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {args.corner}\n{spicerun.corner_lines(args.corner)}\n")
    print(f"numerical floor: corner {args.corner} in {header}", flush=True)

    print(f"numerical floor: level search on a divider in {folder}", flush=True)
    circuit = CIRCUIT.format(sources=levelsearch.tone_sources("src"))
    result = levelsearch.run(folder, "robdrv two-tone floor", circuit, "out", header)
    print(f"tones {result.tone_low_mv:.3f} mV and {result.tone_high_mv:.3f} mV")
    print(f"imd3_dbc = {result.imd3_dbc:.2f}")
    if not result.imd3_dbc < LIMIT:
        print(f"numerical floor: FAIL, {result.imd3_dbc:.2f} dBc is not below {LIMIT} dBc")
        return 1
    print(f"numerical floor: below {LIMIT} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
